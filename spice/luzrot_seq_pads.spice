* Sequencer outputs: kit buffers on vccd into the analog macro and the macro's pins
.subckt luzrot_seq_pads pwr_on_q kick_q arm_q range_q valid_q fault_q
+ pwr_on kick arm range valid fault vccd vssd
xpwr pwr_on_q vssd vssd vccd vccd pwr_on sky130_fd_sc_hd__buf_4
xkick kick_q vssd vssd vccd vccd kick sky130_fd_sc_hd__buf_4
xarm arm_q vssd vssd vccd vccd arm sky130_fd_sc_hd__buf_4
xrange range_q vssd vssd vccd vccd range sky130_fd_sc_hd__buf_4
xvalid valid_q vssd vssd vccd vccd valid sky130_fd_sc_hd__buf_4
xfault fault_q vssd vssd vccd vccd fault sky130_fd_sc_hd__buf_4
.ends luzrot_seq_pads
