Luzrot phase spacing: analog macro released on a travelling wave, at the TDC loads
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

* wave near its settled swing (range A: 0.82 V a conductor at tt, 0.54 V at
* ss_hot; range B: 0.74 and 0.47 V) and speed; 0.39270 rad is one tap step (22.5 deg)
.param line_ic_amp={range_b ? 0.6 : 0.7} line_ic_vcm=0.86 line_ic_z={range_b ? 39 : 56} line_ic_ph=0
.param t_stop={range_b ? 8n : 4.8n}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* sequencer levels of an enabled shot after the kick, through 50 ohm
vpwr pwr_s 0 {vccd}
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 0
rkick kick_s kick_q 50
varm arm_s 0 {vccd}
rarm arm_s arm_q 50
vrange range_s 0 {range_b*vccd}
rrange range_s range_q 50
xpad pwr_on_q kick_q arm_q range_q 0 0 pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

xmac pwr_on kick range arm ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda 0 luzrot_analog

* TDC trip point: a replica of the kit flop's clock input (benches/tdc_load.spice)
xtrip trip_clk vtdc 0 tdc_trip
* the transient starts from initial values, not an operating point, and
* near its trip point the replica settles with a time constant of a
* nanosecond or more at ss_cold; so its level is read from an operating
* point of the deck, solved before the transient

xt0 ph0 vtdc 0 tdc_load
xt1 ph1 vtdc 0 tdc_load
xt2 ph2 vtdc 0 tdc_load
xt3 ph3 vtdc 0 tdc_load
xt4 ph4 vtdc 0 tdc_load
xt5 ph5 vtdc 0 tdc_load
xt6 ph6 vtdc 0 tdc_load
xt7 ph7 vtdc 0 tdc_load
xt8 ph8 vtdc 0 tdc_load
xt9 ph9 vtdc 0 tdc_load
xt10 ph10 vtdc 0 tdc_load
xt11 ph11 vtdc 0 tdc_load
xt12 ph12 vtdc 0 tdc_load
xt13 ph13 vtdc 0 tdc_load
xt14 ph14 vtdc 0 tdc_load
xt15 ph15 vtdc 0 tdc_load

* A forward ring in steady state, released. The line carries its travelling
* wave, the header rail is up, and the bank plates follow the line when the
* bank is off. Nothing below is a state the circuit would leave: the post
* fails unless ready stays high and every phase keeps its edges.
.ic v(xmac.vsw)={vdd}
.ic v(xmac.lp0)={line_ic_vcm+line_ic_amp*cos(-0*0.392699082)} v(xmac.ln0)={line_ic_vcm-line_ic_amp*cos(-0*0.392699082)}
.ic v(xmac.xcore.xring.bp0)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-0*0.392699082)} v(xmac.xcore.xring.bn0)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-0*0.392699082)}
.ic v(xmac.xcore.lp1)={line_ic_vcm+line_ic_amp*cos(-1*0.392699082)} v(xmac.xcore.ln1)={line_ic_vcm-line_ic_amp*cos(-1*0.392699082)}
.ic v(xmac.xcore.xring.bp1)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-1*0.392699082)} v(xmac.xcore.xring.bn1)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-1*0.392699082)}
.ic v(xmac.xcore.lp2)={line_ic_vcm+line_ic_amp*cos(-2*0.392699082)} v(xmac.xcore.ln2)={line_ic_vcm-line_ic_amp*cos(-2*0.392699082)}
.ic v(xmac.xcore.xring.bp2)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-2*0.392699082)} v(xmac.xcore.xring.bn2)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-2*0.392699082)}
.ic v(xmac.xcore.lp3)={line_ic_vcm+line_ic_amp*cos(-3*0.392699082)} v(xmac.xcore.ln3)={line_ic_vcm-line_ic_amp*cos(-3*0.392699082)}
.ic v(xmac.xcore.xring.bp3)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-3*0.392699082)} v(xmac.xcore.xring.bn3)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-3*0.392699082)}
.ic v(xmac.xcore.lp4)={line_ic_vcm+line_ic_amp*cos(-4*0.392699082)} v(xmac.xcore.ln4)={line_ic_vcm-line_ic_amp*cos(-4*0.392699082)}
.ic v(xmac.xcore.xring.bp4)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-4*0.392699082)} v(xmac.xcore.xring.bn4)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-4*0.392699082)}
.ic v(xmac.xcore.lp5)={line_ic_vcm+line_ic_amp*cos(-5*0.392699082)} v(xmac.xcore.ln5)={line_ic_vcm-line_ic_amp*cos(-5*0.392699082)}
.ic v(xmac.xcore.xring.bp5)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-5*0.392699082)} v(xmac.xcore.xring.bn5)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-5*0.392699082)}
.ic v(xmac.xcore.lp6)={line_ic_vcm+line_ic_amp*cos(-6*0.392699082)} v(xmac.xcore.ln6)={line_ic_vcm-line_ic_amp*cos(-6*0.392699082)}
.ic v(xmac.xcore.xring.bp6)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-6*0.392699082)} v(xmac.xcore.xring.bn6)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-6*0.392699082)}
.ic v(xmac.xcore.lp7)={line_ic_vcm+line_ic_amp*cos(-7*0.392699082)} v(xmac.xcore.ln7)={line_ic_vcm-line_ic_amp*cos(-7*0.392699082)}
.ic v(xmac.xcore.xring.bp7)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-7*0.392699082)} v(xmac.xcore.xring.bn7)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-7*0.392699082)}

