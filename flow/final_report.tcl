# worst path of each group at each corner, and the route status, for flow/figures.tcl
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report

proc report_line {report text} {
    set channel [open $report a]
    puts $channel $text
    close $channel
}

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_line $report "corner $corner $delay"
        report_checks -path_delay $delay -scenes $corner -format end -digits 4 -no_line_splits >> $report
    }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
report_line $report "unrouted nets $unrouted"
