# port budgets against the built tree; SDC_FILE is gone by this stage
set ::clock_tree_built 1
source $::env(SINC_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the timing repair failed: $message"
}
check_placement -verbose
