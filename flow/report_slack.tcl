# Worst setup and hold slack of the routed sequencer at each corner

set results $::env(RESULTS_DIR)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  puts [format "corner %s setup_slack_ns %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "corner %s hold_slack_ns %.4f" $corner [worst_slack -min -corner $corner]]
}
puts [format "endpoints %d" [llength [sta::endpoints]]]
