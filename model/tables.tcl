#!/usr/bin/env tclsh
# tclsh model/tables.tcl noise|transfer|calibration ?--params FILE? ?--frames N?

set usage "usage: tclsh model/tables.tcl noise|transfer|calibration ?--params FILE? ?--frames N?"
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[llength $argv] < 1 || [lindex $argv 0] ni {noise transfer calibration} || [llength $argv] % 2 != 1} {
    puts stderr $usage
    exit 2
}
set table [lindex $argv 0]
set params tests/cases/model/tt.params
set frames 1000
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        --params {set params $value}
        --frames {set frames $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {![string is integer -strict $frames] || $frames < 2} {
    puts stderr "tables: --frames must be an integer of at least 2"
    exit 2
}

proc fail {message} {
    puts stderr "tables: $message"
    exit 1
}

# the model's own figures, for the estimate and the trim's range
proc read_params {path} {
    set values [dict create]
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        set line [string trim [lindex [split $line #] 0]]
        if {$line ne ""} {
            dict set values [lindex $line 0] [lindex $line 1]
        }
    }
    close $channel
    return $values
}

# runs the model and returns its figures; a failed run stops the table
proc model {args} {
    global params
    if {[catch {exec tclsh model/run.tcl --params $params {*}$args 2>@1} output]} {
        fail "model/run.tcl $args failed:\n$output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set values [read_params $params]
set unit [expr {([dict get $values int_unit_a] + [dict get $values int_unit_b]) / 2.0}]
set channel_gain [expr {[dict get $values pga_gain] * 16 * $unit}]

switch -- $table {
    noise {
        # The estimate takes the model's own spectrum, K_TH + K_1F / f^E through
        # the first-order roll-off, and the kT/C that the model draws, as
        # capacitors sampled once: the bank twice in every transfer (variance
        # 64 k^2 kT / C_unit at vout for any M), Cf at reset, and the offset
        # store, which adds k n of its error in every transfer (32 k in all).
        set bank [expr {[dict get $values cap_unit] / (64.0 * $unit * $unit)}]
        set store [expr {[dict get $values cap_store] / pow(32.0 * $unit, 2)}]
        file mkdir build/model
        set misses 0
        set best ""
        puts [format "%-4s %-3s %12s %15s %10s" M bw model_uv estimate_uv diff_pct]
        foreach bw {0 1} {
            set fc [dict get $values pga_fc_bw$bw]
            set spectrum build/model/spectrum_bw$bw.txt
            set channel [open $spectrum w]
            for {set point 0} {$point <= 140} {incr point} {
                set f [expr {pow(10.0, $point / 20.0)}]
                set power [expr {([dict get $values noise_kth] + [dict get $values noise_k1f] \
                    / pow($f, [dict get $values noise_e])) / (1.0 + pow($f / $fc, 2))}]
                puts $channel [format "%.6e %.6e" $f [expr {sqrt($power)}]]
            }
            close $channel
            foreach m {1 2 4 8 16} {
                set figures [model --rsense 20000 --m $m --bw $bw --frames $frames --seed 1]
                set noise [dict get $figures noise_uv]
                if {[catch {exec python3 -m noise --spectrum $spectrum --m $m --fc $fc --gain 8 \
                        --cap $bank:1 --cap [dict get $values cap_feedback]:1 --cap $store:1 \
                        --temp-c [dict get $values temp] 2>/dev/null} output]} {
                    fail "the noise integrator failed at M = $m, bw = $bw:\n$output"
                }
                if {![regexp -line {^noise_uv = (\S+)$} $output -> estimate]} {
                    fail "the noise integrator printed no noise_uv at M = $m, bw = $bw"
                }
                set difference [expr {($noise - $estimate) / $estimate * 100}]
                set verdict ""
                if {abs($difference) > 10} {
                    set verdict "  miss: model $noise uV, estimate $estimate uV"
                    incr misses
                }
                puts [format "%-4d %-3d %12.2f %15.2f %10.1f%s" $m $bw $noise $estimate $difference $verdict]
                if {$best eq "" || $noise < [lindex $best 0]} {
                    set best [list $noise $m $bw]
                }
            }
        }
        lassign $best noise m bw
        puts "best_noise_uv = $noise (M = $m, bw = $bw)"
        puts "frames = $frames, statistical uncertainty of each model figure about [format %.1f [expr {100 / sqrt(2.0 * $frames)}]] %"
        puts "misses = $misses"
        exit [expr {$misses > 0}]
    }

    transfer {
        # noise-free readings at M = 8, high bandwidth, after one calibration each
        set points {}
        for {set ohm 0} {$ohm <= 20000} {incr ohm 1000} {
            set figures [model --rsense $ohm --m 8 --bw 1 --noise 0]
            lappend points $ohm [dict get $figures reading_mv]
        }
        set n 0
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach {x y} $points {
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
        set offset [expr {($sy - $slope * $sx) / $n}]
        set worst 0.0
        puts [format "%-8s %12s %16s" ohm reading_mv deviation_pct_fs]
        foreach {x y} $points {
            set deviation [expr {($y - $offset - $slope * $x) / 500.0 * 100}]
            puts [format "%-8d %12.4f %16.4f" $x $y $deviation]
            if {abs($deviation) > abs($worst)} {
                set worst $deviation
            }
        }
        puts [format "slope_mv_per_kohm = %.5f" [expr {$slope * 1000}]]
        puts [format "offset_mv = %.4f" $offset]
        puts [format "worst_deviation_pct_fs = %.4f" $worst]
    }

    calibration {
        # the table is scaled so that the channel needs a trim of s from
        # mid-code; the reading is a noise-free 20 kOhm at M = 8
        set middle [expr {([dict get $values exc_31] + [dict get $values exc_32]) / 2.0}]
        set needed [expr {0.5 / ($channel_gain * 20000.0)}]
        puts [format "%-8s %6s %6s %12s %10s" spread_pct ready code reading_mv error_pct]
        for {set step -15} {$step <= 15} {incr step} {
            set scale [expr {$needed / ($middle * (1.0 + $step / 100.0))}]
            if {[catch {exec tclsh model/run.tcl --params $params --rsense 20000 --m 8 --bw 1 \
                    --noise 0 --exc-scale $scale 2>@1} output]} {
                set ready 0
            } else {
                set ready 1
            }
            set figures [dict create]
            foreach line [split $output \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                    dict set figures $name $value
                }
            }
            if {![dict exists $figures trim_code]} {
                fail "no trim code at a spread of $step %:\n$output"
            }
            if {$ready} {
                set reading [dict get $figures reading_mv]
                puts [format "%-8d %6d %6d %12.4f %10.4f" $step 1 [dict get $figures trim_code] \
                    $reading [expr {($reading - 500.0) / 5.0}]]
            } else {
                puts [format "%-8d %6d %6d %12s %10s" $step 0 [dict get $figures trim_code] - -]
            }
        }
    }
}