* the header on and the bank switched as the range asks
.ic v(xmac.xcore.xctl.pon_b)=0 v(xmac.xcore.xctl.pon)={vdd} v(xmac.pwr_b)=0
.ic v(xmac.xcore.xctl.bank_n)={range_b ? 0 : vdd} v(xmac.xcore.bank_on)={range_b ? vdd : 0}

* kick one-shot fired: the equaliser released, every kick line low, the
* stagger settled with its start edge high
.ic v(xmac.xcore.xctl.c0)={vdd} v(xmac.xcore.xctl.fire_n)=0 v(xmac.xcore.xctl.c0_n)=0 v(xmac.xcore.xctl.cs)={vdd}
.ic v(xmac.xcore.xctl.eqd1)={vdd} v(xmac.xcore.eq)=0
.ic v(xmac.xcore.e0)=0 v(xmac.xcore.e1)=0 v(xmac.xcore.e2)=0 v(xmac.xcore.e3)=0 v(xmac.xcore.e4)=0 v(xmac.xcore.e5)=0 v(xmac.xcore.e6)=0 v(xmac.xcore.e7)=0
.ic v(xmac.xcore.xring.xtap0.eqb)={vdd} v(xmac.xcore.xring.xtap1.eqb)={vdd} v(xmac.xcore.xring.xtap2.eqb)={vdd} v(xmac.xcore.xring.xtap3.eqb)={vdd} v(xmac.xcore.xring.xtap4.eqb)={vdd} v(xmac.xcore.xring.xtap5.eqb)={vdd} v(xmac.xcore.xring.xtap6.eqb)={vdd} v(xmac.xcore.xring.xtap7.eqb)={vdd}
.ic v(xmac.xcore.xctl.st0)={vdd} v(xmac.xcore.xctl.sa0)=0 v(xmac.xcore.xctl.xa0)={vdd} v(xmac.xcore.xctl.xb0)=0 v(xmac.xcore.xctl.xe0)={vdd}
.ic v(xmac.xcore.xctl.kp0)=0 v(xmac.xcore.xctl.km0)={vdd} v(xmac.xcore.kc0)=0 v(xmac.xcore.k0)=0
.ic v(xmac.xcore.xctl.st1)={vdd} v(xmac.xcore.xctl.sa1)=0 v(xmac.xcore.xctl.xa1)={vdd} v(xmac.xcore.xctl.xb1)=0 v(xmac.xcore.xctl.xe1)={vdd}
.ic v(xmac.xcore.xctl.kp1)=0 v(xmac.xcore.xctl.km1)={vdd} v(xmac.xcore.kc1)=0 v(xmac.xcore.k1)=0
.ic v(xmac.xcore.xctl.st2)={vdd} v(xmac.xcore.xctl.sa2)=0 v(xmac.xcore.xctl.xa2)={vdd} v(xmac.xcore.xctl.xb2)=0 v(xmac.xcore.xctl.xe2)={vdd}
.ic v(xmac.xcore.xctl.kp2)=0 v(xmac.xcore.xctl.km2)={vdd} v(xmac.xcore.kc2)=0 v(xmac.xcore.k2)=0
.ic v(xmac.xcore.xctl.st3)={vdd} v(xmac.xcore.xctl.sa3)=0 v(xmac.xcore.xctl.xa3)={vdd} v(xmac.xcore.xctl.xb3)=0 v(xmac.xcore.xctl.xe3)={vdd}
.ic v(xmac.xcore.xctl.kp3)=0 v(xmac.xcore.xctl.km3)={vdd} v(xmac.xcore.kc3)=0 v(xmac.xcore.k3)=0
.ic v(xmac.xcore.xctl.st4)={vdd} v(xmac.xcore.xctl.sa4)=0 v(xmac.xcore.xctl.xa4)={vdd} v(xmac.xcore.xctl.xb4)=0 v(xmac.xcore.xctl.xe4)={vdd}
.ic v(xmac.xcore.xctl.kp4)=0 v(xmac.xcore.xctl.km4)={vdd} v(xmac.xcore.kc4)=0 v(xmac.xcore.k4)=0
.ic v(xmac.xcore.xctl.st5)={vdd} v(xmac.xcore.xctl.sa5)=0 v(xmac.xcore.xctl.xa5)={vdd} v(xmac.xcore.xctl.xb5)=0 v(xmac.xcore.xctl.xe5)={vdd}
.ic v(xmac.xcore.xctl.kp5)=0 v(xmac.xcore.xctl.km5)={vdd} v(xmac.xcore.kc5)=0 v(xmac.xcore.k5)=0
.ic v(xmac.xcore.xctl.st6)={vdd} v(xmac.xcore.xctl.sa6)=0 v(xmac.xcore.xctl.xa6)={vdd} v(xmac.xcore.xctl.xb6)=0 v(xmac.xcore.xctl.xe6)={vdd}
.ic v(xmac.xcore.xctl.kp6)=0 v(xmac.xcore.xctl.km6)={vdd} v(xmac.xcore.kc6)=0 v(xmac.xcore.k6)=0
.ic v(xmac.xcore.xctl.st7)={vdd} v(xmac.xcore.xctl.sa7)=0 v(xmac.xcore.xctl.xa7)={vdd} v(xmac.xcore.xctl.xb7)=0 v(xmac.xcore.xctl.xe7)={vdd}
.ic v(xmac.xcore.xctl.kp7)=0 v(xmac.xcore.xctl.km7)={vdd} v(xmac.xcore.kc7)=0 v(xmac.xcore.k7)=0

