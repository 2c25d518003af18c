# Luzrot sequencer: clk at 250 MHz, ready asynchronous from the analog macro
source /opt/signoff/sdc.tcl

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# design rules beside Liberty's slew and capacitance
set_max_fanout 10 [current_design]

# drivers and loads at the macro's edge
set seq_inputs [get_ports {en range_b rst_n ready}]
set seq_outputs [get_ports {pwr_on kick arm range valid fault}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $seq_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 $seq_outputs

# en, range_b and rst_n come from logic on clk: 1.0 ns late at most, 0.1 ns at least
set outside [at_mean_arrival clk]
set sync_inputs [get_ports {en range_b rst_n}]
set_input_delay {*}$outside -max 1.0 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs

# outputs: 1.0 ns of the period left outside, hold of 0 ns there
set_output_delay {*}$outside -max 1.0 $seq_outputs
set_output_delay {*}$outside -min 0.0 $seq_outputs

# ready is asynchronous into the two-flop synchroniser: a bound of half a
# period keeps its delay in check, and no hold check applies. Its input
# delay of 0 only starts the bounded path.
set_input_delay -clock clk 0.0 [get_ports ready]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports ready]
set_false_path -hold -from [get_ports ready]
