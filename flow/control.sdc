# ==============================================================================
# control.sdc                 Timing constraints of the control logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# divclk runs up to 180 MHz during calibration (N = 8 at the top of band 7)
create_clock -name refclk -period 20.000 [get_ports refclk]
create_clock -name divclk -period 5.550  [get_ports divclk]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set asynchronous [get_ports {rstn scl sda_in lockwin}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 $outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

set outside [at_mean_arrival refclk]
set_input_delay  {*}$outside -max 6.0 $asynchronous
set_input_delay  {*}$outside -min 0.0 $asynchronous
set_output_delay {*}$outside -max 6.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# scl and sda_in (the two-wire port, at most 400 kHz) and lockwin (from the
# PFD's own flip-flop) each enter a two-flop synchroniser, and rstn is asserted
# at once and released through one. A path longer than one refclk period would
# eat the first stage's settling time, so that is their bound. Their arrival
# against any edge is arbitrary, so no hold or removal check applies.
set_max_delay -ignore_clock_latency 20.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Clock domain crossings
# ------------------------------------------------------------------------------

# The frequency count and its end toggle cross from divclk to refclk. The
# toggle enters a two-flop synchroniser, and the count is read two refclk
# cycles after the toggle has crossed, so a datapath of one refclk period is
# safe for both. The clocks are unrelated, so no hold check applies.
set_max_delay -ignore_clock_latency 20.0 -from [get_clocks divclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks refclk]

# The count gate enters a two-flop synchroniser on divclk, and the domain's
# reset is asserted at once and released through one. Their datapath is bound
# by one divclk period. The clocks are unrelated, so no hold or removal check
# applies.
set_max_delay -ignore_clock_latency 5.550 -from [get_clocks refclk] -to [get_clocks divclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks divclk]
