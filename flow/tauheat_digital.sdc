# tauheat_digital: clocks, port budgets and crossings

# clocks
create_clock -name clk -period 500 [get_ports clk]
create_clock -name tclk -period 5 [get_ports tclk]

# heat_on clocks the edge toggles of the test counter on both of its edges.
create_clock -name heat -period 500 [get_ports heat_on]

# The three clocks come from independent sources. heat_on also enters the tclk domain as data
# through the level synchroniser, and the clock groups cut that crossing too.
set_clock_groups -asynchronous -group clk -group tclk -group heat

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# The benches drive every input through 50 ohm with 1 ns edges from rail to rail, which is 0.6 ns
# between the Liberty's 20% and 80% thresholds.
set_input_transition 0.6 [all_inputs]

set analog_outputs [get_ports {cap_en[*] invert blank phase}]
set test_outputs [get_ports {test_sdo test_valid}]

# one sky130_fd_sc_hd__buf_2 input in the core and its wire
set_load 0.01 [concat $analog_outputs $test_outputs]

# code bus
set_input_delay -max 480 -clock clk [get_ports {code[*]}]
set_input_delay -min 2 -clock clk [get_ports {code[*]}]

# outputs to the analog core
# The pulse former starts its settle pulse 2.5 ns after the same clk pin at ff_hot, so the
# outputs must settle within 2.0 ns of the clk edge at the port. The budget counts from the
# port, with the clock tree's latency inside the arrival.
set_output_delay -max [expr {500 - 2.0}] -clock clk $analog_outputs
set_output_delay -min 0 -clock clk $analog_outputs

# tester outputs, sampled on tclk
set_output_delay -max 2.0 -clock tclk $test_outputs
set_output_delay -min 0 -clock tclk $test_outputs

# asynchronous inputs
# rst_n is released through the two-flop synchroniser in tauheat_ctrl. In tauheat_count every
# register it releases keeps its reset value at the next tclk edge, apart from the synchronisers'
# first stages. test_en enters through a two-flop synchroniser in tauheat_count.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports test_en]
