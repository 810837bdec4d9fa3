# ============================================================================
# constraint.sdc  Clocks, port delays and derates of lo_ctrl
# ============================================================================

current_design lo_ctrl

set ref_period 79.3
set div_period 50.0
set port_share 0.2

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# div is the prescaler output, f/32 of the ring. It stays under about 16 MHz
# at code 1023 of the fastest corner, and 50 ns covers that with margin.
create_clock -name div -period $div_period [get_ports div]

# The edge counter and the window logic exchange gate and busy through
# two-flop synchronizers, and count is read only after busy has fallen.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports div]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------

set static_inputs [get_ports {code_manual[*]}]
set async_inputs  [get_ports {rst_n cal_start wake sleep manual track}]
set inputs        [concat $static_inputs $async_inputs]

set_input_delay  -clock ref_clk -max [expr {$port_share * $ref_period}] $inputs
set_input_delay  -clock ref_clk -min 0.0 $inputs
set_output_delay -clock ref_clk -max [expr {$port_share * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# These inputs enter through two-flop synchronizers (rst_n through the
# reset releases of both domains), so a hold or removal check on their first
# flop means nothing. Their setup bound of one ref period is kept.
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
