# ----------------------------------------------------------------------------
# corner_timing.tcl    routed eistor_ctrl timed at one library corner
# ----------------------------------------------------------------------------

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set root    $::env(TIMING_ROOT)

# ----------------------------------------------------------------------------
# design, library and parasitics
# ----------------------------------------------------------------------------

read_db      $results/6_final.odb
read_liberty $::env(TIMING_LIB)
read_sdc     $root/flow/constraint.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# ----------------------------------------------------------------------------
# checks and paths
# ----------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}

# A corner with no timed path has no figure.
foreach {name delay} {setup max hold min} {
    set slack [sta::worst_slack_cmd $delay]
    if {abs($slack) > 1e6} {
        puts stderr "no $delay path timed at the $corner corner"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.3f" $name $corner [sta::time_sta_ui $slack]]
}
