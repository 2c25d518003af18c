* luzrot_seq in d_cosim: one shot through kit buffers
* run from the project root after build/seq/luzrot_seq.vvp is compiled

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear
.temp 27

.param vccd=1.8 tclk=4n

vvccd vccd 0 {vccd}

* clock, reset and controls with real edges
vclk clk_s 0 pulse(0 {vccd} 0 100p 100p {tclk/2-100p} {tclk})
vrst rst_s 0 pwl(0 0 9n 0 9.1n {vccd})
* second enable falls inside the hold-off and must wait for 108 ns
ven en_s 0 pwl(0 0 21n 0 21.1n {vccd} 81n {vccd} 81.1n 0 90n 0 90.1n {vccd})
vrng rng_s 0 {vccd}
vrdy rdy_s 0 pwl(0 0 41.3n 0 41.4n {vccd} 82.3n {vccd} 82.4n 0)
rclk clk_s clk 50
rrst rst_s rst_n 200
ren en_s en 200
rrng rng_s range_b 200
rrdy rdy_s ready 200
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
crng range_b 0 5f
crdy ready 0 5f

* bridges with short delays; XSPICE defaults to 1 ns
* one threshold, so Icarus never sees x on a clock edge
.model to_d adc_bridge(in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p)
.model to_a dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=50p t_fall=50p)
.model seq d_cosim simulation="ivlng" delay=10p sim_args=["build/seq/luzrot_seq.vvp"]

ain [en clk rst_n range_b ready] [en_d clk_d rst_n_d range_b_d ready_d] to_d
aseq [en_d clk_d rst_n_d range_b_d ready_d] [pwr_on_d kick_d arm_d range_d valid_d fault_d] seq
aout [pwr_on_d kick_d arm_d range_d valid_d fault_d] [pwr_on_a kick_a arm_a range_a valid_a fault_a] to_a

* kit buffers on vccd, each into about 20 fF of wire and gate
xb1 pwr_on_a 0 0 vccd vccd pwr_on sky130_fd_sc_hd__buf_2
xb2 kick_a 0 0 vccd vccd kick sky130_fd_sc_hd__buf_2
xb3 arm_a 0 0 vccd vccd arm sky130_fd_sc_hd__buf_2
xb4 range_a 0 0 vccd vccd range sky130_fd_sc_hd__buf_2
xb5 valid_a 0 0 vccd vccd valid sky130_fd_sc_hd__buf_2
xb6 fault_a 0 0 vccd vccd fault sky130_fd_sc_hd__buf_2
cl1 pwr_on 0 20f
cl2 kick 0 20f
cl3 arm 0 20f
cl4 range 0 20f
cl5 valid 0 20f
cl6 fault 0 20f

.control
set num_threads=1
save clk en ready pwr_on kick arm range valid fault
tran 10p 120n
let fails = 0

* en seen at 24 ns, ready at 44 ns, en low at 84 ns, en again at 108 ns
let t_pwr = -1
let t_arm = -1
let t_valid = -1
let t_arm_off = -1
let t_pwr_off = -1
let t_again = -1
meas tran t_pwr when v(pwr_on)=0.9 rise=1
meas tran t_kick when v(kick)=0.9 rise=1
meas tran t_arm when v(arm)=0.9 rise=1
meas tran t_valid when v(valid)=0.9 rise=1
meas tran t_arm_off when v(arm)=0.9 fall=1
meas tran t_pwr_off when v(pwr_on)=0.9 fall=1
meas tran t_range when v(range)=0.9 rise=1
meas tran t_again when v(pwr_on)=0.9 rise=2
meas tran fault_max max v(fault) from=10n to=120n

* each event lands just after its own clk edge
let edge = (t_pwr gt 24n) and (t_pwr lt 25n) and (t_kick gt 24n) and (t_kick lt 25n)
let edge = edge and (t_range gt 24n) and (t_range lt 25n)
let edge = edge and (t_arm gt 28n) and (t_arm lt 29n)
let edge = edge and (t_valid gt 48n) and (t_valid lt 49n)
let edge = edge and (t_arm_off gt 84n) and (t_arm_off lt 85n)
let edge = edge and (t_pwr_off gt 88n) and (t_pwr_off lt 89n)
let edge = edge and (t_again gt 108n) and (t_again lt 109n)
let edge = edge and (fault_max lt 0.1)
if edge
  echo "seq_cosim = pass"
else
  echo "seq_cosim = fail"
  let fails = 1
end
echo "failures = $&fails"
.endc
.end
