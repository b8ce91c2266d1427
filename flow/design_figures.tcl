# ----------------------------------------------------------------------------
# design_figures.tcl    route violations and area of routed eistor_ctrl
# ----------------------------------------------------------------------------

set results $::env(TIMING_RESULTS)
set reports $::env(TIMING_REPORTS)

read_db $results/6_final.odb
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------------
# route violations
# ----------------------------------------------------------------------------

drt::check_drc -output_file $reports/final_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    puts stderr "the router's check left no marker category"
    exit 1
}
set drc_count [$category getMarkerCount]

set antenna_count [check_antennas -report_file $reports/final_antennas.rpt]

# KLayout's run of the platform's deck on the final GDS, from the flow's drc
# target. A report cut short has no closing tag.
set report [open $reports/6_drc.lyrdb]
set rdb [read $report]
close $report
if {![string match "*<items>*</report-database>*" $rdb]} {
    puts stderr "the KLayout DRC report is incomplete"
    exit 1
}
set klayout_count [regexp -all {<item>} $rdb]

set open_count 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr open_count }
}

puts "router markers $drc_count, KLayout DRC items $klayout_count, antenna violations $antenna_count, unrouted nets $open_count"
puts "route_violations = [expr {$drc_count + $klayout_count + $antenna_count + $open_count}]"

# ----------------------------------------------------------------------------
# area
# ----------------------------------------------------------------------------

# Fill, tap and other physical-only cells count in neither the cell area nor
# the cell count.
set cell_area  0.0
set cell_count 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} continue
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr cell_count
}

set core [$block getCoreArea]
set die  [$block getDieArea]
proc box_area_um2 {box dbu} {
    expr {double([$box dx]) * [$box dy] / $dbu / $dbu}
}

puts [format "design_area_um2 = %.1f" $cell_area]
puts [format "core_area_um2 = %.1f"   [box_area_um2 $core $dbu]]
puts [format "die_area_um2 = %.1f"    [box_area_um2 $die $dbu]]
puts "cell_count = $cell_count"
