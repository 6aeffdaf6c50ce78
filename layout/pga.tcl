# device sizes, as in cells/pga.sch (w per finger, nf fingers)
set tail_w 4.8
set tail_l 10
set tail_nf 18
set tail_rows 1
set in_w 5
set in_l 1
set in_nf 8
set sink_w 1.1
set sink_l 10
set sink_nf 11
set casc_w 2
set casc_l 2
set load_w 2
set load_l 10
set mux_w 0.5
set rst_w 1
set ref_w 0.3
set bw_w 2
set switch_l 0.13
set unit_c 11.6
set hold_c 36.5
set load_c 28
set bw_c 15.6

# unit pitch leaves 2.6 um between bottom plates and 4.2 um between top plates
set pitch [expr {$unit_c + 3.8}]
set row_pitch [expr {$tail_w + 3.3}]
set gap 1.5

if {$tail_nf % $tail_rows} {error "$tail_nf tail fingers do not fill $tail_rows rows"}
set tail_row_nf [expr {$tail_nf / $tail_rows}]

set draw_tcl [file normalize layout/draw.tcl]
set out_dir [file normalize build/layout]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir

drc off
load pga -silent
tech unlock *

set top pga
set wire_w 0.3
source $draw_tcl

# source and drain tracks inside a w wide finger: clear of each other, of the strip ends and of the top gate pads
proc track_high {w} {expr {min(1.0, $w / 2.0 - 0.33)}}
proc track_low {w} {expr {-min(1.0, $w / 2.0 - 0.25)}}

# capacitor array: Cf in the centre, Cin around it, a ring of dummies

set cf_cell {2 2}
set cin_cells {{1 1} {2 1} {3 1} {3 2} {3 3} {2 3} {1 3} {1 2}}
set dummy_cells {{0 0} {1 0} {2 0} {3 0} {4 0} {4 1} {4 2} {4 3} {4 4} {3 4} {2 4} {1 4} {0 4} {0 3} {0 2} {0 1}}
set array_w [expr {5 * $pitch}]
set y_stack [expr {$array_w + 4}]

proc cx {i} {global pitch; expr {$pitch / 2.0 + $pitch * $i}}

foreach cell [concat [list $cf_cell] $cin_cells $dummy_cells] {
    lassign $cell i j
    place c_${i}_$j cap_cmim [cx $i] [cx $j] w $unit_c l $unit_c
}

# hold, load and bandwidth capacitors in a row, bottom plates level, top plates taken up to one height
proc plate {c} {expr {$c / 2.0 + 0.6}}
set ch_x [expr {$array_w + 4.5 + [plate $hold_c]}]
set cl_x [expr {$ch_x + [plate $hold_c] + 6.4 + [plate $load_c]}]
set cbw_x [expr {$cl_x + [plate $load_c] + 6.4 + [plate $bw_c]}]
set y_caps [expr {2.5 + 2 * max([plate $hold_c], [plate $load_c], [plate $bw_c]) + 3.5}]
# the generator stops at 30 um sides, while the deck allows 5625 um2 a device (MIM.g)
foreach {name x c} [list ch $ch_x $hold_c cl $cl_x $load_c cbw $cbw_x $bw_c] {
    set y [expr {2.5 + [plate $c]}]
    place $name cap_cmim $x $y w $c l $c wmax 75 lmax 75
    rect metal6 [expr {$x - 1.5}] [expr {$y + ($c - 0.4) / 2.0 - 1.5}] [expr {$x + 1.5}] [expr {$y_caps + 0.82}]
    stack $x $y_caps 4 6
}
foreach x [list $ch_x $cl_x] {
    rect metal5 [expr {$x - 0.5}] -4.5 [expr {$x + 0.5}] 2.6
    stack $x -4 2 5
}
set bw_y [expr {2.5 + [plate $bw_c]}]
set x_bwb [expr {$cbw_x + [plate $bw_c] + 1.9}]
rect metal5 [expr {$cbw_x + [plate $bw_c] - 0.1}] [expr {$bw_y - 1}] [expr {$x_bwb + 0.5}] [expr {$bw_y + 1}]
stack $x_bwb $bw_y 2 5
set x_mb [expr {$x_bwb + 3}]
set x_vss [expr {$x_mb + 5}]

# amplifier column: sinks, cascodes, input pair, loads, tail rows; matched pairs side by side

