v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RTWO range B bank} -300 -120 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ln}
C {iopin.sym} -300 80 0 0 {name=p3 lab=bp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_CP_c0 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 30 0 0 {name=l_CP_c1 sig_type=std_logic lab=bp}
T {16.9 um square, 0.58 pF: centres range B with the equaliser's load; top plate (c0, capm) on the line} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CN model=cap_mim_m3_1 W=16.9 L=16.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l_CN_c0 sig_type=std_logic lab=ln}
C {lab_pin.sym} 500 30 0 0 {name=l_CN_c1 sig_type=std_logic lab=bn}
T {equal to CP, so lp and ln carry the same load} 460 50 0 0 0.2 0.2 {}
