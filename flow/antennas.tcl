read_db $::env(FLOW_ODB)
puts "antenna_violations = [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]"
