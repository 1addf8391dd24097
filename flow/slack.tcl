# CORNER
define_corners $::env(CORNER)
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS)/6_final_$::env(CORNER).spef
read_spef $::env(RESULTS)/6_final_$::env(CORNER).spef

# SLACK
puts "corner $::env(CORNER) setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $::env(CORNER) hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
