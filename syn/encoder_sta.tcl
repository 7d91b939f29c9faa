# ==============================================================================
# encoder_sta.tcl : encoder timing at ss_n40C_1v60
# ==============================================================================
# Run from the project root after synthesis: sta -exit syn/encoder_sta.tcl

set library /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib

read_liberty $library
read_verilog build/syn/habix_encoder.v
link_design  habix_encoder

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_input_delay  -max 1.6 -clock clk [get_ports {therm[*]}]
set_input_delay  -min 0.2 -clock clk [get_ports {therm[*]}]
set_output_delay      1.0 -clock clk [get_ports {code[*]}]
set_load              0.010          [get_ports {code[*]}]

# rst_n is asynchronous and carries no input delay, so it is left unconstrained.

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

puts "setup slack [format %.3f [worst_slack -max]] ns"
puts "hold  slack [format %.3f [worst_slack -min]] ns"
