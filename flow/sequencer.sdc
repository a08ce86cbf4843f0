# Sequencer constraints

# Bench clock period (ns)
set period 1000.0

# Clocks
create_clock -name clk -period $period [get_ports clk]

# The comparator edge clocks the capture registers (hit, q, count_gray) once
# a slot, at no fixed phase of clk. Give it a clock of its own, at the bench
# clock's period, so that the tree is built for it and the capture loop is timed.
create_clock -name cmp -period $period [get_ports cmp]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Crossings between clk and cmp
# A comparator edge comes at no fixed phase. It samples clk and the Gray count
# of falling clk edges, and clk reads what it caught a clock later at the
# earliest. Bound every crossing to a tenth of a period, so that the Gray bits
# are caught together and settle long before they are read, and drop the hold
# checks, which mean nothing for an edge that has no phase.
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency \
    -from [get_clocks clk] -to [get_clocks cmp]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency \
    -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
