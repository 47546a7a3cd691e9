# =============================================================================
# sdm_seq.sdc          clock and port constraints of the sequencer
# =============================================================================

set period 200.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# clk comes from the clock generator's output inverter, about an inv_2. en
# and mode are taken as a buf_2, near the 1 kohm source of the sequencer's
# bench. rst and rstb each drive 200 fF of switch gates and 20 fF of wire,
# the other outputs one gate input.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en mode}]
set_load 0.22 [get_ports {rst rstb}]
set_load 0.02 [get_ports {clk_en mode_q dvalid}]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------
# en and mode change at any time and are synchronised inside, and the clear
# on en is released where every register's D holds its cleared value. Their
# paths get a bound of a tenth of the period in place of a setup check, and
# no hold check.
set_input_delay 0 -clock clk [get_ports {en mode}]
set_max_delay [expr {$period / 10}] -ignore_clock_latency -from [get_ports {en mode}]
set_false_path -hold -from [get_ports {en mode}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# The outputs drive analog switches, the bias and the clock generator's
# select, which act on them no sooner than the next phase, half a period
# after the clock edge.
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
