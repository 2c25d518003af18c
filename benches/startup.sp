Luzrot start-up: ring, taps, banks, control with its kick and equaliser lines, phase buffers with ready low
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_seq_pads.spice
.include $ROOT/benches/tdc_load.spice

.param t_on=1n t_stop={range_b ? 12n : 11n}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vtdc vtdc 0 {vdd}

* sequencer levels through the pad buffers: pwr_on and kick on one edge, range before it
vpwr pwr_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd})
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd})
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

.tran 5p {t_stop} 0 5p

.control
set num_threads=1
save v(d0) v(d2) v(d4) v(xcore.k0) v(vdda)
* the equaliser at every tap: eq drives the NMOS half, the tap's own eqb (a
* label of the drawn tap) the PMOS half; the kick at the tap's end of its line
save v(xcore.e0) v(xcore.e1) v(xcore.e2) v(xcore.e3) v(xcore.e4) v(xcore.e5) v(xcore.e6) v(xcore.e7)
save v(xcore.xring.xtap0.eqb) v(xcore.xring.xtap1.eqb) v(xcore.xring.xtap2.eqb) v(xcore.xring.xtap3.eqb)
save v(xcore.xring.xtap4.eqb) v(xcore.xring.xtap5.eqb) v(xcore.xring.xtap6.eqb) v(xcore.xring.xtap7.eqb)
save v(xcore.k1) v(xcore.k2) v(xcore.k3) v(xcore.k4) v(xcore.k5) v(xcore.k6) v(xcore.k7)
run
let t_stop = time[length(time)-1]
let vhalf = 0.5 * v(vdda)[0]
let bad = 0

* first kick pulse at tap 0
let t_kick = -1
meas tran t_kick when v(xcore.k0)=vhalf rise=1
if t_kick < 0
  let bad = 1
  let t_kick = t_stop
end

* final swing over the last 2 ns; swing over the 0.2 ns before the kick
let t_a = t_stop - 2n
let fin_hi = -1
let fin_lo = 1
meas tran fin_hi max v(d0) from=$&t_a to=$&t_stop
meas tran fin_lo min v(d0) from=$&t_a to=$&t_stop
let fin_v = max(fin_hi, -fin_lo)
let t_b = t_kick - 0.2n
let pk_hi = 10
let pk_lo = -10
meas tran pk_hi max v(d0) from=$&t_b to=$&t_kick
meas tran pk_lo min v(d0) from=$&t_b to=$&t_kick
let prekick_swing_pct = 100 * max(pk_hi, -pk_lo) / fin_v

* frequency and direction over the last two periods: forward puts tap 2
* 45 deg and tap 4 90 deg behind tap 0
let t_c = t_stop - 2.5n
let t0a = -1
let t0b = -1
meas tran t0a when v(d0)=0 rise=1 td=$&t_c
meas tran t0b when v(d0)=0 rise=2 td=$&t_c
if t0a < 0 | t0b < 0
  let bad = 1
  let t0b = t0a + 1
end
let t2 = -1
let t4 = -1
meas tran t2 when v(d2)=0 rise=1 td=$&t0a
meas tran t4 when v(d4)=0 rise=1 td=$&t0a
if t2 < 0 | t4 < 0
  let bad = 1
end
let freq_ghz = 1e-9 / (t0b - t0a)
let lag2 = (t2 - t0a) / (t0b - t0a)
let lag4 = (t4 - t0a) / (t0b - t0a)
let direction = -1
if lag2 > 0.05 & lag2 < lag4 & lag4 < 0.4
  let direction = 1
end

* growth: kick to 80 % of the final swing
let level = 0.8 * fin_v
let t80 = -1
meas tran t80 when v(d0)=$&level rise=1 td=$&t_kick
if t80 < 0
  let bad = 1
end
let t80_ns = (t80 - t_kick) * 1e9

* equaliser lead: at each tap, from both halves off to that tap's first kick.
* A half counts as off once its gate is a quarter of vdda past the middle
* toward off: eq below 0.25 vdda, eqb above 0.75 vdda. The line sits near
* 0.45 vdda before the kick, so either gate is then at least 0.3 V beyond the
* line's level toward off, and its lvt device is in cutoff. The last such
* crossing counts, so a half that lets go and comes back is not missed.
let v_lo = 0.25 * v(vdda)[0]
let v_hi = 0.75 * v(vdda)[0]
let eq_lead_ps = 1e6
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e0)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap0.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k0)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead0 = (t_k - t_off) * 1e12
if lead0 < eq_lead_ps
  let eq_lead_ps = lead0
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e1)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap1.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k1)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead1 = (t_k - t_off) * 1e12
if lead1 < eq_lead_ps
  let eq_lead_ps = lead1
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e2)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap2.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k2)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead2 = (t_k - t_off) * 1e12
if lead2 < eq_lead_ps
  let eq_lead_ps = lead2
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e3)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap3.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k3)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead3 = (t_k - t_off) * 1e12
if lead3 < eq_lead_ps
  let eq_lead_ps = lead3
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e4)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap4.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k4)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead4 = (t_k - t_off) * 1e12
if lead4 < eq_lead_ps
  let eq_lead_ps = lead4
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e5)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap5.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k5)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead5 = (t_k - t_off) * 1e12
if lead5 < eq_lead_ps
  let eq_lead_ps = lead5
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e6)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap6.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k6)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead6 = (t_k - t_off) * 1e12
if lead6 < eq_lead_ps
  let eq_lead_ps = lead6
end
let t_eq = -1
let t_eqb = -1
let t_k = -1
meas tran t_eq when v(xcore.e7)=v_lo fall=last
meas tran t_eqb when v(xcore.xring.xtap7.eqb)=v_hi rise=last
meas tran t_k when v(xcore.k7)=vhalf rise=1
if t_eq < 0 | t_eqb < 0 | t_k < 0
  let bad = 1
end
let t_off = t_eq
if t_eqb > t_off
  let t_off = t_eqb
end
let lead7 = (t_k - t_off) * 1e12
if lead7 < eq_lead_ps
  let eq_lead_ps = lead7
end

if bad > 0
  echo "error: a start-up measure failed"
  quit 1
end
print direction prekick_swing_pct freq_ghz t80_ns fin_v lag2 lag4 eq_lead_ps
echo "eq_lead_taps_info $&lead0 $&lead1 $&lead2 $&lead3 $&lead4 $&lead5 $&lead6 $&lead7"
quit
.endc
.end
