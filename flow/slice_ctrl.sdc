# Slice control constraints

create_clock -name clk -period 5.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs and load outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the window's decisions from the falling edge
# The window comparator decides at the falling edge, so lo and hi arrive half a period after
# the rising edge that the block's registers also see.
set_input_delay 2.5 -clock clk [get_ports {lo hi}]

# Cut en, which the en_meta and en_sync pair synchronises
set_false_path -from [get_ports en]

# Cut the reset
# rst_n is released asynchronously to clk, so a false path rather than an input delay. While
# en_sync is low the state registers keep their reset values, so a release that reaches the
# registers in different cycles is harmless.
set_false_path -from [get_ports rst_n]

# Time outputs to the pin only
# The slices, the converter's clock gate and the window's taps take each new level from the
# next rising edge on, and their own timing belongs to the analog blocks, so nothing beyond
# the pin is budgeted here.
set_output_delay 0 -clock clk [all_outputs]
