# Luzrot tap (rtwo_tap): drawn with the kit's device generators, wired by hand.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rtwo_tap.tcl
# Writes build/layout/rtwo_tap.gds (and the device cells as .mag beside it).
# Units are um. lp on the left of the axis x = xc, ln on the right.
# The devices on lp and ln sit in a block at the top, around two m3 spines:
# the always-on CCIP strips, the range-B PMOS strip, its header and footer,
# the range-B NMOS strip, and bank_on's inverter left of the lp spine. The
# main header, decap and bank switch lie below, tied only to the supply
# rails at the sides. lp and ln leave on met4 at the top edge.

set out build/layout
file mkdir $out
cd $out
# start from nothing: load would read back a cell left by an earlier run
foreach f [glob -nocomplain *.mag] {file delete $f}
snap internal

# ---------------------------------------------------------------- helpers

proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a square of side s centred on x y
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 on a vertical m1 strip or a 0.36 tall m1 bar; m2 pad along x
proc v1 {x y} {
    R m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    R m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    sq via1 $x $y 0.26
}

proc v2 {x y} {
    R m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    R m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    sq via2 $x $y 0.28
}

proc v3 {x y} {
    R m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    R m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    sq via3 $x $y 0.32
}

# m1 bar end to m3 at x: via2 at x, via1 0.44 back along the bar, which
# comes from the left (dir 1) or from the right (dir -1)
proc v13 {x y {dir 1}} {
    set x1 [expr {$x - $dir * 0.44}]
    v1 $x1 $y
    R m2 $x1 [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    v2 $x $y
}

# li (S/D column or guard ring) to m2 at y: mcon, m1 stub, via1
proc stub {x y} {
    sq mcon $x $y 0.17
    R m1 [expr {$x - 0.16}] [expr {$y - 0.18}] [expr {$x + 0.16}] [expr {$y + 0.18}]
    v1 $x $y
}
proc ringtap {x y} {stub $x $y}

# Draw one device with the kit generator into its own cell, and read its
# geometry back from the saved cell: S/D column x, gate contact x on top
# and bottom, the inner edges of the gate contact metal, the guard ring's
# side x and the outline.
proc cell {name kind params} {
    load $name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $name
    load rtwo_tap
    return [geom $name.mag 0 0]
}

# Place a cell with its origin at x y, mirrored left to right if flip;
# returns its geometry in the top cell.
proc put {name x y {flip 0}} {
    load rtwo_tap
    box values 0 0 0 0
    if {$flip} {
        getcell $name h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name child 0 0 parent ${x}um ${y}um
    }
    set g [geom $name.mag $x $y]
    if {$flip} {
        foreach k {cols gt gb ring} {
            set sh {}
            foreach v [lreverse [dict get $g $k]] {lappend sh [expr {2 * $x - $v}]}
            dict set g $k $sh
        }
    }
    return $g
}

proc dev {name kind params x y} {
    cell $name $kind $params
    return [put $name $x $y]
}

# columns from the diffusion contacts, so that a column without the
# generator's metal strap still counts
proc geom {file x y} {
    set f [open $file]
    set layer ""
    set cols {}; set gt {}; set gb {}; set ring {}; set cy 0
    set gty 1e9; set gby -1e9
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        set a [expr {$a * 0.005}]; set b [expr {$b * 0.005}]
        set c [expr {$c * 0.005}]; set d [expr {$d * 0.005}]
        set bx1 [expr {min($bx1, $a)}]; set by1 [expr {min($by1, $b)}]
        set bx2 [expr {max($bx2, $c)}]; set by2 [expr {max($by2, $d)}]
        set xm [expr {($a + $c) / 2.0}]
        switch $layer {
            ndiffc - pdiffc {
                if {$b < 0 && $d > 0 && ($c - $a) < 0.2} {
                    lappend cols $xm; set cy [expr {($b + $d) / 2.0}]
                }
            }
            polycont {
                if {$b > 0} {
                    lappend gt $xm; set gty [expr {min($gty, $b - 0.03)}]
                } else {
                    lappend gb $xm; set gby [expr {max($gby, $d + 0.03)}]
                }
            }
            psubdiffcont - nsubdiffcont {
                if {($d - $b) > ($c - $a)} {lappend ring $xm}
            }
        }
    }
    close $f
    set sh {}
    foreach v [lsort -real -unique $cols] {lappend sh [expr {$v + $x}]}
    set cols $sh; set sh {}
    foreach v [lsort -real -unique $gt] {lappend sh [expr {$v + $x}]}
    set gt $sh; set sh {}
    foreach v [lsort -real -unique $gb] {lappend sh [expr {$v + $x}]}
    set gb $sh; set sh {}
    foreach v [lsort -real -unique $ring] {lappend sh [expr {$v + $x}]}
    set ring $sh
    # columns lie inside the guard ring
    if {[llength $ring] == 2} {
        set sh {}
        foreach v $cols {
            if {$v > [lindex $ring 0] + 0.1 && $v < [lindex $ring 1] - 0.1} {lappend sh $v}
        }
        set cols $sh
    }
    return [dict create cols $cols gt $gt gb $gb gty [expr {$gty + $y}] \
        gby [expr {$gby + $y}] ring $ring x $x y $y cy [expr {$cy + $y}] \
        bb [list [expr {$bx1 + $x}] [expr {$by1 + $y}] [expr {$bx2 + $x}] [expr {$by2 + $y}]]]
}

