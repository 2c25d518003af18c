* Model block: the start-up bench's circuit in steady rotation, for its frequency
* the runner adds the corner, the cells and the kit's cells, with .param range_b
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

* a travelling wave at its settled swing and speed; 0.39270 rad is one tap step (22.5 deg)
.param line_ic_amp={range_b ? 0.75 : 0.9} line_ic_vcm=0.86 line_ic_z={range_b ? 39 : 56} line_ic_ph=0
.param t_stop={range_b ? 4n : 3n}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* sequencer levels of an enabled shot after the kick, through the pad buffers
vpwr pwr_s 0 {vccd}
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 0
rkick kick_s kick_q 50
vrange range_s 0 {range_b*vccd}
rrange range_s range_q 50
xpad pwr_on_q kick_q 0 range_q 0 0 pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

* the phase gates held closed and the sense drivers off, as before amp
vopen open_s 0 0
ropen open_s open 50
vse se_s 0 0
rse se_s sense_en 50

xcore pwr_on kick range open sense_en ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sense0 sense2 sense4 lp0 ln0 pwr_b vsw vdda 0 luzrot_core

* detector on tap 0, and the direction check's lines
xdet lp0 ln0 pwr_b det ref vsw 0 rtwo_det
rs0 sense0 dph0 160
rs2 sense2 dph2 160
rs4 sense4 dph4 160
csn0 sense0 0 240f
csn2 sense2 0 240f
csn4 sense4 0 240f
csf0 dph0 0 240f
csf2 dph2 0 240f
csf4 dph4 0 240f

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

* differential swing at taps 0, 2 and 4
bd0 d0 0 v=v(lp0)-v(ln0)
bd2 d2 0 v=v(xcore.lp2)-v(xcore.ln2)
bd4 d4 0 v=v(xcore.lp4)-v(xcore.ln4)


