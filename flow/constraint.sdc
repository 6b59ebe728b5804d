# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of rect_cal
# ---------------------------------------------------------------------------

current_design rect_cal

# ---------------------------------------------------------------- clock
set clock_period 147.49
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- asynchronous inputs
# rst_n and late enter through two-stage synchronisers, so their
# paths into the first stage are not timed.
set_false_path -from [get_ports {rst_n late}]
set_input_transition 0.5 [get_ports {rst_n late}]

# ---------------------------------------------------------------- outputs
# The DACs and the latch take the outputs without a clock of their own, so
# the outputs get a nominal fifth of the period to keep their paths timed.
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
