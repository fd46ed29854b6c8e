# Times in ps and loads in fF, the units of the ASAP7 Liberty files
foreach lib [glob $env(WORK)/*.lib] { read_liberty $lib }
read_verilog $env(WORK)/saiga_sdm.v
link_design saiga_sdm

# 410 MHz, the fractional mode's fastest div_clk
create_clock -name div_clk -period 2400 [get_ports clk]
set_load 1.0 [all_outputs]
set_output_delay 0 -clock div_clk [all_outputs]

set registers [all_registers]
report_checks -path_delay max -from $registers -to $registers -digits 1
report_checks -path_delay min -from $registers -to $registers -digits 1
puts "worst register setup slack: [format %.1f [get_property [lindex [find_timing_paths -path_delay max -from $registers -to $registers] 0] slack]] ps"
puts "worst register hold slack: [format %.1f [get_property [lindex [find_timing_paths -path_delay min -from $registers -to $registers] 0] slack]] ps"
# with no output delay, the period less the slack is the arrival
set output [lindex [find_timing_paths -path_delay max -from $registers -to [get_ports ndiv*]] 0]
puts "clock to ndiv: [format %.1f [expr {2400 - [get_property $output slack]}]] ps"
