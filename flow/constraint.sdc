current_design trimdec

# VIRTUAL CLOCK
# The decoder has no clock, and TRIM only changes while the part is trimmed. The 10 ns virtual
# clock and the 2 ns port budgets bound the settling time loosely without asking for speed.
set period 10.0
create_clock -name trim_clock -period $period

set_input_delay -clock trim_clock -max 2.0 [all_inputs]
set_input_delay -clock trim_clock -min 0.1 [all_inputs]
set_output_delay -clock trim_clock -max 2.0 [all_outputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs] ;# pF, a steering pair's gates and its wire

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
