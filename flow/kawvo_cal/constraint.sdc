# ----------------------------------------------------------------------------
# constraint.sdc: clocks, port budgets and crossings of kawvo_cal
# ----------------------------------------------------------------------------

current_design kawvo_cal

# Reference, 10 MHz
create_clock -name clk_ref -period 100.0 [get_ports clk_ref]
# VCO/4: 10 ns at 400 MHz; 8 ns covers the fast corner (470 MHz / 4 = 8.5 ns)
create_clock -name div_clk -period 8.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# Repair against the report's 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# After clock tree synthesis (post_cts.tcl, report.tcl): the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads: kit buffers outside, the bank switches' gates inside
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {rst_n pd cal_start win[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X \
  [get_ports {clk_ref div_clk}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# Ports: 20% of the reference period outside on each side
set kawvo_in  [get_ports {rst_n pd cal_start win[*]}]
set_input_delay  -clock clk_ref -max 20.0 $kawvo_in
set_input_delay  -clock clk_ref -min 0.0  $kawvo_in
set_output_delay -clock clk_ref -max 20.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0  [all_outputs]

# rst_n, pd, cal_start are asynchronous: two-flop synchronisers, the
# asynchronous set of pd_flag, or the clock gate's latch; no hold relation
set_false_path -hold -from [get_ports {rst_n pd cal_start}]

# Crossings gclk <-> div_clk: synchronisers (gate, ack), the counter clear
# released while the gate is closed, and the count, read once stable.
# Bounded by one div_clk period; no hold relation.
set_max_delay 8.0 -ignore_clock_latency \
  -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay 8.0 -ignore_clock_latency \
  -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]
