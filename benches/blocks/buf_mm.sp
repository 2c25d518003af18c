* rtwo_buf mismatch: 16 buffers on one sine, spread of the out rising edges
* the header gives the kit corner with its mismatch draw (one seed a run), rtwo_buf, and .param vdd range_b (.temp as needed)

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

* line swing: 0.9 V in range A, 0.75 V in range B, scaled down with vdd, never up
* mismatch at 2.0 GHz in range A (near the top of the range, where a ps is most degrees);
* power then again at the ring's own tt frequency (1.855 GHz; range B runs once at 1.4 GHz)
.param f_mm={range_b ? 1.4e9 : 2.0e9} f_pw={range_b ? 1.4e9 : 1.855e9} pw=0
.param fin={pw ? f_pw : f_mm} a0={range_b ? 0.75 : 0.9}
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

x1 in o1 x1_sn 0 x1_n1 x1_n1 ready x1_opened pwr_on vsw vdda 0 rtwo_buf
cw1 o1 0 20f
xt1 o1 0 0 0 vtdc vtdc q1 sky130_fd_sc_hd__dfxtp_1
x2 in o2 x2_sn 0 x2_n1 x2_n1 ready x2_opened pwr_on vsw vdda 0 rtwo_buf
cw2 o2 0 20f
xt2 o2 0 0 0 vtdc vtdc q2 sky130_fd_sc_hd__dfxtp_1
x3 in o3 x3_sn 0 x3_n1 x3_n1 ready x3_opened pwr_on vsw vdda 0 rtwo_buf
cw3 o3 0 20f
xt3 o3 0 0 0 vtdc vtdc q3 sky130_fd_sc_hd__dfxtp_1
x4 in o4 x4_sn 0 x4_n1 x4_n1 ready x4_opened pwr_on vsw vdda 0 rtwo_buf
cw4 o4 0 20f
xt4 o4 0 0 0 vtdc vtdc q4 sky130_fd_sc_hd__dfxtp_1
x5 in o5 x5_sn 0 x5_n1 x5_n1 ready x5_opened pwr_on vsw vdda 0 rtwo_buf
cw5 o5 0 20f
xt5 o5 0 0 0 vtdc vtdc q5 sky130_fd_sc_hd__dfxtp_1
x6 in o6 x6_sn 0 x6_n1 x6_n1 ready x6_opened pwr_on vsw vdda 0 rtwo_buf
cw6 o6 0 20f
xt6 o6 0 0 0 vtdc vtdc q6 sky130_fd_sc_hd__dfxtp_1
x7 in o7 x7_sn 0 x7_n1 x7_n1 ready x7_opened pwr_on vsw vdda 0 rtwo_buf
cw7 o7 0 20f
xt7 o7 0 0 0 vtdc vtdc q7 sky130_fd_sc_hd__dfxtp_1
x8 in o8 x8_sn 0 x8_n1 x8_n1 ready x8_opened pwr_on vsw vdda 0 rtwo_buf
cw8 o8 0 20f
xt8 o8 0 0 0 vtdc vtdc q8 sky130_fd_sc_hd__dfxtp_1
x9 in o9 x9_sn 0 x9_n1 x9_n1 ready x9_opened pwr_on vsw vdda 0 rtwo_buf
cw9 o9 0 20f
xt9 o9 0 0 0 vtdc vtdc q9 sky130_fd_sc_hd__dfxtp_1
x10 in o10 x10_sn 0 x10_n1 x10_n1 ready x10_opened pwr_on vsw vdda 0 rtwo_buf
cw10 o10 0 20f
xt10 o10 0 0 0 vtdc vtdc q10 sky130_fd_sc_hd__dfxtp_1
x11 in o11 x11_sn 0 x11_n1 x11_n1 ready x11_opened pwr_on vsw vdda 0 rtwo_buf
cw11 o11 0 20f
xt11 o11 0 0 0 vtdc vtdc q11 sky130_fd_sc_hd__dfxtp_1
x12 in o12 x12_sn 0 x12_n1 x12_n1 ready x12_opened pwr_on vsw vdda 0 rtwo_buf
cw12 o12 0 20f
xt12 o12 0 0 0 vtdc vtdc q12 sky130_fd_sc_hd__dfxtp_1
x13 in o13 x13_sn 0 x13_n1 x13_n1 ready x13_opened pwr_on vsw vdda 0 rtwo_buf
cw13 o13 0 20f
xt13 o13 0 0 0 vtdc vtdc q13 sky130_fd_sc_hd__dfxtp_1
x14 in o14 x14_sn 0 x14_n1 x14_n1 ready x14_opened pwr_on vsw vdda 0 rtwo_buf
cw14 o14 0 20f
xt14 o14 0 0 0 vtdc vtdc q14 sky130_fd_sc_hd__dfxtp_1
x15 in o15 x15_sn 0 x15_n1 x15_n1 ready x15_opened pwr_on vsw vdda 0 rtwo_buf
cw15 o15 0 20f
xt15 o15 0 0 0 vtdc vtdc q15 sky130_fd_sc_hd__dfxtp_1
x16 in o16 x16_sn 0 x16_n1 x16_n1 ready x16_opened pwr_on vsw vdda 0 rtwo_buf
cw16 o16 0 20f
xt16 o16 0 0 0 vtdc vtdc q16 sky130_fd_sc_hd__dfxtp_1

.csparam per={per} vdd={vdd} t_m0={t_m0} tstop={tstop} rb={range_b}
.csparam per_pw={1/f_pw} vsw_v={vdd-0.02}

.control
set num_threads=1
save o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 vvsw#branch vvdda#branch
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

* supply power of the sixteen buffers (the TDC flops' own supply left out),
* four whole periods from the sixth, all released, at the ring's tt frequency
if rb = 0
  alterparam pw = 1
  reset
  let tstop_pw = 10.2*per_pw
  tran 1p $&tstop_pw
end
let w0 = 6*per_pw
let w1 = 10*per_pw
let i_vsw = 1
let i_vdda = 1
meas tran i_vsw avg vvsw#branch from=$&w0 to=$&w1
meas tran i_vdda avg vvdda#branch from=$&w0 to=$&w1
if i_vsw > 0 or i_vdda > 0
  echo "power measure failed"
  quit 1
end
let p_vsw_mw = -1e3*vsw_v*i_vsw
let p_vdda_mw = -1e3*vdd*i_vdda
let power_16_mw = p_vsw_mw + p_vdda_mw
let power_buf_uw = 1e3*power_16_mw/16
let f_pw_ghz = 1e-9/per_pw
echo "pw_freq_ghz = $&f_pw_ghz"
echo "pw_vsw_mw = $&p_vsw_mw"
echo "pw_vdda_mw = $&p_vdda_mw"
echo "power_16_mw = $&power_16_mw"
echo "power_buf_uw = $&power_buf_uw"
quit
.endc
.end
