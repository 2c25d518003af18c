* Model block: large-signal loads of a tap node, at five amplitudes of an odd-mode sine
* the runner adds the corner, the cells, the kit's cells and .param range_b f_drive
* Each amplitude drives a tap with its bank, a phase buffer on each conductor
* and the detector across both; each common mode floats on 1 pF, so the pair
* sets it as it would on the line. The buffers' outputs carry 20 fF of wire and
* 2 fF for the TDC flop's clock pin: the kit flop triples the run time and does
* not reach the buffer's input.

.param ccm=1p per={1/f_drive} t_stop={7*per}

* The operating point with five detectors on driven lines fails dynamic and
* true gmin stepping and source stepping in range B at tt since the
* detector's clear devices came in (the transient's own operating point then
* did not finish in 15 minutes); the spice3 gmin stepping with more steps
* solves it
.option itl1=500 gminsteps=50 srcsteps=50
.param a1=0.05 a2=0.3 a3=0.6 a4=0.9 a5=1.2

vdda vdda 0 {vdd}
vbank bank_drv 0 {range_b*vdd}
rbank bank_drv bank_on 200
vpwr pwr_drv 0 0
rpwr pwr_drv pwr_b 50
req eq 0 50
rkick kick 0 50
vpon pwr_on 0 {vdd}
* ready high from the start: each gate opens on its phase's second falling edge
vrdy ready 0 {vdd}

.subckt node lp ln cm vdda pwr_b bank_on eq kick pwr_on ready a=0.1
vp lp cm sin(0 {a} {f_drive})
vn ln cm sin(0 {-a} {f_drive})
ccm cm 0 {ccm}
xtap lp ln bp bn kick eq pwr_b bank_on vsw vdda 0 rtwo_tap
xbank lp ln bp bn rtwo_bank
cwp bp 0 8f
cwn bn 0 8f
vbuf lp bin 0
xbuf bin bout xbuf_sn 0 xbuf_n1 xbuf_n1 ready xbuf_opened pwr_on vsw vdda 0 rtwo_buf
cwb bout 0 22f
vbufn ln binn 0
xbufn binn boutn xbufn_sn 0 xbufn_n1 xbufn_n1 ready xbufn_opened pwr_on vsw vdda 0 rtwo_buf
cwbn boutn 0 22f
vdetp lp dinp 0
vdetn ln dinn 0
xdet dinp dinn pwr_b det ref vsw 0 rtwo_det
.ends

x1 lp1 ln1 cm1 vdda pwr_b bank_on eq kick pwr_on ready node a={a1}
x2 lp2 ln2 cm2 vdda pwr_b bank_on eq kick pwr_on ready node a={a2}
x3 lp3 ln3 cm3 vdda pwr_b bank_on eq kick pwr_on ready node a={a3}
x4 lp4 ln4 cm4 vdda pwr_b bank_on eq kick pwr_on ready node a={a4}
x5 lp5 ln5 cm5 vdda pwr_b bank_on eq kick pwr_on ready node a={a5}

* At ss_cold the operating point failed from no hint (gmin and source
* stepping both failed, and the transient op ran past the runner's 15 minutes):
* each node's common mode and header rail start near their solution
.nodeset v(cm1)={0.43*vdd} v(cm2)={0.43*vdd} v(cm3)={0.43*vdd} v(cm4)={0.43*vdd} v(cm5)={0.43*vdd}
.nodeset v(x1.vsw)={vdd} v(x2.vsw)={vdd} v(x3.vsw)={vdd} v(x4.vsw)={vdd} v(x5.vsw)={vdd}

.csparam t_stop={t_stop}
.control
set num_threads=1
option numdgt=8
tran 1p $&t_stop 0 5p
* per amplitude: lp, ln, the drive currents, the buffers' and detector's inputs
wrdata loads.txt
+ v(lp1) v(ln1) i(v.x1.vp) i(v.x1.vn) i(v.x1.vbuf) i(v.x1.vbufn) i(v.x1.vdetp) i(v.x1.vdetn)
+ v(lp2) v(ln2) i(v.x2.vp) i(v.x2.vn) i(v.x2.vbuf) i(v.x2.vbufn) i(v.x2.vdetp) i(v.x2.vdetn)
+ v(lp3) v(ln3) i(v.x3.vp) i(v.x3.vn) i(v.x3.vbuf) i(v.x3.vbufn) i(v.x3.vdetp) i(v.x3.vdetn)
+ v(lp4) v(ln4) i(v.x4.vp) i(v.x4.vn) i(v.x4.vbuf) i(v.x4.vbufn) i(v.x4.vdetp) i(v.x4.vdetn)
+ v(lp5) v(ln5) i(v.x5.vp) i(v.x5.vn) i(v.x5.vbuf) i(v.x5.vbufn) i(v.x5.vdetp) i(v.x5.vdetn)
quit
.endc
.end
