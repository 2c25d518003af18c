# Luzrot tap (rtwo_tap): drawn with the kit's device generators, wired by hand.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rtwo_tap.tcl
# Writes build/layout/rtwo_tap.gds (and the device cells as .mag beside it).
# Units are um. The cell is mirrored about x = xc: lp on the left, ln on the right.
# m2 runs across, m3 down; lp and ln leave on met4 at the top edge.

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

# li guard ring to m2: mcon, m1 pad, via1
proc ringtap {x y} {
    sq mcon $x $y 0.17
    v1 $x $y
}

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
            viali {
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
    R m1 [expr {$x1 - 0.13}] $y1 [expr {$x2 + 0.13}] $y2
    return [expr {($y1 + $y2) / 2.0}]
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
set xc 32.0
# rows, bottom to top
set yD 6.5;  set yH 19.5; set yS 30.5; set yK 38.0
set yMN 45.0; set yMP 52.5; set yN 59.5; set yP 66.0
set ytop 70.5
# m3 trunks, left and right of the axis
# (lp and ln nearest the core, which keeps their buses short)
set xbp  6.0;  set xvssL  8.5; set xvswL 11.0; set xvddL 13.5; set xlp 19.0
set xbn  58.0; set xvssR 55.5; set xvswR 53.0; set xvddR 50.5; set xln 45.0
# core signals on m3, down to the bottom edge
set xkick 28.6; set xbank 35.3; set xeqb 36.5; set xeq 37.5; set xpwr 41.5
set xdum  35.4

# ---------------------------------------------------------------- devices

# CCIP: both inverters in one strip each, fingers in pairs about a common
# centre, ABBA ABBA ABBA. A drives lp (gate ln), B drives ln (gate lp).
set pairsP {A B B A A B B A A B B A}
set pairsN {A B B A A B B A}
set ccp [dev rtwo_tap_ccp sky130_fd_pr__pfet_01v8_lvt {w 3 l 0.35 nf 24} $xc $yP]
set ccn [dev rtwo_tap_ccn sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.35 nf 16} $xc $yN]

# equaliser and its inverter
set mep  [dev rtwo_tap_mep  sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 8 botc 0} $xc $yMP]
set men  [dev rtwo_tap_men  sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.35 nf 4 botc 0} $xc $yMN]
set mpie [dev rtwo_tap_mpie sky130_fd_pr__pfet_01v8 {w 4 l 0.18 nf 1 botc 0} 40.0 $yMP]
set mnie [dev rtwo_tap_mnie sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 botc 0} 40.0 $yMN]

# kick on lp and its dummy on ln, mirrored about the axis
cell rtwo_tap_mk sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 2}
set mk  [put rtwo_tap_mk [expr {$xc - 5}] $yK]
set mkd [put rtwo_tap_mk [expr {$xc + 5}] $yK 1]

# bank switch and its bias devices; the bias devices' top gate contacts
# line up with the switch's
set ms [dev rtwo_tap_ms sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8} $xc $yS]
set mb0 [cell rtwo_tap_mb sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 botc 0}]
set yB [expr {[dict get $ms gty] - [dict get $mb0 gty]}]
set mbp [put rtwo_tap_mb [expr {$xc - 8}] $yB]
set mbn [put rtwo_tap_mb [expr {$xc + 8}] $yB 1]

# header and decap
set mh [dev rtwo_tap_mh sky130_fd_pr__pfet_01v8_hvt {w 10 l 0.15 nf 34} $xc $yH]
set mc [dev rtwo_tap_mc sky130_fd_pr__nfet_01v8 {w 8 l 4 nf 4 botc 0} $xc $yD]

# bank bias resistors, one each side
set yR 40.0
cell rtwo_tap_rb sky130_fd_pr__res_high_po_0p35 {l 45}
put rtwo_tap_rb 3.0 $yR
put rtwo_tap_rb 61.0 $yR

# ---------------------------------------------------------------- CCIP

