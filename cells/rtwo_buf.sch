v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=sense}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ready}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vsw}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
T {phase path} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MN1 L=0.5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {lvt at the ring pair ratio: trip 0.89 V, tracks the line common mode} 60 -60 0 0 0.2 0.2 {}
T {L 0.5, W.L 0.7 and 1.4 um2, 12 fF input: twice the area plan, because} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 190 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 160 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 160 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {sharpens n1, drives about 10 fF} 460 -60 0 0 0.2 0.2 {}
T {the n1 slope sets the offset of the second stage in time (1.6 ps to 1.0 ps)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPG1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 -30 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPG2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNG1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 820 190 0 0 {name=l26 sig_type=std_logic lab=gx}
C {lab_pin.sym} 780 160 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 160 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNG2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l29 sig_type=std_logic lab=gx}
C {lab_pin.sym} 820 350 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 320 0 0 {name=l31 sig_type=std_logic lab=en2}
C {lab_pin.sym} 820 320 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {release gate on vdda, en2 = 0 isolates n2 when vsw is off} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPO L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -30 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 0 0 0 {name=l35 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 0 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MNO L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 190 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 160 0 0 {name=l39 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 160 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {TDC load 22 fF} 1360 -60 0 0 0.2 0.2 {}
T {flop clock, stopped once ready, en1 and en2 agree} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 570 0 0 {name=l42 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l45 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 730 0 0 {name=l46 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 760 0 0 {name=l47 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 760 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPA3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l49 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 20 890 0 0 {name=l50 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 920 0 0 {name=l51 sig_type=std_logic lab=en2}
C {lab_pin.sym} 20 920 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l53 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 220 950 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 920 0 0 {name=l55 sig_type=std_logic lab=ready}
C {lab_pin.sym} 220 920 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l57 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 420 950 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 920 0 0 {name=l59 sig_type=std_logic lab=en1}
C {lab_pin.sym} 420 920 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l61 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 620 950 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 920 0 0 {name=l63 sig_type=std_logic lab=en2}
C {lab_pin.sym} 620 920 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPANY L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l65 sig_type=std_logic lab=any}
C {lab_pin.sym} 820 570 0 0 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 600 0 0 {name=l67 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 820 600 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=MNANY L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l69 sig_type=std_logic lab=any}
C {lab_pin.sym} 820 790 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 760 0 0 {name=l71 sig_type=std_logic lab=any_b}
C {lab_pin.sym} 820 760 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l73 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1020 570 0 0 {name=l74 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 600 0 0 {name=l75 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1020 600 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l77 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1220 570 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l79 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPL3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l81 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1420 570 0 0 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 600 0 0 {name=l83 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1420 600 0 0 {name=l84 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l85 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1020 830 0 0 {name=l86 sig_type=std_logic lab=l1}
C {lab_pin.sym} 980 800 0 0 {name=l87 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1020 800 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MNL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l89 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1020 990 0 0 {name=l90 sig_type=std_logic lab=l2}
C {lab_pin.sym} 980 960 0 0 {name=l91 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1020 960 0 0 {name=l92 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MNL3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=l93 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1020 1150 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 1120 0 0 {name=l95 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1020 1120 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPC1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l97 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1720 570 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 600 0 0 {name=l99 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 600 0 0 {name=l100 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MPC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l101 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1920 570 0 0 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1880 600 0 0 {name=l103 sig_type=std_logic lab=any}
C {lab_pin.sym} 1920 600 0 0 {name=l104 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPC3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l105 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2120 570 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 600 0 0 {name=l107 sig_type=std_logic lab=diff}
C {lab_pin.sym} 2120 600 0 0 {name=l108 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MNC1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l109 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1720 830 0 0 {name=l110 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1680 800 0 0 {name=l111 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 800 0 0 {name=l112 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MNC2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 930 0 0 {name=l113 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1720 990 0 0 {name=l114 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1680 960 0 0 {name=l115 sig_type=std_logic lab=any}
C {lab_pin.sym} 1720 960 0 0 {name=l116 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1120 0 0 {name=MNC3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1090 0 0 {name=l117 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1720 1150 0 0 {name=l118 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 1120 0 0 {name=l119 sig_type=std_logic lab=diff}
C {lab_pin.sym} 1720 1120 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MPCK L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l121 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2320 570 0 0 {name=l122 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2280 600 0 0 {name=l123 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2320 600 0 0 {name=l124 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 760 0 0 {name=MNCK L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 730 0 0 {name=l125 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2320 790 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2280 760 0 0 {name=l127 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2320 760 0 0 {name=l128 sig_type=std_logic lab=vssa}
T {n2 on top: ckb rises one stage after n2 falls} 1760 540 0 0 0.2 0.2 {}
T {ready = 0 while vsw is off: any = 0 holds ckb high, so n2 may float} 60 1260 0 0 0.2 0.2 {}
T {flop 1, master open while ck is high} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNTM1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1630 0 0 {name=l130 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 1600 0 0 {name=l131 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1600 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPTM1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l133 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1970 0 0 {name=l134 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 2000 0 0 {name=l135 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2000 0 0 {name=l136 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPM1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l137 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 220 1570 0 0 {name=l138 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 1600 0 0 {name=l139 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 1600 0 0 {name=l140 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l141 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 220 1790 0 0 {name=l142 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 1760 0 0 {name=l143 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 1760 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPFM1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 0 {name=l145 sig_type=std_logic lab=fm1p}
C {lab_pin.sym} 420 1570 0 0 {name=l146 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1600 0 0 {name=l147 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 420 1600 0 0 {name=l148 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=MPFM1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l149 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 1730 0 0 {name=l150 sig_type=std_logic lab=fm1p}
C {lab_pin.sym} 380 1760 0 0 {name=l151 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 1760 0 0 {name=l152 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MNFM1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l153 sig_type=std_logic lab=m1}
C {lab_pin.sym} 420 1950 0 0 {name=l154 sig_type=std_logic lab=fm1n}
C {lab_pin.sym} 380 1920 0 0 {name=l155 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 1920 0 0 {name=l156 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MNFM1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l157 sig_type=std_logic lab=fm1n}
C {lab_pin.sym} 420 2110 0 0 {name=l158 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2080 0 0 {name=l159 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 420 2080 0 0 {name=l160 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNTS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l161 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 620 1630 0 0 {name=l162 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 1600 0 0 {name=l163 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 1600 0 0 {name=l164 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MPTS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l165 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 620 1970 0 0 {name=l166 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 2000 0 0 {name=l167 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 2000 0 0 {name=l168 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPQ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l169 sig_type=std_logic lab=en1}
C {lab_pin.sym} 820 1570 0 0 {name=l170 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 1600 0 0 {name=l171 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 1600 0 0 {name=l172 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=MNQ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1730 0 0 {name=l173 sig_type=std_logic lab=en1}
C {lab_pin.sym} 820 1790 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 1760 0 0 {name=l175 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 1760 0 0 {name=l176 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPFS1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 0 {name=l177 sig_type=std_logic lab=fs1p}
C {lab_pin.sym} 1020 1570 0 0 {name=l178 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 1600 0 0 {name=l179 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1020 1600 0 0 {name=l180 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MPFS1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l181 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 1730 0 0 {name=l182 sig_type=std_logic lab=fs1p}
C {lab_pin.sym} 980 1760 0 0 {name=l183 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1020 1760 0 0 {name=l184 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MNFS1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 0 {name=l185 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 1950 0 0 {name=l186 sig_type=std_logic lab=fs1n}
C {lab_pin.sym} 980 1920 0 0 {name=l187 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 1920 0 0 {name=l188 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2080 0 0 {name=MNFS1a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l189 sig_type=std_logic lab=fs1n}
C {lab_pin.sym} 1020 2110 0 0 {name=l190 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 2080 0 0 {name=l191 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1020 2080 0 0 {name=l192 sig_type=std_logic lab=vssa}
T {static, so the state holds while the clock is stopped} 0 2180 0 0 0.2 0.2 {}
T {flop 2, master open while ck is high} 1400 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MNTM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l193 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1420 1630 0 0 {name=l194 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 1600 0 0 {name=l195 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 1600 0 0 {name=l196 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=MPTM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2030 0 0 {name=l197 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1420 1970 0 0 {name=l198 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1380 2000 0 0 {name=l199 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 2000 0 0 {name=l200 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1630 0 0 {name=l201 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1620 1570 0 0 {name=l202 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 1600 0 0 {name=l203 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1620 1600 0 0 {name=l204 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 0 {name=l205 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1620 1790 0 0 {name=l206 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1580 1760 0 0 {name=l207 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1620 1760 0 0 {name=l208 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPFM2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l209 sig_type=std_logic lab=fm2p}
C {lab_pin.sym} 1820 1570 0 0 {name=l210 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 1600 0 0 {name=l211 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1820 1600 0 0 {name=l212 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MPFM2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l213 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1820 1730 0 0 {name=l214 sig_type=std_logic lab=fm2p}
C {lab_pin.sym} 1780 1760 0 0 {name=l215 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 1760 0 0 {name=l216 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1920 0 0 {name=MNFM2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 0 {name=l217 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1820 1950 0 0 {name=l218 sig_type=std_logic lab=fm2n}
C {lab_pin.sym} 1780 1920 0 0 {name=l219 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 1920 0 0 {name=l220 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MNFM2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l221 sig_type=std_logic lab=fm2n}
C {lab_pin.sym} 1820 2110 0 0 {name=l222 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 2080 0 0 {name=l223 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 1820 2080 0 0 {name=l224 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNTS2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l225 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 2020 1630 0 0 {name=l226 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1980 1600 0 0 {name=l227 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2020 1600 0 0 {name=l228 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MPTS2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l229 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 2020 1970 0 0 {name=l230 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1980 2000 0 0 {name=l231 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 2000 0 0 {name=l232 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1600 0 0 {name=MPQ2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1630 0 0 {name=l233 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 1570 0 0 {name=l234 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2180 1600 0 0 {name=l235 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 1600 0 0 {name=l236 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1760 0 0 {name=MNQ2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1730 0 0 {name=l237 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 1790 0 0 {name=l238 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2180 1760 0 0 {name=l239 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 1760 0 0 {name=l240 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=MPFS2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 0 {name=l241 sig_type=std_logic lab=fs2p}
C {lab_pin.sym} 2420 1570 0 0 {name=l242 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 1600 0 0 {name=l243 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2420 1600 0 0 {name=l244 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1760 0 0 {name=MPFS2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1790 0 0 {name=l245 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2420 1730 0 0 {name=l246 sig_type=std_logic lab=fs2p}
C {lab_pin.sym} 2380 1760 0 0 {name=l247 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2420 1760 0 0 {name=l248 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1920 0 0 {name=MNFS2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1890 0 0 {name=l249 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2420 1950 0 0 {name=l250 sig_type=std_logic lab=fs2n}
C {lab_pin.sym} 2380 1920 0 0 {name=l251 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2420 1920 0 0 {name=l252 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2080 0 0 {name=MNFS2a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 0 {name=l253 sig_type=std_logic lab=fs2n}
C {lab_pin.sym} 2420 2110 0 0 {name=l254 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 2080 0 0 {name=l255 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2420 2080 0 0 {name=l256 sig_type=std_logic lab=vssa}
T {wide slave pass and output: en2 settles 170 ps after n2 falls at tt} 1400 2180 0 0 0.2 0.2 {}
T {sense copy, one small tap on n2 in every buffer} 0 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPS1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l257 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 2370 0 0 {name=l258 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 2400 0 0 {name=l259 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2400 0 0 {name=l260 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPS2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l261 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 2370 0 0 {name=l262 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 180 2400 0 0 {name=l263 sig_type=std_logic lab=en2b}
C {lab_pin.sym} 220 2400 0 0 {name=l264 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNS1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l265 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 2590 0 0 {name=l266 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 2560 0 0 {name=l267 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2560 0 0 {name=l268 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNS2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 0 {name=l269 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 2750 0 0 {name=l270 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 2720 0 0 {name=l271 sig_type=std_logic lab=en2b}
C {lab_pin.sym} 20 2720 0 0 {name=l272 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 2760 0 0 {name=MPEB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2790 0 0 {name=l273 sig_type=std_logic lab=en2b}
C {lab_pin.sym} 220 2730 0 0 {name=l274 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 2760 0 0 {name=l275 sig_type=std_logic lab=en2}
C {lab_pin.sym} 220 2760 0 0 {name=l276 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 2920 0 0 {name=MNEB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l277 sig_type=std_logic lab=en2b}
C {lab_pin.sym} 220 2950 0 0 {name=l278 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 2920 0 0 {name=l279 sig_type=std_logic lab=en2}
C {lab_pin.sym} 220 2920 0 0 {name=l280 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MPS3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l281 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 2370 0 0 {name=l282 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 380 2400 0 0 {name=l283 sig_type=std_logic lab=sa}
C {lab_pin.sym} 420 2400 0 0 {name=l284 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 400 2560 0 0 {name=MNS3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2530 0 0 {name=l285 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 2590 0 0 {name=l286 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2560 0 0 {name=l287 sig_type=std_logic lab=sa}
C {lab_pin.sym} 420 2560 0 0 {name=l288 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MPS4 L=0.15 W=12.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=l289 sig_type=std_logic lab=sc}
C {lab_pin.sym} 620 2370 0 0 {name=l290 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 580 2400 0 0 {name=l291 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 2400 0 0 {name=l292 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 600 2560 0 0 {name=MNS4 L=0.15 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 0 {name=l293 sig_type=std_logic lab=sc}
C {lab_pin.sym} 620 2590 0 0 {name=l294 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 2560 0 0 {name=l295 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 2560 0 0 {name=l296 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPS5 L=0.15 W=40.0 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l297 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 2370 0 0 {name=l298 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 780 2400 0 0 {name=l299 sig_type=std_logic lab=sc}
C {lab_pin.sym} 820 2400 0 0 {name=l300 sig_type=std_logic lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 800 2560 0 0 {name=MNS5 L=0.15 W=14.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2530 0 0 {name=l301 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 2590 0 0 {name=l302 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 2560 0 0 {name=l303 sig_type=std_logic lab=sc}
C {lab_pin.sym} 820 2560 0 0 {name=l304 sig_type=std_logic lab=vssa}
T {0.48 pF RC pi up to 2.3 GHz: about 100 ohm up and down} 860 2340 0 0 0.2 0.2 {}
T {taper of about 4, P at 2.5 N for a balanced duty} 460 2340 0 0 0.2 0.2 {}
