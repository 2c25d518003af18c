* rtwo_ctl block bench
.option method=gear
.param t_on=2n t_off=12n t_on2=15n tr=80p

* supplies
vdda vdda 0 {vdd}
vhdr vhdr 0 {vdd}
vssa vssa 0 0

* sequencer outputs through kit-buffer-like source impedance
vpwr pwr_src 0 pwl(0 0 {t_on} 0 {t_on+tr} {vdd} {t_off} {vdd} {t_off+tr} 0 {t_on2} 0 {t_on2+tr} {vdd})
rpwr pwr_src pwr_on 500
vkick kick_src 0 pwl(0 0 {t_on} 0 {t_on+tr} {vdd} 8n {vdd} {8n+tr} 0 9n 0 {9n+tr} {vdd} {t_off} {vdd} {t_off+tr} 0 {t_on2} 0 {t_on2+tr} {vdd})
rkick kick_src kick 500
vrange range_src 0 {vdd}
rrange range_src range_b 500

xdut pwr_on kick range_b vsw lp0 ln0 pwr_b bank_on eq k0 k1 k2 k3 k4 k5 k6 k7 vdda vssa rtwo_ctl

* header gates: 0.3 pF of wire and 8 segments of about 60 fF, one lumped hvt header
cw1 pwr_b 0 150f
rw1 pwr_b hg 100
cw2 hg 0 150f
xhdr vsw hg vhdr vhdr sky130_fd_pr__pfet_01v8_hvt W=280 L=0.15 nf=28 ad=20 as=20 pd=300 ps=300
* vsw rail: decap and the CCIP and buffer draw
cvsw vsw 0 10p
rvsw vsw 0 600

* tap 0 line bias: the CCIP charge each conductor towards vsw/2
elp lp_src 0 vsw 0 0.5
rlp lp_src lp0 50
clp lp0 0 4.5p
eln ln_src 0 vsw 0 0.5
rln ln_src ln0 50
cln ln0 0 4.5p

* bank switch gates: 8 x 40 fF and 0.3 pF of wire
cb1 bank_on 0 310f
rb1 bank_on bg 100
cb2 bg 0 310f

* kick wires: equal-length RC pi and the kick NMOS gate
.subckt kwire a g
c1 a 0 0.1p
r1 a g 200
c2 g 0 0.1p
cg g 0 10f
.ends
* equaliser lines: eight like the kick wires, each into a tap's NMOS and inverter gates
.subckt ewire a g
c1 a 0 0.1p
r1 a g 200
c2 g 0 0.1p
cg g 0 70f
.ends
xe0 eq e0 ewire
xe1 eq e1 ewire
xe2 eq e2 ewire
xe3 eq e3 ewire
xe4 eq e4 ewire
xe5 eq e5 ewire
xe6 eq e6 ewire
xe7 eq e7 ewire

xw0 k0 g0 kwire
xw1 k1 g1 kwire
xw2 k2 g2 kwire
xw3 k3 g3 kwire
xw4 k4 g4 kwire
xw5 k5 g5 kwire
xw6 k6 g6 kwire
xw7 k7 g7 kwire

.control
set num_threads=1
save e0 e7 xdut.lp_n xdut.lp_ok xdut.ln_ok xdut.good vdda pwr_on pwr_b vsw lp0 ln0 bank_on g0 g1 g2 g3 g4 g5 g6 g7 xdut.good_n i(vdda)
tran 2p 22n
let vdd = v(vdda)[0]
let vh = vdd/2
meas tran i_off avg i(vdda) from=1.0n to=1.9n
meas tran t_pon when v(pwr_on)=vh rise=1
meas tran t_pwrb when v(pwr_b)=vh fall=1
meas tran t_pwrb_hi when v(pwr_b)=0.9*vdd fall=1
meas tran t_pwrb_lo when v(pwr_b)=0.1*vdd fall=1
meas tran t_bank when v(bank_on)=vh rise=1
meas tran t_vsw when v(vsw)=0.85*vdd rise=1
meas tran t_good when v(xdut.good_n)=vh fall=1
meas tran vsw_at_good find v(vsw) at=t_good
meas tran t_lp when v(lp0)=0.4*vdd rise=1
meas tran t_ln when v(ln0)=0.4*vdd rise=1
meas tran t_lpn when v(xdut.lp_n)=vh fall=1
meas tran t_lpok when v(xdut.lp_ok)=vh rise=1
meas tran t_lnok when v(xdut.ln_ok)=vh rise=1
meas tran t_goodi when v(xdut.good)=vh rise=1
meas tran lp_at_trip find v(lp0) at=t_lpn
meas tran n_first integ v(g0) from=2n to=12n
meas tran n_second integ v(g0) from=15n to=22n
meas tran n_late integ v(g0) from=9.5n to=12n
let t_cond = max(max(t_vsw, t_lp), t_ln)
let k = 0
let w = vector(8)
let r = vector(8)
while k < 8
  let tr0 = 0
  meas tran tr0 when v(g{$&k})=vh rise=1
  meas tran tf0 when v(g{$&k})=vh fall=1
  let r[k] = tr0
  let w[k] = tf0 - tr0
  let k = k + 1
end
let first_ps = (r[0] - t_cond) * 1e12
* equaliser released at the far end of its lines before the first kick pulse
meas tran t_eq0 when v(e0)=vh fall=1
meas tran t_eq7 when v(e7)=vh fall=1
let eq_lead_ps = (r[0] - max(t_eq0, t_eq7)) * 1e12
let t_flag = max(max(t_lpok, t_lnok), t_goodi)
let first_flag_ps = (r[0] - t_flag) * 1e12
let lp_trip_ratio = lp_at_trip / vdd
let pwrb_delay_ps = (t_pwrb - t_pon) * 1e12
let pwrb_fall_ps = (t_pwrb_lo - t_pwrb_hi) * 1e12
let bank_delay_ps = (t_bank - t_pon) * 1e12
let good_ratio = vsw_at_good / vdd
let i_off_ua = -i_off * 1e6
let wmin_ps = vecmin(w) * 1e12
let wmax_ps = vecmax(w) * 1e12
let sp = r[1,7] - r[0,6]
let space_min_ps = vecmin(sp) * 1e12
let space_max_ps = vecmax(sp) * 1e12
let order_ok = vecmin(sp) gt 0
let energy_first_pjs = n_first * 1e12
let pulses_late = n_late * 1e12
let pulses_second = n_second * 1e12
print eq_lead_ps pwrb_delay_ps pwrb_fall_ps bank_delay_ps good_ratio lp_trip_ratio first_ps first_flag_ps wmin_ps wmax_ps space_min_ps space_max_ps order_ok i_off_ua
print w r
print energy_first_pjs pulses_late pulses_second
.endc
.end