* detector at its settled level, the direction check holding two forward
* samples and no wrong one, ready high
.ic v(xmac.det)=0.9 v(xmac.ref)=0.5
.ic v(xmac.xdir.q1)={vdd} v(xmac.xdir.q1_n)=0 v(xmac.xdir.F1_sf)=0
.ic v(xmac.xdir.q2)={vdd} v(xmac.xdir.q2_n)=0 v(xmac.xdir.F2_sf)=0
.ic v(xmac.xdir.bad)=0 v(xmac.xdir.bad_n)={vdd} v(xmac.xdir.FB_sf)={vdd}
.ic v(xmac.xdir.fwd)={vdd} v(xmac.xdir.rdy_n)=0 v(xmac.open)={vdd} v(xmac.xcore.open_ring)={vdd}
.ic v(xmac.xdir.se0)=0 v(xmac.xdir.se0_n)={vdd} v(xmac.sense_en)=0

* every phase gate open: both release flops set with ready high, their clock
* stopped, the reset released
.ic v(xmac.xcore.xb0.en1)={vdd} v(xmac.xcore.xb0.en2)={vdd} v(xmac.xcore.xb0.en2d)={vdd} v(xmac.xcore.xb0.s1)=0 v(xmac.xcore.xb0.s2)=0 v(xmac.xcore.xb0.en2b)=0
.ic v(xmac.xcore.xb0.m1)={vdd} v(xmac.xcore.xb0.mb1)=0 v(xmac.xcore.xb0.m2)={vdd} v(xmac.xcore.xb0.mb2)=0 v(xmac.xcore.xb0.rst)=0 v(xmac.xcore.xb0.rst_b)={vdd}
.ic v(xmac.xcore.xb0.any)={vdd} v(xmac.xcore.xb0.any_b)=0 v(xmac.xcore.xb0.diff)=0 v(xmac.xcore.xb0.ckb)={vdd} v(xmac.xcore.xb0.ck)=0
.ic v(xmac.xcore.xb1.en1)={vdd} v(xmac.xcore.xb1.en2)={vdd} v(xmac.xcore.xb1.en2d)={vdd} v(xmac.xcore.xb1.s1)=0 v(xmac.xcore.xb1.s2)=0 v(xmac.xcore.xb1.en2b)=0
.ic v(xmac.xcore.xb1.m1)={vdd} v(xmac.xcore.xb1.mb1)=0 v(xmac.xcore.xb1.m2)={vdd} v(xmac.xcore.xb1.mb2)=0 v(xmac.xcore.xb1.rst)=0 v(xmac.xcore.xb1.rst_b)={vdd}
.ic v(xmac.xcore.xb1.any)={vdd} v(xmac.xcore.xb1.any_b)=0 v(xmac.xcore.xb1.diff)=0 v(xmac.xcore.xb1.ckb)={vdd} v(xmac.xcore.xb1.ck)=0
.ic v(xmac.xcore.xb2.en1)={vdd} v(xmac.xcore.xb2.en2)={vdd} v(xmac.xcore.xb2.en2d)={vdd} v(xmac.xcore.xb2.s1)=0 v(xmac.xcore.xb2.s2)=0 v(xmac.xcore.xb2.en2b)=0
.ic v(xmac.xcore.xb2.m1)={vdd} v(xmac.xcore.xb2.mb1)=0 v(xmac.xcore.xb2.m2)={vdd} v(xmac.xcore.xb2.mb2)=0 v(xmac.xcore.xb2.rst)=0 v(xmac.xcore.xb2.rst_b)={vdd}
.ic v(xmac.xcore.xb2.any)={vdd} v(xmac.xcore.xb2.any_b)=0 v(xmac.xcore.xb2.diff)=0 v(xmac.xcore.xb2.ckb)={vdd} v(xmac.xcore.xb2.ck)=0
.ic v(xmac.xcore.xb3.en1)={vdd} v(xmac.xcore.xb3.en2)={vdd} v(xmac.xcore.xb3.en2d)={vdd} v(xmac.xcore.xb3.s1)=0 v(xmac.xcore.xb3.s2)=0 v(xmac.xcore.xb3.en2b)=0
.ic v(xmac.xcore.xb3.m1)={vdd} v(xmac.xcore.xb3.mb1)=0 v(xmac.xcore.xb3.m2)={vdd} v(xmac.xcore.xb3.mb2)=0 v(xmac.xcore.xb3.rst)=0 v(xmac.xcore.xb3.rst_b)={vdd}
.ic v(xmac.xcore.xb3.any)={vdd} v(xmac.xcore.xb3.any_b)=0 v(xmac.xcore.xb3.diff)=0 v(xmac.xcore.xb3.ckb)={vdd} v(xmac.xcore.xb3.ck)=0
.ic v(xmac.xcore.xb4.en1)={vdd} v(xmac.xcore.xb4.en2)={vdd} v(xmac.xcore.xb4.en2d)={vdd} v(xmac.xcore.xb4.s1)=0 v(xmac.xcore.xb4.s2)=0 v(xmac.xcore.xb4.en2b)=0
.ic v(xmac.xcore.xb4.m1)={vdd} v(xmac.xcore.xb4.mb1)=0 v(xmac.xcore.xb4.m2)={vdd} v(xmac.xcore.xb4.mb2)=0 v(xmac.xcore.xb4.rst)=0 v(xmac.xcore.xb4.rst_b)={vdd}
.ic v(xmac.xcore.xb4.any)={vdd} v(xmac.xcore.xb4.any_b)=0 v(xmac.xcore.xb4.diff)=0 v(xmac.xcore.xb4.ckb)={vdd} v(xmac.xcore.xb4.ck)=0
.ic v(xmac.xcore.xb5.en1)={vdd} v(xmac.xcore.xb5.en2)={vdd} v(xmac.xcore.xb5.en2d)={vdd} v(xmac.xcore.xb5.s1)=0 v(xmac.xcore.xb5.s2)=0 v(xmac.xcore.xb5.en2b)=0
.ic v(xmac.xcore.xb5.m1)={vdd} v(xmac.xcore.xb5.mb1)=0 v(xmac.xcore.xb5.m2)={vdd} v(xmac.xcore.xb5.mb2)=0 v(xmac.xcore.xb5.rst)=0 v(xmac.xcore.xb5.rst_b)={vdd}
.ic v(xmac.xcore.xb5.any)={vdd} v(xmac.xcore.xb5.any_b)=0 v(xmac.xcore.xb5.diff)=0 v(xmac.xcore.xb5.ckb)={vdd} v(xmac.xcore.xb5.ck)=0
.ic v(xmac.xcore.xb6.en1)={vdd} v(xmac.xcore.xb6.en2)={vdd} v(xmac.xcore.xb6.en2d)={vdd} v(xmac.xcore.xb6.s1)=0 v(xmac.xcore.xb6.s2)=0 v(xmac.xcore.xb6.en2b)=0
.ic v(xmac.xcore.xb6.m1)={vdd} v(xmac.xcore.xb6.mb1)=0 v(xmac.xcore.xb6.m2)={vdd} v(xmac.xcore.xb6.mb2)=0 v(xmac.xcore.xb6.rst)=0 v(xmac.xcore.xb6.rst_b)={vdd}
.ic v(xmac.xcore.xb6.any)={vdd} v(xmac.xcore.xb6.any_b)=0 v(xmac.xcore.xb6.diff)=0 v(xmac.xcore.xb6.ckb)={vdd} v(xmac.xcore.xb6.ck)=0
.ic v(xmac.xcore.xb7.en1)={vdd} v(xmac.xcore.xb7.en2)={vdd} v(xmac.xcore.xb7.en2d)={vdd} v(xmac.xcore.xb7.s1)=0 v(xmac.xcore.xb7.s2)=0 v(xmac.xcore.xb7.en2b)=0
.ic v(xmac.xcore.xb7.m1)={vdd} v(xmac.xcore.xb7.mb1)=0 v(xmac.xcore.xb7.m2)={vdd} v(xmac.xcore.xb7.mb2)=0 v(xmac.xcore.xb7.rst)=0 v(xmac.xcore.xb7.rst_b)={vdd}
.ic v(xmac.xcore.xb7.any)={vdd} v(xmac.xcore.xb7.any_b)=0 v(xmac.xcore.xb7.diff)=0 v(xmac.xcore.xb7.ckb)={vdd} v(xmac.xcore.xb7.ck)=0
.ic v(xmac.xcore.xb8.en1)={vdd} v(xmac.xcore.xb8.en2)={vdd} v(xmac.xcore.xb8.en2d)={vdd} v(xmac.xcore.xb8.s1)=0 v(xmac.xcore.xb8.s2)=0 v(xmac.xcore.xb8.en2b)=0
.ic v(xmac.xcore.xb8.m1)={vdd} v(xmac.xcore.xb8.mb1)=0 v(xmac.xcore.xb8.m2)={vdd} v(xmac.xcore.xb8.mb2)=0 v(xmac.xcore.xb8.rst)=0 v(xmac.xcore.xb8.rst_b)={vdd}
.ic v(xmac.xcore.xb8.any)={vdd} v(xmac.xcore.xb8.any_b)=0 v(xmac.xcore.xb8.diff)=0 v(xmac.xcore.xb8.ckb)={vdd} v(xmac.xcore.xb8.ck)=0
.ic v(xmac.xcore.xb9.en1)={vdd} v(xmac.xcore.xb9.en2)={vdd} v(xmac.xcore.xb9.en2d)={vdd} v(xmac.xcore.xb9.s1)=0 v(xmac.xcore.xb9.s2)=0 v(xmac.xcore.xb9.en2b)=0
.ic v(xmac.xcore.xb9.m1)={vdd} v(xmac.xcore.xb9.mb1)=0 v(xmac.xcore.xb9.m2)={vdd} v(xmac.xcore.xb9.mb2)=0 v(xmac.xcore.xb9.rst)=0 v(xmac.xcore.xb9.rst_b)={vdd}
.ic v(xmac.xcore.xb9.any)={vdd} v(xmac.xcore.xb9.any_b)=0 v(xmac.xcore.xb9.diff)=0 v(xmac.xcore.xb9.ckb)={vdd} v(xmac.xcore.xb9.ck)=0
.ic v(xmac.xcore.xb10.en1)={vdd} v(xmac.xcore.xb10.en2)={vdd} v(xmac.xcore.xb10.en2d)={vdd} v(xmac.xcore.xb10.s1)=0 v(xmac.xcore.xb10.s2)=0 v(xmac.xcore.xb10.en2b)=0
.ic v(xmac.xcore.xb10.m1)={vdd} v(xmac.xcore.xb10.mb1)=0 v(xmac.xcore.xb10.m2)={vdd} v(xmac.xcore.xb10.mb2)=0 v(xmac.xcore.xb10.rst)=0 v(xmac.xcore.xb10.rst_b)={vdd}
.ic v(xmac.xcore.xb10.any)={vdd} v(xmac.xcore.xb10.any_b)=0 v(xmac.xcore.xb10.diff)=0 v(xmac.xcore.xb10.ckb)={vdd} v(xmac.xcore.xb10.ck)=0
.ic v(xmac.xcore.xb11.en1)={vdd} v(xmac.xcore.xb11.en2)={vdd} v(xmac.xcore.xb11.en2d)={vdd} v(xmac.xcore.xb11.s1)=0 v(xmac.xcore.xb11.s2)=0 v(xmac.xcore.xb11.en2b)=0
.ic v(xmac.xcore.xb11.m1)={vdd} v(xmac.xcore.xb11.mb1)=0 v(xmac.xcore.xb11.m2)={vdd} v(xmac.xcore.xb11.mb2)=0 v(xmac.xcore.xb11.rst)=0 v(xmac.xcore.xb11.rst_b)={vdd}
.ic v(xmac.xcore.xb11.any)={vdd} v(xmac.xcore.xb11.any_b)=0 v(xmac.xcore.xb11.diff)=0 v(xmac.xcore.xb11.ckb)={vdd} v(xmac.xcore.xb11.ck)=0
.ic v(xmac.xcore.xb12.en1)={vdd} v(xmac.xcore.xb12.en2)={vdd} v(xmac.xcore.xb12.en2d)={vdd} v(xmac.xcore.xb12.s1)=0 v(xmac.xcore.xb12.s2)=0 v(xmac.xcore.xb12.en2b)=0
.ic v(xmac.xcore.xb12.m1)={vdd} v(xmac.xcore.xb12.mb1)=0 v(xmac.xcore.xb12.m2)={vdd} v(xmac.xcore.xb12.mb2)=0 v(xmac.xcore.xb12.rst)=0 v(xmac.xcore.xb12.rst_b)={vdd}
.ic v(xmac.xcore.xb12.any)={vdd} v(xmac.xcore.xb12.any_b)=0 v(xmac.xcore.xb12.diff)=0 v(xmac.xcore.xb12.ckb)={vdd} v(xmac.xcore.xb12.ck)=0
.ic v(xmac.xcore.xb13.en1)={vdd} v(xmac.xcore.xb13.en2)={vdd} v(xmac.xcore.xb13.en2d)={vdd} v(xmac.xcore.xb13.s1)=0 v(xmac.xcore.xb13.s2)=0 v(xmac.xcore.xb13.en2b)=0
.ic v(xmac.xcore.xb13.m1)={vdd} v(xmac.xcore.xb13.mb1)=0 v(xmac.xcore.xb13.m2)={vdd} v(xmac.xcore.xb13.mb2)=0 v(xmac.xcore.xb13.rst)=0 v(xmac.xcore.xb13.rst_b)={vdd}
.ic v(xmac.xcore.xb13.any)={vdd} v(xmac.xcore.xb13.any_b)=0 v(xmac.xcore.xb13.diff)=0 v(xmac.xcore.xb13.ckb)={vdd} v(xmac.xcore.xb13.ck)=0
.ic v(xmac.xcore.xb14.en1)={vdd} v(xmac.xcore.xb14.en2)={vdd} v(xmac.xcore.xb14.en2d)={vdd} v(xmac.xcore.xb14.s1)=0 v(xmac.xcore.xb14.s2)=0 v(xmac.xcore.xb14.en2b)=0
.ic v(xmac.xcore.xb14.m1)={vdd} v(xmac.xcore.xb14.mb1)=0 v(xmac.xcore.xb14.m2)={vdd} v(xmac.xcore.xb14.mb2)=0 v(xmac.xcore.xb14.rst)=0 v(xmac.xcore.xb14.rst_b)={vdd}
.ic v(xmac.xcore.xb14.any)={vdd} v(xmac.xcore.xb14.any_b)=0 v(xmac.xcore.xb14.diff)=0 v(xmac.xcore.xb14.ckb)={vdd} v(xmac.xcore.xb14.ck)=0
.ic v(xmac.xcore.xb15.en1)={vdd} v(xmac.xcore.xb15.en2)={vdd} v(xmac.xcore.xb15.en2d)={vdd} v(xmac.xcore.xb15.s1)=0 v(xmac.xcore.xb15.s2)=0 v(xmac.xcore.xb15.en2b)=0
.ic v(xmac.xcore.xb15.m1)={vdd} v(xmac.xcore.xb15.mb1)=0 v(xmac.xcore.xb15.m2)={vdd} v(xmac.xcore.xb15.mb2)=0 v(xmac.xcore.xb15.rst)=0 v(xmac.xcore.xb15.rst_b)={vdd}
.ic v(xmac.xcore.xb15.any)={vdd} v(xmac.xcore.xb15.any_b)=0 v(xmac.xcore.xb15.diff)=0 v(xmac.xcore.xb15.ckb)={vdd} v(xmac.xcore.xb15.ck)=0

