* TDC input at a tap: 20 fF of wire and the clock pin of a kit flop on its own supply
.subckt tdc_load ph vtdc vss
cwire ph vss 20f
xff ph vss vss vss vtdc vtdc q sky130_fd_sc_hd__dfxtp_1
.ends tdc_load
