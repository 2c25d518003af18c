Luzrot phase spacing: analog macro from a travelling-wave start, at the TDC loads
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

* wave at its settled swing and speed; 0.39270 rad is one tap step (22.5 deg)
.param line_ic_amp={range_b ? 0.75 : 0.9} line_ic_vcm=0.86 line_ic_z={range_b ? 39 : 56} line_ic_ph=0
.param t_stop={range_b ? 12n : 10n}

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

* taps, header rail and bank plates at the start of the wave
.ic v(xmac.vsw)={vdd}
.ic v(xmac.lp0)={line_ic_vcm+line_ic_amp*cos(-0*0.392699082)} v(xmac.ln0)={line_ic_vcm-line_ic_amp*cos(-0*0.392699082)}
.ic v(xmac.xring.bp0)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-0*0.392699082)} v(xmac.xring.bn0)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-0*0.392699082)}
.ic v(xmac.lp1)={line_ic_vcm+line_ic_amp*cos(-1*0.392699082)} v(xmac.ln1)={line_ic_vcm-line_ic_amp*cos(-1*0.392699082)}
.ic v(xmac.xring.bp1)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-1*0.392699082)} v(xmac.xring.bn1)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-1*0.392699082)}
.ic v(xmac.lp2)={line_ic_vcm+line_ic_amp*cos(-2*0.392699082)} v(xmac.ln2)={line_ic_vcm-line_ic_amp*cos(-2*0.392699082)}
.ic v(xmac.xring.bp2)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-2*0.392699082)} v(xmac.xring.bn2)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-2*0.392699082)}
.ic v(xmac.lp3)={line_ic_vcm+line_ic_amp*cos(-3*0.392699082)} v(xmac.ln3)={line_ic_vcm-line_ic_amp*cos(-3*0.392699082)}
.ic v(xmac.xring.bp3)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-3*0.392699082)} v(xmac.xring.bn3)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-3*0.392699082)}
.ic v(xmac.lp4)={line_ic_vcm+line_ic_amp*cos(-4*0.392699082)} v(xmac.ln4)={line_ic_vcm-line_ic_amp*cos(-4*0.392699082)}
.ic v(xmac.xring.bp4)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-4*0.392699082)} v(xmac.xring.bn4)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-4*0.392699082)}
.ic v(xmac.lp5)={line_ic_vcm+line_ic_amp*cos(-5*0.392699082)} v(xmac.ln5)={line_ic_vcm-line_ic_amp*cos(-5*0.392699082)}
.ic v(xmac.xring.bp5)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-5*0.392699082)} v(xmac.xring.bn5)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-5*0.392699082)}
.ic v(xmac.lp6)={line_ic_vcm+line_ic_amp*cos(-6*0.392699082)} v(xmac.ln6)={line_ic_vcm-line_ic_amp*cos(-6*0.392699082)}
.ic v(xmac.xring.bp6)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-6*0.392699082)} v(xmac.xring.bn6)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-6*0.392699082)}
.ic v(xmac.lp7)={line_ic_vcm+line_ic_amp*cos(-7*0.392699082)} v(xmac.ln7)={line_ic_vcm-line_ic_amp*cos(-7*0.392699082)}
.ic v(xmac.xring.bp7)={range_b ? 0 : line_ic_vcm+0.95*line_ic_amp*cos(-7*0.392699082)} v(xmac.xring.bn7)={range_b ? 0 : line_ic_vcm-0.95*line_ic_amp*cos(-7*0.392699082)}

* detector near its settled level, and the direction flops cleared, as pwr_on low leaves them;
* otherwise the comparator's start-up state can let the checker sample unsettled lines
.ic v(xmac.det)=0.9 v(xmac.ref)=0.5
.ic v(xmac.xdir.bad)=0 v(xmac.xdir.bad_n)={vdd} v(xmac.xdir.FB_sf)={vdd} v(xmac.xdir.FB_m)=0 v(xmac.xdir.FB_mn)={vdd} v(xmac.xdir.FB_mf)=0
.ic v(xmac.xdir.q1)=0 v(xmac.xdir.q1_n)={vdd} v(xmac.xdir.F1_sf)={vdd} v(xmac.xdir.F1_m)=0 v(xmac.xdir.F1_mn)={vdd} v(xmac.xdir.F1_mf)=0
.ic v(xmac.xdir.q2)=0 v(xmac.xdir.q2_n)={vdd} v(xmac.xdir.F2_sf)={vdd} v(xmac.xdir.F2_m)=0 v(xmac.xdir.F2_mn)={vdd} v(xmac.xdir.F2_mf)=0

.tran 2p {t_stop} 0 2p uic

.control
save v(ready) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
run
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ready)
quit
.endc
.end