* the ready logic with every gate open: the ready flop set, the ready pin
* high and the ph15 sense line off
.ic v(xmac.xcore.opened0)={vdd} v(xmac.xcore.opened0_c)={vdd} v(xmac.xcore.opened1)={vdd} v(xmac.xcore.opened1_c)={vdd}
.ic v(xmac.xcore.opened2)={vdd} v(xmac.xcore.opened2_c)={vdd} v(xmac.xcore.opened3)={vdd} v(xmac.xcore.opened3_c)={vdd}
.ic v(xmac.xcore.opened4)={vdd} v(xmac.xcore.opened4_c)={vdd} v(xmac.xcore.opened5)={vdd} v(xmac.xcore.opened5_c)={vdd}
.ic v(xmac.xcore.opened6)={vdd} v(xmac.xcore.opened6_c)={vdd} v(xmac.xcore.opened7)={vdd} v(xmac.xcore.opened7_c)={vdd}
.ic v(xmac.xcore.opened8)={vdd} v(xmac.xcore.opened8_c)={vdd} v(xmac.xcore.opened9)={vdd} v(xmac.xcore.opened9_c)={vdd}
.ic v(xmac.xcore.opened10)={vdd} v(xmac.xcore.opened10_c)={vdd} v(xmac.xcore.opened11)={vdd} v(xmac.xcore.opened11_c)={vdd}
.ic v(xmac.xcore.opened12)={vdd} v(xmac.xcore.opened12_c)={vdd} v(xmac.xcore.opened13)={vdd} v(xmac.xcore.opened13_c)={vdd}
.ic v(xmac.xcore.opened14)={vdd} v(xmac.xcore.opened14_c)={vdd} v(xmac.xcore.opened15)={vdd} v(xmac.xcore.opened15_c)={vdd}
.ic v(xmac.xcore.xrdy.a0)=0 v(xmac.xcore.xrdy.a1)=0 v(xmac.xcore.xrdy.a2)=0 v(xmac.xcore.xrdy.a3)=0
.ic v(xmac.xcore.xrdy.all)={vdd} v(xmac.xcore.xrdy.all_n)=0 v(xmac.xcore.xrdy.rq)={vdd} v(xmac.xcore.xrdy.rq_n)=0
.ic v(xmac.xcore.xrdy.fr_m)={vdd} v(xmac.xcore.xrdy.fr_mn)=0 v(xmac.xcore.xrdy.fr_mf)={vdd} v(xmac.xcore.xrdy.fr_sf)=0
.ic v(xmac.xcore.xrdy.e_t)={vdd} v(xmac.xcore.xrdy.e0)=0 v(xmac.xcore.xrdy.e0_n)={vdd} v(xmac.xcore.en15)=0 v(xmac.xcore.en15_far)=0
.ic v(xmac.xcore.sense15)=0 v(xmac.xcore.sense15_far)=0 v(xmac.xcore.xrdy.ck)={vdd} v(xmac.xcore.xrdy.ckb)=0
.ic v(xmac.xcore.xrdy.rb)=0 v(ready)={vdd}

