#!/usr/bin/env tclsh
# run from the project root: tclsh tests/rtl/run.tcl [--signoff]

# signoff voids a run whose command exits non-zero, so under --signoff every
# verdict reaches a row as a figure instead: the reset cases as
# unknown_outputs (logic_reset) and every other case as failures (logic_bench)
if {$argv ni {{} --signoff}} {
    puts stderr "usage: tclsh tests/rtl/run.tcl \[--signoff\]"
    exit 2
}
set signoff [expr {$argv eq "--signoff"}]
set reset_cases {reset seq_reset}

# d_cosim decks load build/rtl/*.vvp while other benches run, so the tests
# compile their own copies here and never touch that folder
set build build/rtl_tests
set here tests/rtl
file mkdir $build
if {![info exists env(TMPDIR)]} {
    set env(TMPDIR) /tmp
}

set ctrl_sources {rtl/milcor_seq.sv rtl/milcor_search.sv rtl/milcor_ctrl.sv}
set seq_sources {rtl/milcor_seq.sv}

# d_cosim maps ports by position
set ports(milcor_ctrl) {
    INPUT clk 1 INPUT en 1 INPUT msel 3 INPUT bw 1 INPUT cmp 1
    OUTPUT ready 1 OUTPUT trim 6 OUTPUT half 1 OUTPUT exc_on 1 OUTPUT refsel 1
    OUTPUT dis 1 OUTPUT pga_rst 1 OUTPUT int_rst 1 OUTPUT bw_q 1 OUTPUT strobe 1
    OUTPUT a_lp 1 OUTPUT a_lz 5 OUTPUT a_ls 5 OUTPUT a_rz 5 OUTPUT a_rs 5
    OUTPUT b_lp 1 OUTPUT b_lz 5 OUTPUT b_ls 5 OUTPUT b_rz 5 OUTPUT b_rs 5
}
set ports(milcor_seq) {
    INPUT clk 1 INPUT en 1 INPUT msel 3 INPUT bw 1 INPUT cmp 1
    INPUT trim_in 6 INPUT half_in 1 INPUT cal 1 INPUT trim_ok 1
    OUTPUT ready 1 OUTPUT exc_on 1 OUTPUT refsel 1
    OUTPUT dis 1 OUTPUT pga_rst 1 OUTPUT int_rst 1 OUTPUT bw_q 1 OUTPUT strobe 1
    OUTPUT a_lp 1 OUTPUT a_lz 5 OUTPUT a_ls 5 OUTPUT a_rz 5 OUTPUT a_rs 5
    OUTPUT b_lp 1 OUTPUT b_lz 5 OUTPUT b_ls 5 OUTPUT b_rz 5 OUTPUT b_rs 5
}

set benches {
    tb_ctrl {rtl/milcor_seq.sv rtl/milcor_search.sv rtl/milcor_ctrl.sv tests/rtl/tb_ctrl.sv} {
        reset normal_reference low_rail low_rail_passes high_rail missing_reference
        bw_change_after_ready bw_change_in_search
        frame_shape_msel0 frame_shape_msel1 frame_shape_msel2 frame_shape_msel3
        frame_shape_msel4 frame_shape_msel7 msel_change_at_reset en_low_mid_frame
        open_comparator bw_change_to_missing_reference
    }
    tb_seq {rtl/milcor_seq.sv tests/rtl/tb_seq.sv} {
        seq_reset seq_fixed_code seq_bw_change
    }
    tb_logic {model/milcor_noise.sv model/milcor_channel.sv rtl/milcor_seq.sv rtl/milcor_search.sv
              rtl/milcor_ctrl.sv tests/logic/tb_logic.sv} {
        search_spread_minus15 search_spread_minus10 search_spread_minus5 search_spread_zero
        search_spread_plus5 search_spread_plus10 search_spread_plus15 rail_low rail_high
        refr_open bw_change_recalibrates en_toggled_mid_frame
        msel_0 msel_1 msel_2 msel_3 msel_4 msel_5 msel_6 msel_7
        reading_0k reading_5k reading_10k reading_15k reading_20k bank_rules
    }
}

# the logic bench runs the controller around the channel model, noise-free,
# and builds into its own folder
set bench_folder [dict create tb_logic build/logic]
set bench_plusargs [dict create tb_logic {+params=tests/cases/model/tt.params +noise=0}]

set results {}
set unknown_total 0

proc record {name ok detail} {
    global results
    lappend results $name $ok $detail
}

