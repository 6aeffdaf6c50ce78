# device sizes, as in cells/pga.sch (w per finger)
set tail_w 0.3
set tail_l 10
set tail_nf 192
set tail_rows 12
set in_w 5
set in_l 1
set in_nf 4
set sink_w 5
set sink_l 10
set sink_nf 2
set casc_w 10
set casc_l 10
set load_w 4
set load_l 10
set mux_w 0.5
set rst_w 0.3
set ref_w 0.3
set bw_w 2
set switch_l 0.13
set unit_c 8.2
set hold_c 25.8
set bw_c 23

# cap array pitch and block origins
set pitch 12
set row_pitch 3.6

set out_dir [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir

drc off
load pga -silent
tech unlock *

# geometry helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# cut sizes and landing pads for via1 to via4, TopVia1 (5) and TopVia2 (6)
array set cut_size {1 0.3 2 0.3 3 0.3 4 0.3 5 0.62 6 1.9}
array set pad_below {1 0.4 2 0.4 3 0.4 4 0.4 5 1.0 6 2.2}
array set pad_above {1 0.4 2 0.4 3 0.4 4 0.4 5 1.64 6 2.2}

proc via {n x y} {
    global cut_size pad_below pad_above
    set b [expr {$pad_below($n) / 2.0}]
    set a [expr {$pad_above($n) / 2.0}]
    set c [expr {$cut_size($n) / 2.0}]
    rect metal$n [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
    rect metal[expr {$n + 1}] [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# a via2 or via1 on a generator's 0.2 um strip or 0.29 um gate pad, no wider than it
proc thin_via {n x y wx wy} {
    rect via$n [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
    rect metal[expr {$n + 1}] [expr {$x - $wx / 2.0 - 0.05}] [expr {$y - $wy / 2.0 - 0.05}] [expr {$x + $wx / 2.0 + 0.05}] [expr {$y + $wy / 2.0 + 0.05}]
}

proc strip_via {x y} {thin_via 2 $x $y 0.2 0.3}
proc gate_via {x y} {thin_via 2 $x $y 0.3 0.2}

# device placement from the kit's generators, abutment box centred on (x, y)

set top pga
array set def_origin {}

proc place {name device x y args} {
    global top def_origin offset def_of
    select clear
    box 0 0 0 0
    eval [list magic::gencell sg13g2::$device $name] $args
    select cell $name
    set bbox [box values]
    set abut [instance list abutment]
    set def [instance list celldef]
    set dx [expr {round(($x - ([lindex $abut 0] + [lindex $abut 2]) / 2.0) * 200) / 200.0}]
    set dy [expr {round(($y - ([lindex $abut 1] + [lindex $abut 3]) / 2.0) * 200) / 200.0}]
    move to [expr {[lindex $bbox 0] + $dx}] [expr {[lindex $bbox 1] + $dy}]
    select cell $name
    set bbox [box values]
    if {![info exists def_origin($def)]} {
        load $def
        select top cell
        set def_origin($def) [lrange [box values] 0 1]
        load $top
    }
    set offset($name) [list [expr {[lindex $bbox 0] - [lindex $def_origin($def) 0]}] [expr {[lindex $bbox 1] - [lindex $def_origin($def) 1]}]]
    set def_of($name) $def
    select clear
}

# centre of a generator's terminal label, in the top cell
proc pin {name label} {
    global top offset def_of
    load $def_of($name)
    box 0 0 0 0
    findlabel $label
    set b [box values]
    load $top
    if {$b eq "0 0 0 0" || $b eq "0.0 0.0 0.0 0.0"} {error "no label $label in $name"}
    list [expr {round((([lindex $b 0] + [lindex $b 2]) / 2.0 + [lindex $offset($name) 0]) * 100) / 100.0}] \
         [expr {round((([lindex $b 1] + [lindex $b 3]) / 2.0 + [lindex $offset($name) 1]) * 100) / 100.0}]
}

# source or drain k of a multi-finger device; the generator leaves the last one unlabelled
proc terminal {name k nf} {
    if {$k < $nf} {
        return [pin $name [expr {$k % 2 ? "S" : "D"}]$k]
    }
    set before [terminal $name [expr {$nf - 1}] $nf]
    set step [expr {[lindex $before 0] - [lindex [terminal $name [expr {$nf - 2}] $nf] 0]}]
    list [expr {[lindex $before 0] + $step}] [lindex $before 1]
}
proc px {name label} {lindex [pin $name $label] 0}
proc py {name label} {lindex [pin $name $label] 1}

proc gate_x {name f nf} {
    expr {([lindex [terminal $name $f $nf] 0] + [lindex [terminal $name [expr {$f + 1}] $nf] 0]) / 2.0}
}

# ring of a guarded device: left, bottom, right, top centre lines
proc ring {name} {
    select cell $name
    set a [instance list abutment]
    select clear
    return $a
}

# capacitor array: Cf in the centre, Cin around it, a ring of dummies

set cf_cell {2 2}
set cin_cells {{1 1} {2 1} {3 1} {3 2} {3 3} {2 3} {1 3} {1 2}}
set dummy_cells {{0 0} {1 0} {2 0} {3 0} {4 0} {4 1} {4 2} {4 3} {4 4} {3 4} {2 4} {1 4} {0 4} {0 3} {0 2} {0 1}}

proc cx {i} {global pitch; expr {$pitch / 2.0 + $pitch * $i}}

foreach cell [concat [list $cf_cell] $cin_cells $dummy_cells] {
    lassign $cell i j
    place c_${i}_$j cap_cmim [cx $i] [cx $j] w $unit_c l $unit_c
}

place ch cap_cmim 78 16 w $hold_c l $hold_c
place cbw cap_cmim 110 16 w $bw_c l $bw_c

# amplifier column: sinks, cascodes, input pair, loads, tail rows; matched pairs side by side

set sink_y 72
set casc_y 86
set pair_y0 100
set load_y 111
set tail_y 120

place m3 sg13_lv_nmos 64 $sink_y w $sink_w l $sink_l nf $sink_nf guard 1
place m4 sg13_lv_nmos 90 $sink_y w $sink_w l $sink_l nf $sink_nf guard 1
place m5 sg13_lv_nmos 70 $casc_y w $casc_w l $casc_l nf 1 guard 1
place m6 sg13_lv_nmos 84 $casc_y w $casc_w l $casc_l nf 1 guard 1
place m7 sg13_lv_pmos 70 $load_y w $load_w l $load_l nf 1 guard 1
place m8 sg13_lv_pmos 84 $load_y w $load_w l $load_l nf 1 guard 1

# input pair, one row: dummy, M1 half, M2, M1 half, dummy, sources shared
set half [expr {$in_nf / 2}]
set pair_nf [expr {2 * $in_nf + 2}]
set fingers [concat dummy [lrepeat $half a] [lrepeat $in_nf b] [lrepeat $half a] dummy]
place pair sg13_lv_pmos 77 $pair_y0 w $in_w l $in_l nf $pair_nf guard 1 conn_gates 0

set tail_row_nf [expr {$tail_nf / $tail_rows}]
for {set r 0} {$r < $tail_rows} {incr r} {
    place m0_$r sg13_lv_pmos 77 [expr {$tail_y + $row_pitch * $r}] w $tail_w l $tail_l nf $tail_row_nf \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
}

place mx0 sg13_lv_nmos 8 68 w $mux_w l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
place mx1 sg13_lv_nmos 8 73 w $mux_w l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
place mr sg13_lv_nmos 54 66 w $rst_w l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
place mv sg13_lv_nmos 70 38 w $ref_w l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
place mb sg13_lv_nmos 127 16 w $bw_w l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1

# capacitor plates

set top_half [expr {($unit_c - 0.4) / 2.0}]
set bottom_half [expr {$unit_c / 2.0 + 0.6}]

proc bridge {layer a b} {
    global top_half bottom_half
    lassign $a i j
    lassign $b k l
    set h [expr {$layer eq "metal6" ? $top_half : $bottom_half}]
    set x1 [cx [expr {min($i, $k)}]]
    set x2 [cx [expr {max($i, $k)}]]
    set y1 [cx [expr {min($j, $l)}]]
    set y2 [cx [expr {max($j, $l)}]]
    if {$j == $l} {
        rect $layer [expr {$x1 + $h - 0.1}] [expr {$y1 - 1.5}] [expr {$x2 - $h + 0.1}] [expr {$y1 + 1.5}]
    } else {
        rect $layer [expr {$x1 - 1.5}] [expr {$y1 + $h - 0.1}] [expr {$x1 + 1.5}] [expr {$y2 - $h + 0.1}]
    }
}

foreach ring_cells [list $cin_cells $dummy_cells] {
    set count [llength $ring_cells]
    for {set n 0} {$n < $count} {incr n} {
        set a [lindex $ring_cells $n]
        set b [lindex $ring_cells [expr {($n + 1) % $count}]]
        bridge metal6 $a $b
        bridge metal5 $a $b
    }
}

# Cf top plate (inn) and Cin top plates (x) leave over the array on TopMetal2
via 6 [cx 2] [cx 2]
vwire metal7 [cx 2] [cx 2] 64 2.2
via 6 [cx 1] [cx 3]
vwire metal7 [cx 1] [cx 3] 64 2.2
stack [cx 1] 64 2 7
stack [cx 2] 64 2 7

# Cin bottom plates (inn) leave on Metal4 under the array
via 4 24 [cx 3]
vwire metal4 24 [cx 3] 64
hwire metal4 24 [cx 2] 64

# Cf bottom plate (fb) through a tab into the gap at its right
rect metal5 [expr {[cx 2] + $bottom_half - 0.1}] [expr {[cx 2] - 1}] 36.4 [expr {[cx 2] + 1}]
via 4 36 [cx 2]
vwire metal4 36 [cx 2] 61
stack 36 61 2 4

# dummies tied to vss at the lower left corner
rect metal6 4.5 -5.1 7.5 [expr {[cx 0] - $top_half + 0.1}]
rect metal5 5.5 -4.5 6.5 [expr {[cx 0] - $bottom_half + 0.1}]
stack 6 -4 2 6

# hold capacitor: top plate inp up to Metal4, bottom plate to vss
rect metal6 76.5 27 79.5 34.1
stack 78 33 4 6
rect metal5 77.5 -4.5 78.5 2.6
stack 78 -4 2 5

# bandwidth capacitor: top plate out, bottom plate bwb to its switch
rect metal6 108.5 26 111.5 34.1
stack 110 33 4 6
rect metal5 122 15 124.5 17
stack 124 16 2 5

# vss bus, with substrate taps beside the switches that no guard ring reaches
hwire metal2 -2 132 -4 0.5
vwire metal2 132 -4 [expr {[lindex [ring m3] 1] + 0.5}] 0.5
vwire metal2 -2 -4 70.5 0.5
vwire metal2 62 -4 40 0.5

proc ptap {x y} {
    rect psd [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect psc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via 1 $x $y
}
ptap -2 70.5
ptap 62 40
ptap 132 20

# input pair: sources and the dummies' ends on tail, drains f1 (M1) and f2 (M2)
set x_f1 74
set x_f2 80
set x_o1 62
set x_out 92
set pair_y [py pair D0]
array set track [list tail [expr {$pair_y + 1.5}] f1 $pair_y f2 [expr {$pair_y - 1.5}]]
array set drain {a f1 b f2}
array set span {}
for {set k 0} {$k <= $pair_nf} {incr k} {
    set left [lindex $fingers [expr {$k - 1}]]
    set right [lindex $fingers $k]
    if {$k == 0 || $k == $pair_nf || $k % 2} {
        set net tail
    } elseif {$left eq $right} {
        set net $drain($left)
    } else {
        error "finger $k joins $left and $right on a drain"
    }
    set x [lindex [terminal pair $k $pair_nf] 0]
    strip_via $x $track($net)
    lappend span($net) $x
}
foreach net {tail f1 f2} x [list 77 $x_f1 $x_f2] {
    set xs [concat $span($net) $x]
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($net)
    via 3 $x $track($net)
}

set gate_top [py pair G0]
set gate_bottom [expr {2 * $pair_y - $gate_top}]
set a_gates {}
set b_gates {}
for {set f 0} {$f < $pair_nf} {incr f} {
    set x [px pair G$f]
    switch [lindex $fingers $f] {
        a {gate_via $x $gate_top; lappend a_gates $x}
        b {gate_via $x $gate_bottom; lappend b_gates $x}
    }
}
hwire metal3 [lindex $a_gates 0] [lindex $a_gates end] $gate_top
hwire metal3 [lindex $b_gates 0] [lindex $b_gates end] $gate_bottom

# dummy gates to their outer ends, ring to tail
foreach {f k} [list 0 0 [expr {$pair_nf - 1}] $pair_nf] {
    set xg [px pair G$f]
    set xt [lindex [terminal pair $k $pair_nf] 0]
    rect metal2 [expr {min($xt, $xg) - 0.1}] [expr {$gate_top - 0.42}] [expr {max($xt, $xg) + 0.1}] [expr {$gate_top + 0.145}]
}
lassign [ring pair] left bottom right ring_top
rect metal1 [expr {$left - 0.05}] [expr {$pair_y - 0.2}] [expr {[lindex [terminal pair 0 $pair_nf] 0] + 0.05}] [expr {$pair_y + 0.2}]
rect metal1 [expr {[lindex [terminal pair $pair_nf $pair_nf] 0] - 0.05}] [expr {$pair_y - 0.2}] [expr {$right + 0.05}] [expr {$pair_y + 0.2}]

# inn to the M2 gates, inp to the M1 gates
via 3 77 $gate_bottom
vwire metal4 77 64 $gate_bottom
set xa [lindex $a_gates 0]
set y_inp [expr {$gate_top + 2.3}]
vwire metal3 $xa $gate_top $y_inp
hwire metal3 66 $xa $y_inp
via 3 66 $y_inp
vwire metal4 66 33 $y_inp
hwire metal4 66 78 33

# sinks M3 and M4: drains on f1 and f2, sources to the vss rings
foreach {name xtrack xvss} [list m3 $x_f1 52.2 m4 $x_f2 101.8] {
    set y [py $name D0]
    set xs {}
    for {set k 0} {$k <= $sink_nf} {incr k} {
        set x [lindex [terminal $name $k $sink_nf] 0]
        if {$k % 2} {strip_via $x [expr {$y - 1}]; lappend xs $x} else {strip_via $x [expr {$y + 1}]}
    }
    hwire metal3 [lindex [terminal $name 0 $sink_nf] 0] [lindex [terminal $name $sink_nf $sink_nf] 0] [expr {$y + 1}] 0.4
    via 3 $xtrack [expr {$y + 1}]
    hwire metal3 $xvss [lindex $xs [expr {$xvss < $xtrack ? 0 : "end"}]] [expr {$y - 1}]
    stack $xvss [expr {$y - 1}] 1 3
    rect metal1 [expr {$xvss - 0.15}] [expr {[lindex [ring $name] 1] + 0.3}] [expr {$xvss + 0.15}] [expr {$y - 1}]
    for {set f 0} {$f < $sink_nf} {incr f} {
        gate_via [px $name G$f] [py $name G$f]
        vwire metal3 [px $name G$f] [py $name G$f] [expr {$y + 5}]
    }
}
set y_vbn [expr {[py m3 D0] + 5}]
hwire metal3 [px m3 G0] [px m4 G[expr {$sink_nf - 1}]] $y_vbn
via 2 66 $y_vbn

# vss: sink rings bridged and taken to the bus, cascode rings down to the sink rings
set y_bridge [expr {[lindex [ring m3] 1] + 0.5}]
rect metal1 [expr {[lindex [ring m3] 2] - 0.1}] [expr {$y_bridge - 0.2}] [expr {[lindex [ring m4] 0] + 0.1}] [expr {$y_bridge + 0.2}]
rect metal1 52.05 [expr {$y_bridge - 0.2}] [expr {[lindex [ring m3] 0] + 0.1}] [expr {$y_bridge + 0.2}]
rect metal1 [expr {[lindex [ring m4] 2] - 0.1}] [expr {$y_bridge - 0.2}] 132.2 [expr {$y_bridge + 0.2}]
via 1 132 $y_bridge
rect metal1 [expr {[lindex [ring m5] 2] - 0.1}] [expr {$casc_y - 4.2}] [expr {[lindex [ring m6] 0] + 0.1}] [expr {$casc_y - 3.8}]
foreach {name x} {m5 66 m6 88} {
    rect metal1 [expr {$x - 0.15}] [expr {[lindex [ring m3] 3] - 0.05}] [expr {$x + 0.15}] [expr {[lindex [ring $name] 1] + 0.05}]
}

# cascodes M5 (o1 left, f1 right) and M6 (f2 left, out right)
set y [py m5 D]
strip_via [px m5 S] $y
hwire metal3 $x_f1 [px m5 S] $y
via 3 $x_f1 $y
strip_via [px m6 D] $y
hwire metal3 [px m6 D] $x_f2 $y
via 3 $x_f2 $y
vwire metal4 $x_f1 [expr {[py m3 D0] + 1}] $track(f1)
vwire metal4 $x_f2 [expr {[py m4 D0] + 1}] $track(f2)
strip_via [px m5 D] [expr {$y + 2}]
hwire metal3 $x_o1 [px m5 D] [expr {$y + 2}]
via 3 $x_o1 [expr {$y + 2}]
strip_via [px m6 S] [expr {$y + 2}]
hwire metal3 [px m6 S] $x_out [expr {$y + 2}]
via 3 $x_out [expr {$y + 2}]
foreach name {m5 m6} {
    gate_via [px $name G] [py $name G]
    vwire metal3 [px $name G] [py $name G] [expr {[py $name G] + 1.8}]
}
set y_vbnc [expr {[py m5 G] + 1.8}]
hwire metal3 [px m5 G] [px m6 G] $y_vbnc
via 2 [px m5 G] $y_vbnc

# loads M7 (o1 diode left, vdd right) and M8 (vdd left, out right)
set y [py m7 D]
strip_via [px m7 D] $y
hwire metal3 $x_o1 [px m7 D] $y
via 3 $x_o1 $y
vwire metal4 $x_o1 [expr {[py m5 D] + 2}] $y
rect metal2 [expr {[px m7 D] - 0.1}] [expr {$y + $load_w / 2.0 - 0.2}] [expr {[px m7 D] + 0.5}] [expr {[py m7 G] + 0.145}]
set y_o1 [expr {[py m7 G] + 1.8}]
foreach {name x} [list m7 [px m7 S] m8 [px m8 D]] {
    strip_via $x $y
    via 3 $x $y
    gate_via [px $name G] [py $name G]
    vwire metal3 [px $name G] [py $name G] $y_o1
}
rect metal1 [expr {[px m7 S] - 0.05}] [expr {$y - 0.2}] [expr {[lindex [ring m7] 2] + 0.05}] [expr {$y + 0.2}]
rect metal1 [expr {[lindex [ring m8] 0] - 0.05}] [expr {$y - 0.2}] [expr {[px m8 D] + 0.05}] [expr {$y + 0.2}]
hwire metal3 [px m7 G] [px m8 G] $y_o1
strip_via [px m8 S] $y
hwire metal3 [px m8 S] $x_out $y
via 3 $x_out $y
vwire metal4 $x_out 33 $y
hwire metal4 110 $x_out 33

# tail source rows: drains down to a metal1 bus, sources up to a metal2 bus over an n-well tap
set first [terminal m0_0 0 $tail_row_nf]
set last [terminal m0_0 $tail_row_nf $tail_row_nf]
set x_vbp [expr {[lindex $first 0] - 1.5}]
for {set r 0} {$r < $tail_rows} {incr r} {
    set yd [py m0_$r D0]
    set yg [py m0_$r G]
    set ysb [expr {$yg + 1.0}]
    set x0 [lindex [terminal m0_$r 0 $tail_row_nf] 0]
    set xn [lindex [terminal m0_$r $tail_row_nf $tail_row_nf] 0]
    for {set k 0} {$k <= $tail_row_nf} {incr k} {
        set x [lindex [terminal m0_$r $k $tail_row_nf] 0]
        if {$k % 2} {
            rect metal1 [expr {$x - 0.2}] [expr {$yd - 0.8}] [expr {$x + 0.2}] $yd
            via 1 $x [expr {$yd - 0.5}]
            vwire metal2 $x [expr {$yd - 0.5}] $ysb
        } else {
            vwire metal1 $x [expr {$yd - 1.4}] [expr {$yd - 0.13}] 0.26
        }
    }
    hwire metal1 $x0 $xn [expr {$yd - 1.4}] 0.4
    hwire metal2 [lindex [terminal m0_$r 1 $tail_row_nf] 0] [lindex [terminal m0_$r [expr {$tail_row_nf - 1}] $tail_row_nf] 0] $ysb 0.5
    rect nsd [expr {$x0 - 0.5}] [expr {$ysb - 0.3}] [expr {$xn + 0.5}] [expr {$ysb + 0.3}]
    rect nsc [expr {$x0 - 0.3}] [expr {$ysb - 0.1}] [expr {$xn + 0.3}] [expr {$ysb + 0.1}]
    rect metal1 [expr {$x0 - 0.4}] [expr {$ysb - 0.2}] [expr {$xn + 0.4}] [expr {$ysb + 0.2}]
    for {set f 0} {$f < $tail_row_nf} {incr f} {via 1 [gate_x m0_$r $f $tail_row_nf] $ysb}
    rect metal1 $x_vbp [expr {$yg - 0.08}] [gate_x m0_$r 0 $tail_row_nf] [expr {$yg + 0.08}]
    via 1 $x_vbp $yg
    stack 77 [expr {$yd - 1.4}] 1 4
    foreach x [list [px m7 S] [px m8 D]] {stack $x $ysb 2 4}
}
set y_first [py m0_0 G]
vwire metal2 $x_vbp $y_first $yg
vwire metal4 77 $track(tail) [expr {$yd - 1.4}]
foreach x [list [px m7 S] [px m8 D]] {vwire metal4 $x [py m7 D] $ysb}
rect nwell [expr {[lindex $first 0] - 2.5}] [expr {[py m0_0 D0] - 1.0}] [expr {[lindex $last 0] + 2.5}] [expr {$ysb + 0.9}]

# input switches, reset, reference sample and bandwidth switches: drain left, source right, gate up
proc switch_pins {name} {
    global sw
    set sw($name,d) [list [expr {[px $name D] - 1.5}] [py $name D]]
    set sw($name,s) [list [expr {[px $name S] + 1.5}] [py $name S]]
    set sw($name,g) [list [px $name G] [expr {[py $name G] + 0.9}]]
    hwire metal1 [px $name D] [lindex $sw($name,d) 0] [py $name D] 0.16
    hwire metal1 [px $name S] [lindex $sw($name,s) 0] [py $name S] 0.16
    vwire metal1 [px $name G] [py $name G] [lindex $sw($name,g) 1] 0.2
    foreach end {d s g} {via 1 {*}$sw($name,$end)}
}
foreach name {mx0 mx1 mr mv mb} {switch_pins $name}

lassign $sw(mx0,s) xs y0
set y1 [lindex $sw(mx1,s) 1]
vwire metal2 $xs $y0 $y1
hwire metal2 $xs [cx 1] $y0
vwire metal2 [cx 1] 64 $y0
foreach end {mx0,d mx1,d mx0,g mx1,g} {hwire metal2 2 {*}$sw($end)}

hwire metal3 [cx 2] 77 64
via 3 77 64
lassign $sw(mr,d) x y
vwire metal2 $x 64 $y
via 2 $x 64
lassign $sw(mr,s) x y
hwire metal2 $x $x_out $y
stack $x_out $y 2 4
lassign $sw(mr,g) x y
hwire metal2 $x [expr {$x + 2}] $y

lassign $sw(mv,d) x y
hwire metal2 66 $x $y
stack 66 $y 2 4
lassign $sw(mv,s) x y
hwire metal2 $x [expr {$x + 2}] $y
lassign $sw(mv,g) x y
hwire metal2 $x [expr {$x + 2}] $y

lassign $sw(mb,d) x y
hwire metal2 124 $x $y
lassign $sw(mb,s) x y
hwire metal2 $x 132 $y
lassign $sw(mb,g) x y
hwire metal2 $x [expr {$x + 2}] $y

# vbpc has no device in the cell
rect metal2 -10.2 99.8 -9.8 100.2

# ports in the schematic's order
proc port_label {name x y} {
    box $x $y $x $y
    label $name c metal2
    port make
}
port_label sense 2.5 [lindex $sw(mx0,d) 1]
port_label refr 2.5 [lindex $sw(mx1,d) 1]
port_label mux_sense 2.5 [lindex $sw(mx0,g) 1]
port_label mux_refr 2.5 [lindex $sw(mx1,g) 1]
port_label pga_rst [expr {[lindex $sw(mr,g) 0] + 1.5}] [lindex $sw(mr,g) 1]
port_label ref_smp [expr {[lindex $sw(mv,g) 0] + 1.5}] [lindex $sw(mv,g) 1]
port_label bw_lo [expr {[lindex $sw(mb,g) 0] + 1.5}] [lindex $sw(mb,g) 1]
port_label vcm [expr {[lindex $sw(mv,s) 0] + 1.5}] [lindex $sw(mv,s) 1]
port_label out 90 [lindex $sw(mr,s) 1]
port_label fb 36 61
port_label vbp $x_vbp $y_first
port_label vbpc -10 100
port_label vbn 66 $y_vbn
port_label vbnc [px m5 G] $y_vbnc
port_label vdd 77 $ysb
port_label vss 60 -4

select top cell
writeall force
gds write pga.gds
quit -noprompt
