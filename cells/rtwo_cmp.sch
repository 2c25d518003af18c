v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rtwo_cmp: hysteretic PMOS-input comparator} 20 -200 0 0 0.35 0.35 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=det}
C {ipin.sym} -200 140 0 0 {name=p2 lab=ref}
C {opin.sym} -80 180 0 0 {name=p3 lab=amp}
C {iopin.sym} -200 220 0 0 {name=p4 lab=vsw}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MPB L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 70 0 0 {name=l2 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vsw}
T {bias diode, lvt for headroom at 1.62 V: 1.6 to 2.7 uA} 160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 100 0 0 {name=RS L=400.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 70 0 0 {name=l5 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 460 130 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 440 100 0 0 {name=l7 sig_type=std_logic lab=vssa}
T {feeds the stack: 0.6 to 2.2 uA} 420 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=CK model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l8 sig_type=std_logic lab=g2}
C {lab_pin.sym} 720 130 0 0 {name=l9 sig_type=std_logic lab=vsw}
T {32 fF: lifts g2 with vsw, so the bias is up within 1 ns} 680 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 0 0 {name=MNS1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 130 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1000 70 0 0 {name=l11 sig_type=std_logic lab=g2}
C {lab_pin.sym} 960 100 0 0 {name=l12 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1000 100 0 0 {name=l13 sig_type=std_logic lab=vssa}
T {diode stack: two Vgs at g2, only log-dependent on vsw} 940 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MNS2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 130 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1260 70 0 0 {name=l15 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 100 0 0 {name=l16 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1260 100 0 0 {name=l17 sig_type=std_logic lab=vssa}
T {as MNS1} 1200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MNF L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 70 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1480 100 0 0 {name=l20 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1520 100 0 0 {name=l21 sig_type=std_logic lab=vssa}
T {follower: about one Vgs across RB; 4x the stack W/L so its Vgs sits near theirs} 1460 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 100 0 0 {name=RB L=300.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 70 0 0 {name=l22 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1760 130 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1740 100 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {bias = Vgs/RB, no supply term, no loop} 1720 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 100 0 0 {name=MNQ L=2.0 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 130 0 0 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2040 70 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2000 100 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2040 100 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {30 fF: holds pb low while vsw rises, so the tail starts on} 1980 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=MPT L=0.5 W=12.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 290 0 0 {name=l30 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 180 320 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 320 0 0 {name=l32 sig_type=std_logic lab=vsw}
T {tail: 12 x the diode; L=0.5 keeps pb light} 160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 320 0 0 {name=MP1 L=0.35 W=12.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 480 290 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 320 0 0 {name=l35 sig_type=std_logic lab=det}
C {lab_pin.sym} 480 320 0 0 {name=l36 sig_type=std_logic lab=vsw}
T {pair near weak inversion; 12 um keeps the x nodes light} 420 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 320 0 0 {name=MP2 L=0.35 W=12.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l37 sig_type=std_logic lab=x2}
C {lab_pin.sym} 740 290 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 320 0 0 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} 740 320 0 0 {name=l40 sig_type=std_logic lab=vsw}
T {matched to MP1} 680 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 320 0 0 {name=MN3 L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 350 0 0 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 290 0 0 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 960 320 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 320 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {diode load: low swing, fast x nodes; lvt keeps the pair saturated} 940 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 320 0 0 {name=MN4 L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 350 0 0 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1260 290 0 0 {name=l46 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 320 0 0 {name=l47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 320 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {diode load} 1200 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 320 0 0 {name=MPH L=0.5 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l49 sig_type=std_logic lab=h}
C {lab_pin.sym} 1520 290 0 0 {name=l50 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1480 320 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 320 0 0 {name=l52 sig_type=std_logic lab=vsw}
T {hysteresis current: 0.13 x the tail, 35 to 55 mV} 1460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 350 0 0 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1780 290 0 0 {name=l54 sig_type=std_logic lab=h}
C {lab_pin.sym} 1740 320 0 0 {name=l55 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1780 320 0 0 {name=l56 sig_type=std_logic lab=vsw}
T {steers it to x1 while amp is low} 1720 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 320 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 350 0 0 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2040 290 0 0 {name=l58 sig_type=std_logic lab=h}
C {lab_pin.sym} 2000 320 0 0 {name=l59 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2040 320 0 0 {name=l60 sig_type=std_logic lab=vsw}
T {steers it to x2 while amp is high} 1980 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 540 0 0 {name=MN9 L=0.25 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 510 0 0 {name=l62 sig_type=std_logic lab=o}
C {lab_pin.sym} 180 540 0 0 {name=l63 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 540 0 0 {name=l64 sig_type=std_logic lab=vssa}
T {copy of the x1 diode pulls o down; L=0.25 cuts the extra current at 1.98 V} 160 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 540 0 0 {name=MN10 L=0.25 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 510 0 0 {name=l66 sig_type=std_logic lab=pm}
C {lab_pin.sym} 440 540 0 0 {name=l67 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 540 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {copy of the x2 diode, as MN9} 420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 540 0 0 {name=MP9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l69 sig_type=std_logic lab=pm}
C {lab_pin.sym} 740 510 0 0 {name=l70 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 700 540 0 0 {name=l71 sig_type=std_logic lab=pm}
C {lab_pin.sym} 740 540 0 0 {name=l72 sig_type=std_logic lab=vsw}
T {P mirror diode} 680 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 540 0 0 {name=MP10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 sig_type=std_logic lab=o}
C {lab_pin.sym} 1000 510 0 0 {name=l74 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 960 540 0 0 {name=l75 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1000 540 0 0 {name=l76 sig_type=std_logic lab=vsw}
T {pulls o up with the x2 current} 940 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 540 0 0 {name=MPI L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l77 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1260 510 0 0 {name=l78 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1220 540 0 0 {name=l79 sig_type=std_logic lab=o}
C {lab_pin.sym} 1260 540 0 0 {name=l80 sig_type=std_logic lab=vsw}
T {replica of MP9} 1200 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 540 0 0 {name=MNI L=0.25 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 510 0 0 {name=l82 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1480 540 0 0 {name=l83 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 540 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {replica of MN10: ob trips at o = pm, where the mirror is balanced} 1460 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 540 0 0 {name=MPIA1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l85 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1780 510 0 0 {name=l86 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1740 540 0 0 {name=l87 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1780 540 0 0 {name=l88 sig_type=std_logic lab=vsw}
T {output: wide PMOS for the slower rising edge} 1720 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 540 0 0 {name=MNIA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2040 510 0 0 {name=l90 sig_type=std_logic lab=amp}
C {lab_pin.sym} 2000 540 0 0 {name=l91 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2040 540 0 0 {name=l92 sig_type=std_logic lab=vssa}
T {output pull-down} 1980 585 0 0 0.2 0.2 {}
