foreach name {LIBERTY RESULTS SDC} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(SDC)

# read again, because a load set after the parasitics is timed wrongly until they are reread
read_spef $::env(RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# core and cells
set block [ord::get_db_block]
set core [$block getCoreArea]
set unit [$block getDbUnitsPerMicron]
puts [format "core %.3f %.3f" [expr {double([$core dx]) / $unit}] [expr {double([$core dy]) / $unit}]]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
    incr cells
}
puts "cells $cells"
