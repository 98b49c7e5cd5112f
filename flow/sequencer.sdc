# ============================================================================
# sequencer.sdc  -  20 MHz constraints of the row sequencer
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------------

set inputs          [get_ports {clk start gain_in[*] rst_n}]
set driver_outputs  [get_ports {sel rst_px tx phi1 phi2 gain[*]}]
set control_outputs [get_ports {gain_invalid sample_rst sample_sig busy}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays, as shares of the period
# ----------------------------------------------------------------------------

# start comes from the chip's control logic on the same clock. The phase and
# gain outputs cross the column to the clock driver's level shifters and the
# pixel row lines, so they get the larger share. Status goes back to control.
set input_share          0.30
set driver_output_share  0.40
set control_output_share 0.30

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {$input_share * $period}] [get_ports start]
set_input_delay  {*}$outside -min 0.0 [get_ports start]

set_output_delay {*}$outside -max [expr {$driver_output_share * $period}] $driver_outputs
set_output_delay {*}$outside -min 0.0 $driver_outputs
set_output_delay {*}$outside -max [expr {$control_output_share * $period}] $control_outputs
set_output_delay {*}$outside -min 0.0 $control_outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# gain_in has no clock and enters the two-flop synchroniser. The bound keeps
# the skew the block adds between its bits far inside the four cycles that
# the stability count allows.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {gain_in[*]}]
set_false_path -hold -from [get_ports {gain_in[*]}]

# rst_n must be released while start is low, when every register but the
# synchroniser and its stability count loads the value it already holds, so
# the release is not timed against the clock. The bound keeps the reset tree
# within half a period.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
