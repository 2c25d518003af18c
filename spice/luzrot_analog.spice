* Luzrot analog macro: ring, control, detection and phase buffers

.subckt luzrot_analog pwr_on kick range arm ready
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdda vssa

* control and kick drive
xctl pwr_on kick range vsw lp0 ln0 pwr_b bank_on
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

xring lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4 lp5 ln5 lp6 ln6 lp7 ln7
+ k0 k1 k2 k3 k4 k5 k6 k7 pwr_b bank_on vsw vdda vssa rtwo_ring

* phase buffers: ph[k] on lp of tap k, ph[k+8] on ln of tap k
xb0 lp0 ph0 sense0 ready_ring vsw vdda vssa rtwo_buf
xb1 lp1 ph1 sense1 ready_ring vsw vdda vssa rtwo_buf
xb2 lp2 ph2 sense2 ready_ring vsw vdda vssa rtwo_buf
xb3 lp3 ph3 sense3 ready_ring vsw vdda vssa rtwo_buf
xb4 lp4 ph4 sense4 ready_ring vsw vdda vssa rtwo_buf
xb5 lp5 ph5 sense5 ready_ring vsw vdda vssa rtwo_buf
xb6 lp6 ph6 sense6 ready_ring vsw vdda vssa rtwo_buf
xb7 lp7 ph7 sense7 ready_ring vsw vdda vssa rtwo_buf
xb8 ln0 ph8 sense8 ready_ring vsw vdda vssa rtwo_buf
xb9 ln1 ph9 sense9 ready_ring vsw vdda vssa rtwo_buf
xb10 ln2 ph10 sense10 ready_ring vsw vdda vssa rtwo_buf
xb11 ln3 ph11 sense11 ready_ring vsw vdda vssa rtwo_buf
xb12 ln4 ph12 sense12 ready_ring vsw vdda vssa rtwo_buf
xb13 ln5 ph13 sense13 ready_ring vsw vdda vssa rtwo_buf
xb14 ln6 ph14 sense14 ready_ring vsw vdda vssa rtwo_buf
xb15 ln7 ph15 sense15 ready_ring vsw vdda vssa rtwo_buf

* direction check lines from taps 0, 2 and 4 to the checker near the ring's centre,
* drawn to one length (3.2 mm of met3, estimated)
rs0 sense0 dph0 160
rs2 sense2 dph2 160
rs4 sense4 dph4 160
csn0 sense0 vssa 240f
csn2 sense2 vssa 240f
csn4 sense4 vssa 240f
csf0 dph0 vssa 240f
csf2 dph2 vssa 240f
csf4 dph4 vssa 240f

* amplitude and direction
xdet lp0 ln0 det ref vsw vssa rtwo_det
xcmp det ref amp vsw vssa rtwo_cmp
xdir dph0 dph2 dph4 amp arm pwr_on ready vsw vdda vssa rtwo_dir

* ready line round the ring to the sixteen phase gates, 10 mm of met3 (estimated)
cw_ready ready vssa 750f
rw_ready ready ready_ring 300
cw_ready_ring ready_ring vssa 750f
.ends luzrot_analog