# S/D buses: nets names each column's net ("-" for none); ys gives each
# net's bus centre (relative to the middle of the columns); h the bus height. Each bus
# runs over its columns and on to the x values listed in ext.
proc sd {g nets ys {h 0.5} {ext {}}} {
    set cols [dict get $g cols]
    set y0 [dict get $g cy]
    foreach n [dict keys $ys] {
        set y [expr {$y0 + [dict get $ys $n]}]
        set xs {}
        foreach c $cols m $nets {
            if {$m eq $n} {v1 $c $y; lappend xs $c}
        }
        if {[dict exists $ext $n]} {lappend xs {*}[dict get $ext $n]}
        set xs [lsort -real $xs]
        R m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $h / 2}] \
             [expr {[lindex $xs end] + 0.2}] [expr {$y + $h / 2}]
    }
}

# m1 bar over the top (or bottom) gate contacts from x1 to x2, 0.36 tall,
# growing away from the channel. Returns its centre y.
proc gbar {g side x1 x2} {
    if {$x2 eq ""} {set x2 $x1}
    if {$side eq "top"} {
        set y1 [dict get $g gty]; set y2 [expr {$y1 + 0.36}]
    } else {
        set y2 [dict get $g gby]; set y1 [expr {$y2 - 0.36}]
    }
    R m1 [expr {$x1 - 0.16}] $y1 [expr {$x2 + 0.16}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# mcon on a gate contact drawn without its metal
proc gcon {g side x} {
    if {$side eq "top"} {
        set y [expr {[dict get $g gty] + 0.115}]
    } else {
        set y [expr {[dict get $g gby] - 0.115}]
    }
    sq mcon $x $y 0.17
}

# m2 from x1 to x2 at y, h tall, with a via2 to m3 at x2
proc to3 {x1 x2 y {h 0.5}} {
    R m2 $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
    v2 $x2 $y
}

# y of a bus, off from the middle of a device's columns
proc by {g off} {return [expr {[dict get $g cy] + $off}]}

proc col {g i} {return [lindex [dict get $g cols] $i]}
proc gx {g side i} {return [lindex [dict get $g [expr {$side eq "top" ? "gt" : "gb"}]] $i]}

# ---------------------------------------------------------------- floorplan

load rtwo_tap
set xc 21.0
# rows, bottom to top: bank switch, decap, header, equaliser and kick, CCIP
# (always-on N and P, range-B P, its header and footer, range-B N)
set yS 3.5; set yC 12.25; set yH 24.75; set yE 36.3; set yN 43.1; set yP 49.05
# lp and ln spines (m3), and the met4 pads 40 um apart, one per line
set xlp [expr {$xc - 8.9}]; set xln [expr {$xc + 8.9}]
set pitch 40.0
# supply rails (m3), both sides; bias resistors between core and rails
foreach {n d} {vss 15.5 vsw 17.3 vdd 19.1 r 13.5} {
    set x${n}L [expr {$xc - $d}]; set x${n}R [expr {$xc + $d}]
}
# control trunks (m3) from the bottom edge
set xkick [expr {$xc - 10.4}]; set xpwr [expr {$xc - 11.4}]
set xdum  [expr {$xc + 10.4}]; set xeq  [expr {$xc + 12.0}]
set xbank [expr {$xc + 3.4}]
# bank buses inside the switch; the resistors' lower ends between them
set ybp [expr {$yS - 0.2}]; set ybn [expr {$yS - 1.4}]
set yR [expr {$yS - 0.8 + 23.5}]
set ym4 [expr {$yR + 23.5}]
# row buses of the equaliser and kick
set ylpE [expr {$yE - 1.3}]; set ylnE [expr {$yE + 1.3}]

# ---------------------------------------------------------------- devices

# CCIP: four strips, one for each half (always-on, range B) and polarity.
# In each strip the two inverters' fingers sit in pairs about a common
# centre, ABBA. A drives lp (gate ln), B drives ln (gate lp). Drains and
# gates carry no generator metal: each side of a strip holds one net only,
# so lp and ln never run side by side. Finger widths: always-on 4.1 (P) and
# 2.75 (N), range B 4.75 (P) and 3.2 (N), four fingers an inverter.
set pairs {A B B A}
set ccopt {l 0.35 nf 8 viasrc 0 viadrn 50 viagate 0}
# place a cell of geometry g0 (drawn at the origin) with its bottom gap above y
proc above {g0 y gap} {return [expr {$y + $gap - [lindex [dict get $g0 bb] 1]}]}
proc top {g} {return [lindex [dict get $g bb] 3]}
set g0 [cell rtwo_tap_ccn sky130_fd_pr__nfet_01v8_lvt [dict merge $ccopt {w 2.75}]]
set ccn [put rtwo_tap_ccn $xc $yN]
set g0 [cell rtwo_tap_ccp sky130_fd_pr__pfet_01v8_lvt [dict merge $ccopt {w 4.1}]]
# 1.8 above the NMOS strip: its supply bus clears the resistors' upper ends at ym4
set yP [above $g0 [top $ccn] 1.8]
set ccp [put rtwo_tap_ccp $xc $yP]
set g0 [cell rtwo_tap_cbp sky130_fd_pr__pfet_01v8_lvt [dict merge $ccopt {w 4.75}]]
set yPB [above $g0 [top $ccp] 1.4]
set cbp [put rtwo_tap_cbp $xc $yPB]
# range-B header (hvt, vsw to vsb) and footer (vnb to vssa), then the range-B NMOS strip on top
set g0 [cell rtwo_tap_mhb sky130_fd_pr__pfet_01v8_hvt {w 10 l 0.15 nf 8}]
set yHB [above $g0 [top $cbp] 1.4]
set mhb [put rtwo_tap_mhb $xc $yHB]
set g0 [cell rtwo_tap_mfb sky130_fd_pr__nfet_01v8 {w 6 l 0.15 nf 8}]
set yFB [above $g0 [top $mhb] 1.4]
set mfb [put rtwo_tap_mfb $xc $yFB]
set g0 [cell rtwo_tap_cbn sky130_fd_pr__nfet_01v8_lvt [dict merge $ccopt {w 3.2}]]
set yNB [above $g0 [top $mfb] 1.11]
set cbn [put rtwo_tap_cbn $xc $yNB]
# bank_on's inverter for the range-B header, left of the lp spine: the
# mirror of the equaliser's inverter
cell rtwo_tap_mpib sky130_fd_pr__pfet_01v8 {w 1 l 0.18 nf 1 botc 0}
set mpib [put rtwo_tap_mpib [expr {$xc - 10.6}] [expr {$yHB + 3.2}] 1]
cell rtwo_tap_mnib sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 botc 0}
set mnib [put rtwo_tap_mnib [expr {$xc - 10.6}] [expr {$yHB - 3.5}] 1]

# equaliser row: MK, MEN, MEP, MKD; kick and dummy mirrored about the axis
set nomet {viasrc 0 viadrn 0 topc 0 botc 1}
set men [dev rtwo_tap_men sky130_fd_pr__nfet_01v8_lvt [dict merge {w 4 l 0.35 nf 4} $nomet] [expr {$xc - 3.685}] $yE]
set mep [dev rtwo_tap_mep sky130_fd_pr__pfet_01v8_lvt [dict merge {w 4 l 0.35 nf 8} $nomet] [expr {$xc + 2.325}] $yE]
cell rtwo_tap_mk sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 2 viasrc 0}
set mk  [put rtwo_tap_mk [expr {$xc - 7.6}] $yE]
set mkd [put rtwo_tap_mk [expr {$xc + 7.6}] $yE 1]

