v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rtwo_det: peak detector on tap 0, and its replica on the line's common mode plus a set offset} 20 -200 0 0 0.35 0.35 {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 180 0 0 {name=p7 lab=pwr_b}
C {opin.sym} -80 220 0 0 {name=p3 lab=det}
C {opin.sym} -80 260 0 0 {name=p4 lab=ref}
C {iopin.sym} -200 300 0 0 {name=p5 lab=vsw}
C {iopin.sym} -200 340 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=RB L=60.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=vssa}
T {about 15 uA at tt, follows vsw} 160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MNB L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 130 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 100 0 0 {name=l7 sig_type=std_logic lab=vssa}
T {L = 1 for a stiff sink} 420 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MNSD L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l8 sig_type=std_logic lab=det}
C {lab_pin.sym} 740 130 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 100 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {detector sink: 1 x the diode, about 15 uA: ripple falls with it, and the macro's power is tight} 680 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MNSR L=1.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1000 130 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1000 100 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=MND1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l16 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1260 130 0 0 {name=l17 sig_type=std_logic lab=det}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1260 100 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {follower: lvt keeps det above the sink headroom at ss_cold; about 3 fF on the line} 1200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=MND2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l20 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1520 130 0 0 {name=l21 sig_type=std_logic lab=det}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 100 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=CH model=cap_mim_m3_1 W=9.0 L=9.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 0 {name=l24 sig_type=std_logic lab=det}
C {lab_pin.sym} 1760 130 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {hold: ripple about 35 mV at 1.4 GHz, settles in about 1.2 ns} 1720 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 100 0 0 {name=RT L=25.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 70 0 0 {name=l26 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 2020 130 0 0 {name=l27 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2000 100 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {offset: pulls vr above the common mode by about 0.15 x (vsw - vcm), the trip amplitude less the followers' own loss; about 25 uA} 1980 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 320 0 0 {name=RA1 L=9.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 290 0 0 {name=l29 sig_type=std_logic lab=vr}
C {lab_pin.sym} 200 350 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 320 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {common mode: lp0 and ln0 averaged through about 10 k each, no capacitor: vr follows the line as it charges at wake-up (0.5 ns), where a 1 ns filter left ref 0.1 V under det at the kick; 50 uS across the line, 0.2% of its loss} 160 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 540 0 0 {name=RA2 L=9.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 510 0 0 {name=l42 sig_type=std_logic lab=vr}
C {lab_pin.sym} 200 570 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 180 540 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {as RA1} 160 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 320 0 0 {name=MNR1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l32 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 480 350 0 0 {name=l33 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 320 0 0 {name=l34 sig_type=std_logic lab=vr}
C {lab_pin.sym} 480 320 0 0 {name=l35 sig_type=std_logic lab=vssa}
T {matched to the detector pair} 420 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 320 0 0 {name=MNR2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l36 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 740 350 0 0 {name=l37 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 320 0 0 {name=l38 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 320 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 320 0 0 {name=CR model=cap_mim_m3_1 W=9.0 L=9.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l40 sig_type=std_logic lab=ref}
C {lab_pin.sym} 980 350 0 0 {name=l41 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 320 0 0 {name=CRU model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l47 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1240 350 0 0 {name=l48 sig_type=std_logic lab=ref}
T {about 60 fF to vsw: ref wakes about 0.4 V up and settles onto the replica from above in about 2 ns, so the comparator wakes low; with ref from vssa alone 4 of 16 samples at ss_hot woke with amp high and held it} 1200 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MNCD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=lMNCD1 sig_type=std_logic lab=det}
C {lab_pin.sym} 1520 350 0 0 {name=lMNCD2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 320 0 0 {name=lMNCD3 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 1520 320 0 0 {name=lMNCD4 sig_type=std_logic lab=vssa}
T {clear: holds det at vssa while the macro is off (pwr_b high), so every shot's detector starts empty and amp stays low until the ring's own swing; about 1.5 ns for the hold at ss_cold, well inside the 24 ns off time; off while on, a junction and pA beside the 15 uA sink} 1460 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 320 0 0 {name=MNCR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=lMNCR1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1780 350 0 0 {name=lMNCR2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1740 320 0 0 {name=lMNCR3 sig_type=std_logic lab=pwr_b}
C {lab_pin.sym} 1780 320 0 0 {name=lMNCR4 sig_type=std_logic lab=vssa}
T {as MNCD, for ref, which the coupling to vsw pulls below vssa when the macro turns off} 1720 365 0 0 0.2 0.2 {}