set row_args [list w $tail_w l $tail_l nf $tail_row_nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
set sink_args [list w $sink_w l $sink_l nf $sink_nf guard 1]
set casc_args [list w $casc_w l $casc_l nf 1 guard 1]
set load_args [list w $load_w l $load_l nf 1 guard 1]
set half [expr {$in_nf / 2}]
set pair_nf [expr {2 * $in_nf + 2}]
set fingers [concat dummy [lrepeat $half a] [lrepeat $in_nf b] [lrepeat $half a] dummy]
set pair_args [list w $in_w l $in_l nf $pair_nf guard 1 conn_gates 0]

lassign [half_size sg13_lv_nmos {*}$sink_args] sink_hw sink_hh
lassign [half_size sg13_lv_nmos {*}$casc_args] casc_hw casc_hh
lassign [half_size sg13_lv_pmos {*}$pair_args] pair_hw pair_hh
lassign [half_size sg13_lv_pmos {*}$load_args] load_hw load_hh

# column centre, clear of the capacitor row and the switches beside the array
set C 126
set sink_y [expr {$y_stack + 6 + $sink_hh}]
set casc_y [expr {$sink_y + $sink_hh + 3 + $casc_hh}]
set pair_y0 [expr {$casc_y + $casc_hh + 5.3 + $pair_hh}]
set load_y [expr {$pair_y0 + $pair_hh + 5.3 + $load_hh}]
set tail_y [expr {$load_y + $load_hh + 6.25 + $tail_w / 2.0}]

place m3 sg13_lv_nmos [expr {$C - 2.1 - $sink_hw}] $sink_y {*}$sink_args
place m4 sg13_lv_nmos [expr {$C + 2.1 + $sink_hw}] $sink_y {*}$sink_args
place m5 sg13_lv_nmos [expr {$C - $gap - $casc_hw}] $casc_y {*}$casc_args
place m6 sg13_lv_nmos [expr {$C + $gap + $casc_hw}] $casc_y {*}$casc_args
place pair sg13_lv_pmos $C $pair_y0 {*}$pair_args
place m7 sg13_lv_pmos [expr {$C - $gap - $load_hw}] $load_y {*}$load_args
place m8 sg13_lv_pmos [expr {$C + $gap + $load_hw}] $load_y {*}$load_args
for {set r 0} {$r < $tail_rows} {incr r} {
    place m0_$r sg13_lv_pmos $C [expr {$tail_y + $row_pitch * $r}] {*}$row_args
}

set x_f1 [expr {$C - 1.2}]
set x_f2 [expr {$C + 1.2}]
set x_o1 [expr {min([ring_left m5], [ring_left m7]) - 1.5}]
set x_out [expr {max([ring_right m6], [ring_right m8]) + 1.5}]
set x_inp [expr {$x_o1 - 2}]

# switches: the generator's D on the left, S on the right, gate up
set switch_args [list l $switch_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
place mx0 sg13_lv_nmos -6 [expr {$array_w - 9}] w $mux_w {*}$switch_args
place mx1 sg13_lv_nmos -6 [expr {$array_w - 4}] w $mux_w {*}$switch_args
place mr sg13_lv_nmos [expr {3 * $pitch + 8}] [expr {$y_stack + 1.5}] w $rst_w {*}$switch_args
place mv sg13_lv_nmos [expr {$x_inp - 3.5}] [expr {$y_caps + 5}] w $ref_w {*}$switch_args
place mb sg13_lv_nmos $x_mb $bw_y w $bw_w {*}$switch_args

# capacitor array plates

set top_half [expr {($unit_c - 0.4) / 2.0}]
set bottom_half [plate $unit_c]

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
vwire metal7 [cx 2] [cx 2] $y_stack 2.2
via 6 [cx 1] [cx 3]
vwire metal7 [cx 1] [cx 3] $y_stack 2.2
stack [cx 1] $y_stack 2 7
stack [cx 2] $y_stack 2 7

# Cin bottom plates (inn) leave on Metal4 under the array
set x_gap [expr {[cx 1] + $pitch / 2.0}]
via 4 $x_gap [cx 3]
vwire metal4 $x_gap [cx 3] $y_stack
hwire metal4 $x_gap [cx 2] $y_stack

# Cf bottom plate (fb) through a tab into the gap at its right
set x_fb [expr {[cx 2] + $pitch / 2.0}]
rect metal5 [expr {[cx 2] + $bottom_half - 0.1}] [expr {[cx 2] - 1}] [expr {$x_fb + 0.4}] [expr {[cx 2] + 1}]
via 4 $x_fb [cx 2]
vwire metal4 $x_fb [cx 2] [expr {$array_w + 1}]
stack $x_fb [expr {$array_w + 1}] 2 4
hwire metal2 $x_fb [expr {$x_fb + 1}] [expr {$array_w + 1}]

# dummies tied to vss at the lower left corner
rect metal6 [expr {[cx 0] - 1.5}] -5.1 [expr {[cx 0] + 1.5}] [expr {[cx 0] - $top_half + 0.1}]
rect metal5 [expr {[cx 0] - 0.5}] -4.5 [expr {[cx 0] + 0.5}] [expr {[cx 0] - $bottom_half + 0.1}]
stack [cx 0] -4 2 6

# vss bus, with substrate taps beside the switches that no guard ring reaches
proc ptap {x y} {
    rect psd [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect psc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via 1 $x $y
}
hwire metal2 -14 $x_vss -4 0.5
foreach {x y} [list -14 [expr {$array_w - 6.5}] [expr {$x_inp - 3.5}] [expr {$y_caps + 2}] $x_vss [expr {$bw_y + 4}]] {
    vwire metal2 $x -4 $y 0.5
    ptap $x $y
}
set y_tie [expr {[ring_bottom m4] - 1.0}]
vwire metal2 $x_vss -4 $y_tie 0.5
via 1 $x_vss $y_tie
rect metal1 [expr {$x_vss - 0.15}] $y_tie [expr {$x_vss + 0.15}] [ring_bottom m4]

# input pair: sources and the dummies' ends on tail, drains f1 (M1) and f2 (M2)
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
foreach net {tail f1 f2} x [list $C $x_f1 $x_f2] {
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
rect metal1 [expr {[ring_left pair] - 0.05}] [expr {$pair_y - 0.2}] [expr {[lindex [terminal pair 0 $pair_nf] 0] + 0.05}] [expr {$pair_y + 0.2}]
rect metal1 [expr {[lindex [terminal pair $pair_nf $pair_nf] 0] - 0.05}] [expr {$pair_y - 0.2}] [expr {[ring_right pair] + 0.05}] [expr {$pair_y + 0.2}]

# inn to the M2 gates, inp to the M1 gates
via 3 $C $gate_bottom
vwire metal4 $C $y_stack $gate_bottom
set xa [lindex $a_gates 0]
set y_inp [expr {$gate_top + 2.3}]
vwire metal3 $xa $gate_top $y_inp
hwire metal3 $x_inp $xa $y_inp
via 3 $x_inp $y_inp
vwire metal4 $x_inp $y_caps $y_inp
hwire metal4 $ch_x $x_inp $y_caps

# sinks M3 and M4: drains on f1 and f2, sources to the vss rings
set high [track_high $sink_w]
set low [track_low $sink_w]
foreach {name x_track x_tap} [list m3 $x_f1 [expr {[ring_left m3] - 0.9}] m4 $x_f2 [expr {[ring_right m4] + 0.9}]] {
    set y [py $name D0]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $sink_nf} {incr k} {
        set x [lindex [terminal $name $k $sink_nf] 0]
        if {$k % 2} {
            strip_via $x [expr {$y + $low}]
            lappend sources $x
        } else {
            strip_via $x [expr {$y + $high}]
            lappend drains $x
        }
    }
    set xs [concat $drains $x_track]
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$y + $high}]
    via 3 $x_track [expr {$y + $high}]
    set xs [concat $sources $x_tap]
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$y + $low}]
    stack $x_tap [expr {$y + $low}] 1 3
    rect metal1 [expr {$x_tap - 0.15}] [expr {[ring_bottom $name] + 0.3}] [expr {$x_tap + 0.15}] [expr {$y + $low}]
    for {set f 0} {$f < $sink_nf} {incr f} {
        gate_via [px $name G$f] [py $name G$f]
        vwire metal3 [px $name G$f] [py $name G$f] [expr {[ring_top $name] + 1.0}]
    }
}
set y_vbn [expr {[ring_top m3] + 1.0}]
hwire metal3 [px m3 G0] [px m4 G[expr {$sink_nf - 1}]] $y_vbn
set x_vbn [expr {[px m3 G[expr {$sink_nf - 1}]] + 2}]
via 2 $x_vbn $y_vbn
hwire metal2 $x_vbn [expr {$x_vbn + 1}] $y_vbn

