# CLOCKS
# Times are in ps and loads in fF, the units of the ASAP7 Liberty files.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name div_clk -period 1600 [get_ports div_clk]
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REGISTER PORTS
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max 800 -clock ref_clk $register_inputs
set_input_delay -min 0 -clock ref_clk $register_inputs
set_output_delay -max 800 -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n, lead and lag have no clock of their own. The input delay of 0 only
# starts their paths, and the max delays below replace the clock check.
set async_inputs [get_ports {rst_n lead lag}]
set_input_delay 0 -clock ref_clk $async_inputs

# rst_n clears the reset synchroniser and the div_clk counter directly, and is
# released while div_rst holds the divider, so its recovery is bounded, not timed.
set_max_delay 400 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# lead and lag come from the PFD at any time into the first flop of their
# two-flop synchronisers.
set_max_delay 400 -ignore_clock_latency -from [get_ports {lead lag}] \
  -to [get_cells {lead_pipe[0]* lag_pipe[0]*}]
set_false_path -hold -from [get_ports {lead lag}]

# GRAY CROSSING
# ref_clk and div_clk are unrelated. Every path between them is bounded by a
# max delay with no hold check, not cut by clock groups, which would drop the bound.
# The Gray count moves one bit at a time, so its paths into the first
# synchroniser stage are bounded to one div_clk period, which keeps their
# skew below one count. Synthesis merges the top Gray bit with the binary
# counter's, so the paths are named by their clock, not by register.
set gray_first_stage [get_cells {gray_meta[*]*}]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div_clk] -to $gray_first_stage
set_false_path -hold -from [get_clocks div_clk] -to $gray_first_stage

# WATCHDOG CROSSING
# ref_toggle enters a two-flop synchroniser on div_clk. ref_lost clears the
# reset synchroniser at once, and the sticky status bits and the status read
# take it as a level that has stood for 64 div_clk cycles. Both ways are
# bounded to one div_clk period with no hold check.
set toggle_first_stage [get_cells {toggle_pipe[0]*}]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks ref_clk] -to $toggle_first_stage
set_false_path -hold -from [get_clocks ref_clk] -to $toggle_first_stage

set watchdog_targets [get_cells {reset_pipe[*]* loss_of_lock* reference_lost*}]
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div_clk] -to $watchdog_targets
set_false_path -hold -from [get_clocks div_clk] -to $watchdog_targets
set_max_delay 1600 -ignore_clock_latency -from [get_clocks div_clk] -to [get_ports {reg_rdata[*]}]
set_false_path -hold -from [get_clocks div_clk] -to [get_ports {reg_rdata[*]}]
