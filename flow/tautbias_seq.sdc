# Timing constraints of the sequencer

# ORFS reads the synthesis target from "set clk_period", so keep that name
set clk_period 6.430041
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# core side drivers and level shifter loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RST_N and CODE come from registers of the 1.2 V core on the same clock
set core_inputs [get_ports {RST_N CODE[*]}]
set_input_delay -clock clk -max 2.0 $core_inputs
set_input_delay -clock clk -min 0.1 $core_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD is asynchronous and goes only to the first stage of its synchroniser.
# Its path is bounded to 2 ns from the pin, so the wake latency stays as the
# RTL counts it, and it has no hold check.
set_input_delay -clock clk 0 [get_ports PD]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
