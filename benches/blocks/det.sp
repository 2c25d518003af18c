* rtwo_det block bench: trip amplitude with the comparator, settling, current
* The threshold case sits at the ring's smallest swing: ss_hot in range B,
* where the top bench's ring swings lp0 from 0.295 to 1.213 V (common mode
* 0.754 V, 0.466 of the 1.62 V supply, amplitude 0.459 V). Run with mismatch
* samples, the spread of a_trip_v is the untrimmed offset of the followers,
* the replica and the comparator together.
.param fa=2e9 fb=1.4e9 af=0.85 cm={0.466*vdd}
* amplitude ramp of the threshold case: 0 to 0.7 V in 40 ns (17.5 mV/ns) from t1;
* the steps of the settling cases at t1
.param a0=0 a1=0.7 tr_a=40n a_min=0.459 t1=8n
.csparam a0={a0} a1={a1} tr_a={tr_a} a_min={a_min} t1={t1}

vssa vssa 0 0

* the header gate, high while off and falling as vsw starts to rise, as in the macro
vpb pwr_b 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

* threshold: amplitude ramps at range B's frequency about the common mode
* every supply rises from 0 V as vsw does in the macro, so the comparator
* wakes from its off state; the reference settles before t1
vsw1 vsw1 0 pwl(0 0 0.5n 0 1.5n {vdd})
bp1 p1s 0 v = {cm} + ({a0} + ({a1}-{a0}) * min(max(time-{t1}, 0)/{tr_a}, 1)) * sin(2*pi*fb*time)
bn1 n1s 0 v = {cm} - ({a0} + ({a1}-{a0}) * min(max(time-{t1}, 0)/{tr_a}, 1)) * sin(2*pi*fb*time)
rp1 p1s inp1 40
rn1 n1s inn1 40
xd1 inp1 inn1 pwr_b det1 ref1 vsw1 vssa rtwo_det
xc1 det1 ref1 amp1 vsw1 vssa rtwo_cmp

* settling: swing steps from 0 to af at t1, range A and range B
vsw2 vsw2 0 pwl(0 0 0.5n 0 1.5n {vdd})
vp2s p2a 0 sin({cm} {af} {fa} {t1})
vn2s n2a 0 sin({cm} {-af} {fa} {t1})
rp2 p2a inp2 40
rn2 n2a inn2 40
xd2 inp2 inn2 pwr_b det2 ref2 vsw2 vssa rtwo_det
vsw2c vsw2c 0 pwl(0 0 0.5n 0 1.5n {vdd})
xc2 det2 ref2 amp2 vsw2c vssa rtwo_cmp

vsw3 vsw3 0 pwl(0 0 0.5n 0 1.5n {vdd})
vp3s p3a 0 sin({cm} {af} {fb} {t1})
vn3s n3a 0 sin({cm} {-af} {fb} {t1})
rp3 p3a inp3 40
rn3 n3a inn3 40
xd3 inp3 inn3 pwr_b det3 ref3 vsw3 vssa rtwo_det
vsw3c vsw3c 0 pwl(0 0 0.5n 0 1.5n {vdd})
xc3 det3 ref3 amp3 vsw3c vssa rtwo_cmp

.control
set num_threads=1
save vsw1 det1 ref1 amp1 det2 ref2 det3 ref3 amp2 amp3 i(vsw2) i(vsw3)
tran 2p 49n
let vdd = v(vsw1)[length(time)-1]
let bad = 0
let t_trip = -1
let t_amp_a = -1
let t_amp_b = -1
let t_set_a = -1
let t_set_b = -1
meas tran t_trip when v(amp1)=vdd/2 rise=last
meas tran t_amp_a when v(amp2)=vdd/2 rise=last
meas tran t_amp_b when v(amp3)=vdd/2 rise=last
meas tran amp1_0 max v(amp1) from=6n to=8n
meas tran amp2_0 max v(amp2) from=6n to=8n
meas tran amp3_0 max v(amp3) from=6n to=8n
meas tran amp2_f min v(amp2) from=15n to=17n
meas tran amp3_f min v(amp3) from=15n to=17n
let zm = v(ref3) - v(det3)
meas tran zero_margin avg zm from=6n to=8n
meas tran det_a0 avg v(det2) from=6n to=8n
meas tran det_af avg v(det2) from=15n to=17n
meas tran det_b0 avg v(det3) from=6n to=8n
meas tran det_bf avg v(det3) from=15n to=17n
meas tran t_set_a when v(det2)=det_a0+0.95*(det_af-det_a0) rise=1
meas tran t_set_b when v(det3)=det_b0+0.95*(det_bf-det_b0) rise=1
meas tran i_det_a avg i(vsw2) from=15n to=17n
meas tran i_det_b avg i(vsw3) from=15n to=17n
if amp1_0 > vdd/2 | amp2_0 > vdd/2 | amp3_0 > vdd/2
  echo "error: amp high at zero swing"
  quit 1
end
if amp2_f < vdd/2 | amp3_f < vdd/2
  echo "error: amp low at the full swing"
  quit 1
end
if t_trip < 0 | t_amp_a < 0 | t_amp_b < 0 | t_set_a < 0 | t_set_b < 0
  echo "error: a detector measure failed"
  quit 1
end
* the amplitude the ramp had reached when amp rose, and what is left of the
* smallest swing above it
let a_trip_v = a0 + (a1 - a0) * (t_trip - t1) / tr_a
let margin_mv = (a_min - a_trip_v) * 1e3
let zero_margin_mv = zero_margin * 1e3
let settle_a_ns = (t_set_a - t1) * 1e9
let settle_b_ns = (t_set_b - t1) * 1e9
let amp_a_ns = (t_amp_a - t1) * 1e9
let amp_b_ns = (t_amp_b - t1) * 1e9
* the detector's own current: the comparator has its own supply here
let i_ua = -max(i_det_a, i_det_b) * 1e6
print a_trip_v margin_mv zero_margin_mv settle_a_ns settle_b_ns amp_a_ns amp_b_ns i_ua
quit
.endc
.end
