current_design tamset_test

# 10 MS/s, the faster of the stage's two clock rates
create_clock -name clk -period 100 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# every output changes after a falling edge of clk and must settle 30 ns before the next rising
# edge, seven time constants of the test multiplexer's gates (4 ns at most) ahead of phase 1
set_output_delay 30 -clock clk [all_outputs]

# clk_gated is timed as data from the hold flag and from clk. OpenSTA infers no clock-gating
# check on the gate, whose output reaches only this port, so the flag's margin after clk falls
# at the gate is not checked here.

# test_en, test_sel and rst_n come from the tester with no relation to clk, so they get a
# bounded delay in place of a clock edge: a change made 10 ns or more before a falling edge
# reaches every flop that reads it by that edge. Nearer the edge, test_en reaches one flop, whose
# output is read a whole period later. test_sel is held while test_en is high, and rst_n is
# released while test_en is low, so no flop changes at the first edge after the release.
set_max_delay 10 -from [get_ports {test_en test_sel[*] rst_n}]
