read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# DERATE
# Set here too, so that the figures keep the 5% whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef $::env(FLOW_SPEF)

puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
