* Model block: the sixteen phase buffers on ideal phases of the line, with mismatch, released by ready
.include $ROOT/benches/tdc_load.spice
* the runner adds the corner, the cells and .param f_drive amp cm
* Every buffer gets its own mismatch draw from the run's fixed seed. Phase k
* lags ph0 by k x 22.5 deg. Each output carries 20 fF of wire and 2 fF for the
* TDC flop's clock pin; the kit flops and the sense drivers of ph0, ph2 and ph4
* would triple the run time. A replica of the kit flop's clock inverter gives the TDC input's
* trip point at this corner, read as the crossing level of every phase.
.param MC_MM_SWITCH=1
.param per={1/f_drive} t_on={0.1*per} t_rdy={2.3*per} t_stop={t_rdy+8*per}

vvdda vdda 0 {vdd}
* pwr_on clears the release flops, then the header brings vsw up
vpwr pwr_on 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd})
vvsw vsw 0 pwl(0 0 {t_on+0.2n} 0 {t_on+0.4n} {vdd-0.02})

* ready from the direction check, with the ready line round the ring
vrdy rdrv_s 0 pwl(0 0 {t_rdy} 0 {t_rdy+50p} {vdd})
rrdy rdrv_s ready_drv 50
cw_drv ready_drv 0 750f
rw ready_drv ready 300
cw_pin ready 0 750f

* TDC trip point: a replica of the kit flop's clock input (benches/tdc_load.spice)
xtrip trip_clk vdda 0 tdc_trip

vin0 in0 0 sin({cm} {amp} {f_drive} 0 0 -0.0)
xb0 in0 ph0 xb0_sn 0 xb0_n1 xb0_n1 ready xb0_opened pwr_on vsw vdda 0 rtwo_buf
ct0 ph0 0 22f
vin1 in1 0 sin({cm} {amp} {f_drive} 0 0 -22.5)
xb1 in1 ph1 xb1_sn 0 xb1_n1 xb1_n1 ready xb1_opened pwr_on vsw vdda 0 rtwo_buf
ct1 ph1 0 22f
vin2 in2 0 sin({cm} {amp} {f_drive} 0 0 -45.0)
xb2 in2 ph2 xb2_sn 0 xb2_n1 xb2_n1 ready xb2_opened pwr_on vsw vdda 0 rtwo_buf
ct2 ph2 0 22f
vin3 in3 0 sin({cm} {amp} {f_drive} 0 0 -67.5)
xb3 in3 ph3 xb3_sn 0 xb3_n1 xb3_n1 ready xb3_opened pwr_on vsw vdda 0 rtwo_buf
ct3 ph3 0 22f
vin4 in4 0 sin({cm} {amp} {f_drive} 0 0 -90.0)
xb4 in4 ph4 xb4_sn 0 xb4_n1 xb4_n1 ready xb4_opened pwr_on vsw vdda 0 rtwo_buf
ct4 ph4 0 22f
vin5 in5 0 sin({cm} {amp} {f_drive} 0 0 -112.5)
xb5 in5 ph5 xb5_sn 0 xb5_n1 xb5_n1 ready xb5_opened pwr_on vsw vdda 0 rtwo_buf
ct5 ph5 0 22f
vin6 in6 0 sin({cm} {amp} {f_drive} 0 0 -135.0)
xb6 in6 ph6 xb6_sn 0 xb6_n1 xb6_n1 ready xb6_opened pwr_on vsw vdda 0 rtwo_buf
ct6 ph6 0 22f
vin7 in7 0 sin({cm} {amp} {f_drive} 0 0 -157.5)
xb7 in7 ph7 xb7_sn 0 xb7_n1 xb7_n1 ready xb7_opened pwr_on vsw vdda 0 rtwo_buf
ct7 ph7 0 22f
vin8 in8 0 sin({cm} {amp} {f_drive} 0 0 -180.0)
xb8 in8 ph8 xb8_sn 0 xb8_n1 xb8_n1 ready xb8_opened pwr_on vsw vdda 0 rtwo_buf
ct8 ph8 0 22f
vin9 in9 0 sin({cm} {amp} {f_drive} 0 0 -202.5)
xb9 in9 ph9 xb9_sn 0 xb9_n1 xb9_n1 ready xb9_opened pwr_on vsw vdda 0 rtwo_buf
ct9 ph9 0 22f
vin10 in10 0 sin({cm} {amp} {f_drive} 0 0 -225.0)
xb10 in10 ph10 xb10_sn 0 xb10_n1 xb10_n1 ready xb10_opened pwr_on vsw vdda 0 rtwo_buf
ct10 ph10 0 22f
vin11 in11 0 sin({cm} {amp} {f_drive} 0 0 -247.5)
xb11 in11 ph11 xb11_sn 0 xb11_n1 xb11_n1 ready xb11_opened pwr_on vsw vdda 0 rtwo_buf
ct11 ph11 0 22f
vin12 in12 0 sin({cm} {amp} {f_drive} 0 0 -270.0)
xb12 in12 ph12 xb12_sn 0 xb12_n1 xb12_n1 ready xb12_opened pwr_on vsw vdda 0 rtwo_buf
ct12 ph12 0 22f
vin13 in13 0 sin({cm} {amp} {f_drive} 0 0 -292.5)
xb13 in13 ph13 xb13_sn 0 xb13_n1 xb13_n1 ready xb13_opened pwr_on vsw vdda 0 rtwo_buf
ct13 ph13 0 22f
vin14 in14 0 sin({cm} {amp} {f_drive} 0 0 -315.0)
xb14 in14 ph14 xb14_sn 0 xb14_n1 xb14_n1 ready xb14_opened pwr_on vsw vdda 0 rtwo_buf
ct14 ph14 0 22f
vin15 in15 0 sin({cm} {amp} {f_drive} 0 0 -337.5)
xb15 in15 ph15 xb15_sn 0 xb15_n1 xb15_n1 ready xb15_opened pwr_on vsw vdda 0 rtwo_buf
ct15 ph15 0 22f

.csparam t_stop={t_stop}
.option method=gear
.control
save trip_clk ready ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
tran 1p $&t_stop 0 2p
let trip_v = -1
let trip_span = -1
meas tran trip_v avg v(trip_clk) from=1.5n to=2.5n
meas tran trip_span pp v(trip_clk) from=1.5n to=2.5n
if trip_v < 0 | trip_span < 0 | trip_span > 1m
  echo "error: no steady trip point of the TDC input"
  quit 1
end
echo "trip_v = $&trip_v"
wrdata phases.txt ready ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
quit
.endc
.end
