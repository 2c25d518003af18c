v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RTWO tap} -300 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ln}
C {iopin.sym} -300 80 0 0 {name=p3 lab=bp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=kick}
C {ipin.sym} -300 400 0 0 {name=p11 lab=eq}
C {ipin.sym} -300 200 0 0 {name=p6 lab=pwr_b}
C {ipin.sym} -300 240 0 0 {name=p7 lab=bank_on}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vsw}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdda}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vssa}
T {CCIP, always-on half} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=0.35 W=16.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l_MP1_D sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_G sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 -30 2 0 {name=l_MP1_S sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 0 2 0 {name=l_MP1_B sig_type=std_logic lab=vsw}
T {always-on half, 16.4/0.35 in 4 fingers of 4.1: p/n 1.5 puts the trip point mid-rail; alone it gives range A a tap margin of 1.83 at ss_hot (schematic)} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN1 L=0.35 W=11 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l_MN1_D sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 150 0 0 {name=l_MN1_G sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 180 2 0 {name=l_MN1_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 150 2 0 {name=l_MN1_B sig_type=std_logic lab=vssa}
T {11/0.35 in 4 fingers of 2.75} -40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP2 L=0.35 W=16.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 2 0 {name=l_MP2_D sig_type=std_logic lab=ln}
C {lab_pin.sym} 480 0 0 0 {name=l_MP2_G sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 -30 2 0 {name=l_MP2_S sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 0 2 0 {name=l_MP2_B sig_type=std_logic lab=vsw}
T {mirror of MP1} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=MN2 L=0.35 W=11 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 120 2 0 {name=l_MN2_D sig_type=std_logic lab=ln}
C {lab_pin.sym} 480 150 0 0 {name=l_MN2_G sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 180 2 0 {name=l_MN2_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 150 2 0 {name=l_MN2_B sig_type=std_logic lab=vssa}
T {mirror of MN1} 460 200 0 0 0.2 0.2 {}
T {Header and decap} 1000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MH L=0.15 W=408 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 30 2 0 {name=l_MH_D sig_type=std_logic lab=vsw}
C {lab_pin.sym} 980 0 0 0 {name=l_MH_G sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 1020 -30 2 0 {name=l_MH_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 0 2 0 {name=l_MH_B sig_type=std_logic lab=vdda}
T {408 um hvt, 34 x 12 um: 27.5 mV mean drop at ff_hot in range B (30 allowed); 37 nA off} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MC L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 2 0 {name=l_MC_D sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 150 0 0 {name=l_MC_G sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1020 180 2 0 {name=l_MC_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 150 2 0 {name=l_MC_B sig_type=std_logic lab=vssa}
T {MOS decap, about 0.5 pF: the eight taps' ripple cancels on the rail, and the eight decaps charged at each wake-up cost about 0.25 mW per pF} 960 200 0 0 0.2 0.2 {}
T {Kick and its dummy} 1500 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MK L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l_MK_D sig_type=std_logic lab=lp}
C {lab_pin.sym} 1480 0 0 0 {name=l_MK_G sig_type=std_logic lab=kick}
C {lab_pin.sym} 1520 30 2 0 {name=l_MK_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 0 2 0 {name=l_MK_B sig_type=std_logic lab=vssa}
T {8 um in 2 fingers: about 4 mA into lp. 6 um in 2 fingers stops the ff model at 125 C} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MKD L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 2 0 {name=l_MKD_D sig_type=std_logic lab=ln}
C {lab_pin.sym} 1480 150 0 0 {name=l_MKD_G sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 180 2 0 {name=l_MKD_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 150 2 0 {name=l_MKD_B sig_type=std_logic lab=vssa}
T {dummy: same load on ln} 1460 200 0 0 0.2 0.2 {}
T {Bank switch and bias} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l_MS_D sig_type=std_logic lab=bp}
C {lab_pin.sym} 1980 0 0 0 {name=l_MS_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 2020 30 2 0 {name=l_MS_S sig_type=std_logic lab=bn}
C {lab_pin.sym} 2020 0 2 0 {name=l_MS_B sig_type=std_logic lab=vssa}
T {32 um: 38 ohm at ss_hot; bank off 28 fF with the strap} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=l_MBP_D sig_type=std_logic lab=bp}
C {lab_pin.sym} 2480 0 0 0 {name=l_MBP_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 2520 30 2 0 {name=l_MBP_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 0 2 0 {name=l_MBP_B sig_type=std_logic lab=vssa}
T {holds bp at vssa when on} 2460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 120 2 0 {name=l_MBN_D sig_type=std_logic lab=bn}
C {lab_pin.sym} 2480 150 0 0 {name=l_MBN_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 2520 180 2 0 {name=l_MBN_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 150 2 0 {name=l_MBN_B sig_type=std_logic lab=vssa}
T {holds bn at vssa when on} 2460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 300 0 0 {name=RBP L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l_RBP_p sig_type=std_logic lab=lp}
C {lab_pin.sym} 2000 330 0 0 {name=l_RBP_m sig_type=std_logic lab=bp}
C {lab_pin.sym} 1980 300 0 0 {name=l_RBP_b sig_type=std_logic lab=vssa}
T {50 k: bp at the line's DC level when off} 1960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 300 0 0 {name=RBN L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 270 0 0 {name=l_RBN_p sig_type=std_logic lab=ln}
C {lab_pin.sym} 2500 330 0 0 {name=l_RBN_m sig_type=std_logic lab=bn}
C {lab_pin.sym} 2480 300 0 0 {name=l_RBN_b sig_type=std_logic lab=vssa}
T {50 k: bn likewise} 2460 350 0 0 0.2 0.2 {}
T {Equaliser: holds lp = ln until the kick fires} 3000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MEN L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 2 0 {name=l_MEN_D sig_type=std_logic lab=lp}
C {lab_pin.sym} 2980 0 0 0 {name=l_MEN_G sig_type=std_logic lab=eq}
C {lab_pin.sym} 3020 30 2 0 {name=l_MEN_S sig_type=std_logic lab=ln}
C {lab_pin.sym} 3020 0 2 0 {name=l_MEN_B sig_type=std_logic lab=vssa}
T {16/0.35 with MEP: outweighs the pair's negative conductance at ss_cold; 12 um let the ring start} 2960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MEP L=0.35 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 180 2 0 {name=l_MEP_D sig_type=std_logic lab=lp}
C {lab_pin.sym} 2980 150 0 0 {name=l_MEP_G sig_type=std_logic lab=eqb}
C {lab_pin.sym} 3020 120 2 0 {name=l_MEP_S sig_type=std_logic lab=ln}
C {lab_pin.sym} 3020 150 2 0 {name=l_MEP_B sig_type=std_logic lab=vdda}
T {twice MEN: the pair sits mid-rail, where both halves conduct alike} 2960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPIE L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 2 0 {name=l_MPIE_D sig_type=std_logic lab=eqb}
C {lab_pin.sym} 3480 0 0 0 {name=l_MPIE_G sig_type=std_logic lab=eq}
C {lab_pin.sym} 3520 -30 2 0 {name=l_MPIE_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3520 0 2 0 {name=l_MPIE_B sig_type=std_logic lab=vdda}
T {local inverter for MEP's gate; L = 0.18 keeps its leakage low while off} 3460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 0 {name=MNIE L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 120 2 0 {name=l_MNIE_D sig_type=std_logic lab=eqb}
C {lab_pin.sym} 3480 150 0 0 {name=l_MNIE_G sig_type=std_logic lab=eq}
C {lab_pin.sym} 3520 180 2 0 {name=l_MNIE_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3520 150 2 0 {name=l_MNIE_B sig_type=std_logic lab=vssa}
T {releases MEP within about 30 ps of eq} 3460 200 0 0 0.2 0.2 {}
T {CCIP, range-B half: on its own header and footer} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP3 L=0.35 W=19 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 2 0 {name=l_MP3_D sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 500 0 0 {name=l_MP3_G sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 470 2 0 {name=l_MP3_S sig_type=std_logic lab=vsb}
C {lab_pin.sym} 20 500 2 0 {name=l_MP3_B sig_type=std_logic lab=vsw}
T {19/0.35 in 4 fingers of 4.75, 16% above the other half: with the header and footer drops the two halves give range B a tap margin of 1.61 at ss_hot (schematic), against 1.54 at 18/12 um} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=MN3 L=0.35 W=12.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 620 2 0 {name=l_MN3_D sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 650 0 0 {name=l_MN3_G sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 680 2 0 {name=l_MN3_S sig_type=std_logic lab=vnb}
C {lab_pin.sym} 20 650 2 0 {name=l_MN3_B sig_type=std_logic lab=vssa}
T {12.8/0.35 in 4 fingers of 3.2; off in range A: vnb settles a threshold under the line's common mode, vsb a threshold over it, through the pair itself, and the pair keeps its capacitance on lp and ln} -40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=MP4 L=0.35 W=19 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 530 2 0 {name=l_MP4_D sig_type=std_logic lab=ln}
C {lab_pin.sym} 480 500 0 0 {name=l_MP4_G sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 470 2 0 {name=l_MP4_S sig_type=std_logic lab=vsb}
C {lab_pin.sym} 520 500 2 0 {name=l_MP4_B sig_type=std_logic lab=vsw}
T {mirror of MP3; well on vsw, never on the floating source} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 650 0 0 {name=MN4 L=0.35 W=12.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 620 2 0 {name=l_MN4_D sig_type=std_logic lab=ln}
C {lab_pin.sym} 480 650 0 0 {name=l_MN4_G sig_type=std_logic lab=lp}
C {lab_pin.sym} 520 680 2 0 {name=l_MN4_S sig_type=std_logic lab=vnb}
C {lab_pin.sym} 520 650 2 0 {name=l_MN4_B sig_type=std_logic lab=vssa}
T {mirror of MN3} 460 700 0 0 0.2 0.2 {}
T {Range-B half's header, footer and gate inverter} 1000 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 500 0 0 {name=MHB L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 530 2 0 {name=l_MHB_D sig_type=std_logic lab=vsb}
C {lab_pin.sym} 980 500 0 0 {name=l_MHB_G sig_type=std_logic lab=bank_b}
C {lab_pin.sym} 1020 470 2 0 {name=l_MHB_S sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1020 500 2 0 {name=l_MHB_B sig_type=std_logic lab=vsw}
T {80 um hvt in 8 fingers of 10, from vsw so that pwr_b still gates it: 60 um with 18/12 um left range B's margin at 1.54 at ss_hot} 960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=MFB L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 620 2 0 {name=l_MFB_D sig_type=std_logic lab=vnb}
C {lab_pin.sym} 980 650 0 0 {name=l_MFB_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 1020 680 2 0 {name=l_MFB_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 650 2 0 {name=l_MFB_B sig_type=std_logic lab=vssa}
T {48 um in 8 fingers of 6; gate on bank_on, off in range A} 960 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MPIB L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 530 2 0 {name=l_MPIB_D sig_type=std_logic lab=bank_b}
C {lab_pin.sym} 1480 500 0 0 {name=l_MPIB_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 1520 470 2 0 {name=l_MPIB_S sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 500 2 0 {name=l_MPIB_B sig_type=std_logic lab=vdda}
T {on vdda, so the header's gate is high whenever bank_on is low; L = 0.18 keeps its leakage low} 1460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=MNIB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 620 2 0 {name=l_MNIB_D sig_type=std_logic lab=bank_b}
C {lab_pin.sym} 1480 650 0 0 {name=l_MNIB_G sig_type=std_logic lab=bank_on}
C {lab_pin.sym} 1520 680 2 0 {name=l_MNIB_S sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 650 2 0 {name=l_MNIB_B sig_type=std_logic lab=vssa}
T {2 um: turns MHB on within about 0.3 ns of bank_on; 0.5 nA off at ff_hot} 1460 700 0 0 0.2 0.2 {}
