read_db $::env(ODB)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# worst slack of each corner
# A corner with no timed path gives an infinite slack, which is written as none so that
# the bench fails on it.
proc slack_text {slack} {
    if {abs($slack) > 1e6} {
        return none
    }
    return [format %.4f $slack]
}

set report [open $::env(REPORT) w]
foreach corner {slow fast} {
    puts $report "$corner setup_slack_ns [slack_text [sta::worst_slack -corner $corner -max]]"
    puts $report "$corner hold_slack_ns [slack_text [sta::worst_slack -corner $corner -min]]"
}
close $report

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
