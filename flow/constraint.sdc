# Mask control constraints

# Serial configuration clock
# SCLK is timed at 50 MHz, the fastest configuration clock the array may run, so any slower SCLK
# passes too.
set clk_period 20.0
create_clock -name sclk -period $clk_period [get_ports sclk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Chain ports against SCLK
# SDI comes from the neighbouring pixel's SDO on the same SCLK edge, and UPDATE and RST_N from the
# array's controller. The wiring outside the pixel takes 40% of the period on either side, and the
# minimum of zero covers a neighbour whose clock comes no earlier than this pixel's.
set chain_inputs [get_ports {sdi update rst_n}]
set chain_outputs [get_ports {sdo mask}]
set_input_delay -clock sclk -max [expr {0.4 * $clk_period}] $chain_inputs
set_input_delay -clock sclk -min 0.0 $chain_inputs
set_output_delay -clock sclk -max [expr {0.4 * $clk_period}] $chain_outputs
set_output_delay -clock sclk -min 0.0 $chain_outputs

# Gate path to the sequencer
# GATE is asynchronous to SCLK and GATE_SEQ feeds the sequencer without a clock, so the path is held to
# a maximum delay instead of a clock edge. A new mask bit on its way to GATE_SEQ is held to the same
# bound. 1 ns keeps the gating window's shift below the 1.5 ns detection delay.
set_input_delay 0.0 [get_ports gate]
set_output_delay 0.0 [get_ports gate_seq]
set_max_delay 1.0 -to [get_ports gate_seq]

# Derate, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
