# Luzrot tap: PNG of the layout, KLayout in batch.
# $PYTHON_EXE layout/rtwo_tap_png.py build/layout/rtwo_tap.gds doc/rtwo_tap_layout.png
import klayout.db as db, klayout.lay as lay, sys
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(sys.argv[1], True)
lv.max_hier()
colors = {(64,20):0xb0d0ff,(65,20):0x40c040,(66,20):0xc0a060,(67,20):0x8080ff,(68,20):0x4040c0,(69,20):0xc040c0,(70,20):0x40c0c0,(71,20):0xff8000,(66,44):0x202020}
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    key=(lp.source_layer, lp.source_datatype)
    if key in colors:
        lp.fill_color=colors[key]; lp.frame_color=colors[key]; lp.visible=True; lp.dither_pattern=1 if key[0]>=67 else 0
    else:
        lp.visible = key in [(95,20),(66,13)]
    lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
lv.save_image(sys.argv[2], 700, 800)