# equaliser's inverter beside the header
set mpie [dev rtwo_tap_mpie sky130_fd_pr__pfet_01v8 {w 4 l 0.18 nf 1 botc 0} [expr {$xc + 10.6}] [expr {$yH + 3.2}]]
set mnie [dev rtwo_tap_mnie sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 botc 0} [expr {$xc + 10.6}] [expr {$yH - 3.5}]]

# header (34 fingers of 12 um: the drop at ff_hot in range B) and decap
set mh [dev rtwo_tap_mh sky130_fd_pr__pfet_01v8_hvt {w 12 l 0.15 nf 34} $xc $yH]
set mc [dev rtwo_tap_mc sky130_fd_pr__nfet_01v8 {w 8 l 2 nf 4 botc 0} $xc $yC]

# bank switch and its bias devices; the bias devices' top gate contacts
# line up with the switch's
# bp straps (even columns) on the upper part, bn straps on the lower part
set ms [dev rtwo_tap_ms sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8 viadrn -50 viasrc +50} $xc $yS]
set mb0 [cell rtwo_tap_mb sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 botc 0}]
set yB [expr {[dict get $ms gty] - [dict get $mb0 gty]}]
set mbp [put rtwo_tap_mb [expr {$xc - 5}] $yB]
set mbn [put rtwo_tap_mb [expr {$xc + 5}] $yB 1]

# bank bias resistors: upper end lp (ln), lower end bp (bn)
cell rtwo_tap_rb sky130_fd_pr__res_high_po_0p35 {l 45}
put rtwo_tap_rb $xrL $yR
put rtwo_tap_rb $xrR $yR

