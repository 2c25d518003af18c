Luzrot top: whole macro with its sequencer, from the operating point with pwr_on low
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/build/flow/luzrot_seq_flow.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

* The sequencer is its routed netlist in kit cells on vccd. rst_n is pulsed
* low for 0.9 ns before the first clk edge (0.7 ns was too short at ss_cold:
* the flow's reset buffers took 0.8 ns and some flops came out of reset
* wrong; rst_n low at the operating point left it unsolved), and the
* sequencer then holds off for four edges. en leaves 0.3 ns after the edge before the fifth, as from a flop on
* clk, so the sequencer waits almost a whole cycle for it. With shots=2,
* en falls on_ns after it rose and comes back after exactly the minimum off
* time of six clk cycles; with swap=1 the second shot runs in the other
* range, range_b changing 4 ns after en falls, while the macro is off.
.param shots=1 on_ns=18 swap=0
.param t_en=14.3n t_off={t_en+on_ns*1n} t_en2={t_off+24n}
.param range_b2={swap > 0 ? 1-range_b : range_b}
.param t_stop={shots > 1 ? t_en2+21n : t_en+27n}

* supplies; the TDC flops have their own, which power_mw leaves out
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* stimuli through 50 ohm with 100 ps edges
vclk clk_s 0 pulse(0 {vccd} 2n 100p 100p 1.9n 4n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {vccd} 0.05n {vccd} 0.1n 0 1n 0 1.1n {vccd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+100p} {vccd} {t_off} {vccd} {t_off+100p} {shots > 1 ? 0 : vccd}
+ {t_en2} {shots > 1 ? 0 : vccd} {t_en2+100p} {vccd})
ren en_s en 50
vrb rb_s 0 pwl(0 {range_b*vccd} {t_off+4n} {range_b*vccd} {t_off+4.1n} {range_b2*vccd})
rrb rb_s range_b 50

xseq en clk rst_n range_b ready pwr_on_q kick_q arm_q range_q valid_q fault_q vccd 0 luzrot_seq_gates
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

* Trapezoidal integration stopped on "timestep too small" at a clk edge, on
* whichever fast node was switching then, with and without KLU; gear runs through.
.option method=gear

* TDC trip point: a replica of the kit flop's clock input (benches/tdc_load.spice)
xtrip trip_clk vtdc 0 tdc_trip

* header drop
bdrop hdrop 0 v=v(vdda)-v(xmac.vsw)

* With the step limit at 5 ps, the same grid as the stop time and the source
* edges, the run at ss_hot in range B stopped on "timestep too small" at its
* very last point, wherever the stop time was put; 4.9 ps runs through.
.tran 5p {t_stop} 0 4.9p

* The record runs to t_stop only where the shot needs it: it ends at ph7's
* fourteenth rising edge (of the second shot, with shots=2), seven periods
* or more after release, once the last 2 ns give the enabled power. A shot
* that never releases runs to t_stop. With ready_stop=1, where only enable
* to ready is read, it ends 2 ns after the ready pin rises.
.meas tran t_done when v(ph7)={0.5*vdd} rise=14 td={shots > 1 ? t_en2 : 0}
.param ready_stop=0
.csparam ready_stop={ready_stop}
.csparam v_half={0.5*vdd}

.control
set num_threads=1
set autostop
save v(trip_clk) v(pwr_on) v(en) v(ready) v(xmac.open) v(xmac.lp0) v(xmac.ln0) v(xmac.xcore.k0) v(hdrop) v(vdda) v(vccd) i(vdda) i(vccd)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
if ready_stop > 0
  stop when v(ready) > $&v_half
end
run
if ready_stop > 0 & vecmax(v(ready)) > v_half
  let t_hold = time[length(time)-1] + 2n
  delete all
  stop when time > $&t_hold
  resume
end
let t_stop = time[length(time)-1]
let vdd_a = v(vdda)[0]
let vdd_c = v(vccd)[0]
let vhalf = 0.5 * vdd_a
let bad = 0

* enable, first kick pulse and ready
let t_en = -1
let t_kick = -1
let t_rdy = -1
meas tran t_en when v(en)=vhalf rise=1
meas tran t_kick when v(xmac.xcore.k0)=vhalf rise=1
meas tran t_rdy when v(ready)=vhalf rise=1
let t_pwr = -1
meas tran t_pwr when v(pwr_on)=vhalf rise=1
if t_en < 0 | t_pwr < 0 | t_kick < 0 | t_rdy < 0
  echo "error: no enable, power-up, kick or ready in the record"
  let bad = 1
end

* TDC trip point, and that it holds still
let trip_v = -1
let trip_span = -1
meas tran trip_v avg v(trip_clk) from=0.5n to=1n
meas tran trip_span pp v(trip_clk) from=0.5n to=1n
if trip_v < 0 | trip_span < 0 | trip_span > 1m
  echo "error: no steady trip point of the TDC input"
  let bad = 1
end
echo "$&trip_v" > trip.txt

* supply power enabled, over the last 2 ns; and from en to ready
let t_a = t_stop - 2n
meas tran i_vdda avg i(vdda) from=$&t_a to=$&t_stop
meas tran i_vccd avg i(vccd) from=$&t_a to=$&t_stop
let power_mw = -(i_vdda * vdd_a + i_vccd * vdd_c) * 1e3
if bad = 0
  * wake-up from pwr_on's rise to ready, and its energy
  meas tran w_vdda avg i(vdda) from=$&t_pwr to=$&t_rdy
  meas tran w_vccd avg i(vccd) from=$&t_pwr to=$&t_rdy
  let wake_mw = -(w_vdda * vdd_a + w_vccd * vdd_c) * 1e3
  let wake_pj = wake_mw * (t_rdy - t_pwr) * 1e9

  * header drop from 1 ns after the kick to ready
  let t_b = t_kick + 1n
  meas tran drop_avg avg v(hdrop) from=$&t_b to=$&t_rdy
  meas tran drop_max max v(hdrop) from=$&t_b to=$&t_rdy
  let header_drop_mv = drop_avg * 1e3
  let header_drop_max_mv = drop_max * 1e3
  let t_pwr_ns = (t_pwr - t_en) * 1e9
  print power_mw wake_mw wake_pj header_drop_mv header_drop_max_mv t_pwr_ns
end

* the flags live in the transient's plot
if bad > 0
  set failed
end
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ready) v(en) v(xmac.lp0) v(xmac.ln0) v(xmac.xcore.k0) v(xmac.open)
if $?failed
  quit 1
end
quit
.endc
.end
