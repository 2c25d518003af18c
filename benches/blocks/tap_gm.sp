* Luzrot tap: CCIP transconductance and net conductance at its trip point

.param vdd=1.8 range_b=0 line_c=1.0 line_r=1.0

* Line loss of one tap, per conductor: G = R*Ct/Lt over eight taps, with
* R = 32 x 0.687 ohm. The tc pair follows 1/(1 + 3e-3 dT) at -40, 27 and 125 C.
.param ct_lap={(4.46p + range_b*4.64p)*line_c}
.param g_line={32*0.687*line_r*ct_lap/14n/8}

vsup vdda 0 {vdd}
vpwr pwr_drv 0 0
rpwr pwr_drv pwr_b 50
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200

* free copy with lp and ln joined: it settles at the trip point (apart, with
* the loss resistor between them, the operating point could latch)
xfree lpf lpf bpf bnf 0 0 pwr_b bank_on vswf vdda 0 rtwo_tap
ecm cm 0 lpf 0 1

* driven copy with the line loss: odd-mode drive about that common mode
vp lp cm dc 0 ac 0.5
vn ln cm dc 0 ac 0.5 180
xdut lp ln bp bn 0 0 pwr_b bank_on vsw vdda 0 rtwo_tap
xbank lp ln bp bn rtwo_bank
cwp bp 0 8f
cwn bn 0 8f
rloss lp ln {2/g_line} tc1=-3.17e-3 tc2=8.7e-6

* Bank on, bank off and no bank, for the bank's on/off ratio. The bottom
* plate and its strap add about 8 fF to bp and bn.
vbon bon 0 {vdd}
vpon lpon cm dc 0 ac 0.5
vnon lnon cm dc 0 ac 0.5 180
xon lpon lnon bpon bnon 0 0 pwr_b bon vswon vdda 0 rtwo_tap
xbankon lpon lnon bpon bnon rtwo_bank
cwpon bpon 0 8f
cwnon bnon 0 8f
vpoff lpoff cm dc 0 ac 0.5
vnoff lnoff cm dc 0 ac 0.5 180
xoff lpoff lnoff bpoff bnoff 0 0 pwr_b 0 vswoff vdda 0 rtwo_tap
xbankoff lpoff lnoff bpoff bnoff rtwo_bank
cwpoff bpoff 0 8f
cwnoff bnoff 0 8f
vpb lpb cm dc 0 ac 0.5
vnb lnb cm dc 0 ac 0.5 180
xbare lpb lnb bpb bnb 0 0 pwr_b 0 vswb vdda 0 rtwo_tap

* a copy of the loss resistor reads its value at temperature
vl lossn 0 0
rlossm lossn vdda {2/g_line} tc1=-3.17e-3 tc2=8.7e-6

.control
set num_threads=1
op
let vcm = v(lpf)
let drop_mv = (v(vdda) - v(vsw)) * 1e3
* the always-on half, and in range B the range-B half beside it
let gmn = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn3 = @m.xdut.xmn3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp3 = @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_inv_ms = (gmn + gmp + v(bank_drv) / v(vdda) * (gmn3 + gmp3)) * 1e3
let gm_cond_ms = 8 * gm_inv_ms
let g_line_ms = 8 * 2e3 * i(vl) / v(vdda)
let rb = v(bank_drv) / v(vdda)
let gm_budget_ms = 40

* range B is judged at 1.4 GHz, range A at 2.0 GHz
ac lin 1 1.4e9 1.4e9
ac lin 1 2.0e9 2.0e9
let rb = op1.rb
let y = -(rb * ac1.i(vp) + (1 - rb) * ac2.i(vp)) / 0.5
let f_ghz = 2.0 - 0.6 * rb
let g_net_ms = 8 * real(y) * 1e3
let c_tap_ff = imag(y) / (2 * pi * f_ghz * 1e9) * 1e15
let loss_ms = g_net_ms + op1.gm_cond_ms
let ratio = op1.gm_cond_ms / loss_ms

* bank capacitance per conductor at 1.4 GHz
let cbare = imag(-ac1.i(vpb) / 0.5) / (2 * pi * 1.4e9)
let c_bank_on_ff = (imag(-ac1.i(vpon) / 0.5) / (2 * pi * 1.4e9) - cbare) * 1e15
let c_bank_off_ff = (imag(-ac1.i(vpoff) / 0.5) / (2 * pi * 1.4e9) - cbare) * 1e15
let g_bank_on_ms = 8 * real(-ac1.i(vpon) + ac1.i(vpb)) / 0.5 * 1e3
let on_off = c_bank_on_ff / c_bank_off_ff
let c_bare_ff = cbare * 1e15

let vcm = op1.vcm
let drop_mv = op1.drop_mv
let gm_inv_ms = op1.gm_inv_ms
let gm_cond_ms = op1.gm_cond_ms
let gm_budget_ms = op1.gm_budget_ms
let g_line_ms = op1.g_line_ms
print f_ghz vcm drop_mv
print gm_inv_ms gm_cond_ms gm_budget_ms g_line_ms
print g_net_ms c_tap_ff loss_ms ratio
print c_bare_ff c_bank_on_ff c_bank_off_ff on_off g_bank_on_ms
.endc
.end