# ---------------------------------------------------------------- CCIP

# One strip of finger width w. Even columns the supply, odd the drain of
# one finger pair. Side top holds net ttop (gates and drains), the bottom the
# other net; each side is one m2 plate out to its spine. The supply bus runs
# across the middle to the rails (the ring tapped on it), or for a range-B
# strip to the strap at x = straps (the ring, the body, tied elsewhere).
proc ccip {g pairs ttop sup w {straps {}}} {
    global xlp xln xvswL xvswR xvssL xvssR
    set bare {}
    set tbot [expr {$ttop eq "lp" ? "ln" : "lp"}]
    set xs [dict create lp $xlp ln $xln]
    set cy [dict get $g cy]
    set yst [expr {$cy + $w / 2.0 - 0.25}]; set ysb [expr {$cy - $w / 2.0 + 0.25}]
    set ext [dict create $ttop [list [dict get $xs $ttop]] $tbot [list [dict get $xs $tbot]]]
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        set dnet [expr {[lindex $pairs $k] eq "A" ? "lp" : "ln"}]
        set gnet [expr {$dnet eq "lp" ? "ln" : "lp"}]
        set xm [col $g [expr {2 * $k + 1}]]
        # drain stub on its net's side
        set ys [expr {$dnet eq $ttop ? $yst : $ysb}]
        stub $xm $ys
        dict lappend ext $dnet $xm
        # gate bar on the other side, over the pair's contacts and its drain
        set side [expr {$gnet eq $ttop ? "top" : "bot"}]
        set gxs [list $xm]
        foreach f [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set x [gx $g $side $f]
            if {$x ne ""} {gcon $g $side $x; lappend gxs $x}
        }
        set gxs [lsort -real $gxs]
        set yb [gbar $g $side [lindex $gxs 0] [lindex $gxs end]]
        set other [expr {$side eq "top" ? "bot" : "top"}]
        foreach f [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set x [gx $g $other $f]
            if {$x ne ""} {lappend bare $other $x}
        }
        v1 $xm $yb
        dict lappend ext $gnet {*}$gxs
    }
    # plates: top from the stubs to the gate bar's top, bottom likewise
    set yt1 [expr {$yst - 0.18}]; set yt2 [expr {[dict get $g gty] + 0.36}]
    set yb1 [expr {[dict get $g gby] - 0.36}]; set yb2 [expr {$ysb + 0.18}]
    foreach {n y1 y2} [list $ttop $yt1 $yt2 $tbot $yb1 $yb2] {
        set v [lsort -real [dict get $ext $n]]
        R m2 [expr {[lindex $v 0] - 0.25}] $y1 [expr {[lindex $v end] + 0.25}] $y2
        v2 [dict get $xs $n] [expr {($y1 + $y2) / 2.0}]
    }
    # supply bus across the middle
    set nets {}
    for {set i 0} {$i < [llength [dict get $g cols]]} {incr i} {
        lappend nets [expr {$i % 2 ? "-" : $sup}]
    }
    if {$straps ne ""} {
        sd $g $nets [dict create $sup 0] 0.3 [dict create $sup $straps]
        foreach x $straps {v2 $x $cy}
        return $bare
    }
    if {$sup eq "vsw"} {set rails [list $xvswL $xvswR]} else {set rails [list $xvssL $xvssR]}
    sd $g $nets [dict create $sup 0] 0.3 [dict create $sup $rails]
    foreach x $rails {v2 $x $cy}
    foreach r [dict get $g ring] {ringtap $r $cy}
    return $bare
}

# Cut the unused gate contact heads of a strip of finger width w back to the
# poly end cap: each finger is contacted on its bar's side only.
proc bare {name g heads w} {
    set x0 [dict get $g x]; set y0 [dict get $g y]
    set yt [expr {[dict get $g gty] - $y0}]; set yb [expr {[dict get $g gby] - $y0}]
    load $name
    foreach {side x} $heads {
        set x [expr {$x - $x0}]
        # fingers w wide about y = 0: keep 0.13 of poly past the diffusion
        set yc [expr {$w / 2.0 + 0.13}]
        if {$side eq "top"} {
            set y1 $yc; set y2 [expr {$yt + 0.3}]
        } else {
            set y1 [expr {$yb - 0.3}]; set y2 [expr {-$yc}]
        }
        box values [expr {$x - 0.175}]um ${y1}um [expr {$x + 0.175}]um ${y2}um
        erase poly; erase polycont; erase locali
    }
    save $name
    load rtwo_tap
}

# range-B straps (m3) right of the strips, inside the ln spine: vsb from the
# PMOS strip up to the header's drains, vnb from the footer's drains up to
# the NMOS strip
set xsb [expr {max([lindex [dict get $cbp bb] 2], [lindex [dict get $mhb bb] 2]) + 0.5}]
set xnb [expr {max([lindex [dict get $cbn bb] 2], [lindex [dict get $mfb bb] 2]) + 1.2}]

