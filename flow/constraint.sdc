# ------------------------------------------------------------------
# constraint.sdc   sequencer clock, ports and derates
# ------------------------------------------------------------------
current_design sequencer

set period         62.5
set output_arrival 12.5
set decision_max   10.0
set decision_min   3.0
set reset_delay    10.0
set port_load      0.010

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------
# clk comes from the and2_1 clock gate, every other input and output
# passes through a buf_2 interface cell of the top level.
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2  -pin X [get_ports {pd por_n cmp_i cmp_q}]
set_load $port_load [all_outputs]

# Port delays count from the mean clock arrival at the registers once
# the tree is built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------
# cmp_i and cmp_q change after cmp_clk rises. The late figure is the
# latest arrival of cmp_clk plus the comparator bench's slowest decision
# (8.1 ns at slow_cold) rounded up. The early figure is its fastest
# decision (3.3 ns at fast_hot) rounded down.
set_input_delay {*}$outside -max [expr {$output_arrival + $decision_max}] [get_ports {cmp_i cmp_q}]
set_input_delay {*}$outside -min $decision_min [get_ports {cmp_i cmp_q}]

# ------------------------------------------------------------------
# Enables and trim code
# ------------------------------------------------------------------
# Every output must arrive within a fifth of the period after the edge,
# so the DAC and the TIAs keep the rest of it to settle before the next
# comparison.
set_output_delay {*}$outside -max [expr {$period - $output_arrival}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------
# pd and por_n clear the synchroniser directly and are released through
# it, so they carry a bound on their delay and no hold check.
set_input_delay {*}$outside 0.0 [get_ports {pd por_n}]
set_max_delay $reset_delay -ignore_clock_latency -from [get_ports {pd por_n}]
set_false_path -hold -from [get_ports {pd por_n}]

# ------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
