* Model block: direction check, ready after amp with a forward set at the model's frequency
* the runner adds the corner, the cells and .param f_drive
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
xset ready f0 f2 f4 vsw vssa set f={f_drive} l2=0.125 l4=0.25
xdir f0 f2 f4 amp arm pwr_on ready_drv ready_drv_se vsw vdda vssa rtwo_dir
* the ready line round the ring to the sixteen phase gates, as in the macro
cw_drv ready_drv 0 750f
rw ready_drv ready 300
cw_pin ready 0 750f

.control
save ready amp vdda
tran 5p 10n
let vh = 0.5 * v(vdda)[0]
let t_amp = -1
let t_rdy = -1
meas tran t_amp when v(amp)=vh rise=1
meas tran t_rdy when v(ready)=vh rise=1
if t_amp < 0 | t_rdy < 0
  echo "error: no ready after amp"
  quit 1
end
let dir_delay = t_rdy - t_amp
echo "dir_delay = $&dir_delay"
quit
.endc
.end