* the line in rotation, the header on, the bank switched, the kick one-shot fired
.ic v(vsw)={vdd}
.ic v(lp0)={line_ic_vcm+line_ic_amp*cos(-0*0.392699082)} v(ln0)={line_ic_vcm-line_ic_amp*cos(-0*0.392699082)}
.ic v(xcore.xring.bp0)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-0*0.392699082)} v(xcore.xring.bn0)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-0*0.392699082)}
.ic v(xcore.lp1)={line_ic_vcm+line_ic_amp*cos(-1*0.392699082)} v(xcore.ln1)={line_ic_vcm-line_ic_amp*cos(-1*0.392699082)}
.ic v(xcore.xring.bp1)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-1*0.392699082)} v(xcore.xring.bn1)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-1*0.392699082)}
.ic v(xcore.lp2)={line_ic_vcm+line_ic_amp*cos(-2*0.392699082)} v(xcore.ln2)={line_ic_vcm-line_ic_amp*cos(-2*0.392699082)}
.ic v(xcore.xring.bp2)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-2*0.392699082)} v(xcore.xring.bn2)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-2*0.392699082)}
.ic v(xcore.lp3)={line_ic_vcm+line_ic_amp*cos(-3*0.392699082)} v(xcore.ln3)={line_ic_vcm-line_ic_amp*cos(-3*0.392699082)}
.ic v(xcore.xring.bp3)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-3*0.392699082)} v(xcore.xring.bn3)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-3*0.392699082)}
.ic v(xcore.lp4)={line_ic_vcm+line_ic_amp*cos(-4*0.392699082)} v(xcore.ln4)={line_ic_vcm-line_ic_amp*cos(-4*0.392699082)}
.ic v(xcore.xring.bp4)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-4*0.392699082)} v(xcore.xring.bn4)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-4*0.392699082)}
.ic v(xcore.lp5)={line_ic_vcm+line_ic_amp*cos(-5*0.392699082)} v(xcore.ln5)={line_ic_vcm-line_ic_amp*cos(-5*0.392699082)}
.ic v(xcore.xring.bp5)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-5*0.392699082)} v(xcore.xring.bn5)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-5*0.392699082)}
.ic v(xcore.lp6)={line_ic_vcm+line_ic_amp*cos(-6*0.392699082)} v(xcore.ln6)={line_ic_vcm-line_ic_amp*cos(-6*0.392699082)}
.ic v(xcore.xring.bp6)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-6*0.392699082)} v(xcore.xring.bn6)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-6*0.392699082)}
.ic v(xcore.lp7)={line_ic_vcm+line_ic_amp*cos(-7*0.392699082)} v(xcore.ln7)={line_ic_vcm-line_ic_amp*cos(-7*0.392699082)}
.ic v(xcore.xring.bp7)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-7*0.392699082)} v(xcore.xring.bn7)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-7*0.392699082)}
.ic v(xcore.xctl.pon_b)=0 v(xcore.xctl.pon)={vdd} v(pwr_b)=0
.ic v(xcore.xctl.bank_n)={range_b ? 0 : vdd} v(xcore.bank_on)={range_b ? vdd : 0}
.ic v(xcore.xctl.c0)={vdd} v(xcore.xctl.fire_n)=0 v(xcore.xctl.c0_n)=0 v(xcore.xctl.cs)={vdd}
.ic v(xcore.xctl.eqd1)={vdd} v(xcore.eq)=0
.ic v(xcore.e0)=0 v(xcore.e1)=0 v(xcore.e2)=0 v(xcore.e3)=0 v(xcore.e4)=0 v(xcore.e5)=0 v(xcore.e6)=0 v(xcore.e7)=0
.ic v(xcore.xring.xtap0.eqb)={vdd} v(xcore.xring.xtap1.eqb)={vdd} v(xcore.xring.xtap2.eqb)={vdd} v(xcore.xring.xtap3.eqb)={vdd} v(xcore.xring.xtap4.eqb)={vdd} v(xcore.xring.xtap5.eqb)={vdd} v(xcore.xring.xtap6.eqb)={vdd} v(xcore.xring.xtap7.eqb)={vdd}
.ic v(xcore.xctl.st0)={vdd} v(xcore.xctl.sa0)=0 v(xcore.xctl.xa0)={vdd} v(xcore.xctl.xb0)=0 v(xcore.xctl.xe0)={vdd}
.ic v(xcore.xctl.kp0)=0 v(xcore.xctl.km0)={vdd} v(xcore.kc0)=0 v(xcore.k0)=0
.ic v(xcore.xctl.st1)={vdd} v(xcore.xctl.sa1)=0 v(xcore.xctl.xa1)={vdd} v(xcore.xctl.xb1)=0 v(xcore.xctl.xe1)={vdd}
.ic v(xcore.xctl.kp1)=0 v(xcore.xctl.km1)={vdd} v(xcore.kc1)=0 v(xcore.k1)=0
.ic v(xcore.xctl.st2)={vdd} v(xcore.xctl.sa2)=0 v(xcore.xctl.xa2)={vdd} v(xcore.xctl.xb2)=0 v(xcore.xctl.xe2)={vdd}
.ic v(xcore.xctl.kp2)=0 v(xcore.xctl.km2)={vdd} v(xcore.kc2)=0 v(xcore.k2)=0
.ic v(xcore.xctl.st3)={vdd} v(xcore.xctl.sa3)=0 v(xcore.xctl.xa3)={vdd} v(xcore.xctl.xb3)=0 v(xcore.xctl.xe3)={vdd}
.ic v(xcore.xctl.kp3)=0 v(xcore.xctl.km3)={vdd} v(xcore.kc3)=0 v(xcore.k3)=0
.ic v(xcore.xctl.st4)={vdd} v(xcore.xctl.sa4)=0 v(xcore.xctl.xa4)={vdd} v(xcore.xctl.xb4)=0 v(xcore.xctl.xe4)={vdd}
.ic v(xcore.xctl.kp4)=0 v(xcore.xctl.km4)={vdd} v(xcore.kc4)=0 v(xcore.k4)=0
.ic v(xcore.xctl.st5)={vdd} v(xcore.xctl.sa5)=0 v(xcore.xctl.xa5)={vdd} v(xcore.xctl.xb5)=0 v(xcore.xctl.xe5)={vdd}
.ic v(xcore.xctl.kp5)=0 v(xcore.xctl.km5)={vdd} v(xcore.kc5)=0 v(xcore.k5)=0
.ic v(xcore.xctl.st6)={vdd} v(xcore.xctl.sa6)=0 v(xcore.xctl.xa6)={vdd} v(xcore.xctl.xb6)=0 v(xcore.xctl.xe6)={vdd}
.ic v(xcore.xctl.kp6)=0 v(xcore.xctl.km6)={vdd} v(xcore.kc6)=0 v(xcore.k6)=0
.ic v(xcore.xctl.st7)={vdd} v(xcore.xctl.sa7)=0 v(xcore.xctl.xa7)={vdd} v(xcore.xctl.xb7)=0 v(xcore.xctl.xe7)={vdd}
.ic v(xcore.xctl.kp7)=0 v(xcore.xctl.km7)={vdd} v(xcore.kc7)=0 v(xcore.k7)=0
.ic v(det)=0.9 v(ref)=0.5

.option method=gear
.tran 0.1p {t_stop} 0 5p uic

.control
set num_threads=1
save v(d0)
run
wrdata ring.txt v(d0)
quit
.endc
.end
