Luzrot tap: odd-mode negative conductance at the trip point over the line loss per tap
.param vdd=1.8 line_c=1.0 line_r=1.0 range_b=0

* Line loss per tap and conductor at 27 C: G = R*Ct/Lt over eight taps, with
* R = 32 x 0.687 ohm x line_r, Ct = 4.46 pF (A) or 9.10 pF (B) x line_c and
* Lt = 14 nH (Luzrot architecture, "Ring and line model" and "Frequency plan").
* R11 rises 3.0e-3/K, and G with it.
.param ct_lap={(4.46p + range_b*4.64p)*line_c}
.param g27={32*0.687*line_r*ct_lap/14n/8}
bgl gl 0 v={g27}*(1 + 3.0e-3*(temper - 27))

* range A at 2.0 GHz with the bank off, range B at 1.4 GHz with it on
vrb rb 0 {range_b}
vsup vdda 0 {vdd}
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200
* header on (pwr_b low), equaliser off (eq low), kick low
vpwr pwr_drv 0 0
rpwr pwr_drv pwr_b 50
req eq 0 50
rkick kick 0 50

* free copy with lp and ln joined: it settles at the trip point
xfree cmf cmf bpf bnf kick eq pwr_b bank_on vswf vdda 0 rtwo_tap
ecm cm 0 cmf 0 1

* driven copy: odd-mode drive about that common mode, with the bank's two
* cap_mim_m3_1 units (cells/rtwo_bank.sch) and 8 fF of bottom-plate strap
vp lp cm dc 0 ac 0.5
vn ln cm dc 0 ac 0.5 180
xdut lp ln bp bn kick eq pwr_b bank_on vsw vdda 0 rtwo_tap
xcp lp bp sky130_fd_pr__cap_mim_m3_1 W=16.9 L=16.9 MF=1
xcn ln bn sky130_fd_pr__cap_mim_m3_1 W=16.9 L=16.9 MF=1
cwp bp 0 8f
cwn bn 0 8f

.control
set num_threads=1
op
let vcm = v(cmf)
let drop_mv = (v(vdda) - v(vsw)) * 1e3
let f_hz = 2.0e9 - 0.6e9 * v(rb)
let g_line_ms = v(gl) * 1e3
ac lin 1 $&f_hz $&f_hz
* admittance into each conductor: source current over the conductor's AC voltage
let g_lp_ms = -real(-i(vp) / 0.5) * 1e3
let g_ln_ms = -real(i(vn) / 0.5) * 1e3
let c_lp_ff = imag(-i(vp) / 0.5) / (2 * pi * op1.f_hz) * 1e15
let g_neg_ms = g_lp_ms
if g_ln_ms < g_lp_ms
  let g_neg_ms = g_ln_ms
end
let g_margin = g_neg_ms / op1.g_line_ms
let f_ghz = op1.f_hz / 1e9
let vcm = op1.vcm
let drop_mv = op1.drop_mv
let g_line_ms = op1.g_line_ms
echo "f_ghz = $&f_ghz"
echo "vcm = $&vcm"
echo "drop_mv = $&drop_mv"
echo "g_lp_ms = $&g_lp_ms"
echo "g_ln_ms = $&g_ln_ms"
echo "c_lp_ff = $&c_lp_ff"
echo "g_line_ms = $&g_line_ms"
echo "g_margin = $&g_margin"
.endc
.end
