* rtwo_dir block bench
.param tamp=6n tr=30p
vssa vssa 0 0
vdda vdda 0 {vdd}
vsw vsw 0 {vdd}
vpwr pwr_s 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd})
rpwr pwr_s pwr_on 500
varm arm_s 0 pwl(0 0 1n 0 {1n+tr} {vdd})
rarm arm_s arm 500
vamp amp_s 0 pwl(0 0 {tamp} 0 {tamp+tr} {vdd})
ramp amp_s amp 2k

.include $ROOT/benches/dir_sets.spice

* forward and backward sets at 1.25, 2.0 and 2.3 GHz; backward third harmonics at 3x
xsf1 rf1 af0 af2 af4 vsw vssa set f=1.25e9 l2=0.125 l4=0.25
xsf2 rf2 bf0 bf2 bf4 vsw vssa set f=2.0e9 l2=0.125 l4=0.25
xsf3 rf3 cf0 cf2 cf4 vsw vssa set f=2.3e9 l2=0.125 l4=0.25
xsb1 rb1 ab0 ab2 ab4 vsw vssa set f=1.25e9 l2=0.875 l4=0.75
xsb2 rb2 bb0 bb2 bb4 vsw vssa set f=2.0e9 l2=0.875 l4=0.75
xsb3 rb3 cb0 cb2 cb4 vsw vssa set f=2.3e9 l2=0.875 l4=0.75
xsh1 rh1 ah0 ah2 ah4 vsw vssa set f=3.75e9 l2=0.625 l4=0.25
xsh2 rh2 bh0 bh2 bh4 vsw vssa set f=6.0e9 l2=0.625 l4=0.25
xsh3 rh3 ch0 ch2 ch4 vsw vssa set f=6.9e9 l2=0.625 l4=0.25

xdf1 af0 af2 af4 amp arm pwr_on rf1 rf1_se vsw vdda vssa rtwo_dir
xdf2 bf0 bf2 bf4 amp arm pwr_on rf2 rf2_se vsw vdda vssa rtwo_dir
xdf3 cf0 cf2 cf4 amp arm pwr_on rf3 rf3_se vsw vdda vssa rtwo_dir
xdb1 ab0 ab2 ab4 amp arm pwr_on rb1 rb1_se vsw vdda vssa rtwo_dir
xdb2 bb0 bb2 bb4 amp arm pwr_on rb2 rb2_se vsw vdda vssa rtwo_dir
xdb3 cb0 cb2 cb4 amp arm pwr_on rb3 rb3_se vsw vdda vssa rtwo_dir
xdh1 ah0 ah2 ah4 amp arm pwr_on rh1 rh1_se vsw vdda vssa rtwo_dir
xdh2 bh0 bh2 bh4 amp arm pwr_on rh2 rh2_se vsw vdda vssa rtwo_dir
xdh3 ch0 ch2 ch4 amp arm pwr_on rh3 rh3_se vsw vdda vssa rtwo_dir
* 16 phase gates on ready
cl1 rf1 0 0.3p
cl2 rf2 0 0.3p
cl3 rf3 0 0.3p
cl4 rb1 0 0.3p
cl5 rb2 0 0.3p
cl6 rb3 0 0.3p
cl7 rh1 0 0.3p
cl8 rh2 0 0.3p
cl9 rh3 0 0.3p

.control
set num_threads=1
save rf1 rf2 rf3 rb1 rb2 rb3 rh1 rh2 rh3 amp vdda bf0 bh0 i(vdda)
tran 5p 12n
let vdd = v(vdda)[0]
meas tran t_amp when v(amp)=vdd/2 rise=1
meas tran ready_f125 find v(rf1) at=11.9n
meas tran ready_f200 find v(rf2) at=11.9n
meas tran ready_f230 find v(rf3) at=11.9n
meas tran max_b125 max v(rb1) from=0 to=12n
meas tran max_b200 max v(rb2) from=0 to=12n
meas tran max_b230 max v(rb3) from=0 to=12n
meas tran max_h375 max v(rh1) from=0 to=12n
meas tran max_h600 max v(rh2) from=0 to=12n
meas tran max_h690 max v(rh3) from=0 to=12n
meas tran ph0_pp_2g pp v(bf0) from=3n to=5n
meas tran ph0_pp_6g pp v(bh0) from=3n to=5n
meas tran i_pre avg i(vdda) from=0.1n to=0.4n
meas tran t_rdy125 when v(rf1)=vdd/2 rise=1
meas tran t_rdy200 when v(rf2)=vdd/2 rise=1
meas tran t_rdy230 when v(rf3)=vdd/2 rise=1
meas tran ready_tr_b when v(rf2)=0.1*vdd rise=1
meas tran ready_tr_e when v(rf2)=0.9*vdd rise=1
let accept_f125 = ready_f125 gt vdd/2
let accept_f200 = ready_f200 gt vdd/2
let accept_f230 = ready_f230 gt vdd/2
let reject_b125 = max_b125 lt vdd/2
let reject_b200 = max_b200 lt vdd/2
let reject_b230 = max_b230 lt vdd/2
let reject_h375 = max_h375 lt vdd/2
let reject_h600 = max_h600 lt vdd/2
let reject_h690 = max_h690 lt vdd/2
let rdy125_ns = (t_rdy125 - t_amp) * 1e9
let rdy200_ns = (t_rdy200 - t_amp) * 1e9
let rdy230_ns = (t_rdy230 - t_amp) * 1e9
let ready_rise_ps = (ready_tr_e - ready_tr_b) * 1e12
print rdy125_ns rdy200_ns rdy230_ns ready_rise_ps
print accept_f125 accept_f200 accept_f230 reject_b125 reject_b200 reject_b230 reject_h375 reject_h600 reject_h690 ph0_pp_2g ph0_pp_6g
.endc
.end
