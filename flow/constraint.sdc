current_design tl_accumulator

# clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# asynchronous inputs
# READY, DOUT and PD change at any time and end on the first stage of their synchronisers.
# MODE is a static setting that changes only in reset or in power-down. RST_N is released at
# any time, which the registers tolerate because every one but those first stages has its
# reset value at its D pin in the first cycles after the release. ORDER is the exception in
# the fixed-1 mode, and it may then take the first or the second clk rise. No clock relation
# holds, so hold and removal checks are dropped. The 2 ns bound stays well under the extra
# period that READY spends in its synchroniser, so DOUT is never sampled ahead of the READY
# rise it belongs to.
set async_inputs [get_ports {rst_n ready dout pd mode[*]}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# word to the divider
# The divider registers WORD on the same clock. 1 ns of the period is kept for its input
# wiring and setup, and its hold time is taken to be covered by that wiring.
set_output_delay -max 1.0 -clock clk [get_ports {word[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {word[*]}]

# order to the macro
# The macro takes ORDER on PHI, not on clk. The output delay holds clk to ORDER under 1.8 ns,
# which keeps a change less than 12 ns after PD falls and 5 ns clear of AWAKE.
set_output_delay -max 3.0 -clock clk [get_ports order]
set_output_delay -min 0.0 -clock clk [get_ports order]
