v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=o0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=o1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=o2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=o3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=o4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=o5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=o6}
C {ipin.sym} -400 280 0 0 {name=p8 lab=o7}
C {ipin.sym} -400 320 0 0 {name=p9 lab=o8}
C {ipin.sym} -400 360 0 0 {name=p10 lab=o9}
C {ipin.sym} -400 400 0 0 {name=p11 lab=o10}
C {ipin.sym} -400 440 0 0 {name=p12 lab=o11}
C {ipin.sym} -400 480 0 0 {name=p13 lab=o12}
C {ipin.sym} -400 520 0 0 {name=p14 lab=o13}
C {ipin.sym} -400 560 0 0 {name=p15 lab=o14}
C {ipin.sym} -400 600 0 0 {name=p16 lab=o15}
C {opin.sym} -400 640 0 0 {name=p17 lab=open15}
C {opin.sym} -400 680 0 0 {name=p18 lab=ready}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vdda}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vssa}
T {ready logic: the gate of ph15 opens last, once the other fifteen are open, and its own opened is the ready pin} 0 -120 0 0 0.2 0.2 {}
T {NAND4 of opened 0 to 3} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=o0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {MPA0: minimum: the opened lines toggle once a shot} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=a0}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=a0}
C {lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=o2}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNA0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 190 0 0 {name=l18 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} -20 160 0 0 {name=l19 sig_type=std_logic lab=o0}
C {lab_pin.sym} 20 160 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {MNA0: series stack at the stack height times minimum} 60 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MNA1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l21 sig_type=std_logic lab=s0_0}
C {lab_pin.sym} 420 190 0 0 {name=l22 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 380 160 0 0 {name=l23 sig_type=std_logic lab=o1}
C {lab_pin.sym} 420 160 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNA2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l25 sig_type=std_logic lab=s0_1}
C {lab_pin.sym} 820 190 0 0 {name=l26 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 780 160 0 0 {name=l27 sig_type=std_logic lab=o2}
C {lab_pin.sym} 820 160 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNA3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l29 sig_type=std_logic lab=s0_2}
C {lab_pin.sym} 1220 190 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 160 0 0 {name=l31 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1220 160 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {NAND4 of opened 4 to 7} 0 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 430 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l35 sig_type=std_logic lab=o4}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {MPA4: minimum: the opened lines toggle once a shot} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPA5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 430 0 0 {name=l38 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 400 0 0 {name=l39 sig_type=std_logic lab=o5}
C {lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPA6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 430 0 0 {name=l42 sig_type=std_logic lab=a1}
C {lab_pin.sym} 780 400 0 0 {name=l43 sig_type=std_logic lab=o6}
C {lab_pin.sym} 820 400 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPA7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 430 0 0 {name=l46 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1180 400 0 0 {name=l47 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNA4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l49 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 590 0 0 {name=l50 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} -20 560 0 0 {name=l51 sig_type=std_logic lab=o4}
C {lab_pin.sym} 20 560 0 0 {name=l52 sig_type=std_logic lab=vssa}
T {MNA4: series stack at the stack height times minimum} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=MNA5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l53 sig_type=std_logic lab=s1_0}
C {lab_pin.sym} 420 590 0 0 {name=l54 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 380 560 0 0 {name=l55 sig_type=std_logic lab=o5}
C {lab_pin.sym} 420 560 0 0 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MNA6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l57 sig_type=std_logic lab=s1_1}
C {lab_pin.sym} 820 590 0 0 {name=l58 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 780 560 0 0 {name=l59 sig_type=std_logic lab=o6}
C {lab_pin.sym} 820 560 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MNA7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l61 sig_type=std_logic lab=s1_2}
C {lab_pin.sym} 1220 590 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 560 0 0 {name=l63 sig_type=std_logic lab=o7}
C {lab_pin.sym} 1220 560 0 0 {name=l64 sig_type=std_logic lab=vssa}
T {NAND4 of opened 8 to 11} 0 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPA8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 830 0 0 {name=l66 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 800 0 0 {name=l67 sig_type=std_logic lab=o8}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {MPA8: minimum: the opened lines toggle once a shot} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPA9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 830 0 0 {name=l70 sig_type=std_logic lab=a2}
C {lab_pin.sym} 380 800 0 0 {name=l71 sig_type=std_logic lab=o9}
C {lab_pin.sym} 420 800 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPA10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 830 0 0 {name=l74 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 800 0 0 {name=l75 sig_type=std_logic lab=o10}
C {lab_pin.sym} 820 800 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPA11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 830 0 0 {name=l78 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1180 800 0 0 {name=l79 sig_type=std_logic lab=o11}
C {lab_pin.sym} 1220 800 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNA8 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l81 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 990 0 0 {name=l82 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} -20 960 0 0 {name=l83 sig_type=std_logic lab=o8}
C {lab_pin.sym} 20 960 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {MNA8: series stack at the stack height times minimum} 60 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNA9 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l85 sig_type=std_logic lab=s2_0}
C {lab_pin.sym} 420 990 0 0 {name=l86 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 380 960 0 0 {name=l87 sig_type=std_logic lab=o9}
C {lab_pin.sym} 420 960 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MNA10 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l89 sig_type=std_logic lab=s2_1}
C {lab_pin.sym} 820 990 0 0 {name=l90 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 780 960 0 0 {name=l91 sig_type=std_logic lab=o10}
C {lab_pin.sym} 820 960 0 0 {name=l92 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNA11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l93 sig_type=std_logic lab=s2_2}
C {lab_pin.sym} 1220 990 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 960 0 0 {name=l95 sig_type=std_logic lab=o11}
C {lab_pin.sym} 1220 960 0 0 {name=l96 sig_type=std_logic lab=vssa}
T {NAND3 of opened 12 to 14} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPA12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1230 0 0 {name=l98 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 1200 0 0 {name=l99 sig_type=std_logic lab=o12}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {MPA12: minimum: the opened lines toggle once a shot} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPA13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 1230 0 0 {name=l102 sig_type=std_logic lab=a3}
C {lab_pin.sym} 380 1200 0 0 {name=l103 sig_type=std_logic lab=o13}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPA14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1230 0 0 {name=l106 sig_type=std_logic lab=a3}
C {lab_pin.sym} 780 1200 0 0 {name=l107 sig_type=std_logic lab=o14}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNA12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l109 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 1390 0 0 {name=l110 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} -20 1360 0 0 {name=l111 sig_type=std_logic lab=o12}
C {lab_pin.sym} 20 1360 0 0 {name=l112 sig_type=std_logic lab=vssa}
T {MNA12: series stack at the stack height times minimum} 60 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1360 0 0 {name=MNA13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l113 sig_type=std_logic lab=s3_0}
C {lab_pin.sym} 420 1390 0 0 {name=l114 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 380 1360 0 0 {name=l115 sig_type=std_logic lab=o13}
C {lab_pin.sym} 420 1360 0 0 {name=l116 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1360 0 0 {name=MNA14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l117 sig_type=std_logic lab=s3_1}
C {lab_pin.sym} 820 1390 0 0 {name=l118 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 1360 0 0 {name=l119 sig_type=std_logic lab=o14}
C {lab_pin.sym} 820 1360 0 0 {name=l120 sig_type=std_logic lab=vssa}
T {NOR4: open15 = all of opened 0 to 14} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPN0 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1630 0 0 {name=l122 sig_type=std_logic lab=t0}
C {lab_pin.sym} -20 1600 0 0 {name=l123 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {MPN0: four in series at four times minimum} 60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPN1 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l125 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 1630 0 0 {name=l126 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 1600 0 0 {name=l127 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 1600 0 0 {name=l128 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPN2 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l129 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 1630 0 0 {name=l130 sig_type=std_logic lab=t2}
C {lab_pin.sym} 780 1600 0 0 {name=l131 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 1600 0 0 {name=l132 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPN3 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l133 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1220 1630 0 0 {name=l134 sig_type=std_logic lab=all}
C {lab_pin.sym} 1180 1600 0 0 {name=l135 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 1600 0 0 {name=l136 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MNN0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l137 sig_type=std_logic lab=all}
C {lab_pin.sym} 20 1790 0 0 {name=l138 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1760 0 0 {name=l139 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 1760 0 0 {name=l140 sig_type=std_logic lab=vssa}
T {MNN0: pull-downs, twice minimum} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MNN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l141 sig_type=std_logic lab=all}
C {lab_pin.sym} 420 1790 0 0 {name=l142 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1760 0 0 {name=l143 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 1760 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=MNN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1730 0 0 {name=l145 sig_type=std_logic lab=all}
C {lab_pin.sym} 820 1790 0 0 {name=l146 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 1760 0 0 {name=l147 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 1760 0 0 {name=l148 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MNN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 0 {name=l149 sig_type=std_logic lab=all}
C {lab_pin.sym} 1220 1790 0 0 {name=l150 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 1760 0 0 {name=l151 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 1760 0 0 {name=l152 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2030 0 0 {name=l154 sig_type=std_logic lab=all_n}
C {lab_pin.sym} -20 2000 0 0 {name=l155 sig_type=std_logic lab=all}
C {lab_pin.sym} 20 2000 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {MPO1: open15 driver: two stages into gate 15's open line} 60 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l157 sig_type=std_logic lab=all_n}
C {lab_pin.sym} 420 2030 0 0 {name=l158 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2000 0 0 {name=l159 sig_type=std_logic lab=all}
C {lab_pin.sym} 420 2000 0 0 {name=l160 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MPO2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 2030 0 0 {name=l162 sig_type=std_logic lab=open15}
C {lab_pin.sym} 780 2000 0 0 {name=l163 sig_type=std_logic lab=all_n}
C {lab_pin.sym} 820 2000 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {MPO2: about 0.5 pF of line to tap 7 in about 0.1 ns} 860 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNO2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l165 sig_type=std_logic lab=open15}
C {lab_pin.sym} 1220 2030 0 0 {name=l166 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 2000 0 0 {name=l167 sig_type=std_logic lab=all_n}
C {lab_pin.sym} 1220 2000 0 0 {name=l168 sig_type=std_logic lab=vssa}
T {ready pin driver from the opened of ph15} 0 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2430 0 0 {name=l170 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 2400 0 0 {name=l171 sig_type=std_logic lab=o15}
C {lab_pin.sym} 20 2400 0 0 {name=l172 sig_type=std_logic lab=vdda}
T {MPR1: minimum input: one more load on a line} 60 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l173 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 2430 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2400 0 0 {name=l175 sig_type=std_logic lab=o15}
C {lab_pin.sym} 420 2400 0 0 {name=l176 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPR2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 2430 0 0 {name=l178 sig_type=std_logic lab=ready}
C {lab_pin.sym} 780 2400 0 0 {name=l179 sig_type=std_logic lab=rb}
C {lab_pin.sym} 820 2400 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {MPR2: pin driver: about 0.1 pF of pin and wire in 50 ps} 860 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNR2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l181 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1220 2430 0 0 {name=l182 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 2400 0 0 {name=l183 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1220 2400 0 0 {name=l184 sig_type=std_logic lab=vssa}
