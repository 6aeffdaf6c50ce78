#!/usr/bin/env tclsh
# run from the project root: tclsh tests/flow/run.tcl
package require tcltest
namespace import tcltest::test
tcltest::configure -verbose {pass error}

source flow/figures.tcl

set known tests/cases/flow/known
set scratch build/flow_tests
file delete -force $scratch

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a copy of the known reports with string maps applied to some files; a map
# that changes nothing is an error, so that no case passes by accident
proc case {name edits} {
    global known scratch
    set folder $scratch/$name
    file mkdir $folder
    foreach path [glob $known/*] {
        file copy -force $path $folder
    }
    foreach {file mapping} $edits {
        set before [read_file $folder/$file]
        set after [string map $mapping $before]
        if {$after eq $before} {
            error "case $name: the edit of $file changes nothing"
        }
        write_file $folder/$file $after
    }
    return $folder
}

proc figures {folder} {
    return [figures::collect $folder $folder {slow fast}]
}

proc figure {folder name} {
    return [dict get [figures $folder] $name]
}

# known answer
test known_figures {every figure of the known reports} -body {
    figures $known
} -result [list worst_slack_ns 0.1241 setup_slow_ns 2997.2346 hold_slow_ns 0.4027 \
    setup_fast_ns 2998.7920 hold_fast_ns 0.1241 violations 7 drc_errors 4 antenna_nets 2 \
    unrouted_nets 1 drv_violations 3 power_uw 2.610 power_slow_uw 1.980 power_fast_uw 2.610]

# corners in the other order
test corners_swapped {the worst hold and power follow the corner that holds them} -body {
    set folder [case corners_swapped {
        6_corners.rpt {"corner slow" "corner fast" "corner fast" "corner slow"}
        6_finish.rpt {"Corner: slow" "Corner: fast" "Corner: fast" "Corner: slow"}
    }]
    set result [figures $folder]
    list [dict get $result worst_slack_ns] [dict get $result hold_slow_ns] \
        [dict get $result hold_fast_ns] [dict get $result power_uw] [dict get $result power_slow_uw]
} -result {0.1241 0.1241 0.4027 2.610 2.610}

test setup_worst {a setup miss at the slow corner is the worst slack} -body {
    set folder [case setup_worst {
        6_corners.rpt {"4999.9849 2002.7503 2997.2346 (MET)" "4999.9849 5000.2095 -0.2246 (VIOLATED)"}
        6_report.json {"2997.23" "-0.2246"}
    }]
    list [figure $folder worst_slack_ns] [figure $folder setup_slow_ns]
} -result {-0.2246 -0.2246}

test hold_worst_in_clock_group {the worst of two groups in one section} -body {
    set folder [case hold_worst_in_clock_group {
        6_corners.rpt {"0.2059    0.3412    0.1353" "0.2059    0.2512    0.0453"}
        6_report.json {"0.124102" "0.0453"}
    }]
    figure $folder worst_slack_ns
} -result 0.0453

# inputs that must fail
test missing_section {a corner without its hold section fails} -body {
    set folder [case missing_section {}]
    file copy -force tests/cases/flow/missing_hold_section.rpt $folder/6_corners.rpt
    figures $folder
} -returnCodes error -result "no section for corner fast min"

test empty_section {a section without a path fails} -body {
    set folder [case empty_section {
        6_corners.rpt {"sync.bw_meta$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)    0.2696    0.7361    0.4665 (MET)" ""
            "search.half$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.3963    0.7990    0.4027 (MET)" ""}
    }]
    figures $folder
} -returnCodes error -result "no path in corner slow min"

test garbled_slack {a slack that is not a number fails} -body {
    set folder [case garbled_slack {6_corners.rpt {"0.3412    0.1353 (MET)" "0.3412    0.13x3 (MET)"}}]
    figures $folder
} -returnCodes error -match glob -result "*unparsed line in corner fast min*"

test no_paths {a corner with no paths found fails} -body {
    set folder [case no_paths {6_corners.rpt {"corner fast min\n" "corner fast min\nNo paths found.\n"}}]
    figures $folder
} -returnCodes error -match glob -result "*unparsed line in corner fast min: No paths found.*"

test columns_swapped {a slack that does not follow from its columns fails} -body {
    set folder [case columns_swapped {6_corners.rpt {"0.2059    0.3412    0.1353" "0.3412    0.2059    0.1353"}}]
    figures $folder
} -returnCodes error -match glob -result "*slack 0.1353 does not follow from 0.3412 and 0.2059"

test verdict_wrong {a negative slack marked as met fails} -body {
    set folder [case verdict_wrong {6_corners.rpt {"0.2059    0.3412    0.1353 (MET)" "0.3412    0.2059    -0.1353 (MET)"}}]
    figures $folder
} -returnCodes error -match glob -result "*slack -0.1353 marked MET"

test twice {a section given twice fails} -body {
    set folder [case twice {6_corners.rpt {"corner fast max" "corner slow max"}}]
    figures $folder
} -returnCodes error -match glob -result "*corner slow max given twice"

test flow_disagrees {a corner report that misses the flow's worst hold fails} -body {
    set folder [case flow_disagrees {6_report.json {"0.124102" "0.0624"}}]
    figures $folder
} -returnCodes error -result "finish__timing__hold__ws is 0.0624, but the corner reports give 0.1241"

test no_unrouted {a report without the unrouted count fails} -body {
    set folder [case no_unrouted {6_corners.rpt {"unrouted nets 1" ""}}]
    figures $folder
} -returnCodes error -result "expected one line of unrouted nets, found 0"

test no_antenna {a route without the antenna count fails} -body {
    set folder [case no_antenna {5_2_route.json {"\"detailedroute__antenna__violating__nets\"" "\"detailedroute__antenna__nets\""}}]
    figures $folder
} -returnCodes error -result "metric detailedroute__antenna__violating__nets is missing"

test drc_not_count {a drc count that is not a count fails} -body {
    set folder [case drc_not_count {5_2_route.json {"\"detailedroute__route__drc_errors\": 4" "\"detailedroute__route__drc_errors\": -1"}}]
    figures $folder
} -returnCodes error -result "metric detailedroute__route__drc_errors is not a count: -1"

test missing_route {a flow without its route metrics fails} -body {
    set folder [case missing_route {}]
    file delete $folder/5_2_route.json
    figures $folder
} -returnCodes error -result "missing report $scratch/missing_route/5_2_route.json"

test no_power_corner {a power report without the fast corner fails} -body {
    set folder [case no_power_corner {6_finish.rpt {"Corner: fast" "Corner: typ"}}]
    figures $folder
} -returnCodes error -result "no power table for corner fast"

test no_power_section {power tables outside a report_power section are not read} -body {
    set folder [case no_power_section {6_finish.rpt {"finish report_power" "finish report_powers"}}]
    figures $folder
} -returnCodes error -result "no report_power section"

test command_fails {the command exits non-zero on a missing folder} -body {
    catch {exec tclsh flow/figures.tcl $scratch/none $scratch/none 2>@1} output options
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [lindex [split $output \n] 0]
} -result [list CHILDSTATUS 1 "flow figures: missing report $scratch/none/6_corners.rpt"]

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
