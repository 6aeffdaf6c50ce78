#!/usr/bin/env tclsh
# tclsh model/run.tcl --params FILE --rsense OHM --m M --bw B ?--frames N? ?--seed S?
#     ?--rrefr OHM? ?--exc-scale X? ?--noise 0|1?

set usage "usage: tclsh model/run.tcl --params FILE --rsense OHM --m M --bw B\
    ?--frames N? ?--seed S? ?--rrefr OHM? ?--exc-scale X? ?--noise 0|1?"

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# options
set options [dict create frames 0 seed "" rrefr 20000 exc-scale 1 noise 1]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    set name [string range $option 2 end]
    if {[string range $option 0 1] ne "--" || $name ni {params rsense m bw frames seed rrefr exc-scale noise}} {
        puts stderr "model: unknown option $option"
        puts stderr $usage
        exit 2
    }
    dict set options $name $value
}
foreach name {params rsense m bw} {
    if {![dict exists $options $name]} {
        puts stderr "model: --$name is required"
        puts stderr $usage
        exit 2
    }
}
dict with options {}
foreach {name text} [list rsense $rsense rrefr $rrefr exc-scale ${exc-scale}] {
    if {![string is double -strict $text] || $text < 0} {
        fail "--$name must be a number of at least 0, got '$text'"
    }
}
if {${exc-scale} <= 0} {
    fail "--exc-scale must be positive"
}
if {$m ni {1 2 4 8 16}} {
    fail "--m must be 1, 2, 4, 8 or 16, got '$m'"
}
if {$bw ni {0 1}} {
    fail "--bw must be 0 or 1, got '$bw'"
}
if {![string is integer -strict $frames] || $frames < 0 || $frames == 1} {
    fail "--frames must be an integer of at least 2, got '$frames'"
}
if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
    fail "--seed must be a positive integer, got '$seed'"
}
if {$noise ni {0 1}} {
    fail "--noise must be 0 or 1, got '$noise'"
}
if {![file isfile $params]} {
    fail "no params file $params"
}
set params [file normalize $params]

# the image is built once and renamed into place, because several corners
# may start this runner at the same time
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set sources {
    model/milcor_noise.sv model/milcor_channel.sv model/tb_reading.sv
    rtl/milcor_seq.sv rtl/milcor_search.sv rtl/milcor_ctrl.sv
}
set image build/model/tb_reading.vvp
set stale [expr {![file exists $image]}]
foreach source $sources {
    if {!$stale && [file mtime $source] > [file mtime $image]} {
        set stale 1
    }
}
if {$stale} {
    file mkdir build/model
    set partial $image.[pid]
    if {[catch {exec iverilog -g2012 -o $partial -s tb_reading {*}$sources 2>@1} output]} {
        file delete $partial
        fail "the model does not compile:\n$output"
    }
    file rename -force $partial $image
}

# run
set plusargs [list +params=$params +rsense=$rsense +rrefr=$rrefr +m=$m +bw=$bw \
    +exc_scale=${exc-scale} +noise=$noise]
if {$frames > 0} {
    lappend plusargs +frames=$frames
}
if {$seed ne ""} {
    lappend plusargs +seed=$seed
}
set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]

set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
if {$status} {
    foreach line [split $output \n] {
        if {![regexp {^\w+ = } $line] && ![regexp {\$finish called|child process exited} $line] && [string trim $line] ne ""} {
            puts stderr $line
        }
    }
    fail "the model run failed"
}

set wanted {reading_mv trim_code ready}
if {$frames > 0} {
    lappend wanted noise_uv
}
foreach name $wanted {
    if {[dict exists $figures $name]} {
        puts "$name = [dict get $figures $name]"
    }
}
if {![dict exists $figures ready] || [dict get $figures ready] ne "1"} {
    fail "ready did not rise"
}
foreach name $wanted {
    if {![dict exists $figures $name]} {
        fail "the model printed no $name"
    }
}
