# ============================================================================
# constraint.sdc  timing constraints of the frequency counter
# ============================================================================

current_design fcount

# ---------------------------------------------------------------- clocks
set refclk_period 50.0
set fdiv_period   6.25

create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name fdiv   -period $fdiv_period   [get_ports fdiv]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The Gray count is the only data from fdiv to refclk, taken through a
# two-flop synchroniser. Its bits must still arrive within one fdiv period of
# each other, or a sample can mix two counts, so the crossing keeps a bound
# on its data delay in place of a false path.
set_max_delay  $fdiv_period -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks refclk]
set_false_path -from [get_clocks refclk] -to [get_clocks fdiv]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- outputs
set outputs [get_ports {code[*] valid tdo}]

set_output_delay -clock refclk -max [expr {0.2 * $refclk_period}] $outputs
set_output_delay -clock refclk -min 0.0                           $outputs

# ---------------------------------------------------------------- asynchronous inputs
# The reset, test and ccode inputs change with no relation to either clock
# and are caught by synchronisers (rst_n also clears the fdiv counter
# directly). Each keeps a bound on its wire delay instead of a false path,
# and its hold and removal checks are dropped.
set asynchronous_inputs [get_ports {rst_n test ccode[*]}]
set delay_bound         5.0

set_input_delay -clock refclk 0.0 $asynchronous_inputs
set_input_delay -clock fdiv   0.0 [get_ports rst_n] -add_delay

set_max_delay $delay_bound -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
