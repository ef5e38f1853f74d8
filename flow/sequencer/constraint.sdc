# Sequencer constraints

source /opt/signoff/sdc.tcl

# Tester clock
create_clock -name TCLK -period 20.0 [get_ports TCLK]
set_clock_uncertainty -setup 0.2 [get_clocks TCLK]
set_clock_uncertainty -hold 0.05 [get_clocks TCLK]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Count port budgets from the registers' mean clock arrival
set outside [at_mean_arrival TCLK]

# TEST and EN are asynchronous to TCLK. Give them the tester's budget of a fifth of the period so that
# recovery and removal of the release flops are timed rather than left free.
set_input_delay {*}$outside -max 4.0 [get_ports {TEST EN}]
set_input_delay {*}$outside -min 0.1 [get_ports {TEST EN}]

# GAIN is static in test mode and reaches CODE through the decode alone in normal mode, where TCLK may
# stand still. Budget it and the outputs against TCLK all the same, so the decode from every input to
# CODE, LNAON, LNALIN and TESTON stays bounded within a period with a fifth at each end.
set_input_delay {*}$outside -max 4.0 [get_ports {GAIN[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {GAIN[*]}]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# LINEAR selects the LNA's high-IIP3 mode and reaches LNALIN through the decode alone, as GAIN reaches CODE.
# Give it GAIN's budget.
set_input_delay {*}$outside -max 4.0 [get_ports LINEAR]
set_input_delay {*}$outside -min 0.1 [get_ports LINEAR]