# vss: sink rings bridged, cascode rings down to the sink rings
set y_bridge [expr {[ring_bottom m3] + 0.5}]
foreach {x1 x2} [list [expr {[ring_left m3] - 1.05}] [ring_left m3] [ring_right m3] [ring_left m4] [ring_right m4] [expr {[ring_right m4] + 1.05}]] {
    rect metal1 [expr {$x1 - 0.1}] [expr {$y_bridge - 0.2}] [expr {$x2 + 0.1}] [expr {$y_bridge + 0.2}]
}
rect metal1 [expr {[ring_right m5] - 0.1}] [expr {[ring_bottom m5] + 0.3}] [expr {[ring_left m6] + 0.1}] [expr {[ring_bottom m5] + 0.7}]
foreach name {m5 m6} {
    set x [px $name G]
    rect metal1 [expr {$x - 0.15}] [expr {[ring_top m3] - 0.05}] [expr {$x + 0.15}] [expr {[ring_bottom $name] + 0.05}]
}

# cascodes M5 (o1 left, f1 right) and M6 (f2 left, out right)
set high [track_high $casc_w]
set low [track_low $casc_w]
set y [py m5 D]
foreach {name side x_net dy} [list m5 S $x_f1 $low m6 D $x_f2 $low m5 D $x_o1 $high m6 S $x_out $high] {
    set x [px $name $side]
    strip_via $x [expr {$y + $dy}]
    hwire metal3 $x $x_net [expr {$y + $dy}]
    via 3 $x_net [expr {$y + $dy}]
}
vwire metal4 $x_f1 [expr {[py m3 D0] + [track_high $sink_w]}] $track(f1)
vwire metal4 $x_f2 [expr {[py m4 D0] + [track_high $sink_w]}] $track(f2)
foreach name {m5 m6} {
    gate_via [px $name G] [py $name G]
    vwire metal3 [px $name G] [py $name G] [expr {[py $name G] + 1.8}]
}
set y_vbnc [expr {[py m5 G] + 1.8}]
hwire metal3 [px m5 G] [px m6 G] $y_vbnc
via 2 [px m5 G] $y_vbnc
hwire metal2 [expr {[px m5 G] - 1}] [px m5 G] $y_vbnc

