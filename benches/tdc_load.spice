* TDC input at a tap: 20 fF of wire and the clock pin of a kit flop on its own supply
.subckt tdc_load ph vtdc vss
cwire ph vss 20f
xff ph vss vss vss vtdc vtdc q sky130_fd_sc_hd__dfxtp_1
.ends tdc_load

* TDC trip point: the clock input of the kit flop (sky130_fd_sc_hd__dfxtp_1)
* is an inverter of an hvt PMOS 0.64/0.15 um and an NMOS 0.42/0.15 um (its X19
* and X18); its trip point is where that inverter's output equals its input,
* so the same two devices with input tied to output. A whole kit flop with
* its clock held at its clock inverter's output left the latches inside half
* open, and their kickback moved the node by up to 33 mV in some mismatch
* draws at ss_cold.
.subckt tdc_trip clk vtdc vss
xp clk clk vtdc vtdc sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xn clk clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tdc_trip
