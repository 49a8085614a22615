# ============================================================================
# mulref_sar.sdc  -  SAR timing constraints
# ============================================================================

# Port budgets from the mean clock arrival (at_mean_arrival)
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Every input is driven through 1 kOhm with 2 ns edges. The resistor adds
# only picoseconds on a pin of a few femtofarads, and set_drive would replace
# the edge in OpenSTA, so the edge alone is given.
set_input_transition 2.0 [all_inputs]

# Switch gates and their wires in the analog blocks
set_load -min 0.015 [all_outputs]
set_load -max 0.025 [all_outputs]

set outside [at_mean_arrival clk]

# ramp_rst releases the ramp and cmp is sampled 16 clocks later, so the pair
# may skew the ramp by 1.6 ns (0.1%), counted from the mean clock arrival.
# Each port is charged the clock uncertainty, which the pair carries once,
# so the two budgets add to 1.6 ns plus 0.2 ns. cmp gets the larger share
# because its 2 ns edge alone takes about 0.4 ns through the input buffer.
set_input_delay  -max [expr {100 - 1.0}] {*}$outside [get_ports cmp]
set_output_delay -max [expr {100 - 0.8}] {*}$outside [get_ports ramp_rst]

# The supply monitor's reset is released through its synchroniser, so its
# path only has to be short against the period.
set_input_delay -max 90 {*}$outside [get_ports rst_n]

# cmp and rst_n are asynchronous to clk and each meets a two-flop
# synchroniser, so neither has a hold check.
set_input_delay -min 0 {*}$outside [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# The code, cal_en, pd and ready act on levels that are used a clock or more
# later, so half a period is left to the switches.
set_output_delay -max 50 {*}$outside [get_ports {cal_en pd ready trim[*]}]
set_output_delay -min 0  {*}$outside [all_outputs]

# sleep is asynchronous to clk and reaches no flip-flop, only pd and cal_en
# through two gates. Their delay of about a nanosecond is nothing against the
# core's microseconds of wake, and the clock may be stopped, so no clocked
# check applies to its paths.
set_false_path -from [get_ports sleep]
