# amita_cal at 50 MHz

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# comparator
# strobe rises one edge ahead of the edge that samples cmp, and the slope block gets
# half a period after its own strobe edge to resolve
set_input_delay -clock clk -max 10.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# Every output switches the slope block, the sink or the trim multiplexer, and nothing
# samples it. Settling within half a period leaves at least 10 ns of each one-cycle gap
# between az and integ.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs
# cal only reaches the synchroniser's first stage. rst always releases into the idle
# state, where every register's input equals its reset value, so its recovery and
# removal need no clock relation. Both keep a bound on their wiring and no hold check.
set_input_delay -clock clk 0.0 [get_ports {cal rst}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {cal rst}]
set_false_path -hold -from [get_ports {cal rst}]
