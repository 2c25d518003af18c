Luzrot power-down: ring, taps, banks, control, phase buffers; one shot, then pwr_on falls and the bank plates are watched
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=1
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_seq_pads.spice

* pwr_on and kick rise on one edge; kick falls one clk cycle (4 ns) before
* pwr_on, as arm does when en falls; the ring has run for 10 ns by then
.param t_on=1n t_kf=7n t_off=11n t_stop=51n

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

vpwr pwr_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd} {t_off} {vccd} {t_off+100p} 0)
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd} {t_kf} {vccd} {t_kf+100p} 0)
rkick kick_s kick_q 50
vrange range_s 0 {range_b*vccd}
rrange range_s range_q 50
xpad pwr_on_q kick_q 0 range_q 0 0 pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

* the phase gates held closed and the sense drivers off: the plates do not
* depend on them, and the phases stay low
vopen open_s 0 0
ropen open_s open 50
vse se_s 0 0
rse se_s sense_en 50

xcore pwr_on kick range open sense_en ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sense0 sense2 sense4 lp0 ln0 pwr_b vsw vdda 0 luzrot_core

* detector on tap 0 and the direction check's lines, as in the macro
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

* TDC inputs: 20 fF of wire and about 2 fF of clock pin; the phases stay low
cph0 ph0 0 22f
cph1 ph1 0 22f
cph2 ph2 0 22f
cph3 ph3 0 22f
cph4 ph4 0 22f
cph5 ph5 0 22f
cph6 ph6 0 22f
cph7 ph7 0 22f
cph8 ph8 0 22f
cph9 ph9 0 22f
cph10 ph10 0 22f
cph11 ph11 0 22f
cph12 ph12 0 22f
cph13 ph13 0 22f
cph14 ph14 0 22f
cph15 ph15 0 22f

* the time step is left free after the ring stops
.tran 5p {t_stop}

.control
set num_threads=1
* the plates of tap 0, which sits next to the crossing, and of tap 4
save v(xcore.xring.bp0) v(xcore.xring.bn0) v(xcore.xring.bp4) v(xcore.xring.bn4)
+ v(pwr_on) v(vsw) v(xcore.bank_on) v(lp0) v(ln0) v(vdda) v(det) v(ref)
run
let vhalf = 0.5 * v(vdda)[0]
let t_end = time[length(time)-1]
let t_pdn = -1
let t_bank = -1
meas tran t_pdn when v(pwr_on)=vhalf fall=1
meas tran t_bank when v(xcore.bank_on)=vhalf fall=1
if t_pdn < 0
  echo "error: pwr_on did not fall"
  quit 1
end
* the bank must have let go inside the window, with 10 ns left after it
let t_last = t_end - 10n
if t_bank < t_pdn | t_bank > t_last
  echo "error: bank_on did not fall inside the window"
  quit 1
end
let p1 = 10
let p2 = 10
let p3 = 10
let p4 = 10
meas tran p1 min v(xcore.xring.bp0) from=$&t_pdn to=$&t_end
meas tran p2 min v(xcore.xring.bn0) from=$&t_pdn to=$&t_end
meas tran p3 min v(xcore.xring.bp4) from=$&t_pdn to=$&t_end
meas tran p4 min v(xcore.xring.bn4) from=$&t_pdn to=$&t_end
let plate_min_v = p1
if p2 < plate_min_v
  let plate_min_v = p2
end
if p3 < plate_min_v
  let plate_min_v = p3
end
if p4 < plate_min_v
  let plate_min_v = p4
end
if plate_min_v > 5
  echo "error: a plate measure failed"
  quit 1
end
let bank_hold_ns = (t_bank - t_pdn) * 1e9
let vsw_at_bank = -1
meas tran vsw_at_bank find v(vsw) at=$&t_bank
print plate_min_v
echo "bank_hold_ns_info $&bank_hold_ns vsw_at_bank_info $&vsw_at_bank"
* the detector's hold and the replica after the minimum off time of 24 ns,
* where the next shot's comparator starts from them
let t_next = t_pdn + 24n
let det_next = -1
let ref_next = -1
meas tran det_next find v(det) at=$&t_next
meas tran ref_next find v(ref) at=$&t_next
echo "det_next_v_info $&det_next ref_next_v_info $&ref_next"
quit
.endc
.end
