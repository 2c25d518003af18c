Luzrot top: whole macro with its sequencer, a shot and a second after the minimum off time
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/spice/luzrot_seq_cosim.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

* shot timing: en leaves 0.3 ns after a clk edge, as from a flop on clk
.param t_en1=10.3n t_shot=28n t_off=24n
.param t_en2={t_en1+t_shot+t_off}

* supplies; the TDC flops have their own, which power_mw leaves out
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* stimuli through 50 ohm with 100 ps edges
vclk clk_s 0 pulse(0 {vccd} 2n 100p 100p 1.9n 4n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 6n 0 6.1n {vccd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 {t_en1} 0 {t_en1+100p} {vccd} {t_en1+t_shot} {vccd} {t_en1+t_shot+100p} 0
+ {t_en2} 0 {t_en2+100p} {vccd})
ren en_s en 50
vrb rb_s 0 {range_b*vccd}
rrb rb_s range_b 50

xseq en clk rst_n range_b ready pwr_on_q kick_q arm_q range_q valid_q fault_q vccd 0 luzrot_seq_cosim
xpad pwr_on_q kick_q arm_q range_q valid_q fault_q pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

* macro pins to the chip: 20 fF each
cvalid valid 0 20f
cfault fault 0 20f

xmac pwr_on kick range arm ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda 0 luzrot_analog

* TDC inputs at the taps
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

.tran 5p {t_en2+t_shot} 0 5p



* supply power enabled, over the last 2 ns of the first shot
.meas tran i_vdda avg i(vdda) from={t_en1+t_shot-2n} to={t_en1+t_shot}
.meas tran i_vccd avg i(vccd) from={t_en1+t_shot-2n} to={t_en1+t_shot}
.meas tran power_mw param='-(i_vdda*vdd+i_vccd*vccd)*1e3'

.control
save v(en) v(ready) v(xmac.lp0) v(xmac.ln0) v(xmac.k7) i(vdda) i(vccd)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
run
linearize v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ready) v(en) v(xmac.lp0) v(xmac.ln0) v(xmac.k7)
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ready) v(en) v(xmac.lp0) v(xmac.ln0) v(xmac.k7)
quit
.endc
.end
