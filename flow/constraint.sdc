# wake_seq: 20 ns clock (50 MHz). Inputs arrive from the master 20% into the cycle; outputs
# (header enables, READY, QEN) are given 20% of the cycle beyond the pin. 5% derate on every
# cell and net delay, late and early.
current_design wake_seq

set clk_period 20.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {$clk_period * $io_pct}] -clock clk [get_ports {rst_n sleep fast}]
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sleep fast}]
set_load 0.02 [all_outputs]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
