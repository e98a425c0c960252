#------------------------------------------------------------------------------
# tcount.sdc  tcount clocks, derates and port budgets
#------------------------------------------------------------------------------

# clocks
create_clock -name CLK -period 520.833 [get_ports CLK]

# FOUT clocks the toggle flip-flop and is given a clock of its own, so that
# the toggle's paths and its pulse width are timed rather than left
# unconstrained: 350 kHz, above the fastest corner's 322 kHz, and 10 ns
# high, under the shortest pulse of 143 ns in the model's parameter files.
create_clock -name FOUT -period 2857.0 -waveform {0 10} [get_ports FOUT]

# The toggle reaches CLK only through the two-flop synchroniser, so no path
# between the domains is timed.
set_clock_groups -name domains -asynchronous -group [get_clocks CLK] -group [get_clocks FOUT]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets, a fifth of the period on each side
# The tag logic on either side of the ports runs on CLK's tree, so the
# budgets count from the mean clock arrival at the registers once the tree
# is built (plain -clock CLK before it).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs  [get_ports {START RST_N}]
set outputs [all_outputs]

# RST_N is released on CLK by the tag logic, so its release is timed as
# recovery and removal at the CLK registers. At the toggle it is not timed,
# because FOUT stays low while SEN is low, through reset and after it.
set_input_delay  {*}$outside -max 104.0 $inputs
set_input_delay  {*}$outside -min   0.0 $inputs
set_output_delay {*}$outside -max 104.0 $outputs
set_output_delay {*}$outside -min   0.0 $outputs
