* rtwo_buf off state: pwr_on low, vsw collapsed, ready low, vdda on
* the header gives the kit corner, rtwo_buf, rtwo_sense, and .param vdd (.temp as needed)

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear

vvdda vdda 0 {vdd}
vvtdc vtdc 0 {vdd}

* header off: vsw held only by leakage
rvsw vsw 0 10meg
cvsw vsw 0 1p
rin in 0 40
rrdy ready 0 300
rpwr pwr_on 0 300

* the buffer and its sense driver; the latch's reset input from an opposite
* buffer is held high (its set gate off), so only this buffer's leakage counts
x1 in out sn vsw n1 n1 ready opened pwr_on vsw vdda 0 rtwo_buf
xs1 sn vsw vsw sense vsw 0 rtwo_sense
cwire out 0 20f
xtdc out 0 0 0 vtdc vtdc q_tdc sky130_fd_sc_hd__dfxtp_1
cs1 sense 0 0.24p
rs sense sense_far 160
cs2 sense_far 0 0.24p
crx sense_far 0 5f

.ic v(vsw)=0

.control
set num_threads=1
save out vsw vvdda#branch
tran 10p 20n uic
meas tran ioff avg vvdda#branch from=10n to=20n
meas tran out_max max v(out) from=10n to=20n
let i_off_ua = -1e6*ioff
echo "i_off_ua = $&i_off_ua"
echo "out_max_v = $&out_max"
.endc
