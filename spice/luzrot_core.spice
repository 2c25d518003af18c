* Luzrot core: control, kick and equaliser lines, ring and phase buffers

.subckt luzrot_core pwr_on kick range ready_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sense0 sense2 sense4 lp0 ln0 vsw vdda vssa

* control and kick drive
xctl pwr_on kick range vsw lp0 ln0 pwr_b bank_on eq
+ kc0 kc1 kc2 kc3 kc4 kc5 kc6 kc7 vdda vssa rtwo_ctl

* kick lines: equal length to every tap, 1.1 mm of met3 each (estimated)
rk0 kc0 k0 200
rk1 kc1 k1 200
rk2 kc2 k2 200
rk3 kc3 k3 200
rk4 kc4 k4 200
rk5 kc5 k5 200
rk6 kc6 k6 200
rk7 kc7 k7 200
ckn0 kc0 vssa 100f
ckn1 kc1 vssa 100f
ckn2 kc2 vssa 100f
ckn3 kc3 vssa 100f
ckn4 kc4 vssa 100f
ckn5 kc5 vssa 100f
ckn6 kc6 vssa 100f
ckn7 kc7 vssa 100f
ckf0 k0 vssa 100f
ckf1 k1 vssa 100f
ckf2 k2 vssa 100f
ckf3 k3 vssa 100f
ckf4 k4 vssa 100f
ckf5 k5 vssa 100f
ckf6 k6 vssa 100f
ckf7 k7 vssa 100f

* equaliser lines: one driver, equal lengths to every tap, as the kick lines
re0 eq e0 200
re1 eq e1 200
re2 eq e2 200
re3 eq e3 200
re4 eq e4 200
re5 eq e5 200
re6 eq e6 200
re7 eq e7 200
cef0 e0 vssa 100f
cef1 e1 vssa 100f
cef2 e2 vssa 100f
cef3 e3 vssa 100f
cef4 e4 vssa 100f
cef5 e5 vssa 100f
cef6 e6 vssa 100f
cef7 e7 vssa 100f
ceq eq vssa 800f

xring lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4 lp5 ln5 lp6 ln6 lp7 ln7
+ k0 k1 k2 k3 k4 k5 k6 k7 e0 e1 e2 e3 e4 e5 e6 e7 pwr_b bank_on vsw vdda vssa rtwo_ring

* phase buffers: ph[k] on lp of tap k, ph[k+8] on ln of tap k; only ph0, ph2
* and ph4 drive a sense line to the direction check
xb0 lp0 ph0 sense0 ready_ring pwr_on vsw vdda vssa rtwo_buf_sense
xb1 lp1 ph1 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb2 lp2 ph2 sense2 ready_ring pwr_on vsw vdda vssa rtwo_buf_sense
xb3 lp3 ph3 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb4 lp4 ph4 sense4 ready_ring pwr_on vsw vdda vssa rtwo_buf_sense
xb5 lp5 ph5 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb6 lp6 ph6 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb7 lp7 ph7 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb8 ln0 ph8 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb9 ln1 ph9 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb10 ln2 ph10 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb11 ln3 ph11 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb12 ln4 ph12 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb13 ln5 ph13 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb14 ln6 ph14 ready_ring pwr_on vsw vdda vssa rtwo_buf
xb15 ln7 ph15 ready_ring pwr_on vsw vdda vssa rtwo_buf
.ends luzrot_core