# always-on strips face each other with lp (N upside down, lp on top); the
# range-B PMOS strip faces the always-on one with ln
bare rtwo_tap_ccn $ccn [ccip $ccn $pairs lp vssa 2.75] 2.75
bare rtwo_tap_ccp $ccp [ccip $ccp $pairs ln vsw 4.1] 4.1
bare rtwo_tap_cbp $cbp [ccip $cbp $pairs lp vsb 4.75 $xsb] 4.75
bare rtwo_tap_cbn $cbn [ccip $cbn $pairs lp vnb 3.2 $xnb] 3.2

# the range-B strips' rings (their bodies): the PMOS one joins the always-on
# PMOS ring (vsw) in li, the NMOS one the footer's ring (vssa)
foreach {a b} [list $ccp $cbp $mfb $cbn] {
    foreach x [dict get $a ring] {
        R li [expr {$x - 0.085}] [expr {[lindex [dict get $a bb] 3] - 0.3}] [expr {$x + 0.085}] [expr {[lindex [dict get $b bb] 1] + 0.3}]
    }
}

# range-B header: even columns vsw (bus to the right rail, ring tapped on it),
# odd vsb (bus to the strap); gate bar below, out to bank_b on the left
set n {}
foreach c [dict get $mhb cols] {lappend n [expr {[llength $n] % 2 ? "vsb" : "vsw"}]}
sd $mhb $n {vsw 2.5 vsb -2.5} 1.0 [dict create vsw [list {*}[dict get $mhb ring] $xvswR] vsb $xsb]
v2 $xvswR [by $mhb 2.5]
v2 $xsb [by $mhb -2.5]
foreach r [dict get $mhb ring] {ringtap $r [by $mhb 2.5]}
R m3 [expr {$xsb - 0.2}] [expr {[dict get $cbp cy] - 0.2}] [expr {$xsb + 0.2}] [expr {[by $mhb -2.5] + 0.2}]
# range-B footer: even columns vssa, odd vnb
set n {}
foreach c [dict get $mfb cols] {lappend n [expr {[llength $n] % 2 ? "vnb" : "vssa"}]}
sd $mfb $n {vnb 1.5 vssa -1.5} 0.8 [dict create vssa [list {*}[dict get $mfb ring] $xvssR] vnb $xnb]
v2 $xvssR [by $mfb -1.5]
v2 $xnb [by $mfb 1.5]
foreach r [dict get $mfb ring] {ringtap $r [by $mfb -1.5]}
R m3 [expr {$xnb - 0.2}] [expr {[by $mfb 1.5] - 0.2}] [expr {$xnb + 0.2}] [expr {[dict get $cbn cy] + 0.2}]

# bank_on's inverter: column 0 vdda / vssa to the left rails, column 1 bank_b
set xg [expr {$xc - 12.0}]
set xib [col $mpib 1]
# (1 um wide: narrow buses, clear of each other and of the gate bar)
sd $mpib {vdda bank_b} {bank_b 0.2 vdda -0.35} 0.26 \
    [dict create bank_b $xib vdda [list $xvddL [lindex [dict get $mpib ring] 0]]]
v2 $xvddL [by $mpib -0.35]
sd $mnib {vssa bank_b} {bank_b 0.5 vssa -0.5} 0.4 [dict create bank_b $xib vssa $xvssL]
v2 $xvssL [by $mnib -0.5]
ringtap [lindex [dict get $mpib ring] 0] [by $mpib -0.35]
ringtap [lindex [dict get $mnib ring] 0] [by $mnib -0.5]
# gates to the bank_on trunk at xg
set y [gbar $mpib top $xg [gx $mpib top 0]]
v13 $xg $y -1
set y [gbar $mnib top $xg [gx $mnib top 0]]
v13 $xg $y -1
set ybon_lo [expr {$y - 0.2}]
# output: m3 at xi from the pair down to the header's gate bar, m2 across to
# the bar's left end
# the header's gates alternate top and bottom (L = 0.15): a bar on each side
# out to x = xlp + 0.8, joined there in m2
set xbb [expr {$xlp + 0.8}]
set yhb [gbar $mhb bot $xbb [gx $mhb bot end]]
set yht [gbar $mhb top $xbb [gx $mhb top end]]
v1 $xbb $yht
R m2 [expr {$xbb - 0.18}] $yhb [expr {$xbb + 0.18}] $yht
v2 $xib [by $mpib 0.2]; v2 $xib [by $mnib 0.5]
R m3 [expr {$xib - 0.2}] [expr {$yhb - 0.2}] [expr {$xib + 0.2}] [expr {[by $mpib 0.2] + 0.2}]
v2 $xib $yhb
R m2 [expr {$xib - 0.2}] [expr {$yhb - 0.14}] [expr {$xlp + 0.8}] [expr {$yhb + 0.14}]
v1 [expr {$xlp + 0.8}] $yhb
# footer's gate bar out to the bank_on trunk
set yfb [gbar $mfb bot $xg [gx $mfb bot end]]
v13 $xg $yfb -1
set yft [gbar $mfb top $xg $xbank]
v13 $xg $yft -1
set ybon_hi [expr {$yft + 0.2}]

