# ============================================================================
# constraint.sdc          timing constraints of thule_null_cal
# ============================================================================

current_design thule_null_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 250.0 [get_ports clk]

set_clock_uncertainty -setup 0.50 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The comparator resolves on the rising edge of clk. Its decision takes 2.2 to
# 3.4 ns at the crossed corners, and 1 ns is taken as the earliest change.
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# rst_n and en only clear the two synchronizer flops, whose release is taken
# up by the second flop, so the paths from these ports are not timed. The
# synchronized reset into the other registers is timed by the recovery and
# removal checks.
set_input_delay -clock clk 0.0 [get_ports {rst_n en}]
set_false_path -from [get_ports {rst_n en}]

# track comes from the reader's controller, asynchronous to clk, and enters
# its own pair of synchronizer flops, so its path is not timed either.
set_input_delay -clock clk 0.0 [get_ports track]
set_false_path -from [get_ports track]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set_output_delay -clock clk -max 10.0 [get_ports {code[*] done}]
set_output_delay -clock clk -min  0.0 [get_ports {code[*] done}]

# cmp_en gates clk in the comparator. It must settle before the rising edge,
# and must not change before clk has fallen, or the gate makes a short pulse,
# so its hold check is taken against the falling edge.
set_output_delay -clock clk -max 5.0 [get_ports cmp_en]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports cmp_en]
