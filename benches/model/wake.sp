* Model block: wake-up from the sampling edge to the last kick pulse, the ring's taps on the line's capacitance
* the runner adds the corner, the cells, the kit's cells and .param range_b c_node
* The line's inductance is left out: the common mode charges through the pairs
* alone, and no wave runs. c_node is the line's capacitance per tap and conductor
* with the phase buffer's input.
.include $ROOT/spice/luzrot_seq_pads.spice
* at ss_cold in range B the first kick pulse came 7.2 ns after the edge and
* the last had not come by 7.5 ns (the earlier 8 ns stop)
.param t_edge=0.5n t_stop=12n

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* the sequencer's flops switch pwr_on and kick on the sampling edge, range before it
vpwr pwr_s 0 pwl(0 0 {t_edge} 0 {t_edge+50p} {vccd})
rpwr pwr_s pwr_on_q 50
vkick kick_s 0 pwl(0 0 {t_edge} 0 {t_edge+50p} {vccd})
rkick kick_s kick_q 50
vrange range_s 0 {range_b*vccd}
rrange range_s range_q 50
xpad pwr_on_q kick_q 0 range_q 0 0 pwr_on kick arm range valid fault vccd 0 luzrot_seq_pads

* control and kick drive
xctl pwr_on kick range vsw lp0 ln0 pwr_b bank_on eq
+ kc0 kc1 kc2 kc3 kc4 kc5 kc6 kc7 vdda 0 rtwo_ctl

* kick lines: equal length to every tap, 1.1 mm of met3 each (estimated)
rk0 kc0 k0 200
rk1 kc1 k1 200
rk2 kc2 k2 200
rk3 kc3 k3 200
rk4 kc4 k4 200
rk5 kc5 k5 200
rk6 kc6 k6 200
rk7 kc7 k7 200
ckn0 kc0 0 100f
ckn1 kc1 0 100f
ckn2 kc2 0 100f
ckn3 kc3 0 100f
ckn4 kc4 0 100f
ckn5 kc5 0 100f
ckn6 kc6 0 100f
ckn7 kc7 0 100f
ckf0 k0 0 100f
ckf1 k1 0 100f
ckf2 k2 0 100f
ckf3 k3 0 100f
ckf4 k4 0 100f
ckf5 k5 0 100f
ckf6 k6 0 100f
ckf7 k7 0 100f

* equaliser lines: one driver, equal lengths to every tap, as the kick lines
re0 eq e0 200
re1 eq e1 200
re2 eq e2 200
re3 eq e3 200
re4 eq e4 200
re5 eq e5 200
re6 eq e6 200
re7 eq e7 200
cef0 e0 0 100f
cef1 e1 0 100f
cef2 e2 0 100f
cef3 e3 0 100f
cef4 e4 0 100f
cef5 e5 0 100f
cef6 e6 0 100f
cef7 e7 0 100f
ceq eq 0 800f

* taps
xtap0 lp0 ln0 bp0 bn0 k0 e0 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap1 lp1 ln1 bp1 bn1 k1 e1 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap2 lp2 ln2 bp2 bn2 k2 e2 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap3 lp3 ln3 bp3 bn3 k3 e3 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap4 lp4 ln4 bp4 bn4 k4 e4 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap5 lp5 ln5 bp5 bn5 k5 e5 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap6 lp6 ln6 bp6 bn6 k6 e6 pwr_b bank_on vsw vdda 0 rtwo_tap
xtap7 lp7 ln7 bp7 bn7 k7 e7 pwr_b bank_on vsw vdda 0 rtwo_tap

* banks
xbank0 lp0 ln0 bp0 bn0 rtwo_bank
xbank1 lp1 ln1 bp1 bn1 rtwo_bank
xbank2 lp2 ln2 bp2 bn2 rtwo_bank
xbank3 lp3 ln3 bp3 bn3 rtwo_bank
xbank4 lp4 ln4 bp4 bn4 rtwo_bank
xbank5 lp5 ln5 bp5 bn5 rtwo_bank
xbank6 lp6 ln6 bp6 bn6 rtwo_bank
xbank7 lp7 ln7 bp7 bn7 rtwo_bank

* Estimated wire loads. The bank bottom plates (met3, about 7 fF each) and
* their strap to the switch are counted on bp and bn.
cw_vsw vsw 0 2p
cw_pwr_b pwr_b 0 1.5p
cw_bank_on bank_on 0 1.5p
cw_bp0 bp0 0 8f
cw_bn0 bn0 0 8f
cw_bp1 bp1 0 8f
cw_bn1 bn1 0 8f
cw_bp2 bp2 0 8f
cw_bn2 bn2 0 8f
cw_bp3 bp3 0 8f
cw_bn3 bn3 0 8f
cw_bp4 bp4 0 8f
cw_bn4 bn4 0 8f
cw_bp5 bp5 0 8f
cw_bn5 bn5 0 8f
cw_bp6 bp6 0 8f
cw_bn6 bn6 0 8f
cw_bp7 bp7 0 8f
cw_bn7 bn7 0 8f

* line and buffer per tap and conductor
cnp0 lp0 0 {c_node}
cnn0 ln0 0 {c_node}
cnp1 lp1 0 {c_node}
cnn1 ln1 0 {c_node}
cnp2 lp2 0 {c_node}
cnn2 ln2 0 {c_node}
cnp3 lp3 0 {c_node}
cnn3 ln3 0 {c_node}
cnp4 lp4 0 {c_node}
cnn4 ln4 0 {c_node}
cnp5 lp5 0 {c_node}
cnn5 ln5 0 {c_node}
cnp6 lp6 0 {c_node}
cnn6 ln6 0 {c_node}
cnp7 lp7 0 {c_node}
cnn7 ln7 0 {c_node}

.csparam t_stop={t_stop}
.option method=gear
.control
save pwr_on_q k0 k7 vsw lp0 ln0 vdda
tran 2p $&t_stop
let vh = 0.5 * v(vdda)[0]
let t_q = -1
let t_k0 = -1
let t_k7 = -1
let t_k7f = -1
let t_k0f = -1
meas tran t_q when v(pwr_on_q)=vh rise=1
meas tran t_k0 when v(k0)=vh rise=1
meas tran t_k0f when v(k0)=vh fall=1
meas tran t_k7 when v(k7)=vh rise=1
meas tran t_k7f when v(k7)=vh fall=1
if t_q < 0 | t_k0 < 0 | t_k7 < 0 | t_k7f < 0 | t_k0f < 0
  echo "error: no kick train"
  quit 1
end
let kick_first = t_k0 - t_q
let kick_last_end = t_k7f - t_q
let kick_width = t_k0f - t_k0
let kick_step = (t_k7 - t_k0) / 7
echo "kick_first = $&kick_first"
echo "kick_last_end = $&kick_last_end"
echo "kick_width = $&kick_width"
echo "kick_step = $&kick_step"
quit
.endc
.end
