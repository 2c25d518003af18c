Luzrot off state: en low with clk running, current from vdda and vccd
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/build/flow/luzrot_seq_flow.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* reset once, then en stays low while clk runs
vclk clk_s 0 pulse(0 {vccd} 2n 100p 100p 1.9n 4n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 6n 0 6.1n {vccd})
rrst rst_s rst_n 50
ven en_s 0 0
ren en_s en 50
vrb rb_s 0 {range_b*vccd}
rrb rb_s range_b 50

xseq en clk rst_n range_b ready pwr_on_q kick_q arm_q range_q valid_q fault_q vccd 0 luzrot_seq_gates
xpad pwr_on_q kick_q arm_q range_q valid_q fault_q pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

* macro pins to the chip: 20 fF each
cvalid valid 0 20f
cfault fault 0 20f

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

.tran 20p 120n

* mean over ten clk periods, long after reset
.meas tran i_vdda avg i(vdda) from=80n to=120n
.meas tran i_vccd avg i(vccd) from=80n to=120n
.meas tran i_ua param='-(i_vdda+i_vccd)*1e6'
.meas tran v_pwr_on max v(pwr_on) from=80n to=120n
.meas tran v_ready max v(ready) from=80n to=120n
.control
set num_threads=1
.endc
.end