* every sense gate held off (sense_en and en15 low): set_n high, the latches
* and the sense lines low
.ic v(xmac.xcore.set_n0)={vdd} v(xmac.xcore.set_n1)={vdd} v(xmac.xcore.set_n2)={vdd} v(xmac.xcore.set_n3)={vdd}
.ic v(xmac.xcore.set_n4)={vdd} v(xmac.xcore.set_n5)={vdd} v(xmac.xcore.set_n6)={vdd} v(xmac.xcore.set_n7)={vdd}
.ic v(xmac.xcore.set_n8)={vdd} v(xmac.xcore.set_n9)={vdd} v(xmac.xcore.set_n10)={vdd} v(xmac.xcore.set_n11)={vdd}
.ic v(xmac.xcore.set_n12)={vdd} v(xmac.xcore.set_n13)={vdd} v(xmac.xcore.set_n14)={vdd} v(xmac.xcore.set_n15)={vdd}
.ic v(xmac.xcore.xs0.rst)={vdd} v(xmac.xcore.xs0.q)=0 v(xmac.xcore.xs0.qn)={vdd} v(xmac.xcore.xs0.sa)={vdd} v(xmac.xcore.xs0.sb)=0 v(xmac.xcore.xs0.sc)={vdd} v(xmac.sense0)=0
.ic v(xmac.xcore.xs2.rst)={vdd} v(xmac.xcore.xs2.q)=0 v(xmac.xcore.xs2.qn)={vdd} v(xmac.xcore.xs2.sa)={vdd} v(xmac.xcore.xs2.sb)=0 v(xmac.xcore.xs2.sc)={vdd} v(xmac.sense2)=0
.ic v(xmac.xcore.xs4.rst)={vdd} v(xmac.xcore.xs4.q)=0 v(xmac.xcore.xs4.qn)={vdd} v(xmac.xcore.xs4.sa)={vdd} v(xmac.xcore.xs4.sb)=0 v(xmac.xcore.xs4.sc)={vdd} v(xmac.sense4)=0
.ic v(xmac.xcore.xs15.rst)={vdd} v(xmac.xcore.xs15.q)=0 v(xmac.xcore.xs15.qn)={vdd} v(xmac.xcore.xs15.sa)={vdd} v(xmac.xcore.xs15.sb)=0 v(xmac.xcore.xs15.sc)={vdd} v(xmac.xcore.sense15)=0

