* rtwo_buf mismatch: 16 buffers on one sine, spread of the out rising edges
* the header gives the kit corner with its mismatch draw (one seed a run), rtwo_buf, and .param vdd range_b (.temp as needed)

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

* line swing: 0.9 V in range A, 0.75 V in range B, scaled down with vdd, never up
.param fin={range_b ? 1.4e9 : 2.0e9} a0={range_b ? 0.75 : 0.9}
.param per={1/fin} amp={min(a0, a0*vdd/1.8)} vcm={vdd/2}
.param t_on={0.1*per} t_rdy={2.25*per} t_m0={8*per} tstop={10.2*per}

* pwr_on, then the vsw ramp; the TDC flops have their own supply
vvdda vdda 0 {vdd}
vpwr pwr_on 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd})
vvsw vsw 0 pwl(0 0 {t_on+0.2n} 0 {t_on+0.4n} {vdd-0.02})
vvtdc vtdc 0 {vdd}
vrdy rsrc 0 pwl(0 0 {t_rdy} 0 {t_rdy+50p} {vdd})
rrdy rsrc ready 300

* one ring conductor for all, so only mismatch separates the edges
vring in 0 sin({vcm} {amp} {fin} 0 0 0)

x1 in o1 ready pwr_on vsw vdda 0 rtwo_buf
cw1 o1 0 20f
xt1 o1 0 0 0 vtdc vtdc q1 sky130_fd_sc_hd__dfxtp_1
x2 in o2 ready pwr_on vsw vdda 0 rtwo_buf
cw2 o2 0 20f
xt2 o2 0 0 0 vtdc vtdc q2 sky130_fd_sc_hd__dfxtp_1
x3 in o3 ready pwr_on vsw vdda 0 rtwo_buf
cw3 o3 0 20f
xt3 o3 0 0 0 vtdc vtdc q3 sky130_fd_sc_hd__dfxtp_1
x4 in o4 ready pwr_on vsw vdda 0 rtwo_buf
cw4 o4 0 20f
xt4 o4 0 0 0 vtdc vtdc q4 sky130_fd_sc_hd__dfxtp_1
x5 in o5 ready pwr_on vsw vdda 0 rtwo_buf
cw5 o5 0 20f
xt5 o5 0 0 0 vtdc vtdc q5 sky130_fd_sc_hd__dfxtp_1
x6 in o6 ready pwr_on vsw vdda 0 rtwo_buf
cw6 o6 0 20f
xt6 o6 0 0 0 vtdc vtdc q6 sky130_fd_sc_hd__dfxtp_1
x7 in o7 ready pwr_on vsw vdda 0 rtwo_buf
cw7 o7 0 20f
xt7 o7 0 0 0 vtdc vtdc q7 sky130_fd_sc_hd__dfxtp_1
x8 in o8 ready pwr_on vsw vdda 0 rtwo_buf
cw8 o8 0 20f
xt8 o8 0 0 0 vtdc vtdc q8 sky130_fd_sc_hd__dfxtp_1
x9 in o9 ready pwr_on vsw vdda 0 rtwo_buf
cw9 o9 0 20f
xt9 o9 0 0 0 vtdc vtdc q9 sky130_fd_sc_hd__dfxtp_1
x10 in o10 ready pwr_on vsw vdda 0 rtwo_buf
cw10 o10 0 20f
xt10 o10 0 0 0 vtdc vtdc q10 sky130_fd_sc_hd__dfxtp_1
x11 in o11 ready pwr_on vsw vdda 0 rtwo_buf
cw11 o11 0 20f
xt11 o11 0 0 0 vtdc vtdc q11 sky130_fd_sc_hd__dfxtp_1
x12 in o12 ready pwr_on vsw vdda 0 rtwo_buf
cw12 o12 0 20f
xt12 o12 0 0 0 vtdc vtdc q12 sky130_fd_sc_hd__dfxtp_1
x13 in o13 ready pwr_on vsw vdda 0 rtwo_buf
cw13 o13 0 20f
xt13 o13 0 0 0 vtdc vtdc q13 sky130_fd_sc_hd__dfxtp_1
x14 in o14 ready pwr_on vsw vdda 0 rtwo_buf
cw14 o14 0 20f
xt14 o14 0 0 0 vtdc vtdc q14 sky130_fd_sc_hd__dfxtp_1
x15 in o15 ready pwr_on vsw vdda 0 rtwo_buf
cw15 o15 0 20f
xt15 o15 0 0 0 vtdc vtdc q15 sky130_fd_sc_hd__dfxtp_1
x16 in o16 ready pwr_on vsw vdda 0 rtwo_buf
cw16 o16 0 20f
xt16 o16 0 0 0 vtdc vtdc q16 sky130_fd_sc_hd__dfxtp_1

.csparam per={per} vdd={vdd} t_m0={t_m0} tstop={tstop}

.control
set num_threads=1
save o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16
tran 1p $&tstop
let vh = vdd/2
let t = vector(16)
let k = 0
let bad = 0
foreach node o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16
  let ta = -1
  let tb = -1
  meas tran ta when v($node)=$&vh rise=1 td=$&t_m0
  meas tran tb when v($node)=$&vh rise=2 td=$&t_m0
  if ta < 0 or tb < ta
    let bad = bad + 1
  end
  let t[k] = 0.5*(ta + tb - per) - t_m0
  let k = k + 1
end
let m = mean(t)
let sd = sqrt(mean((t - m)^2)*16/15)
let delay_ps = 1e12*(m - floor(m/per)*per)
let sigma_ps = 1e12*sd
let spread_ps = 1e12*(vecmax(t) - vecmin(t))
echo "mm_failed_edges = $&bad"
echo "mm_delay_ps = $&delay_ps"
echo "mm_sigma_ps = $&sigma_ps"
echo "mm_spread_ps = $&spread_ps"
let k = 0
while k < 16
  let tk = 1e12*(t[k] - m)
  echo "mm_edge_ps $&k = $&tk"
  let k = k + 1
end
quit
.endc
.end
