* Luzrot core: control, kick and equaliser lines, ring, phase buffers, sense drivers and ready logic

.subckt luzrot_core pwr_on kick range open sense_en ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ sense0 sense2 sense4 lp0 ln0 pwr_b vsw vdda vssa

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

* open line round the ring to the sixteen phase gates, 10 mm of met3 (estimated)
cw_open open vssa 750f
rw_open open open_ring 300
cw_open_ring open_ring vssa 750f

* phase buffers: ph[k] on lp of tap k, ph[k+8] on ln of tap k. Each holds
* the set gate of a sense latch on its n2 and the n1 of the buffer on the other
* conductor of its tap (pair), so all sixteen carry one load; the gate is
* enabled by sense_en in the pairs of ph0, ph2 and ph4, by en15 in that of
* ph15, and tied low in the others
xb0 lp0 ph0 set_n0 sense_en n1_0 n1_8 open_ring opened0 pwr_on vsw vdda vssa rtwo_buf
xb1 lp1 ph1 set_n1 vssa n1_1 n1_9 open_ring opened1 pwr_on vsw vdda vssa rtwo_buf
xb2 lp2 ph2 set_n2 sense_en n1_2 n1_10 open_ring opened2 pwr_on vsw vdda vssa rtwo_buf
xb3 lp3 ph3 set_n3 vssa n1_3 n1_11 open_ring opened3 pwr_on vsw vdda vssa rtwo_buf
xb4 lp4 ph4 set_n4 sense_en n1_4 n1_12 open_ring opened4 pwr_on vsw vdda vssa rtwo_buf
xb5 lp5 ph5 set_n5 vssa n1_5 n1_13 open_ring opened5 pwr_on vsw vdda vssa rtwo_buf
xb6 lp6 ph6 set_n6 vssa n1_6 n1_14 open_ring opened6 pwr_on vsw vdda vssa rtwo_buf
xb7 lp7 ph7 set_n7 en15_far n1_7 n1_15 open_ring opened7 pwr_on vsw vdda vssa rtwo_buf
xb8 ln0 ph8 set_n8 sense_en n1_8 n1_0 open_ring opened8 pwr_on vsw vdda vssa rtwo_buf
xb9 ln1 ph9 set_n9 vssa n1_9 n1_1 open_ring opened9 pwr_on vsw vdda vssa rtwo_buf
xb10 ln2 ph10 set_n10 sense_en n1_10 n1_2 open_ring opened10 pwr_on vsw vdda vssa rtwo_buf
xb11 ln3 ph11 set_n11 vssa n1_11 n1_3 open_ring opened11 pwr_on vsw vdda vssa rtwo_buf
xb12 ln4 ph12 set_n12 sense_en n1_12 n1_4 open_ring opened12 pwr_on vsw vdda vssa rtwo_buf
xb13 ln5 ph13 set_n13 vssa n1_13 n1_5 open_ring opened13 pwr_on vsw vdda vssa rtwo_buf
xb14 ln6 ph14 set_n14 vssa n1_14 n1_6 open_ring opened14 pwr_on vsw vdda vssa rtwo_buf
xb15 ln7 ph15 set_n15 en15_far n1_15 n1_7 open_ring opened15 pwr_on vsw vdda vssa rtwo_buf

* sense drivers beside the buffers of ph0, ph2 and ph4, toward the direction
* check: each latches its phase's set_n against the opposite phase's
xs0 set_n0 set_n8 sense_en sense0 vsw vssa rtwo_sense
xs2 set_n2 set_n10 sense_en sense2 vsw vssa rtwo_sense
xs4 set_n4 set_n12 sense_en sense4 vsw vssa rtwo_sense

* sense driver beside the buffer of ph15, toward the ready logic; enabled by
* the ready logic from the internal open signal until ready
xs15 set_n15 set_n7 en15_far sense15 vsw vssa rtwo_sense

* ready logic near the ring's centre: each opened line, the ph15 sense line
* and its enable line 3.2 mm of met3 (estimated), as the sense lines
xrdy opened0_c opened1_c opened2_c opened3_c opened4_c opened5_c opened6_c opened7_c
+ opened8_c opened9_c opened10_c opened11_c opened12_c opened13_c opened14_c opened15_c
+ sense15_far ready vdda vssa en15 open rtwo_rdy
ro0 opened0 opened0_c 160
ro1 opened1 opened1_c 160
ro2 opened2 opened2_c 160
ro3 opened3 opened3_c 160
ro4 opened4 opened4_c 160
ro5 opened5 opened5_c 160
ro6 opened6 opened6_c 160
ro7 opened7 opened7_c 160
ro8 opened8 opened8_c 160
ro9 opened9 opened9_c 160
ro10 opened10 opened10_c 160
ro11 opened11 opened11_c 160
ro12 opened12 opened12_c 160
ro13 opened13 opened13_c 160
ro14 opened14 opened14_c 160
ro15 opened15 opened15_c 160
con0 opened0 vssa 240f
con1 opened1 vssa 240f
con2 opened2 vssa 240f
con3 opened3 vssa 240f
con4 opened4 vssa 240f
con5 opened5 vssa 240f
con6 opened6 vssa 240f
con7 opened7 vssa 240f
con8 opened8 vssa 240f
con9 opened9 vssa 240f
con10 opened10 vssa 240f
con11 opened11 vssa 240f
con12 opened12 vssa 240f
con13 opened13 vssa 240f
con14 opened14 vssa 240f
con15 opened15 vssa 240f
cof0 opened0_c vssa 240f
cof1 opened1_c vssa 240f
cof2 opened2_c vssa 240f
cof3 opened3_c vssa 240f
cof4 opened4_c vssa 240f
cof5 opened5_c vssa 240f
cof6 opened6_c vssa 240f
cof7 opened7_c vssa 240f
cof8 opened8_c vssa 240f
cof9 opened9_c vssa 240f
cof10 opened10_c vssa 240f
cof11 opened11_c vssa 240f
cof12 opened12_c vssa 240f
cof13 opened13_c vssa 240f
cof14 opened14_c vssa 240f
cof15 opened15_c vssa 240f
r15 sense15 sense15_far 160
c15n sense15 vssa 240f
c15f sense15_far vssa 240f
re15 en15 en15_far 160
ce15n en15 vssa 240f
ce15f en15_far vssa 240f

* the ready pin leaves from the ready logic: 20 fF of pin and wire (estimated)
cw_ready ready vssa 20f
.ends luzrot_core
