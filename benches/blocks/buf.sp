* rtwo_buf bench: release, sense copy and the ready sweep
* the header gives the kit corner, rtwo_buf, rtwo_sense, and .param vdd fin (.temp as needed)

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

.param per={1/fin} amp={0.85*vdd/1.8} vcm={vdd/2}
.param tr={4.25*per} tf={12.25*per} tstop={15.5*per}

* supplies, pwr_on and the vsw ramp (flops cleared until then); the TDC flop has its own
vvdda vdda 0 {vdd}
vpwr pwr_on 0 pwl(0 0 {0.5*per} 0 {0.5*per+50p} {vdd})
vvsw vsw 0 pwl(0 0 {0.5*per+0.2n} 0 {0.5*per+0.4n} {vdd-0.02})
vvtdc vtdc 0 {vdd}

* ring conductor at tap impedance
vring src 0 sin({vcm} {amp} {fin} 0 0 0)
rring src in_s 40
vcin in_s in 0

* ready from a driver with real edges
vrdy rsrc 0 pwl(0 0 {tr} 0 {tr+50p} {vdd} {tf} {vdd} {tf+50p} 0)
rrdy rsrc ready 300

* the buffer on the opposite conductor, for the sense latch's reset
vring2 src2 0 sin({vcm} {-amp} {fin} 0 0 0)
rring2 src2 in2 40

x1 in out sn vsw n1 n1b ready opened pwr_on vsw vdda 0 rtwo_buf
x2 in2 out2 snb vsw n1b n1 ready opened2 pwr_on vsw vdda 0 rtwo_buf
cwire2 out2 0 20f
xs1 sn snb vsw sense vsw 0 rtwo_sense

* TDC input: CLK of a flop and 20 fF of wire
cwire out 0 20f
xtdc out 0 0 0 vtdc vtdc q_tdc sky130_fd_sc_hd__dfxtp_1

* direction-check wire, RC pi, into its receiver
cs1 sense 0 0.24p
rs sense sense_far 160
cs2 sense_far 0 0.24p
crx sense_far 0 5f

* cos and sin parts of the input current
bcos icos 0 v={i(vcin)*cos(2*pi*fin*time)}
bsin isin 0 v={i(vcin)*sin(2*pi*fin*time)}

.csparam per={per} vdd={vdd} amp={amp} tstop={tstop}

.control
set num_threads=1
save in out sense sense_far ready icos isin vvsw#branch vvdda#branch vpwr#branch
tran 0.5p $&tstop

let vh = vdd/2
let t_r = 4.25*per
let t_f = 12.25*per

* input capacitance over two periods before release
let w0 = 2*per
let w1 = 4*per
meas tran icos_avg avg icos from=$&w0 to=$&w1
meas tran isin_avg avg isin from=$&w0 to=$&w1
let cin_ff = 1e15*2*icos_avg/(amp*2*pi/per)

* delay and duty cycle, three periods after release
let tw = t_r + 3*per
let dly = -1
let th = -1
meas tran r_ss when v(out)=$&vh rise=1 td=$&tw
meas tran f_ss when v(out)=$&vh fall=1 td=$&r_ss
let dly = r_ss - floor(r_ss/per)*per
let th = f_ss - r_ss
let delay_ps = 1e12*dly
let duty_pct = 100*th/per

* first pulse after release
let r1 = -1
let f1 = -1
meas tran r1 when v(out)=$&vh rise=1
meas tran f1 when v(out)=$&vh fall=1
let first_ps = 1e12*(f1 - r1)
let first_ratio = (f1 - r1)/th
let first_late_ps = 1e12*((r1 - floor(r1/per)*per) - dly)
let early = 0
if r1 < t_r
  let early = 1
end