# loads M7 (o1 diode left, vdd right) and M8 (vdd left, out right)
set y [py m7 D]
strip_via [px m7 D] $y
hwire metal3 $x_o1 [px m7 D] $y
via 3 $x_o1 $y
vwire metal4 $x_o1 [expr {[py m5 D] + [track_high $casc_w]}] $y
rect metal2 [expr {[px m7 D] - 0.1}] [expr {$y + $load_w / 2.0 - 0.2}] [expr {[px m7 D] + 0.5}] [expr {[py m7 G] + 0.145}]
set y_o1 [expr {[py m7 G] + 1.8}]
foreach {name x} [list m7 [px m7 S] m8 [px m8 D]] {
    strip_via $x $y
    via 3 $x $y
    gate_via [px $name G] [py $name G]
    vwire metal3 [px $name G] [py $name G] $y_o1
}
rect metal1 [expr {[px m7 S] - 0.05}] [expr {$y - 0.2}] [expr {[ring_right m7] + 0.05}] [expr {$y + 0.2}]
rect metal1 [expr {[ring_left m8] - 0.05}] [expr {$y - 0.2}] [expr {[px m8 D] + 0.05}] [expr {$y + 0.2}]
hwire metal3 [px m7 G] [px m8 G] $y_o1
strip_via [px m8 S] $y
hwire metal3 [px m8 S] $x_out $y
via 3 $x_out $y
vwire metal4 $x_out $y_caps $y
hwire metal4 [expr {min($x_out, $cl_x)}] $cbw_x $y_caps

