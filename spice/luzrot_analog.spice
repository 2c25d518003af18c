* Luzrot analog macro: ring, control, detection, phase buffers and ready logic

.subckt luzrot_analog pwr_on kick range arm ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda vssa

xcore pwr_on kick range open sense_en ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sense0 sense2 sense4 lp0 ln0 pwr_b vsw vdda vssa luzrot_core

* direction check lines from taps 0, 2 and 4 to the checker near the ring's centre,
* drawn to one length (3.2 mm of met3, estimated)
rs0 sense0 dph0 160
rs2 sense2 dph2 160
rs4 sense4 dph4 160
csn0 sense0 vssa 240f
csn2 sense2 vssa 240f
csn4 sense4 vssa 240f
csf0 dph0 vssa 240f
csf2 dph2 vssa 240f
csf4 dph4 vssa 240f

* sense enable from the checker to the three sense drivers, 3.2 mm each (estimated)
cw_se sense_en vssa 720f

* amplitude and direction; open is the internal open signal to the phase gates
xdet lp0 ln0 pwr_b det ref vsw vssa rtwo_det
xcmp det ref amp vsw vssa rtwo_cmp
xdir dph0 dph2 dph4 amp arm pwr_on open sense_en vsw vdda vssa rtwo_dir
.ends luzrot_analog
