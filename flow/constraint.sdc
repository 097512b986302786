# ==============================================================================
# constraint.sdc: telcyc_ctrl timing at 8 MHz
# ==============================================================================

source /opt/signoff/sdc.tcl

set period          125.0
set decision_min    2.81
set decision_max    5.45
set enable_setup    2.0
set core_budget     25.0

set inputs  [get_ports {start rst_n weight_a[*] weight_b[*]}]
set phase1  [get_ports {run1 hold1 track1}]
set phase2  [get_ports {run2 track2}]
set results [get_ports {raw[*] code[*] valid}]

# ------------------------------------------------------------------------------
# Clock, derates and boundary cells
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers, once the tree
# is built, so that the tree's latency doesn't eat into them.
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------------------
# Decisions from the macro
# ------------------------------------------------------------------------------

# The macro launches a decision on both clock edges, so dec_hi and dec_lo get the
# same window after each. The bounds enclose the transistor-level clock-to-decision
# delays of the convert bench and of the clock_gen bench at the four corners (2.89 ns
# at ff_hot to 5.40 ns at ss_hot in the clock_gen bench), rounded outward.
set decisions [get_ports {dec_hi dec_lo}]
set_input_delay {*}$outside -max $decision_max $decisions
set_input_delay {*}$outside -min $decision_min $decisions
set_input_delay {*}$outside -clock_fall -add_delay -max $decision_max $decisions
set_input_delay {*}$outside -clock_fall -add_delay -min $decision_min $decisions

# ------------------------------------------------------------------------------
# Enables to the macro
# ------------------------------------------------------------------------------

# Each enable must settle 1 ns before the edge that opens its phase; 1 ns more
# is left for the wire to the macro.
set_output_delay {*}$outside -max $enable_setup $phase1
set_output_delay {*}$outside -min 0.0           $phase1
set_output_delay {*}$outside -clock_fall -max $enable_setup $phase2
set_output_delay {*}$outside -clock_fall -min 0.0           $phase2

# ------------------------------------------------------------------------------
# Core side
# ------------------------------------------------------------------------------

set_input_delay  {*}$outside -max $core_budget $inputs
set_input_delay  {*}$outside -min 0.0          $inputs
set_output_delay {*}$outside -max $core_budget $results
set_output_delay {*}$outside -min 0.0          $results
