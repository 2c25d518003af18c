v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=set_n}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=sense}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vsw}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
T {sense driver: q is set as its phase's set_n falls and reset as the opposite phase's (the other conductor of the same tap) falls, so the line rises with the phase and falls half a period later whatever the duty of the buffers' n2; held low while en is low; four inverters taper q into a 3.2 mm line} 0 -120 0 0 0.2 0.2 {}
T {reset: rst = not (rst_n and en)} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPR1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lr1a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 330 0 0 {name=lr1b sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 300 0 0 {name=lr1c sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 300 0 0 {name=lr1d sig_type=std_logic lab=vsw}
T {MPR1: rst rises as the opposite's set_n falls} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MPR2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=lr2a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 920 330 0 0 {name=lr2b sig_type=std_logic lab=rst}
C {lab_pin.sym} 880 300 0 0 {name=lr2c sig_type=std_logic lab=en}
C {lab_pin.sym} 920 300 0 0 {name=lr2d sig_type=std_logic lab=vsw}
T {MPR2: en low holds rst high, so q and the line rest low} 960 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MNR1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=lr3a sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 490 0 0 {name=lr3b sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 460 0 0 {name=lr3c sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 460 0 0 {name=lr3d sig_type=std_logic lab=vssa}
T {MNR1: two in series at 1.0 um} 60 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=MNR2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=lr4a sig_type=std_logic lab=r1}
C {lab_pin.sym} 920 490 0 0 {name=lr4b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 460 0 0 {name=lr4c sig_type=std_logic lab=en}
C {lab_pin.sym} 920 460 0 0 {name=lr4d sig_type=std_logic lab=vssa}
T {MNR2: enable} 960 420 0 0 0.15 0.15 {}
T {q driven on both edges: a set-reset latch whose inputs never overlap (set_n needs this phase high and the opposite low, rst_n the reverse), with a weak keeper. A NAND latch lost the reset when the opposite's set_n pulse was 0.15 ns at ss_hot: its second gate had not flipped when the pulse ended} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPSET L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=lq1a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 750 0 0 {name=lq1b sig_type=std_logic lab=q}
C {lab_pin.sym} -20 720 0 0 {name=lq1c sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 720 0 0 {name=lq1d sig_type=std_logic lab=vsw}
T {MPSET: q rises as set_n falls, within the 0.15 ns pulse at ss_hot} 60 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=MNRST L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=lq2a sig_type=std_logic lab=q}
C {lab_pin.sym} 920 750 0 0 {name=lq2b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 720 0 0 {name=lq2c sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 720 0 0 {name=lq2d sig_type=std_logic lab=vssa}
T {MNRST: q falls as rst rises} 960 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=lk1a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 910 0 0 {name=lk1b sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 880 0 0 {name=lk1c sig_type=std_logic lab=q}
C {lab_pin.sym} 20 880 0 0 {name=lk1d sig_type=std_logic lab=vsw}
T {MPK1: keeper, qn = not q, minimum} 60 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=lk2a sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 910 0 0 {name=lk2b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 880 0 0 {name=lk2c sig_type=std_logic lab=q}
C {lab_pin.sym} 920 880 0 0 {name=lk2d sig_type=std_logic lab=vssa}
T {MNK1: keeper, minimum} 960 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=lk3a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1070 0 0 {name=lk3b sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1040 0 0 {name=lk3c sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 1040 0 0 {name=lk3d sig_type=std_logic lab=vsw}
T {MPK2: keeper back onto q at L 0.5, weak against MPSET and MNRST} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=lk4a sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1070 0 0 {name=lk4b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 1040 0 0 {name=lk4c sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 1040 0 0 {name=lk4d sig_type=std_logic lab=vssa}
T {MNK2: keeper at L 0.5} 960 1000 0 0 0.15 0.15 {}
T {taper from q: four inverters of about 3.5, so the line carries q} 0 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPS2 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=lt1a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1330 0 0 {name=lt1b sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 1300 0 0 {name=lt1c sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1300 0 0 {name=lt1d sig_type=std_logic lab=vsw}
T {MPS2: first stage, light on q} 60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNS2 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=lt2a sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 1330 0 0 {name=lt2b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 1300 0 0 {name=lt2c sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1300 0 0 {name=lt2d sig_type=std_logic lab=vssa}
T {MNS2: first stage} 960 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MPS3 L=0.15 W=6.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=lt3a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1490 0 0 {name=lt3b sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 1460 0 0 {name=lt3c sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 1460 0 0 {name=lt3d sig_type=std_logic lab=vsw}
T {MPS3: taper of about 3.5} 60 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1460 0 0 {name=MNS3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=lt4a sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 1490 0 0 {name=lt4b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 1460 0 0 {name=lt4c sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 1460 0 0 {name=lt4d sig_type=std_logic lab=vssa}
T {MNS3: taper of about 3.5} 960 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=MPS4 L=0.15 W=22.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=lt5a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1650 0 0 {name=lt5b sig_type=std_logic lab=sc}
C {lab_pin.sym} -20 1620 0 0 {name=lt5c sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1620 0 0 {name=lt5d sig_type=std_logic lab=vsw}
T {MPS4: taper of about 3.5} 60 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1620 0 0 {name=MNS4 L=0.15 W=8.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1590 0 0 {name=lt6a sig_type=std_logic lab=sc}
C {lab_pin.sym} 920 1650 0 0 {name=lt6b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 1620 0 0 {name=lt6c sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 1620 0 0 {name=lt6d sig_type=std_logic lab=vssa}
T {MNS4: taper of about 3.5} 960 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1780 0 0 {name=MPS5 L=0.15 W=80.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=lt7a sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1810 0 0 {name=lt7b sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1780 0 0 {name=lt7c sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 1780 0 0 {name=lt7d sig_type=std_logic lab=vsw}
T {MPS5: 80 um: the line (0.48 pF RC pi) swings within a 0.2 ns half period at ss_hot and ss_cold; 40 um reached 0.85 of the supply at ss_cold} 60 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1780 0 0 {name=MNS5 L=0.15 W=30.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1750 0 0 {name=lt8a sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 1810 0 0 {name=lt8b sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 1780 0 0 {name=lt8c sig_type=std_logic lab=sc}
C {lab_pin.sym} 920 1780 0 0 {name=lt8d sig_type=std_logic lab=vssa}
T {MNS5: 30 um, P at about 2.7 N} 960 1740 0 0 0.15 0.15 {}
