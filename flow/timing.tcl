# Routed sequencer at one corner: LIBERTY, RESULTS and SDC from the environment

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design tautbias_seq
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PD drops the enables through the kill latch's asynchronous set, so the
# set and clear arcs are timed as well
set sta_preset_clear_arcs_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
