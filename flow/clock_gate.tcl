# ----------------------------------------------------------------------
# clock_gate.tcl  Keeps the static clock gate of twr_wake
# ----------------------------------------------------------------------

# The flow's global connections skip a dont_touch cell, so the gate gets
# its supplies here first.
add_global_connection -net VDD -inst_pattern {^clock_gate$} -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern {^clock_gate$} -pin_pattern {^VSS$} -ground
global_connect

# Resizing or pin swapping would move CLK off pin A or change the gate.
set_dont_touch [get_cells clock_gate]
set_dont_touch [get_nets CLK]
