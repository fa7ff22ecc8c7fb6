read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
# the sdc sets the 5% derate
read_sdc $::env(SDC)
read_spef $::env(SPEF)

set report $::env(REPORT)
foreach {delay name} {max setup min hold} {
    sta::redirect_file_begin $report.$name.rpt
    report_checks -path_delay $delay -group_path_count 1 -digits 4 -format full
    sta::redirect_file_end
}

# logic cells, without fill, decap and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set stream [open $report.design.rpt w]
puts $stream "cells $cells"
puts $stream [format "area_um2 %.2f" $area]
close $stream
