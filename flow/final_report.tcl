set corner $::env(CAL_CORNER)
set report $::env(CAL_REPORT)
set results $::env(CAL_RESULTS)

# One view alone is loaded, so that the supply factor stays off the fast corner.
read_db $results/6_final.odb
read_liberty $::env(CAL_LIBERTY)
set ::cal_corner $corner
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
read_spef $results/6_final.spef

if {$corner eq "slow"} {
    set check setup
    set path_delay max
} else {
    set check hold
    set path_delay min
}

# REPORT
set out [open $report w]
puts $out "calflow $check report"
puts $out "corner $corner"
puts $out "liberty [file tail $::env(CAL_LIBERTY)]"
puts $out "supply factor $supply_factor"
close $out
report_worst_slack -$path_delay -digits 3 >> $report
report_checks -path_delay $path_delay -format full_clock_expanded -digits 3 >> $report

# ROUTING
if {$corner eq "slow"} {
    set antenna_nets [check_antennas]
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        set type [$net getSigType]
        if {$type eq "POWER" || $type eq "GROUND"} {
            continue
        }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
            continue
        }
        if {[$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    set out [open $::env(CAL_ROUTING_REPORT) w]
    puts $out "calflow routing report"
    puts $out "antenna nets $antenna_nets"
    puts $out "unrouted nets $unrouted"
    close $out
}
