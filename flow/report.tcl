# routed slack at each corner, from the final database and its extraction
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -scene $corner]"
    puts "slack hold $corner [sta::worst_slack -min -scene $corner]"
}
