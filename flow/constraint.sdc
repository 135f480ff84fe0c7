# ----------------------------------------------------------------------------
# constraint.sdc  timing of stim_seq for the OpenROAD flow
# ----------------------------------------------------------------------------

current_design stim_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The sequencer runs at 1 MHz, where any netlist meets setup by hundreds of
# nanoseconds. It is timed at 50 MHz instead, so the slack says something
# about the depth of its logic and the quality of the tree.
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# 5% on-chip variation on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# rst_n and the settings come from host registers on the same clock. A fifth
# of the period is left to the host's side.
set settings [list \
    [get_ports {amp[*]}] \
    [get_ports {width[*]}] \
    [get_ports {gap[*]}] \
    [get_ports {dis_len[*]}] \
    [get_ports anodic_first]]
set host_inputs [concat [list [get_ports rst_n]] $settings]

set_input_delay -max [expr {0.2 * $period}] -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs

# The settings are still while a pulse runs and are read only at its start,
# two clocks or more after trig rises, so they have no hold race. Without this
# the flow padded their paths with hold buffers.
set_false_path -hold -from $settings

# trig has no clock of its own and enters a two-register synchroniser, so no
# path from it is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports trig]
set_false_path -from [get_ports trig]

# safe is SAFE_L of the stage's VDDL detector, with no clock of its own, and
# resets every register beside rst_n. Its release is not timed: in IDLE every
# register but the trig synchroniser already holds its reset value at D, so a
# register that leaves reset a cycle late or early changes nothing. The
# stage's down-shifter drives it about as a buf_2 would.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports safe]
set_false_path -from [get_ports safe]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every control ends on a level shifter of the stage, one 5 V gate and its
# wire, and no register captures it there. A fifth of the period is kept for
# the shifter's input.
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
