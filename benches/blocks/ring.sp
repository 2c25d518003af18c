* Luzrot ring alone: frequency, swing, growth, rotation and supply current
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice

.param vdd=1.8 range_b=0 line_c=1.0 line_r=1.0
.param tkick=1n tstep=35p tpulse=150p

vsup vdda 0 {vdd}

* header gate and range select through driver-like impedances
vpwr pwr_drv 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rpwr pwr_drv pwr_b 50
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200

* kick train, tap 0 first
vk0 kd0 0 pulse(0 {vdd} {tkick+0*tstep} 30p 30p {tpulse} 1)
vk1 kd1 0 pulse(0 {vdd} {tkick+1*tstep} 30p 30p {tpulse} 1)
vk2 kd2 0 pulse(0 {vdd} {tkick+2*tstep} 30p 30p {tpulse} 1)
vk3 kd3 0 pulse(0 {vdd} {tkick+3*tstep} 30p 30p {tpulse} 1)
vk4 kd4 0 pulse(0 {vdd} {tkick+4*tstep} 30p 30p {tpulse} 1)
vk5 kd5 0 pulse(0 {vdd} {tkick+5*tstep} 30p 30p {tpulse} 1)
vk6 kd6 0 pulse(0 {vdd} {tkick+6*tstep} 30p 30p {tpulse} 1)
vk7 kd7 0 pulse(0 {vdd} {tkick+7*tstep} 30p 30p {tpulse} 1)
rk0 kd0 k0 200
rk1 kd1 k1 200
rk2 kd2 k2 200
rk3 kd3 k3 200
rk4 kd4 k4 200
rk5 kd5 k5 200
rk6 kd6 k6 200
rk7 kd7 k7 200

* equaliser held on from power-up, released 50 ps before the first kick
veq eqd 0 pwl(0 {vdd} {tkick-80p} {vdd} {tkick-50p} 0)
re0 eqd e0 200
re1 eqd e1 200
re2 eqd e2 200
re3 eqd e3 200
re4 eqd e4 200
re5 eqd e5 200
re6 eqd e6 200
re7 eqd e7 200

xring lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4 lp5 ln5 lp6 ln6 lp7 ln7
+ k0 k1 k2 k3 k4 k5 k6 k7 e0 e1 e2 e3 e4 e5 e6 e7 pwr_b bank_on vsw vdda 0 rtwo_ring

* phase buffer inputs, and the detector and direction check at tap 0
cb0p lp0 0 23f
cb0n ln0 0 23f
cb1p lp1 0 15f
cb1n ln1 0 15f
cb2p lp2 0 15f
cb2n ln2 0 15f
cb3p lp3 0 15f
cb3n ln3 0 15f
cb4p lp4 0 15f
cb4n ln4 0 15f
cb5p lp5 0 15f
cb5n ln5 0 15f
cb6p lp6 0 15f
cb6n ln6 0 15f
cb7p lp7 0 15f
cb7n ln7 0 15f

.control
set num_threads=1
save v(lp0) v(ln0) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3) v(lp4) v(ln4)
+ v(lp5) v(ln5) v(lp6) v(ln6) v(lp7) v(ln7) v(vsw) v(vdda) v(k0) i(vsup)
tran 2p 18n 0 2p
let d0 = v(lp0) - v(ln0)
let d1 = v(lp1) - v(ln1)
let d2 = v(lp2) - v(ln2)
let d3 = v(lp3) - v(ln3)
let d4 = v(lp4) - v(ln4)
let d5 = v(lp5) - v(ln5)
let d6 = v(lp6) - v(ln6)
let d7 = v(lp7) - v(ln7)

let bad = 0

* kick time from the first pulse at its gate
let tk = -1
meas tran tk when v(k0)=0.5 rise=1
if tk < 0
  let bad = 1
end

* frequency over eight periods after settling
let ta = -1
let tb = -1
meas tran ta when d0=0 rise=1 td=10n
meas tran tb when d0=0 rise=9 td=10n
if ta < 0 | tb < 0
  let bad = 1
end
let period = (tb - ta) / 8
let freq_ghz = 1e-9 / period

* steady swing, single ended and differential
let vmax = -1
let vmin = -1
let dmax = -1
meas tran vmax max v(lp0) from=13n to=18n
meas tran vmin min v(lp0) from=13n to=18n
meas tran dmax max d0 from=13n to=18n
if vmax < 0 | dmax < 0
  let bad = 1
end
let swing_v = vmax - vmin
let amp_diff_v = dmax

* common mode at the kick
let vcm_kick = -1
meas tran vcm_kick find v(lp0) at=$&tk

* growth: kick to 80 % of the final differential peak
let level = 0.8 * dmax
let t80 = -1
meas tran t80 when d0=$&level rise=1 td=$&tk
if t80 < 0
  let bad = 1
end
let growth_ns = (t80 - tk) * 1e9

* rotation: first rising edge of each phase after ph0's
let tph = vector(16)
let tph[0] = ta
let k = 1
while k < 8
  let tr = -1
  let tf = -1
  meas tran tr when d$&k=0 rise=1 td=$&ta
  meas tran tf when d$&k=0 fall=1 td=$&ta
  if tr < 0 | tf < 0
    let bad = 1
  end
  let tph[k] = tr
  let tph[k+8] = tf
  let k = k + 1
end
let tr = -1
meas tran tr when d0=0 fall=1 td=$&ta
let tph[8] = tr
let phase_deg = (tph - ta) / period * 360
let step_deg = vector(15)
let k = 0
let in_order = 1
let spacing_err_deg = 0
while k < 15
  let step_deg[k] = phase_deg[k+1] - phase_deg[k]
  if step_deg[k] <= 0
    let in_order = 0
  end
  if abs(step_deg[k] - 22.5) > spacing_err_deg
    let spacing_err_deg = abs(step_deg[k] - 22.5)
  end
  let k = k + 1
end
if bad > 0
  let in_order = 0
end

* ring supply from vdda and header drop
let iavg = 1
let vswavg = -1
let vddavg = -1
meas tran iavg avg i(vsup) from=13n to=18n
meas tran vswavg avg v(vsw) from=13n to=18n
meas tran vddavg avg v(vdda) from=13n to=18n
if iavg > 0 | vswavg < 0 | vddavg < 0
  let bad = 1
  let in_order = 0
end
let i_ring_ma = -iavg * 1e3
let p_ring_mw = -iavg * vddavg * 1e3
let header_drop_mv = (vddavg - vswavg) * 1e3

echo "phases: $&phase_deg"
print freq_ghz swing_v amp_diff_v vcm_kick growth_ns in_order spacing_err_deg
print i_ring_ma p_ring_mw header_drop_mv bad
.endc
.end