# ---------------------------------------------------------------- equaliser and kick

# row buses: lp below the middle, ln above; stubs on the columns
# MEN: even columns lp, odd ln; MEP the other way, so lp and ln see alike
set xlpE {}; set xlnE {}
set i 0
foreach c [dict get $men cols] {
    if {$i % 2} {stub $c $ylnE; lappend xlnE $c} else {stub $c $ylpE; lappend xlpE $c}
    incr i
}
set i 0
foreach c [dict get $mep cols] {
    if {$i % 2} {stub $c $ylpE; lappend xlpE $c} else {stub $c $ylnE; lappend xlnE $c}
    incr i
}
# kick and dummy: middle column lp (ln), outer ones vssa
stub [col $mk 1] $ylpE; lappend xlpE [col $mk 1] $xlp
stub [col $mkd 1] $ylnE; lappend xlnE [col $mkd 1] $xln
foreach {n xs y} [list lp $xlpE $ylpE ln $xlnE $ylnE] {
    set xs [lsort -real $xs]
    R m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
}
v2 $xlp $ylpE; v2 $xln $ylnE
sd $mk {vssa - vssa} [dict create vssa 0] 0.4 [dict create vssa $xvssL]
sd $mkd {vssa - vssa} [dict create vssa 0] 0.4 [dict create vssa [list $xdum $xvssR]]
v2 $xvssL $yE; v2 $xvssR $yE; v2 $xdum $yE
ringtap [lindex [dict get $mk ring] 0] $yE
ringtap [lindex [dict get $mkd ring] 1] $yE
# kick gate: finger 0 below, 1 above, to the kick trunk on the left
set yt [gbar $mk top $xkick [gx $mk top 0]]
set yb [gbar $mk bot $xkick [gx $mk bot 0]]
v13 $xkick $yt -1
v13 $xkick $yb -1
set ykick_top $yt
# dummy gate: both to vssa through a short m3 strap on the right
set yt [gbar $mkd top [gx $mkd top 0] $xdum]
set yb [gbar $mkd bot [gx $mkd bot 0] $xdum]
v13 $xdum $yt
v13 $xdum $yb
R m3 [expr {$xdum - 0.2}] [expr {$yb - 0.2}] [expr {$xdum + 0.2}] [expr {$yt + 0.2}]
# MEN's ring to MK's (vssa), MEP's ring to the header's (vdda), in li
set y [expr {$yE + 0.3}]
R li [lindex [dict get $mk ring] 1] [expr {$y - 0.15}] [lindex [dict get $men ring] 0] [expr {$y + 0.15}]
set x [lindex [dict get $mep ring] 0]
R li [expr {$x - 0.085}] [expr {[lindex [dict get $mh bb] 3] - 0.3}] [expr {$x + 0.085}] [expr {[lindex [dict get $mep bb] 1] + 0.3}]

# MEN gate eq, MEP gate eqb: bars under the row
set yeqb [gbar $mep bot [gx $mep bot 0] [gx $mep bot end]]
set yeqn [gbar $men bot [gx $men bot 0] [gx $men bot end]]
# eq: trunk up the right side, m3 across under the row, down onto MEN's bar
set yeqx [expr {$yE - 3.3}]
set x [gx $men bot end]
v13 [expr {$x + 0.44}] $yeqn
R m3 [expr {$x + 0.24}] [expr {$yeqx - 0.2}] [expr {$x + 0.64}] $yeqn
R m3 [expr {$x + 0.24}] [expr {$yeqx - 0.2}] [expr {$xeq + 0.2}] [expr {$yeqx + 0.2}]
set yeq_top [expr {$yeqx + 0.2}]
# eqb: m3 up from the inverter, m2 across, up onto MEP's bar
set yeqbx [expr {$yE - 4.0}]
set xb [gx $mep bot end]
set xi [col $mpie 0]
set xi_eq $xi

# inverter: column 0 eqb, column 1 vdda / vssa
sd $mpie {eqb vdda} {eqb 0.5 vdda -0.5} 0.4 \
    [dict create eqb $xi vdda [list $xvddR [lindex [dict get $mh ring] 1]]]
