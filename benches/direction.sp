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

* forward sets started by the check's own sense_en, the enable landing at
* four (range A) and two (range B) points of the period
xsga1 sega1 ga10 ga12 ga14 pwr_on vsw vssa gset f=2.0e+09 ofs=0.125
xdga1 ga10 ga12 ga14 amp arm pwr_on rga1 sega1 vsw vdda vssa rtwo_dir
xsga3 sega3 ga30 ga32 ga34 pwr_on vsw vssa gset f=2.0e+09 ofs=0.375
xdga3 ga30 ga32 ga34 amp arm pwr_on rga3 sega3 vsw vdda vssa rtwo_dir
xsga5 sega5 ga50 ga52 ga54 pwr_on vsw vssa gset f=2.0e+09 ofs=0.625
xdga5 ga50 ga52 ga54 amp arm pwr_on rga5 sega5 vsw vdda vssa rtwo_dir
xsga7 sega7 ga70 ga72 ga74 pwr_on vsw vssa gset f=2.0e+09 ofs=0.875
xdga7 ga70 ga72 ga74 amp arm pwr_on rga7 sega7 vsw vdda vssa rtwo_dir
xsgb9 segb9 gb90 gb92 gb94 pwr_on vsw vssa gset f=1.4e+09 ofs=0.25
xdgb9 gb90 gb92 gb94 amp arm pwr_on rgb9 segb9 vsw vdda vssa rtwo_dir
xsgb11 segb11 gb110 gb112 gb114 pwr_on vsw vssa gset f=1.4e+09 ofs=0.75
xdgb11 gb110 gb112 gb114 amp arm pwr_on rgb11 segb11 vsw vdda vssa rtwo_dir
clga1 rga1 0 1.5p
clga3 rga3 0 1.5p
clga5 rga5 0 1.5p
clga7 rga7 0 1.5p
clgb9 rgb9 0 1.5p
clgb11 rgb11 0 1.5p
* the sense_en line of the macro
csega1 sega1 0 720f
csega3 sega3 0 720f
csega5 sega5 0 720f
csega7 sega7 0 720f
csegb9 segb9 0 720f
csegb11 segb11 0 720f

.tran 5p 9n 0 5p

.control
set num_threads=1
save rfb rfa rhb rha amp vdda rga1 rga3 rga5 rga7 rgb9 rgb11
run
let vhalf = v(vdda)[0] / 2
let ready_fb = -1
let ready_fa = -1
let max_hb = 10
let max_ha = 10
meas tran ready_fb find v(rfb) at=8.9n
meas tran ready_fa find v(rfa) at=8.9n
meas tran max_hb max v(rhb) from=0 to=9n
meas tran max_ha max v(rha) from=0 to=9n
if ready_fb < 0 | ready_fa < 0 | max_hb > 5 | max_ha > 5
  echo "error: a direction measure failed"
  quit 1
end
let accept_forward = (ready_fb gt vhalf) & (ready_fa gt vhalf)
let reject_third = (max_hb lt vhalf) & (max_ha lt vhalf)
let accept_gated = 1
let r_ga1 = -10
meas tran r_ga1 find v(rga1) at=8.9n
if r_ga1 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_ga1 gt vhalf)
let r_ga3 = -10
meas tran r_ga3 find v(rga3) at=8.9n
if r_ga3 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_ga3 gt vhalf)
let r_ga5 = -10
meas tran r_ga5 find v(rga5) at=8.9n
if r_ga5 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_ga5 gt vhalf)
let r_ga7 = -10
meas tran r_ga7 find v(rga7) at=8.9n
if r_ga7 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_ga7 gt vhalf)
let r_gb9 = -10
meas tran r_gb9 find v(rgb9) at=8.9n
if r_gb9 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_gb9 gt vhalf)
let r_gb11 = -10
meas tran r_gb11 find v(rgb11) at=8.9n
if r_gb11 < -5
  echo "error: a gated direction measure failed"
  quit 1
end
let accept_gated = accept_gated & (r_gb11 gt vhalf)
print accept_forward reject_third accept_gated
quit
.endc
.end
