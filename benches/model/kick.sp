* Model block: charge one kick pulse takes from lp, the tap held at its trip point
* the runner adds the corner, the cells and .param range_b kick_width
vdda vdda 0 {vdd}
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200
vpwr pwr_drv 0 0
rpwr pwr_drv pwr_b 50
req eq 0 50
rquiet quiet 0 50

* free copy with lp and ln joined: it settles at the trip point
xfree cmf cmf bpf bnf quiet eq pwr_b bank_on vswf vdda 0 rtwo_tap
xbankf cmf cmf bpf bnf rtwo_bank
ecm cm 0 cmf 0 1

* the kick pulse at the one-shot's output and its wire, as in the macro
vk kd 0 pulse(0 {vdd} 1n 30p 30p {kick_width-30p} 1)
rkd kd kc 1
ckn kc 0 100f
rk kc k 200
ckf k 0 100f

* kicked copy and a quiet twin, each held at the trip point
vp lp cm 0
vn ln cm 0
xdut lp ln bp bn k eq pwr_b bank_on vsw vdda 0 rtwo_tap
xbank lp ln bp bn rtwo_bank
vpq lpq cm 0
vnq lnq cm 0
xtwin lpq lnq bpq bnq quiet eq pwr_b bank_on vswq vdda 0 rtwo_tap
xbankq lpq lnq bpq bnq rtwo_bank

.control
save i(vp) i(vpq) i(vn) i(vnq)
tran 1p 3n
let dq = i(vpq) - i(vp)
meas tran kick_charge integ dq from=0.5n to=3n
echo "kick_charge = $&kick_charge"
quit
.endc
.end