v2 $xvddR [by $mpie -0.5]
sd $mnie {eqb vssa} {eqb 0.5 vssa -0.5} 0.4 [dict create eqb $xi vssa $xvssR]
v2 $xvssR [by $mnie -0.5]
v2 $xi [by $mpie 0.5]; v2 $xi [by $mnie 0.5]
R m3 [expr {$xi - 0.2}] [expr {[by $mnie 0.5] - 0.2}] [expr {$xi + 0.2}] [expr {$yeqbx + 0.2}]
to3 $xb $xi $yeqbx 0.4
R m2 [expr {$xb - 0.2}] [expr {$yeqbx - 0.2}] [expr {$xb + 0.2}] $yeqb
v1 $xb $yeqb
set y [gbar $mpie top [gx $mpie top 0] $xeq]
v13 $xeq $y
set y [gbar $mnie top [gx $mnie top 0] $xeq]
v13 $xeq $y
ringtap [lindex [dict get $mpie ring] 1] [by $mpie -0.5]
ringtap [lindex [dict get $mnie ring] 1] [by $mnie -0.5]
# MPIE's well joins the header's (both vdda)
lassign [dict get $mpie bb] x1 y1 x2 y2
R nwell [lindex [dict get $mh bb] 2] $y1 [expr {$x1 + 0.5}] $y2

# ---------------------------------------------------------------- header and decap

set n {}
foreach c [dict get $mh cols] {lappend n [expr {[llength $n] % 2 ? "vsw" : "vdda"}]}
# right of the header lies the equaliser's inverter: buses to the left rails
sd $mh $n {vdda 2.5 vsw -2.5} 1.0 [dict create vdda [list $xvddL [lindex [dict get $mh ring] 1]] vsw $xvswL]
v2 $xvddL [by $mh 2.5]
v2 $xvswL [by $mh -2.5]
set yt [gbar $mh top $xpwr [gx $mh top end]]
set yb [gbar $mh bot $xpwr [gx $mh bot end]]
v13 $xpwr $yt -1
v13 $xpwr $yb -1
set ypwr_top $yt
foreach r [dict get $mh ring] {ringtap $r [by $mh 2.5]}

set n {}
foreach c [dict get $mc cols] {lappend n vssa}
sd $mc $n {vssa 0} 1.0 [dict create vssa [list $xvssL $xvssR]]
foreach x [list $xvssL $xvssR] {v2 $x [by $mc 0]}
foreach r [dict get $mc ring] {ringtap $r [by $mc 0]}
# decap gate to vsw on both sides
set yt [gbar $mc top [gx $mc top 0] [gx $mc top end]]
R m1 [expr {$xvswL - 0.5}] [expr {$yt - 0.18}] [expr {$xvswR + 0.5}] [expr {$yt + 0.18}]
v13 $xvswL $yt -1
v13 $xvswR $yt

# ---------------------------------------------------------------- bank switch

# MS: even columns bp, odd bn; bp bus on to RBP's lower end, bn to RBN's
set n {}
foreach c [dict get $ms cols] {lappend n [expr {[llength $n] % 2 ? "bn" : "bp"}]}
sd $ms $n [dict create bp [expr {$ybp - $yS}] bn [expr {$ybn - $yS}]] 0.4 \
    [dict create bp $xrL bn $xrR]
v1 $xrL $ybp; v1 $xrR $ybn
# bank_on: one top bar over MBP, MS and MBN; the bottom bar to the trunk
set yt [gbar $ms top [gx $mbp top 0] [gx $mbn top 0]]
set yb [gbar $ms bot [gx $ms bot 0] $xbank]
v13 $xbank $yt
v13 $xbank $yb
set ybank_top $yt
# bias devices: the column nearer the axis vssa, its bus on to the switch's
# ring and the rail; the outer column to bp (bn) through a short m3 link
set xbl [expr {[lindex [dict get $mbp bb] 0] - 0.3}]
set xbr [expr {[lindex [dict get $mbn bb] 2] + 0.3}]
sd $mbp {bp vssa} {bp 0.22 vssa -0.22} 0.26 \
    [dict create bp $xbl vssa [list $xvssL [lindex [dict get $ms ring] 0]]]
sd $mbn {vssa bn} {bn 0.22 vssa -0.22} 0.26 \
    [dict create bn $xbr vssa [list $xvssR [lindex [dict get $ms ring] 1]]]
foreach {x g} [list $xbl $mbp $xbr $mbn] yl [list $ybp $ybn] {
    v2 $x [by $g 0.22]; v2 $x $yl
    R m3 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] [by $g 0.22]
}
v2 $xvssL [by $mbp -0.22]; v2 $xvssR [by $mbn -0.22]
ringtap [lindex [dict get $ms ring] 0] [by $mbp -0.22]
ringtap [lindex [dict get $ms ring] 1] [by $mbn -0.22]
ringtap [lindex [dict get $mbp ring] 0] [by $mbp -0.22]
ringtap [lindex [dict get $mbn ring] 1] [by $mbn -0.22]

# ---------------------------------------------------------------- spines, rails and ports

