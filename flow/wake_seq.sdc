# wake_seq constraints for the stock flow

set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
set asynchronous [get_ports {en gain_low rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 $outputs

# en, gain_low and rst_n are asynchronous to clk. en and gain_low each pass a synchroniser flop and
# rst_n is released while the gated clock is stopped, so only their delay is bounded and no hold
# check applies to them.
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The outputs drive the amplifier's enables, which need no tight budget: a fifth of the period.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
