# one corner per session, so that no clock latency mixes two corners
read_liberty $::env(SINC_LIB)
read_db $::env(SINC_ODB)
read_spef $::env(SINC_SPEF)

set ::clock_tree_built 1
source $::env(SINC_SDC)

# the constraints' loads are timed only once the parasitics are read again
read_spef $::env(SINC_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# an unclocked register or unconstrained port would drop out of the slack unseen
sta::redirect_string_begin
check_setup -verbose
set holes [string trim [sta::redirect_string_end]]
if { $holes ne "" } {
  error "check_setup: $holes"
}

sta::redirect_file_begin $::env(SINC_REPORT)
report_checks -path_delay min_max -group_path_count 20 -digits 4
sta::redirect_file_end
