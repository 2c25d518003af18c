Luzrot wake-up with mismatch: start-up circuit with the detector, comparator and direction check, pwr_on to open
.param vdd=1.8 vccd=1.8 line_c=1 line_r=1 range_b=0
.include $ROOT/spice/rtwo_line.spice
.include $ROOT/spice/rtwo_ring.spice
.include $ROOT/spice/luzrot_core.spice
.include $ROOT/spice/luzrot_analog.spice
.include $ROOT/spice/luzrot_seq_pads.spice

* open must rise within the row's bound after pwr_on (15.6 ns in range B,
* 15.9 ns in range A); the run stops once it has, or 19.5 ns after pwr_on
.param t_on=1n t_arm={t_on+4n} t_stop={t_on+19.5n}

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* sequencer levels through the pad buffers: pwr_on and kick on one edge,
* arm one clk cycle later, range before them
vpwr pwr_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd})
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 pwl(0 0 {t_on} 0 {t_on+100p} {vccd})
rkick kick_s kick_q 50
varm arm_s 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vccd})
rarm arm_s arm_q 50
vrange range_s 0 {range_b*vccd}
rrange range_s range_q 50
xpad pwr_on_q kick_q arm_q range_q 0 0 pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

xmac pwr_on kick range arm ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda 0 luzrot_analog

* TDC inputs: 20 fF of wire and about 2 fF of clock pin. The phase gates stay
* closed until open rises and the run stops there, so the flops see no edge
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

.option method=gear
.tran 5p {t_stop} 0 4.9p
.csparam t_stop={t_stop}
.meas tran t_opened when v(xmac.open)={0.5*vdd} rise=1

.control
set num_threads=1
set autostop
save v(pwr_on) v(xmac.open) v(xmac.amp) v(xmac.sense_en) v(xmac.xcore.k0) v(vdda) v(xmac.det) v(xmac.ref)
run
let vhalf = 0.5 * v(vdda)[0]
let t_end = time[length(time)-1]
let t_pwr = -1
let t_open = -1
let t_amp = -1
let t_kick = -1
meas tran t_pwr when v(pwr_on)=vhalf rise=1
meas tran t_kick when v(xmac.xcore.k0)=vhalf rise=1
* amp and open are measured only where they cross (a failed measure voids the run)
if vecmax(v(xmac.amp)) > vhalf
  meas tran t_amp when v(xmac.amp)=vhalf rise=last
end
if vecmax(v(xmac.open)) > vhalf
  meas tran t_open when v(xmac.open)=vhalf rise=1
end
if t_pwr < 0
  echo "error: pwr_on never rose"
  quit 1
end
* open that has not risen by the end of the record (19.5 ns after pwr_on)
* is printed as the record's length after pwr_on, a lower bound that fails
* the row; the record must then have run to its stop time
let t_last = $&t_stop - 10e-12
let open_rose = 1
if t_open < 0 | t_open > t_end
  if t_end < t_last
    echo "error: the record ended at $&t_end s, before its stop time, with open still low"
    quit 1
  end
  let t_open = t_end
  let open_rose = 0
end
* the detector must not have tripped on a line with no swing: amp is low at
* the kick
let amp_k = -10
meas tran amp_k find v(xmac.amp) at=$&t_kick
if t_kick < 0 | amp_k < -1 | amp_k > vhalf
  echo "error: amp high at the kick, before the ring swings"
  quit 1
end
let t_open_ns = (t_open - t_pwr) * 1e9
let t_kick_ns = (t_kick - t_pwr) * 1e9
let t_amp_ns = (t_amp - t_pwr) * 1e9
let dr_k = -1
let drv = v(xmac.ref) - v(xmac.det)
meas tran dr_k find drv at=$&t_kick
print t_open_ns
echo "ref_less_det_at_kick_info $&dr_k"
echo "t_kick_ns_info $&t_kick_ns t_amp_ns_info $&t_amp_ns open_rose_info $&open_rose"
quit
.endc
.end