# returns {status output}, status 0 only on a clean exit
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list 1 $output]
        }
    }
    return [list $status $output]
}

proc first_line {text} {
    set lines [split [string trim $text] \n]
    return [lindex $lines 0]
}

# d_cosim tops, own copies for the port check
foreach top {milcor_ctrl milcor_seq} sources [list $ctrl_sources $seq_sources] {
    set image $build/$top.vvp
    file delete $image
    lassign [run iverilog -g2012 -o $image -s $top {*}$sources] status output
    if {$status || ![file exists $image]} {
        record compile_$top 0 [first_line $output]
        record ports_$top 0 "no compiled image"
        continue
    }
    record compile_$top 1 ""

    set channel [open $image]
    set found {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp "^S_\\S+ \\.scope module, \"$top\" \"$top\"" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\s*\.port_info \d+ /(\w+) (\d+) "(\w+)";} $line -> direction width name]} {
            lappend found $direction $name $width
        } elseif {$inside && [string match "S_*" $line]} {
            break
        }
    }
    close $channel
    if {$found eq [string trim [regsub -all {\s+} $ports($top) " "]]} {
        record ports_$top 1 ""
    } else {
        record ports_$top 0 "compiled order is $found"
    }
}

# synthesis read
foreach top {milcor_ctrl milcor_seq} sources [list $ctrl_sources $seq_sources] {
    set script "read_slang [join $sources]; hierarchy -check -top $top; synth -top $top;\
        check -assert; select -assert-none t:\$_DLATCH*"
    lassign [run yosys -q -l $build/synth_$top.log -p $script] status output
    if {$status} {
        set detail [first_line $output]
        if {$detail eq ""} {
            set detail "see $build/synth_$top.log"
        }
        record synth_$top 0 $detail
    } else {
        record synth_$top 1 ""
    }
}

# testbenches
foreach {bench sources cases} $benches {
    set folder $build
    if {[dict exists $bench_folder $bench]} {
        set folder [dict get $bench_folder $bench]
        file mkdir $folder
    }
    set plusargs {}
    if {[dict exists $bench_plusargs $bench]} {
        set plusargs [dict get $bench_plusargs $bench]
    }
    set image $folder/$bench.vvp
    file delete $image
    lassign [run iverilog -g2012 -I $here -o $image -s $bench {*}$sources] status output
    if {$status || ![file exists $image]} {
        foreach name $cases {
            record $name 0 "$bench does not compile: [first_line $output]"
        }
        continue
    }

    lassign [run vvp -n $image {*}$plusargs] status output
    set seen {}
    set done 0
    set unknown_seen 0
    foreach line [split $output \n] {
        if {[regexp {^(pass|fail) (\S+?):?(?: (.*))?$} $line -> verdict name detail]} {
            if {$name ni $cases} {
                puts $line
                record $name 0 "not a case of $bench"
                continue
            }
            lappend seen $name
            record $name [expr {$verdict eq "pass"}] $detail
        } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> count]} {
            incr unknown_total $count
            set unknown_seen 1
        } elseif {$line eq "done"} {
            set done 1
        } elseif {[regexp {^failures = \d+$} $line]} {
            # recounted below from the verdicts
        } elseif {[string trim $line] ne "" && ![string match "*\$finish called*" $line]} {
            puts "$bench: $line"
        }
    }
    foreach name $cases {
        if {$name ni $seen} {
            record $name 0 "no result from $bench"
        }
    }
    if {$status || !$done} {
        record ${bench}_complete 0 "$bench stopped before its end"
    }
    if {!$unknown_seen} {
        record ${bench}_unknown_outputs 0 "$bench printed no unknown_outputs"
    }
}

# listed misses
set listed {}
if {[file exists $here/known_misses.txt]} {
    set channel [open $here/known_misses.txt]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set listed [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $channel
}

set passed 0
set failed 0
set blocking 0
set counted 0
foreach {name ok detail} $results {
    if {$ok} {
        incr passed
        if {[dict exists $listed $name]} {
            puts "pass $name (listed as a miss, now passes)"
        } else {
            puts "pass $name"
        }
    } elseif {[dict exists $listed $name]} {
        incr failed
        incr counted
        puts "listed miss $name: $detail ([dict get $listed $name])"
    } else {
        incr failed
        if {$name ni $reset_cases} {
            incr counted
        }
        incr blocking
        puts "fail $name: $detail"
    }
}

puts "unknown_outputs = $unknown_total"
puts "failures = $counted"
puts "$passed passed, $failed failed"
exit [expr {!$signoff && $blocking > 0}]
