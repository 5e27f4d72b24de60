# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the logic
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Reference clock
# ----------------------------------------------------------------------------

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow sources this file again once the tree is built, so that the port
# budgets below count from the registers' mean clock arrival.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Ports in the clk domain
# ----------------------------------------------------------------------------
# rst_n reaches the registers' asynchronous clear with no synchroniser, so its
# release is budgeted like the register port and meets recovery and removal.

set host [get_ports {addr[*] wdata[*] we rst_n}]
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 4.0 $host
set_input_delay  {*}$outside -min 0.1 $host
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Phase detector flags
# ----------------------------------------------------------------------------
# lead and wide are stored at the comparison, whose phase against clk is not
# known, and enter the two-flop synchroniser. The hold check has no meaning
# there and is dropped. The setup bound stays, so that the first stage sits
# close to its pin and leaves the settling time to the second.

set flags [get_ports {lead wide}]

set_max_delay 2.0 -ignore_clock_latency -from $flags
set_false_path -hold -from $flags
