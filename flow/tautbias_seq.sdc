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

# RST_N, CODE and TRIM come from registers of the 1.2 V core on the same clock
set core_inputs [get_ports {RST_N CODE[*] TRIM[*]}]
set_input_delay -clock clk -max 2.0 $core_inputs
set_input_delay -clock clk -min 0.1 $core_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# A path from RST_N through a register output is reset assertion passing a
# clear arc, and it has no clock to meet. The release is timed by the
# recovery and removal checks.
set_false_path -from [get_ports RST_N] -through [all_registers -output_pins]

# PD and STANDBY are asynchronous. Their paths into the synchronisers are
# bounded to 2 ns from the pin, so the wake latency stays as the RTL counts
# it, and they have no hold check.
set async_inputs [get_ports {PD STANDBY}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# PD also reaches the analog block without a clock, PARK and READY through
# logic and EN_OTA, EN_DRIVE and READY through the kill latch's asynchronous
# arc. We bound these pin-to-pin paths to 2 ns inside the block. The figure
# is 4 ns because the 2 ns output delay is charged against it.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports PD] \
    -to [get_ports {PARK READY EN_OTA EN_DRIVE}]
