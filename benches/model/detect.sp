* Model block: detector and comparator, threshold amplitude and delay after a step of swing
* the runner adds the corner, the cells, .param f_drive, cm and a_step
vssa vssa 0 0
vsw vsw 0 {vdd}

* threshold: amplitude ramps from 0 to 1.0 V per conductor over 40 ns
bp1 p1s 0 v = {cm} + min(time/40n, 1) * sin(2*pi*f_drive*time)
bn1 n1s 0 v = {cm} - min(time/40n, 1) * sin(2*pi*f_drive*time)
rp1 p1s inp1 40
rn1 n1s inn1 40
xd1 inp1 inn1 vssa det1 ref1 vsw vssa rtwo_det
xc1 det1 ref1 amp1 vsw vssa rtwo_cmp

* delay: the swing steps from 0 to a_step at 3 ns
vp2 p2s 0 sin({cm} {a_step} {f_drive} 3n)
vn2 n2s 0 sin({cm} {-a_step} {f_drive} 3n)
rp2 p2s inp2 40
rn2 n2s inn2 40
xd2 inp2 inn2 vssa det2 ref2 vsw vssa rtwo_det
xc2 det2 ref2 amp2 vsw vssa rtwo_cmp

.control
save amp1 amp2 vsw
tran 5p 40n
let vh = v(vsw)[0] / 2
let t_trip = -1
let t_amp = -1
meas tran t_trip when v(amp1)=vh rise=1
meas tran t_amp when v(amp2)=vh rise=1
if t_trip < 0 | t_amp < 0
  echo "error: the comparator did not trip"
  quit 1
end
let det_threshold = t_trip / 40n
let det_delay = t_amp - 3n
echo "det_threshold = $&det_threshold"
echo "det_delay = $&det_delay"
quit
.endc
.end
