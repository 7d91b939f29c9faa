# ==============================================================================
# constraint.sdc : encoder timing constraints
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_load 0.010 [get_ports {code[*]}]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# THERM and CODE are timed from the mean clock arrival at the registers, because
# the slices and the registers share one clock driver. Before the tree is built
# this is the clock port itself.

set registers [at_mean_arrival clk]

set_input_delay  -max 1.6 {*}$registers [get_ports {therm[*]}]
set_input_delay  -min 0.2 {*}$registers [get_ports {therm[*]}]
set_output_delay      1.0 {*}$registers [get_ports {code[*]}]

# rst_n is asynchronous and carries no input delay, so it is left unconstrained.