* supply current, sense toggling before release and held low after
let w2 = t_r + 3*per
let w3 = t_r + 7*per
meas tran ivsw_pre avg vvsw#branch from=$&w0 to=$&w1
meas tran ivdda_pre avg vvdda#branch from=$&w0 to=$&w1
meas tran ivsw avg vvsw#branch from=$&w2 to=$&w3
meas tran ivdda avg vvdda#branch from=$&w2 to=$&w3
let i_vsw_ua = -1e6*ivsw
let i_vdda_ua = -1e6*ivdda
let i_pre_ua = -1e6*(ivsw_pre + ivdda_pre)
let p16_mw = 16e3*vdd*(-ivsw - ivdda)

* far-end sense swing before release, and sense held after
meas tran s_hi max v(sense_far) from=$&w0 to=$&w1
meas tran s_lo min v(sense_far) from=$&w0 to=$&w1
meas tran s_held max v(sense) from=$&w2 to=$&w3
let sense_swing_pct = 100*(s_hi - s_lo)/vdd

echo "cin_ff = $&cin_ff"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "first_pulse_ps = $&first_ps"
echo "first_pulse_ratio = $&first_ratio"
echo "first_pulse_late_ps = $&first_late_ps"
echo "pulse_before_release = $&early"
echo "i_vsw_ua = $&i_vsw_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_before_release_ua = $&i_pre_ua"
echo "power_16_mw = $&p16_mw"
echo "sense_swing_pct = $&sense_swing_pct"
echo "sense_held_v = $&s_held"

* ready sweep: 16 points across one phase step about the falling edge
* that samples ready, then 16 phase steps across a period
set per_s = $&per
set vh_s = $&vh
set th_s = $&th
set dly_s = $&dly
set tstop_s = $&tstop
set worst_short_s = 1
set worst_late_s = 0
set fails_s = 0
let step = per/16
let centre = 0.5*per + dly - 0.5*step
set centre_s = $&centre
set n_s = 0
let n = 0
while n < 32
  let per = $per_s
  let step = per/16
  let centre = $centre_s
  let n = $n_s
  if n < 16
    let off = centre + n*step/16
  else
    let off = (n - 16)*step
  end
  let tr_n = 4*per + off
  let tf_n = 10*per + off
  alterparam tr = $&tr_n
  alterparam tf = $&tf_n
  set off_s = $&off
  set tr_s = $&tr_n
  reset
  tran 1p $tstop_s
  let per = $per_s
  let th_nom = $th_s
  let dly_nom = $dly_s
  let tr_n = $tr_s
  let worst_short = $worst_short_s
  let worst_late = $worst_late_s
  let k = 1
  let more = 1
  let pulses = 0
  let bad = 0
  while more > 0
    let rk = -1
    let fk = -1
    meas tran rk when v(out)=$vh_s rise=$&k
    meas tran fk when v(out)=$vh_s fall=$&k
    if rk < 0
      let more = 0
    else
      let pulses = pulses + 1
      if fk < rk
        let fk = $tstop_s
      end
      let ratio = (fk - rk)/th_nom
      let late = (rk - floor(rk/per)*per) - dly_nom
      if ratio < worst_short
        let worst_short = ratio
      end
      if abs(late) > abs(worst_late)
        let worst_late = late
      end
      if ratio < 0.9
        let bad = bad + 1
      end
      if abs(late) > 3p
        let bad = bad + 1
      end
      if rk < tr_n
        let bad = bad + 1
      end
      let k = k + 1
    end
    if k > 20
      let more = 0
    end
  end
  if bad > 0
    set fails_s = "$fails_s + 1"
  end
  if pulses < 4
    set fails_s = "$fails_s + 1"
  end
  let fails_v = $fails_s
  set fails_s = $&fails_v
  set worst_short_s = $&worst_short
  set worst_late_s = $&worst_late
  let off_ps = 1e12*$off_s
  echo "sweep $n_s ready_offset_ps = $&off_ps pulses = $&pulses bad = $&bad"
  let n = $n_s + 1
  set n_s = $&n
end
let worst_late_ps = 1e12*$worst_late_s
echo "sweep_failures = $fails_s"
echo "sweep_worst_pulse_ratio = $worst_short_s"
echo "sweep_worst_late_ps = $&worst_late_ps"
.endc
