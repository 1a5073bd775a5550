# Antenna check of the final layout: RESULTS from the environment

read_db $::env(RESULTS)/6_final.odb
puts "antenna_nets = [check_antennas]"
