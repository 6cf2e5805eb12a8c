read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# WORST SLACK
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
