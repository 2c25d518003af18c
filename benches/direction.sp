Luzrot direction check: backward third harmonics in both ranges rejected, forward sets accepted
.param range_b=0 tamp=3n tr=30p
.include $ROOT/benches/dir_sets.spice
vssa vssa 0 0
vdda vdda 0 {vdd}
vsw vsw 0 {vdd}
vpwr pwr_s 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd})
rpwr pwr_s pwr_on 500
varm arm_s 0 pwl(0 0 1n 0 {1n+tr} {vdd})
rarm arm_s arm 500
vamp amp_s 0 pwl(0 0 {tamp} 0 {tamp+tr} {vdd})
ramp amp_s amp 2k

* range B and range A: forward fundamentals, and backward third harmonics,
* where tap 2 leads tap 0 by 135 deg and tap 4 lags it by 90 deg as forward
xsfb rfb fb0 fb2 fb4 vsw vssa set f=1.4e9 l2=0.125 l4=0.25
xsfa rfa fa0 fa2 fa4 vsw vssa set f=2.0e9 l2=0.125 l4=0.25
xshb rhb hb0 hb2 hb4 vsw vssa set f=4.2e9 l2=0.625 l4=0.25
xsha rha ha0 ha2 ha4 vsw vssa set f=6.0e9 l2=0.625 l4=0.25
xdfb fb0 fb2 fb4 amp arm pwr_on rfb rfb_se vsw vdda vssa rtwo_dir
xdfa fa0 fa2 fa4 amp arm pwr_on rfa rfa_se vsw vdda vssa rtwo_dir
xdhb hb0 hb2 hb4 amp arm pwr_on rhb rhb_se vsw vdda vssa rtwo_dir
xdha ha0 ha2 ha4 amp arm pwr_on rha rha_se vsw vdda vssa rtwo_dir

* the ready line and the sixteen phase gates
clfb rfb 0 1.5p
clfa rfa 0 1.5p
clhb rhb 0 1.5p
clha rha 0 1.5p

.tran 5p 7n 0 5p

.control
set num_threads=1
save rfb rfa rhb rha amp vdda
run
let vhalf = v(vdda)[0] / 2
let ready_fb = -1
let ready_fa = -1
let max_hb = 10
let max_ha = 10
meas tran ready_fb find v(rfb) at=6.9n
meas tran ready_fa find v(rfa) at=6.9n
meas tran max_hb max v(rhb) from=0 to=7n
meas tran max_ha max v(rha) from=0 to=7n
if ready_fb < 0 | ready_fa < 0 | max_hb > 5 | max_ha > 5
  echo "error: a direction measure failed"
  quit 1
end
let accept_forward = (ready_fb gt vhalf) & (ready_fa gt vhalf)
let reject_third = (max_hb lt vhalf) & (max_ha lt vhalf)
print accept_forward reject_third
quit
.endc
.end
