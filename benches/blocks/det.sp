* rtwo_det block bench
.param fa=2e9 fb=1.4e9 af=0.85 t1=3n tstop=12n
.param cm={vdd/2}

vssa vssa 0 0

* threshold: amplitude ramps from 0 to 1.0 V per conductor over 40 ns at 2 GHz
vsw1 vsw1 0 {vdd}
bp1 p1s 0 v = {cm} + min(time/40n, 1) * sin(2*pi*fa*time)
bn1 n1s 0 v = {cm} - min(time/40n, 1) * sin(2*pi*fa*time)
rp1 p1s inp1 40
rn1 n1s inn1 40
xd1 inp1 inn1 det1 ref1 vsw1 vssa rtwo_det
vsw1c vsw1c 0 {vdd}
xc1 det1 ref1 amp1 vsw1c vssa rtwo_cmp

* settling: swing steps from 0 to af at t1, range A and range B
vsw2 vsw2 0 {vdd}
vp2 p2s 0 sin({cm} 0 {fa})
vp2s p2a p2s sin(0 {af} {fa} {t1})
vn2 n2s 0 sin({cm} 0 {fa})
vn2s n2a n2s sin(0 {-af} {fa} {t1})
rp2 p2a inp2 40
rn2 n2a inn2 40
xd2 inp2 inn2 det2 ref2 vsw2 vssa rtwo_det
vsw2c vsw2c 0 {vdd}
xc2 det2 ref2 amp2 vsw2c vssa rtwo_cmp

vsw3 vsw3 0 {vdd}
vp3s p3a 0 sin({cm} {af} {fb} {t1})
vn3s n3a 0 sin({cm} {-af} {fb} {t1})
rp3 p3a inp3 40
rn3 n3a inn3 40
xd3 inp3 inn3 det3 ref3 vsw3 vssa rtwo_det
vsw3c vsw3c 0 {vdd}
xc3 det3 ref3 amp3 vsw3c vssa rtwo_cmp

* input capacitance at the line common mode
vsw4 vsw4 0 {vdd}
vp4 inp4 0 dc {cm} ac 1
vn4 inn4 0 dc {cm}
xd4 inp4 inn4 det4 ref4 vsw4 vssa rtwo_det
vsw4c vsw4c 0 {vdd}
xc4 det4 ref4 amp4 vsw4c vssa rtwo_cmp

.control
set num_threads=1
save i(vp4) vsw1 det1 ref1 amp1 det2 ref2 det3 ref3 amp2 amp3 i(vsw2)
tran 2p 40n
let vdd = v(vsw1)[0]
meas tran t_trip when v(amp1)=vdd/2 rise=1
let a_trip_v = t_trip / 40n
meas tran t_amp_a when v(amp2)=vdd/2 rise=1
meas tran t_amp_b when v(amp3)=vdd/2 rise=1
meas tran det_a0 avg v(det2) from=2n to=3n
meas tran det_af avg v(det2) from=10n to=12n
meas tran ref_a avg v(ref2) from=10n to=12n
meas tran det_b0 avg v(det3) from=2n to=3n
meas tran det_bf avg v(det3) from=10n to=12n
meas tran rip_a pp v(det2) from=10n to=12n
meas tran rip_b pp v(det3) from=10n to=12n
meas tran t_set_a when v(det2)=det_a0+0.95*(det_af-det_a0) rise=1
meas tran t_set_b when v(det3)=det_b0+0.95*(det_bf-det_b0) rise=1
meas tran i_det avg i(vsw2) from=10n to=12n
meas tran i_idle avg i(vsw2) from=1n to=3n
let settle_a_ns = (t_set_a - 3n) * 1e9
let settle_b_ns = (t_set_b - 3n) * 1e9
let amp_a_ns = (t_amp_a - 3n) * 1e9
let amp_b_ns = (t_amp_b - 3n) * 1e9
let i_ua = -i_det * 1e6
let i_idle_ua = -i_idle * 1e6
let trip_over_final = (det_af - ref_a)
let rip_a_mv = rip_a * 1e3
let rip_b_mv = rip_b * 1e3
print a_trip_v settle_a_ns settle_b_ns amp_a_ns amp_b_ns i_ua i_idle_ua rip_a_mv rip_b_mv det_af ref_a det_bf
ac lin 1 2e9 2e9
let cin_ff = -imag(i(vp4)) / (2 * pi * 2e9) * 1e15
print cin_ff
.endc
.end
