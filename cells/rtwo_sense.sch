v {xschem version=3.0.0 file_version=1.2 }
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=mid}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=sense}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vsw}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vssa}
T {sense driver toward the direction check: mid gated by en, tapered into its line} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=MPX L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=lq1 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 6030 0 0 {name=lq2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 6000 0 0 {name=lq3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 6000 0 0 {name=lq4 sig_type=std_logic lab=vsw}
T {MPX: x = not mid, in phase with n2; minimum, off the phase path} 60 5960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6000 0 0 {name=MNX L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 5970 0 0 {name=lq5 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 6030 0 0 {name=lq6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 6000 0 0 {name=lq7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 6000 0 0 {name=lq8 sig_type=std_logic lab=vssa}
T {MNX: minimum} 960 5960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6300 0 0 {name=MPS1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6270 0 0 {name=lq9 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 6330 0 0 {name=lq10 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 6300 0 0 {name=lq11 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 6300 0 0 {name=lq12 sig_type=std_logic lab=vsw}
T {MPS1: sense NAND pull-up, 1.2 um against the 1.5 um series pull-down} 60 6260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 6300 0 0 {name=MPS2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 6270 0 0 {name=lq13 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 920 6330 0 0 {name=lq14 sig_type=std_logic lab=sa}
C {lab_pin.sym} 880 6300 0 0 {name=lq15 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 6300 0 0 {name=lq16 sig_type=std_logic lab=vsw}
T {MPS2: en holds sa high: the line rests low} 960 6260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6460 0 0 {name=MNS1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6430 0 0 {name=lq17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 6490 0 0 {name=lq18 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 6460 0 0 {name=lq19 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 6460 0 0 {name=lq20 sig_type=std_logic lab=vssa}
T {MNS1: sense NAND, 1.5 um: 0.6 narrowed the line's high pulses until they were lost at ss_hot} 60 6420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6460 0 0 {name=MNS2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 6430 0 0 {name=lq21 sig_type=std_logic lab=sx}
C {lab_pin.sym} 920 6490 0 0 {name=lq22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 6460 0 0 {name=lq23 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 6460 0 0 {name=lq24 sig_type=std_logic lab=vssa}
T {MNS2: sense NAND, en side, as MNS1} 960 6420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6780 0 0 {name=MPS3 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6810 0 0 {name=l349 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 6750 0 0 {name=l350 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 6780 0 0 {name=l351 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 6780 0 0 {name=l352 sig_type=std_logic lab=vsw}
T {MPS3: 3.5 um: 5.0 lost the low pulses at ss_cold, 2.5 the high ones at ss_hot} 60 6740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6780 0 0 {name=MNS3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 6750 0 0 {name=l353 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 6810 0 0 {name=l354 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 6780 0 0 {name=l355 sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 6780 0 0 {name=l356 sig_type=std_logic lab=vssa}
T {MNS3: 2.0 um: narrow low pulses of sb were lost at ss_cold with 1.0} 960 6740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6940 0 0 {name=MPS4 L=0.15 W=12.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6970 0 0 {name=l357 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 6910 0 0 {name=l358 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 6940 0 0 {name=l359 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 6940 0 0 {name=l360 sig_type=std_logic lab=vsw}
T {MPS4: taper of about 4, P at 2.5 N for a balanced duty} 60 6900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 6940 0 0 {name=MNS4 L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 6910 0 0 {name=l361 sig_type=std_logic lab=sc}
C {lab_pin.sym} 920 6970 0 0 {name=l362 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 6940 0 0 {name=l363 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 6940 0 0 {name=l364 sig_type=std_logic lab=vssa}
T {MNS4: taper of about 4, P at 2.5 N for a balanced duty} 960 6900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7100 0 0 {name=MPS5 L=0.15 W=40.0 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 7130 0 0 {name=l365 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 7070 0 0 {name=l366 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 7100 0 0 {name=l367 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 7100 0 0 {name=l368 sig_type=std_logic lab=vsw}
T {MPS5: 0.48 pF RC pi up to 2.3 GHz: about 100 ohm up and down} 60 7060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 7100 0 0 {name=MNS5 L=0.15 W=20.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 7070 0 0 {name=l369 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 7130 0 0 {name=l370 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 7100 0 0 {name=l371 sig_type=std_logic lab=sc}
C {lab_pin.sym} 920 7100 0 0 {name=l372 sig_type=std_logic lab=vssa}
T {MNS5: 20 um: a faster falling edge into the line} 960 7060 0 0 0.15 0.15 {}
