* rtwo_cmp block bench
.param vref=0.55 tr=50p
vssa vssa 0 0

* hysteresis: det ramps across ref at 2 mV/ns, up then down
vsw1 vsw1 0 {vdd}
vr1 r1s 0 {vref}
rr1 r1s ref1 1k
vd1 d1s 0 pwl(0 {vref-0.1} 100n {vref+0.1} 200n {vref-0.1})
rd1 d1s det1 1k
xc1 det1 ref1 amp1 vsw1 vssa rtwo_cmp
ca1 amp1 0 10f

* delay: det steps 150 mV either side of ref and back, detector-like source impedance
vsw2 vsw2 0 {vdd}
vr2 r2s 0 {vref}
rr2 r2s ref2 1k
vd2 d2s 0 pwl(0 {vref-0.15} 5n {vref-0.15} {5n+tr} {vref+0.15} 15n {vref+0.15} {15n+tr} {vref-0.15})
rd2 d2s det2 1k
xc2 det2 ref2 amp2 vsw2 vssa rtwo_cmp
ca2 amp2 0 10f

* wake-up: vsw rises in 1 ns from 0 V, det steps 150 mV above ref 1 ns after
vsw3 vsw3 0 pwl(0 0 1n 0 2n {vdd})
vr3 r3s 0 {vref}
rr3 r3s ref3 1k
vd3 d3s 0 pwl(0 {vref-0.15} 3n {vref-0.15} {3n+tr} {vref+0.15})
rd3 d3s det3 1k
xc3 det3 ref3 amp3 vsw3 vssa rtwo_cmp
ca3 amp3 0 10f

.control
set num_threads=1
save det1 ref1 amp1 det2 ref2 amp2 det3 ref3 amp3 vsw1 i(vsw2)
tran 5p 200n
let vdd = v(vsw1)[0]

* a failed measure keeps the value it had, so each starts from a sentinel
let t_up = -1
let t_dn = -1
let v_up = -1
let v_dn = -1
let v_ref = -1
let t_d1 = -1
let t_a1 = -1
let t_d2 = -1
let t_a2 = -1
let i_lo = 1
let i_hi = 1
let amp_lo = -1
let amp_hi = -1
let t_d3 = -1
let t_a3 = -1
let amp_w = -1
meas tran t_up when v(amp1)=vdd/2 rise=1
meas tran t_dn when v(amp1)=vdd/2 fall=1
meas tran v_up find v(det1) at=t_up
meas tran v_dn find v(det1) at=t_dn
meas tran v_ref find v(ref1) at=t_up
meas tran t_d1 when v(det2)=v(ref2) rise=1
meas tran t_a1 when v(amp2)=vdd/2 rise=1
meas tran t_d2 when v(det2)=v(ref2) fall=1
meas tran t_a2 when v(amp2)=vdd/2 fall=1
meas tran i_lo avg i(vsw2) from=3n to=5n
meas tran i_hi avg i(vsw2) from=12n to=15n
meas tran amp_lo avg v(amp2) from=3n to=5n
meas tran amp_hi avg v(amp2) from=12n to=15n
meas tran t_d3 when v(det3)=v(ref3) rise=1
meas tran t_a3 when v(amp3)=vdd/2 rise=1
meas tran amp_w max v(amp3) from=2n to=3n

let fails = 0
if t_up < 0 or t_dn < t_up or v_up < 0 or v_dn < 0 or v_ref < 0
  echo "error: no hysteresis loop (amp1 did not rise then fall)"
  let fails = fails + 1
end
if t_d1 < 0 or t_a1 < t_d1 or t_d2 < 0 or t_a2 < t_d2
  echo "error: amp2 did not follow the det2 steps"
  let fails = fails + 1
end
if i_lo > 0 or i_hi > 0
  echo "error: supply current not measured"
  let fails = fails + 1
end
if amp_lo < 0 or amp_lo > 0.1 * vdd or amp_hi < 0.9 * vdd
  echo "error: amp2 does not reach the rails"
  let fails = fails + 1
end
if t_d3 < 0 or t_a3 < t_d3 or amp_w < 0 or amp_w > 0.1 * vdd
  echo "error: amp3 did not wake low and then follow det3"
  let fails = fails + 1
end
if fails > 0
  quit 1
end

let hyst_mv = (v_up - v_dn) * 1e3
let trip_up_mv = (v_up - v_ref) * 1e3
let trip_dn_mv = (v_dn - v_ref) * 1e3
let delay_rise_ps = (t_a1 - t_d1) * 1e12
let delay_fall_ps = (t_a2 - t_d2) * 1e12
let wake_ps = (t_a3 - t_d3) * 1e12
let i_lo_ua = -i_lo * 1e6
let i_hi_ua = -i_hi * 1e6
let i_ua = i_lo_ua
if i_hi_ua > i_lo_ua
  let i_ua = i_hi_ua
end
print hyst_mv trip_up_mv trip_dn_mv delay_rise_ps delay_fall_ps wake_ps i_ua i_lo_ua i_hi_ua
.endc
.end
