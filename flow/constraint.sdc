# trim_sar constraints

# The gate sequence needs about 21 ns (16 ns from RST to INH rising and up to 5 ns of inhibit) against the
# standard 510 ns. We time at 20 ns, below that shortest period, so the logic closes at any period a
# tester may use.
set clk_period 20.0
set clk_high 5.0

# CLK rises at the strobe and stays high 5 ns. The registers take DECISION on the falling edge.
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# The hooks read this file again after the tree is built. create_clock leaves the clock ideal, so it is
# propagated here.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISION is OUT of the macro, at most 3 ns after the strobe and never before the latch regenerates.
# It counts from the rising edge, so only the 5 ns high phase is left for it.
set_input_delay -clock clk -max 3.0 [get_ports decision]
set_input_delay -clock clk -min 0.5 [get_ports decision]
set_input_transition 0.2 [get_ports decision]

# Tester inputs through 50 ohm with 200 ps edges
# They move in the off period, from 2 ns after CLK falls up to the next strobe.
set tester_inputs [get_ports {cal load code_in[*] rstn}]
set_input_delay -clock clk -clock_fall -max [expr {$clk_period - $clk_high}] $tester_inputs
set_input_delay -clock clk -clock_fall -min 2.0 $tester_inputs
set_input_transition 0.2 $tester_inputs

# CODE and DONE drive the DAC switches and the tester
# CODE must settle before the next gate opens, 10 ns ahead of its strobe.
set outputs [get_ports {code[*] done}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
