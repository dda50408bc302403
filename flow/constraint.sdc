# ----------------------------------------------------------------------
# constraint.sdc  Timing constraints of twr_wake
# ----------------------------------------------------------------------
current_design twr_wake

# ---------------------------------------------------------------- clock
create_clock -name CLK -period 5.0 [get_ports CLK]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# SLEEP is asynchronous to CLK. It resets every register directly, and its
# release is taken through the two-flop synchroniser, so no path from it
# is timed.
set_false_path -from [get_ports SLEEP]

# ---------------------------------------------------------------- outputs
# READY and HOLD feed about 2.5 um2 of gate each in the macro, so 30 fF
# stands in for gates and wire.
set_load 0.03 [all_outputs]
set_output_delay 1.0 -clock CLK [all_outputs]
