* Model block: the line model with the taps' large-signal loads as linear capacitors and a limiting pair
* the runner adds the corner, .param c0 ... c15 (lp0 ... lp7, ln0 ... ln7), g0, imax, f_guess,
* and the wave's start ic_amp and ic_z
* Each tap's pair is a differential current i = imax tanh(g0 v / imax), so the
* wave is as square as the transistors make it; only the frequency is used.
.include $ROOT/spice/rtwo_line.spice
.param line_ic_amp={ic_amp} line_ic_vcm=0.9 line_ic_z={ic_z} line_ic_ph=0
.param t_stop={6/f_guess}

.subckt pair lp ln
b1 ln lp i={imax*tanh(g0*(v(lp)-v(ln))/imax)}
.ends

xseg0 lp0 ln0 lp1 ln1 0 rtwo_line tap=0
xseg1 lp1 ln1 lp2 ln2 0 rtwo_line tap=1
xseg2 lp2 ln2 lp3 ln3 0 rtwo_line tap=2
xseg3 lp3 ln3 lp4 ln4 0 rtwo_line tap=3
xseg4 lp4 ln4 lp5 ln5 0 rtwo_line tap=4
xseg5 lp5 ln5 lp6 ln6 0 rtwo_line tap=5
xseg6 lp6 ln6 lp7 ln7 0 rtwo_line tap=6
* crossing: lp7 goes on as ln0, ln7 as lp0
xseg7 lp7 ln7 ln0 lp0 0 rtwo_line_x tap=7

xp0 lp0 ln0 pair
xp1 lp1 ln1 pair
xp2 lp2 ln2 pair
xp3 lp3 ln3 pair
xp4 lp4 ln4 pair
xp5 lp5 ln5 pair
xp6 lp6 ln6 pair
xp7 lp7 ln7 pair

cl0 lp0 0 {c0}
cl1 lp1 0 {c1}
cl2 lp2 0 {c2}
cl3 lp3 0 {c3}
cl4 lp4 0 {c4}
cl5 lp5 0 {c5}
cl6 lp6 0 {c6}
cl7 lp7 0 {c7}
cn0 ln0 0 {c8}
cn1 ln1 0 {c9}
cn2 ln2 0 {c10}
cn3 ln3 0 {c11}
cn4 ln4 0 {c12}
cn5 ln5 0 {c13}
cn6 ln6 0 {c14}
cn7 ln7 0 {c15}

.ic v(lp0)={line_ic_vcm+line_ic_amp*cos(-0*0.392699082)} v(ln0)={line_ic_vcm-line_ic_amp*cos(-0*0.392699082)}
.ic v(lp1)={line_ic_vcm+line_ic_amp*cos(-1*0.392699082)} v(ln1)={line_ic_vcm-line_ic_amp*cos(-1*0.392699082)}
.ic v(lp2)={line_ic_vcm+line_ic_amp*cos(-2*0.392699082)} v(ln2)={line_ic_vcm-line_ic_amp*cos(-2*0.392699082)}
.ic v(lp3)={line_ic_vcm+line_ic_amp*cos(-3*0.392699082)} v(ln3)={line_ic_vcm-line_ic_amp*cos(-3*0.392699082)}
.ic v(lp4)={line_ic_vcm+line_ic_amp*cos(-4*0.392699082)} v(ln4)={line_ic_vcm-line_ic_amp*cos(-4*0.392699082)}
.ic v(lp5)={line_ic_vcm+line_ic_amp*cos(-5*0.392699082)} v(ln5)={line_ic_vcm-line_ic_amp*cos(-5*0.392699082)}
.ic v(lp6)={line_ic_vcm+line_ic_amp*cos(-6*0.392699082)} v(ln6)={line_ic_vcm-line_ic_amp*cos(-6*0.392699082)}
.ic v(lp7)={line_ic_vcm+line_ic_amp*cos(-7*0.392699082)} v(ln7)={line_ic_vcm-line_ic_amp*cos(-7*0.392699082)}

.option method=gear
.tran 0.1p {t_stop} 0 2p uic
.control
run
wrdata ring_lumped.txt v(lp0) v(ln0)
quit
.endc
.end