proc trunk {x y1 y2 w} {R m3 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
# lp and ln: spine from the row buses up to met4, the resistors' upper ends
# on the way, met4 up over the spine to the top edge and out to a small pad
# over each line (no met4 beside the rails: lp and ln load alike)
set ytop [expr {[lindex [dict get $cbn bb] 3] + 0.5}]
set ytop [expr {max($ytop, $yR + 25.41)}]
set yspine [expr {max($ym4, [dict get $cbn gty] + 0.36) + 0.2}]
trunk $xlp [expr {$ylpE - 0.2}] $yspine 0.5
trunk $xln [expr {$ylnE - 0.2}] $yspine 0.5
foreach {x xr xp} [list $xlp $xrL [expr {$xc - $pitch / 2}] $xln $xrR [expr {$xc + $pitch / 2}]] {
    v3 $x $ym4
    v1 $xr $ym4; v2 $xr $ym4; v3 $xr $ym4
    sq m3 $xr $ym4 0.6
    R m4 $x [expr {$ym4 - 0.3}] $xr [expr {$ym4 + 0.3}]
    R m4 [expr {$x - 0.25}] [expr {$ym4 - 0.3}] [expr {$x + 0.25}] $ytop
    R m4 $x [expr {$ytop - 1.0}] $xp $ytop
    R m4 [expr {$xp - 1.0}] [expr {$ytop - 1.0}] [expr {$xp + 1.0}] $ytop
}
trunk $xvssL 0 [expr {[by $mnib -0.5] + 0.5}] 1.2
trunk $xvssR 0 [expr {[by $mfb -1.5] + 0.5}] 1.2
trunk $xvswL 0 [expr {$yP + 0.5}] 1.2
trunk $xvswR 0 [expr {[by $mhb 2.5] + 0.6}] 1.2
trunk $xvddL 0 [expr {[by $mpib -0.35] + 0.5}] 1.2
trunk $xvddR 0 [expr {[by $mpie -0.5] + 0.5}] 1.2
# bank_on up to the range-B footer: from the bank switch's trunk on met4
# inside the spines, down onto the footer's top gate bar; the bars reach the
# inverter's gates through an m3 trunk at xg
trunk $xg $ybon_lo $ybon_hi 0.4
v3 $xbank 1.6
v13 $xbank $yft
R m3 [expr {$xbank - 0.2}] [expr {$yft - 0.2}] [expr {$xbank + 0.2}] [expr {$yft + 0.8}]
v3 $xbank [expr {$yft + 0.6}]
R m4 [expr {$xbank - 0.2}] 1.4 [expr {$xbank + 0.2}] [expr {$yft + 0.8}]
trunk $xkick 0 [expr {$ykick_top + 0.2}] 0.4
trunk $xbank 0 [expr {$ybank_top + 0.2}] 0.4
trunk $xeq 0 $yeq_top 0.4
trunk $xpwr 0 [expr {$ypwr_top + 0.2}] 0.4

# ports in the schematic's order, on metal in the top cell
proc pin {name layer x1 y1 x2 y2 idx} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}
# internal nets keep their names in the extracted netlist
proc tag {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}
tag eqb m3 $xi_eq [expr {$yeqbx + 0.1}]
tag vsb m3 $xsb [expr {[dict get $cbp cy] + 1.0}]
tag vnb m3 $xnb [expr {[dict get $cbn cy] - 1.0}]
tag bank_b m3 $xib [expr {[by $mpib 0] - 1.0}]
set xp [expr {$xc - $pitch / 2}]
pin lp m4 [expr {$xp - 1.0}] [expr {$ytop - 1.0}] [expr {$xp + 1.0}] $ytop 1
set xp [expr {$xc + $pitch / 2}]
pin ln m4 [expr {$xp - 1.0}] [expr {$ytop - 1.0}] [expr {$xp + 1.0}] $ytop 2
pin bp m2 [expr {$xrL - 0.2}] [expr {$ybp - 0.2}] [expr {$xrL + 0.2}] [expr {$ybp + 0.2}] 3
pin bn m2 [expr {$xrR - 0.2}] [expr {$ybn - 0.2}] [expr {$xrR + 0.2}] [expr {$ybn + 0.2}] 4
pin kick m3 [expr {$xkick - 0.2}] 0 [expr {$xkick + 0.2}] 1.0 5
pin eq m3 [expr {$xeq - 0.2}] 0 [expr {$xeq + 0.2}] 1.0 6
pin pwr_b m3 [expr {$xpwr - 0.2}] 0 [expr {$xpwr + 0.2}] 1.0 7
pin bank_on m3 [expr {$xbank - 0.2}] 0 [expr {$xbank + 0.2}] 1.0 8
pin vsw m3 [expr {$xvswL - 0.6}] 0 [expr {$xvswL + 0.6}] 1.0 9
pin vdda m3 [expr {$xvddL - 0.6}] 0 [expr {$xvddL + 0.6}] 1.0 10
pin vssa m3 [expr {$xvssL - 0.6}] 0 [expr {$xvssL + 0.6}] 1.0 11

# ---------------------------------------------------------------- write

select top cell
save rtwo_tap
gds write rtwo_tap.gds
quit -noprompt
