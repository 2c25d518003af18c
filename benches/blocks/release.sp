* rtwo_buf release latency: 8 buffers on one sine, ready reaching each at its own point of the period
* the header gives the kit corner, rtwo_buf, and .param vdd range_b (.temp as needed)
* figures from release_post.py: release_max_ns, release_min_ns, runt_pulses, edges_before

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

* the corner's frequency: 2.0 GHz in range A (top of the range, shortest period),
* 1.4 GHz in range B; line swing as in buf_mm.sp, scaled down with vdd, never up
.param fin={range_b ? 1.4e9 : 2.0e9} a0={range_b ? 0.75 : 0.9}
.param per={1/fin} amp={min(a0, a0*vdd/1.8)} vcm={vdd/2}
* ready steps for copy k at t_rdy + k*per/8, so the arrivals sweep one period;
* the record runs to the second whole pulse of the last copy; a stop time on the
* 1 ps print grid (4 ns) ended in "timestep too small" at the last point, hence the 0.5 ps
.param t_on={0.1*per} t_rdy={2.25*per} tstop={7.95*per+0.5p}

* pwr_on, then the vsw ramp (flops cleared until then); the TDC flops have their own supply
vvdda vdda 0 {vdd}
vpwr pwr_on 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd})
vvsw vsw 0 pwl(0 0 {t_on+0.2n} 0 {t_on+0.4n} {vdd-0.02})
vvtdc vtdc 0 {vdd}

* one ring conductor for all
vring in 0 sin({vcm} {amp} {fin} 0 0 0)

* ready of copy k: a 50 ps edge at the direction check's ready driver, then the estimated
* ready line of spice/luzrot_analog.spice (750 fF, 300 ohm, 750 fF) to the gate (the macro's pin)
vr1 rs1 0 pwl(0 0 {t_rdy+0*per/8} 0 {t_rdy+0*per/8+50p} {vdd})
cn1 rs1 0 750f
rl1 rs1 rf1 300
cf1 rf1 0 750f
x1 in o1 x1_sn 0 x1_n1 x1_n1 rf1 x1_opened pwr_on vsw vdda 0 rtwo_buf
cw1 o1 0 20f
xt1 o1 0 0 0 vtdc vtdc q1 sky130_fd_sc_hd__dfxtp_1

vr2 rs2 0 pwl(0 0 {t_rdy+1*per/8} 0 {t_rdy+1*per/8+50p} {vdd})
cn2 rs2 0 750f
rl2 rs2 rf2 300
cf2 rf2 0 750f
x2 in o2 x2_sn 0 x2_n1 x2_n1 rf2 x2_opened pwr_on vsw vdda 0 rtwo_buf
cw2 o2 0 20f
xt2 o2 0 0 0 vtdc vtdc q2 sky130_fd_sc_hd__dfxtp_1

vr3 rs3 0 pwl(0 0 {t_rdy+2*per/8} 0 {t_rdy+2*per/8+50p} {vdd})
cn3 rs3 0 750f
rl3 rs3 rf3 300
cf3 rf3 0 750f
x3 in o3 x3_sn 0 x3_n1 x3_n1 rf3 x3_opened pwr_on vsw vdda 0 rtwo_buf
cw3 o3 0 20f
xt3 o3 0 0 0 vtdc vtdc q3 sky130_fd_sc_hd__dfxtp_1

vr4 rs4 0 pwl(0 0 {t_rdy+3*per/8} 0 {t_rdy+3*per/8+50p} {vdd})
cn4 rs4 0 750f
rl4 rs4 rf4 300
cf4 rf4 0 750f
x4 in o4 x4_sn 0 x4_n1 x4_n1 rf4 x4_opened pwr_on vsw vdda 0 rtwo_buf
cw4 o4 0 20f
xt4 o4 0 0 0 vtdc vtdc q4 sky130_fd_sc_hd__dfxtp_1

vr5 rs5 0 pwl(0 0 {t_rdy+4*per/8} 0 {t_rdy+4*per/8+50p} {vdd})
cn5 rs5 0 750f
rl5 rs5 rf5 300
cf5 rf5 0 750f
x5 in o5 x5_sn 0 x5_n1 x5_n1 rf5 x5_opened pwr_on vsw vdda 0 rtwo_buf
cw5 o5 0 20f
xt5 o5 0 0 0 vtdc vtdc q5 sky130_fd_sc_hd__dfxtp_1

vr6 rs6 0 pwl(0 0 {t_rdy+5*per/8} 0 {t_rdy+5*per/8+50p} {vdd})
cn6 rs6 0 750f
rl6 rs6 rf6 300
cf6 rf6 0 750f
x6 in o6 x6_sn 0 x6_n1 x6_n1 rf6 x6_opened pwr_on vsw vdda 0 rtwo_buf
cw6 o6 0 20f
xt6 o6 0 0 0 vtdc vtdc q6 sky130_fd_sc_hd__dfxtp_1

vr7 rs7 0 pwl(0 0 {t_rdy+6*per/8} 0 {t_rdy+6*per/8+50p} {vdd})
cn7 rs7 0 750f
rl7 rs7 rf7 300
cf7 rf7 0 750f
x7 in o7 x7_sn 0 x7_n1 x7_n1 rf7 x7_opened pwr_on vsw vdda 0 rtwo_buf
cw7 o7 0 20f
xt7 o7 0 0 0 vtdc vtdc q7 sky130_fd_sc_hd__dfxtp_1

vr8 rs8 0 pwl(0 0 {t_rdy+7*per/8} 0 {t_rdy+7*per/8+50p} {vdd})
cn8 rs8 0 750f
rl8 rs8 rf8 300
cf8 rf8 0 750f
x8 in o8 x8_sn 0 x8_n1 x8_n1 rf8 x8_opened pwr_on vsw vdda 0 rtwo_buf
cw8 o8 0 20f
xt8 o8 0 0 0 vtdc vtdc q8 sky130_fd_sc_hd__dfxtp_1

.csparam tstop={tstop} tw0={tstop-1n}

* TDC trip point: a kit flop of its own with its clock pin held at its clock
* inverter's output, which settles where input and output are equal
xtrip trip_clk 0 0 0 vtdc vtdc trip_q sky130_fd_sc_hd__dfxtp_1
btrip trip_clk 0 v=v(xtrip.a_27_47#)

* record for release_post.py: the sine, then out and the ready source of each copy
.control
set num_threads=1
option numdgt=7
save trip_clk in o1 o2 o3 o4 o5 o6 o7 o8 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8
tran 1p $&tstop
* the trip point over the last nanosecond, and that it holds still there
let trip_v = -1
let trip_span = -1
meas tran trip_v avg v(trip_clk) from=$&tw0 to=$&tstop
meas tran trip_span pp v(trip_clk) from=$&tw0 to=$&tstop
if trip_v < 0 | trip_span < 0 | trip_span > 1m
  echo "error: no steady trip point of the TDC input"
  quit 1
end
echo "$&trip_v" > trip.txt
wrdata release.txt v(in) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) v(rs1) v(rs2) v(rs3) v(rs4) v(rs5) v(rs6) v(rs7) v(rs8)
quit
.endc
.end
