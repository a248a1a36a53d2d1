read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

set port [$block findBTerm $::env(FLOW_CLOCK_PORT)]
if { $port == "NULL" } {
  error "no port $::env(FLOW_CLOCK_PORT) in the layout"
}
set net [$port getNet]
if { $net == "NULL" } {
  error "port $::env(FLOW_CLOCK_PORT) has no net"
}
foreach iterm [$net getITerms] {
  set inst [$iterm getInst]
  puts "clock_pin = [[$inst getMaster] getName] [$inst getName] [[$iterm getMTerm] getName]"
}
