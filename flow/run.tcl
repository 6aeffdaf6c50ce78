set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source flow/figures.tcl

# cpu seconds of the children that this process has waited for
proc child_cpu {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/platforms/ihp-sg13g2/config.mk]} {
    puts stderr "FLOW_HOME must name an ORFS flow folder with the ihp-sg13g2 platform"
    exit 1
}

# every run starts from the rtl
set work $root/build/flow
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set log $work/flow.log

set start [clock milliseconds]
set cpu_start [child_cpu]
set failed [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2 >& $log
}]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [expr {[child_cpu] - $cpu_start}]

if {$failed} {
    set channel [open $log]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-20 end] \n]
    puts stderr "the flow failed, see $log"
    exit 1
}

set stage ihp-sg13g2/milcor_ctrl/base
if {[catch {figures::collect $work/reports/$stage $work/logs/$stage {slow fast}} result]} {
    puts stderr "flow figures: $result"
    exit 1
}
figures::print $result
puts [format "wall_s = %.0f" $wall]
puts [format "cpu_s = %.0f" $cpu]