# columns: even vsw / vssa, odd the drain of one finger pair
proc ccip {g pairs sup sdy} {
    global xlp xln
    set nets {}
    for {set i 0} {$i < [llength [dict get $g cols]]} {incr i} {
        if {$i % 2 == 0} {
            lappend nets $sup
        } else {
            lappend nets [expr {[lindex $pairs [expr {$i / 2}]] eq "A" ? "lp" : "ln"}]
        }
    }
    sd $g $nets [dict create lp $sdy $sup 0 ln [expr {-$sdy}]] 0.5 \
        [dict create lp $xlp ln $xln]
    # A gates (ln) on top, B gates (lp) underneath, one bar per pair
    set yt 0; set yb 0; set at {}; set bt {}
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        set f0 [expr {2 * $k}]; set f1 [expr {$f0 + 1}]
        set xm [col $g [expr {$f0 + 1}]]
        # the bar reaches the pair's drain column even if a finger is missing
        set yt [gbar $g top [gx $g top $f0] [expr {max([gx $g top $f0], $xm)}]]
        set yb [gbar $g bot [gx $g bot $f0] [expr {max([gx $g bot $f0], $xm)}]]
        gbar $g top $xm [gx $g top $f1]
        gbar $g bot $xm [gx $g bot $f1]
        if {[lindex $pairs $k] eq "A"} {
            v1 $xm $yt; lappend at $xm
        } else {
            v1 $xm $yb; lappend bt $xm
        }
    }
    R m2 [expr {[lindex $at 0] - 0.2}] [expr {$yt - 0.18}] $xln [expr {$yt + 0.18}]
    R m2 $xlp [expr {$yb - 0.18}] [expr {[lindex $bt end] + 0.2}] [expr {$yb + 0.18}]
    v2 $xln $yt
    v2 $xlp $yb
    return [list $yt $yb]
}

ccip $ccp $pairsP vsw 0.9
ccip $ccn $pairsN vssa 0.9
# lp, ln and supply buses of the strips to the trunks
foreach g [list $ccp $ccn] {
    v2 $xlp [by $g 0.9]
    v2 $xln [by $g -0.9]
}
to3 [col $ccp 0] $xvswL [by $ccp 0]
to3 [col $ccp end] $xvswR [by $ccp 0]
to3 [col $ccn 0] $xvssL [by $ccn 0]
to3 [col $ccn end] $xvssR [by $ccn 0]
foreach g [list $ccp $ccn] {
    foreach r [dict get $g ring] {ringtap $r [by $g 0]}
}

# ---------------------------------------------------------------- equaliser

# MEP: even columns ln, odd lp; MEN the other way, so lp and ln see alike
set n {}
foreach c [dict get $mep cols] {lappend n [expr {[llength $n] % 2 ? "lp" : "ln"}]}
sd $mep $n {lp 1.4 ln -1.4} 0.4 [dict create lp $xlp ln $xln]
v2 $xlp [by $mep 1.4]; v2 $xln [by $mep -1.4]
set n {}
foreach c [dict get $men cols] {lappend n [expr {[llength $n] % 2 ? "ln" : "lp"}]}
sd $men $n {lp 1.4 ln -1.4} 0.4 [dict create lp $xlp ln $xln]
v2 $xlp [by $men 1.4]; v2 $xln [by $men -1.4]

