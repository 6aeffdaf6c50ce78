package require json

namespace eval figures {}

proc figures::read_text {path} {
    if {![file exists $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# worst slack of each corner and delay type from flow/final_report.tcl's report
proc figures::corner_slacks {text corners} {
    set slacks [dict create]
    set section ""
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trimright $line]
        if {[regexp {^corner (\S+) (max|min)$} $line -> corner delay]} {
            if {[dict exists $slacks $corner $delay]} {
                error "line $count: corner $corner $delay given twice"
            }
            set section [list $corner $delay]
            dict set slacks $corner $delay {}
            continue
        }
        if {$line eq "" || [regexp {^unrouted nets \d+$} $line]} {
            continue
        }
        if {$section eq ""} {
            error "line $count: unparsed line before the first corner: $line"
        }
        lassign $section corner delay
        set group_pattern [dict get {max {^max_delay/setup group \S+$} min {^min_delay/hold group \S+$}} $delay]
        if {[regexp $group_pattern $line]
                || [regexp {^\s*Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]
                || [regexp {^-+$} $line]} {
            continue
        }
        set number {(-?\d+(?:\.\d+)?)}
        if {![regexp "^\\S+ \\(\\S+\\)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)$" $line \
                -> required actual slack verdict]} {
            error "line $count: unparsed line in corner $corner $delay: $line"
        }

        # setup slack is required minus arrival, hold slack the reverse
        set expected [expr {$delay eq "max" ? $required - $actual : $actual - $required}]
        if {abs($expected - $slack) > 0.001} {
            error "line $count: slack $slack does not follow from $required and $actual"
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "line $count: slack $slack marked $verdict"
        }
        dict set slacks $corner $delay [linsert [dict get $slacks $corner $delay] end $slack]
    }

    set worst [dict create]
    foreach corner $corners {
        foreach delay {max min} {
            if {![dict exists $slacks $corner $delay]} {
                error "no section for corner $corner $delay"
            }
            set values [dict get $slacks $corner $delay]
            if {[llength $values] == 0} {
                error "no path in corner $corner $delay"
            }
            dict set worst $corner $delay [tcl::mathfunc::min {*}$values]
        }
    }
    return $worst
}

proc figures::unrouted_nets {text} {
    set found [regexp -all -inline -line {^unrouted nets (\d+)$} $text]
    if {[llength $found] != 2} {
        error "expected one line of unrouted nets, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

proc figures::metric {metrics key} {
    if {![dict exists $metrics $key]} {
        error "metric $key is missing"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "metric $key is not a number: $value"
    }
    return $value
}

proc figures::count_metric {metrics key} {
    set value [metric $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "metric $key is not a count: $value"
    }
    return $value
}

# total power of each corner, in watts, from the report_power tables
proc figures::corner_power {text corners} {
    set start [regexp -indices -line -inline {^\S+ report_power$} $text]
    if {$start eq ""} {
        error "no report_power section"
    }
    set text [string range $text [lindex $start 0 1] end]

    set power [dict create]
    set corner ""
    foreach line [split $text \n] {
        if {[regexp {^Corner: (\S+)$} [string trim $line] -> corner]} {
            set unit_seen 0
            continue
        }
        if {$corner eq ""} {
            continue
        }
        if {[regexp {Power \(Watts\)} $line]} {
            set unit_seen 1
        } elseif {[regexp {^Total\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set total [lindex $fields 4]
            if {!$unit_seen || ![string is double -strict $total]} {
                error "unparsed power line for corner $corner: $line"
            }
            dict set power $corner $total
            set corner ""
        }
    }
    foreach corner $corners {
        if {![dict exists $power $corner]} {
            error "no power table for corner $corner"
        }
    }
    return $power
}

# returns the figures as a list of name and value
proc figures::collect {reports logs corners} {
    set slacks [corner_slacks [read_text $reports/6_corners.rpt] $corners]
    set unrouted [unrouted_nets [read_text $reports/6_corners.rpt]]
    set route [json::json2dict [read_text $logs/5_2_route.json]]
    set final [json::json2dict [read_text $logs/6_report.json]]
    set power [corner_power [read_text $reports/6_finish.rpt] $corners]

    set worst_setup [tcl::mathfunc::min {*}[lmap corner $corners {dict get $slacks $corner max}]]
    set worst_hold [tcl::mathfunc::min {*}[lmap corner $corners {dict get $slacks $corner min}]]

    # the flow's own worst slack covers every corner, so it must agree
    foreach {key value} [list finish__timing__setup__ws $worst_setup finish__timing__hold__ws $worst_hold] {
        set flow_value [metric $final $key]
        if {abs($flow_value - $value) > 0.0011 + 1e-5 * abs($value)} {
            error "$key is $flow_value, but the corner reports give $value"
        }
    }

    set drc [count_metric $route detailedroute__route__drc_errors]
    set antenna [count_metric $route detailedroute__antenna__violating__nets]
    set drv 0
    foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
        incr drv [count_metric $final $key]
    }

    set figures [list worst_slack_ns [format %.4f [expr {min($worst_setup, $worst_hold)}]]]
    foreach corner $corners {
        lappend figures setup_${corner}_ns [format %.4f [dict get $slacks $corner max]]
        lappend figures hold_${corner}_ns [format %.4f [dict get $slacks $corner min]]
    }
    lappend figures violations [expr {$drc + $antenna + $unrouted}] drc_errors $drc \
        antenna_nets $antenna unrouted_nets $unrouted drv_violations $drv
    set totals [lmap corner $corners {dict get $power $corner}]
    lappend figures power_uw [format %.3f [expr {1e6 * [tcl::mathfunc::max {*}$totals]}]]
    foreach corner $corners {
        lappend figures power_${corner}_uw [format %.3f [expr {1e6 * [dict get $power $corner]}]]
    }
    return $figures
}

proc figures::print {figures} {
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set usage "usage: tclsh flow/figures.tcl REPORTS_DIR LOGS_DIR"
    if {[llength $argv] != 2} {
        puts stderr $usage
        exit 2
    }
    if {[catch {figures::collect {*}$argv {slow fast}} result]} {
        puts stderr "flow figures: $result"
        exit 1
    }
    figures::print $result
}
