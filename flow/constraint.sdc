# The sequencer at 40 MHz, timed at the slow and the fast library with a 5 % derate.
current_design sequencer

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay: late paths 5 % slower, early ones 5 % faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs: en and bias_ok enter 2-flop synchronisers, rst_n is the asynchronous reset (recovery and
# removal), cnt[5:0] are pins held static; each is timed as if it came from a flop of the same clock
# (up to a fifth of the period after the edge, and no sooner than 0.5 ns), driven by a small buffer.
set inputs [list [get_ports en] [get_ports bias_ok] [get_ports rst_n] [get_ports {cnt[*]}]]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# Outputs drive the kit's sg13g2_buf_1 in the channel (about 5 fF with its wire); a fifth of the
# period is left to the next stage, and none is asked for after the edge.
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.005 $outputs