# MEP gate eqb, MEN gate eq
set y [gbar $mep top [gx $mep top 0] $xeqb]
v13 $xeqb $y
set yeqb_top $y
set y [gbar $men top [gx $men top 0] $xeq]
v13 $xeq $y
# inverter: column 0 eqb, column 1 vdda / vssa
sd $mpie {eqb vdda} {eqb 0.5 vdda -0.5} 0.4 [dict create eqb $xeqb vdda $xvddR]
v2 $xeqb [by $mpie 0.5]; v2 $xvddR [by $mpie -0.5]
sd $mnie {eqb vssa} {eqb 0.5 vssa -0.5} 0.4 [dict create eqb $xeqb vssa $xvssR]
v2 $xeqb [by $mnie 0.5]; v2 $xvssR [by $mnie -0.5]
set y [gbar $mpie top $xeq [gx $mpie top 0]]
v13 $xeq $y -1
set yeq_top $y
set y [gbar $mnie top $xeq [gx $mnie top 0]]
v13 $xeq $y -1
R m3 [expr {$xeqb - 0.2}] [expr {$yMN + 0.3}] [expr {$xeqb + 0.2}] [expr {$yeqb_top + 0.2}]
# guard rings: MEP and MPIE to vdda, MEN and MNIE to vssa
ringtap [lindex [dict get $mep ring] 0] [by $mep 0]
to3 [lindex [dict get $mep ring] 0] $xvddL [by $mep 0] 0.4
ringtap [lindex [dict get $mpie ring] 1] [by $mpie -0.5]
ringtap [lindex [dict get $men ring] 0] [by $men 0]
to3 [lindex [dict get $men ring] 0] $xvssL [by $men 0] 0.4
ringtap [lindex [dict get $mnie ring] 1] [by $mnie -0.5]

# ---------------------------------------------------------------- kick and dummy

# columns vssa, lp, vssa; gate contacts alternate: finger 0 below, 1 above
sd $mk {vssa lp vssa} {lp 1.2 vssa -1.2} 0.4 [dict create lp $xlp vssa $xvssL]
v2 $xlp [by $mk 1.2]; v2 $xvssL [by $mk -1.2]
sd $mkd {vssa ln vssa} {ln 1.2 vssa -1.2} 0.4 [dict create ln $xln vssa [list $xvssR $xdum]]
v2 $xln [by $mkd 1.2]; v2 $xvssR [by $mkd -1.2]
set yt [gbar $mk top [gx $mk top 0] $xkick]
set yb [gbar $mk bot [gx $mk bot 0] $xkick]
v13 $xkick $yt
v13 $xkick $yb
set yt [gbar $mkd top $xdum [gx $mkd top 0]]
set yb [gbar $mkd bot $xdum [gx $mkd bot 0]]
v13 $xdum $yt -1
v13 $xdum $yb -1
R m3 [expr {$xdum - 0.2}] [expr {$yb - 0.2}] [expr {$xdum + 0.2}] [expr {$yt + 0.2}]
v2 $xdum [by $mkd -1.2]
ringtap [lindex [dict get $mk ring] 0] [by $mk -1.2]
ringtap [lindex [dict get $mkd ring] 1] [by $mkd -1.2]
set ykick_top $yt

# ---------------------------------------------------------------- bank switch

# MS: even columns bp, odd bn; both buses under the bias devices' level
set n {}
foreach c [dict get $ms cols] {lappend n [expr {[llength $n] % 2 ? "bn" : "bp"}]}
sd $ms $n {bp -0.4 bn -1.4} 0.4 [dict create bp $xbp bn $xbn]
v2 $xbp [by $ms -0.4]; v2 $xbn [by $ms -1.4]
# bank_on: one top bar over MBP, MS and MBN; the bottom bar to m3
set yt [gbar $ms top [gx $mbp top 0] [gx $mbn top 0]]
set yb [gbar $ms bot [gx $ms bot 0] $xbank]
v13 $xbank $yt
v13 $xbank $yb
set ybank_top $yt
# bias devices: the column nearer the axis is vssa
sd $mbp {bp vssa} {bp 0.22 vssa -0.22} 0.26 [dict create bp $xbp vssa $xvssL]
v2 $xbp [by $mbp 0.22]; v2 $xvssL [by $mbp -0.22]
sd $mbn {vssa bn} {bn 0.22 vssa -0.22} 0.26 [dict create bn $xbn vssa $xvssR]
v2 $xbn [by $mbn 0.22]; v2 $xvssR [by $mbn -0.22]
ringtap [lindex [dict get $mbp ring] 0] [by $mbp -0.22]
ringtap [lindex [dict get $mbn ring] 1] [by $mbn -0.22]
ringtap [lindex [dict get $ms ring] 0] [by $ms 0.6]
to3 [lindex [dict get $ms ring] 0] $xvssL [by $ms 0.6] 0.4

# ---------------------------------------------------------------- header and decap