* The run starts on a state that is not quite a solution of the circuit:
* the nodes without a value start at 0 V, the internal body nodes of every
* PMOS among them (the kit's models have body resistors). The trapezoidal
* rule rang on that jump and some mismatch draws stopped on the first step,
* with a 5 ps first step at every slow corner and with 0.1 ps at ss_cold.
* Gear with a 0.1 ps step stopped at about 2 fs at ff_hot in range B in 4 of
* 8 draws (on a PMOS body node or a node beside one) and ran through at every
* other corner; a 1 ps step ran through at ff_hot, tt and ss_hot but hung at
* its first step at ss_cold in 4 of 16 draws. So the step is 1 ps at the
* fast corner (1.98 V) and 0.1 ps at the others.
.param t_first={vdd > 1.9 ? 1p : 0.1p}
.option method=gear
.tran {t_first} {t_stop} 0 5p uic

.control
set num_threads=1
* the TDC trip point from an operating point of the whole deck
op
let trip_op = v(trip_clk)
save v(trip_clk) v(ready) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
run

let trip_v = op1.trip_op
if trip_v < 0.1 | trip_v > 1.8
  echo "error: no trip point of the TDC input from the operating point"
  quit 1
end
echo "$&trip_v" > trip.txt
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ready)
quit
.endc
.end