# tail source rows: drains down to a metal1 bus, sources up to a metal2 bus over an n-well tap
set first [terminal m0_0 0 $tail_row_nf]
set last [terminal m0_0 $tail_row_nf $tail_row_nf]
set x_vbp [expr {[lindex $first 0] - 1.5}]
for {set r 0} {$r < $tail_rows} {incr r} {
    set yd [py m0_$r D0]
    set yg [py m0_$r G]
    set ydb [expr {$yd - $tail_w / 2.0 - 1.25}]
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
            vwire metal1 $x $ydb [expr {$yd - 0.13}] 0.26
        }
    }
    hwire metal1 $x0 $xn $ydb 0.4
    hwire metal2 [lindex [terminal m0_$r 1 $tail_row_nf] 0] [lindex [terminal m0_$r [expr {$tail_row_nf - 1}] $tail_row_nf] 0] $ysb 0.5
    rect nsd [expr {$x0 - 0.5}] [expr {$ysb - 0.3}] [expr {$xn + 0.5}] [expr {$ysb + 0.3}]
    rect nsc [expr {$x0 - 0.3}] [expr {$ysb - 0.1}] [expr {$xn + 0.3}] [expr {$ysb + 0.1}]
    rect metal1 [expr {$x0 - 0.4}] [expr {$ysb - 0.2}] [expr {$xn + 0.4}] [expr {$ysb + 0.2}]
    for {set f 0} {$f < $tail_row_nf} {incr f} {via 1 [gate_x m0_$r $f $tail_row_nf] $ysb}
    rect metal1 $x_vbp [expr {$yg - 0.08}] [gate_x m0_$r 0 $tail_row_nf] [expr {$yg + 0.08}]
    via 1 $x_vbp $yg
    stack $C $ydb 1 4
    foreach x [list [px m7 S] [px m8 D]] {stack $x $ysb 2 4}
}
set y_first [py m0_0 G]
vwire metal2 $x_vbp $y_first $yg
vwire metal4 $C $track(tail) $ydb
foreach x [list [px m7 S] [px m8 D]] {vwire metal4 $x [py m7 D] $ysb}
rect nwell [expr {[lindex $first 0] - 2.5}] [expr {[py m0_0 D0] - $tail_w / 2.0 - 0.85}] [expr {[lindex $last 0] + 2.5}] [expr {$ysb + 0.9}]

# switch exits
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

# input switches onto x
lassign $sw(mx0,s) xs y0
set y1 [lindex $sw(mx1,s) 1]
vwire metal2 $xs $y0 $y_stack
hwire metal2 $xs [cx 1] $y_stack
foreach end {mx0,d mx1,d mx0,g mx1,g} {hwire metal2 -11.5 {*}$sw($end)}

# reset switch from inn to out
hwire metal3 [cx 2] $C $y_stack
via 3 $C $y_stack
lassign $sw(mr,d) x y
vwire metal2 $x $y_stack $y
via 2 $x $y_stack
lassign $sw(mr,s) x y
hwire metal2 $x $x_out $y
stack $x_out $y 2 4
lassign $sw(mr,g) x y
hwire metal2 $x [expr {$x + 2}] $y

# reference sample switch from vcm to inp
lassign $sw(mv,s) x y
hwire metal2 $x $x_inp $y
stack $x_inp $y 2 4
lassign $sw(mv,d) x y
hwire metal2 [expr {$x - 2}] $x $y
lassign $sw(mv,g) x y
hwire metal2 $x [expr {$x + 2}] $y

# bandwidth switch from bwb to vss
lassign $sw(mb,d) x y
hwire metal2 $x_bwb $x $y
lassign $sw(mb,s) x y
hwire metal2 $x $x_vss $y
lassign $sw(mb,g) x y
hwire metal2 $x [expr {$x + 2}] $y

# vbpc has no device in the cell
set y_vbpc [expr {$tail_y - 2}]
rect metal2 -14.2 [expr {$y_vbpc - 0.2}] -13.8 [expr {$y_vbpc + 0.2}]

# ports in the schematic's order
proc port_label {name x y} {
    box $x $y $x $y
    label $name c metal2
    port make
}
port_label sense -11 [lindex $sw(mx0,d) 1]
port_label refr -11 [lindex $sw(mx1,d) 1]
port_label mux_sense -11 [lindex $sw(mx0,g) 1]
port_label mux_refr -11 [lindex $sw(mx1,g) 1]
port_label pga_rst [expr {[lindex $sw(mr,g) 0] + 1.5}] [lindex $sw(mr,g) 1]
port_label ref_smp [expr {[lindex $sw(mv,g) 0] + 1.5}] [lindex $sw(mv,g) 1]
port_label bw_lo [expr {[lindex $sw(mb,g) 0] + 1.5}] [lindex $sw(mb,g) 1]
port_label vcm [expr {[lindex $sw(mv,d) 0] - 1.5}] [lindex $sw(mv,d) 1]
port_label out [expr {([lindex $sw(mr,s) 0] + $x_out) / 2.0}] [lindex $sw(mr,s) 1]
port_label fb [expr {$x_fb + 0.8}] [expr {$array_w + 1}]
port_label vbp $x_vbp $y_first
port_label vbpc -14 $y_vbpc
port_label vbn [expr {$x_vbn + 0.8}] $y_vbn
port_label vbnc [expr {[px m5 G] - 0.8}] $y_vbnc
port_label vdd $C $ysb
port_label vss [expr {[cx 0] + 10}] -4

select top cell
writeall force
gds write pga.gds
quit -noprompt