set n {}
foreach c [dict get $mh cols] {lappend n [expr {[llength $n] % 2 ? "vsw" : "vdda"}]}
sd $mh $n {vdda 2.5 vsw -2.5} 1.0 [dict create vdda [list $xvddL $xvddR] vsw [list $xvswL $xvswR]]
foreach x [list $xvddL $xvddR] {v2 $x [by $mh 2.5]}
foreach x [list $xvswL $xvswR] {v2 $x [by $mh -2.5]}
set yt [gbar $mh top [gx $mh top 0] $xpwr]
set yb [gbar $mh bot [gx $mh bot 0] $xpwr]
v13 $xpwr $yt
v13 $xpwr $yb
foreach r [dict get $mh ring] {ringtap $r [by $mh 2.5]}

set n {}
foreach c [dict get $mc cols] {lappend n vssa}
sd $mc $n {vssa 0} 1.0 [dict create vssa [list $xvssL $xvssR]]
foreach x [list $xvssL $xvssR] {v2 $x [by $mc 0]}
foreach r [dict get $mc ring] {ringtap $r [by $mc 0]}
# decap gate to vsw on both sides
set yt [gbar $mc top [gx $mc top 0] [gx $mc top end]]
R m1 [expr {$xvswL - 0.5}] [expr {$yt - 0.18}] [expr {$xvswR + 0.5}] [expr {$yt + 0.18}]
v13 $xvswL $yt
v13 $xvswR $yt

# ---------------------------------------------------------------- resistors

# XRBP: top end lp, bottom end bp; XRBN mirrored
foreach {xr xa xb} [list 3.0 $xlp $xbp 61.0 $xln $xbn] {
    set yt [expr {$yR + 23.5}]; set yb [expr {$yR - 23.5}]
    v1 $xr $yt; v1 $xr $yb
    to3 $xr $xa $yt 0.3
    to3 $xr $xb $yb 0.3
}

# ---------------------------------------------------------------- trunks and ports

proc trunk {x y1 y2 w} {R m3 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
trunk $xlp [expr {$yK + 0.5}] $ytop 1.0
trunk $xln [expr {$yK + 0.5}] $ytop 1.0
trunk $xbp 0 [expr {$yB + 0.5}] 0.8
trunk $xbn 0 [expr {$yB + 0.5}] 0.8
foreach x [list $xvssL $xvssR] {trunk $x 0 [expr {$yN + 0.5}] 1.2}
foreach x [list $xvswL $xvswR] {trunk $x 0 [expr {$yP + 0.5}] 1.2}
foreach x [list $xvddL $xvddR] {trunk $x 0 [expr {$yMP + 0.5}] 1.2}
trunk $xkick 0 [expr {$ykick_top + 0.2}] 0.4
trunk $xbank 0 [expr {$ybank_top + 0.2}] 0.4
trunk $xeq 0 [expr {$yeq_top + 0.2}] 0.4
trunk $xpwr 0 [expr {$yH + 6.0}] 0.4
# lp and ln to met4 at the top edge, 56 um apart (16 um lines, 40 um gap)
foreach {x xp} [list $xlp [expr {$xc - 28}] $xln [expr {$xc + 28}]] {
    foreach yy {69.4 70.1} {v3 $x $yy}
    R m4 [expr {min($x, $xp)}] 69.0 [expr {max($x, $xp)}] $ytop
    R m4 [expr {$xp - 2.0}] 68.5 [expr {$xp + 2.0}] $ytop
    R m4 [expr {$x - 0.5}] 69.0 [expr {$x + 0.5}] $ytop
}

# ports in the schematic's order, on metal in the top cell
proc pin {name layer x1 y1 x2 y2 idx} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}
pin lp m4 2.0 68.5 6.0 $ytop 1
pin ln m4 58.0 68.5 62.0 $ytop 2
pin bp m3 [expr {$xbp - 0.4}] 0 [expr {$xbp + 0.4}] 1.0 3
pin bn m3 [expr {$xbn - 0.4}] 0 [expr {$xbn + 0.4}] 1.0 4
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
