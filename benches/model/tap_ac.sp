* Model block: the tap with its bank at its trip point, odd-mode admittance and noise
* the runner adds the corner, the cells and .param range_b f_drive

* KLU breaks .noise
.option sparse

vdda vdda 0 {vdd}
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200
vpwr pwr_drv 0 0
rpwr pwr_drv pwr_b 50
req eq 0 50
rkick kick 0 50

* free copy with lp and ln joined: it settles at the trip point
xfree cmf cmf bpf bnf kick eq pwr_b bank_on vswf vdda 0 rtwo_tap
xbankf cmf cmf bpf bnf rtwo_bank
cwpf bpf 0 8f
cwnf bnf 0 8f
ecm cm 0 cmf 0 1

* driven copy: odd-mode drive about that common mode
vp lp cm dc 0 ac 0.5
vn ln cm dc 0 ac -0.5
xdut lp ln bp bn kick eq pwr_b bank_on vsw vdda 0 rtwo_tap
xbank lp ln bp bn rtwo_bank
cwp bp 0 8f
cwn bn 0 8f

* odd-mode short-circuit current (ip - in) / 2 as a voltage, for .noise
hp hp 0 vp 0.5
hodd odd hp vn -0.5
rodd odd 0 1e9

.csparam f_drive={f_drive}

.control
set num_threads=1
op
let vcm = v(cm)
let vsw = v(vsw)
echo "tap_vcm = $&vcm"
echo "tap_vsw = $&vsw"
ac lin 1 $&f_drive $&f_drive
let y_lp = -i(vp) / 0.5
let y_ln = i(vn) / 0.5
let g_lp = real(y_lp)
let g_ln = real(y_ln)
let c_lp = imag(y_lp) / (2 * pi * f_drive)
let c_ln = imag(y_ln) / (2 * pi * f_drive)
echo "tap_g_lp = $&g_lp"
echo "tap_g_ln = $&g_ln"
echo "tap_c_lp = $&c_lp"
echo "tap_c_ln = $&c_ln"
noise v(odd) vp dec 10 1e5 1e10
setplot noise1
wrdata tap_noise.txt onoise_spectrum
quit
.endc
.end
