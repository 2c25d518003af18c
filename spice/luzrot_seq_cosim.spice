* Luzrot sequencer RTL in Icarus through d_cosim, for the top bench
.subckt luzrot_seq_cosim en clk rst_n range_b ready pwr_on kick arm range valid fault vccd vssd

* one threshold, so Icarus never sees x on a clock edge; XSPICE defaults to 1 ns delays
.model seq_in adc_bridge(in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=50p t_fall=50p)
.model seq_rtl d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/seq/luzrot_seq.vvp"]

ain [en clk rst_n range_b ready] [en_d clk_d rst_n_d range_b_d ready_d] seq_in
aseq [en_d clk_d rst_n_d range_b_d ready_d] [pwr_on_d kick_d arm_d range_d valid_d fault_d] seq_rtl
aout [pwr_on_d kick_d arm_d range_d valid_d fault_d] [pwr_on kick arm range valid fault] seq_out
.ends luzrot_seq_cosim
