# device sizes, as in cells/integrator.sch (w per finger, nf fingers)
set pass_n_w 0.3
set pass_p_w 0.6
set plate_sw_w 0.15
set rst_w 0.3
set az_w 0.3
set out_n_w 0.5
set out_p_w 1.0
set inv_n_w 0.74
set inv_p_w 1.12
set switch_l 0.13
set in_w 2
set in_l 1
set in_nf 2
set mirror_w 2
set mirror_l 10
set second_w 3.2
set second_l 2
set source_w 4.8
set source_l 10
set tail_nf 2
set load_nf 8
set rz_w 0.5
set rz_l 33
set unit_c 8.2
set big_c 36.5
set miller_c 36.5

set row_pitch [expr {$source_w + 3.3}]
set column_pitch 5.0
set track_pitch 0.8

set draw_tcl [file normalize layout/draw.tcl]
set out_dir [file normalize build/layout/integrator]
file mkdir $out_dir
foreach old [glob -nocomplain -directory $out_dir *.mag] {file delete $old}
cd $out_dir

drc off
load integrator -silent
tech unlock *

set top integrator
set wire_w 0.4
source $draw_tcl

# capacitor array, 8 x 6 units in a ring of dummies
#
# every group but the one-unit groups is point-symmetric about the array centre, bank B takes the
# mirror image of bank A, and the one-unit groups sit as mirrored pairs next to the centre
proc unit_of {i j} {
    set x [expr {$i - 3.5}]
    set y [expr {$j - 2.5}]
    set key "[expr {abs($x)}] [expr {abs($y)}]"
    set owner [dict get {
        {0.5 0.5} f {1.5 1.5} f {0.5 2.5} f {1.5 2.5} f
        {1.5 0.5} single {0.5 1.5} 2 {2.5 0.5} 3 {2.5 1.5} 3
        {3.5 0.5} 4 {3.5 1.5} 4 {3.5 2.5} 4 {2.5 2.5} 4
    } $key]
    if {$owner eq "f"} {return {cfo sum}}
    set bank [expr {$x * $y > 0 ? "a" : "b"}]
    if {$owner eq "single"} {
        set owner [expr {$y > 0 ? 1 : 0}]
    }
    list ${bank}l$owner ${bank}r$owner
}

set cols 8
set rows 6
set plate [expr {$unit_c / 2.0 + 0.6}]
set top_half [expr {($unit_c - 0.4) / 2.0}]
set pitch_x 13.6
set pitch_y 12.0
set stack_dx [expr {$plate + 1.0}]

proc cx {i} {global pitch_x; expr {$pitch_x * $i}}
proc cy {j} {global pitch_y; expr {$pitch_y * $j}}

for {set i 0} {$i < $cols + 2} {incr i} {
    for {set j 0} {$j < $rows + 2} {incr j} {
        place c_${i}_$j cap_cmim [cx $i] [cy $j] w $unit_c l $unit_c
    }
}
set array_right [expr {[cx [expr {$cols + 1}]] + $plate}]
set array_top [expr {[cy [expr {$rows + 1}]] + $plate}]

# plate wiring
#
# bottom plates tap down to metal4 tracks under the left half of their column, which run down to a
# bus band below the array; top plates drop through a stack beside the unit to metal2 tracks under
# the right half, which run up to a bus band above it. A vss metal3 plane lies between the two track
# layers and vss metal5 strips fill the gaps between units, so that a bottom plate's wiring couples
# to no top plate but through its own unit, and every unit is wired alike. Cf's top plate runs with
# the top plates, because its coupling to a group's bottom plate adds to Cf while that group
# transfers
set bottom_slots {-3.2 -2.4 -1.6 -0.8}
array set track {}
for {set i 0} {$i < $cols} {incr i} {
    set bottoms {}
    set tops {a {} b {} f {}}
    for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
        lassign [unit_of $i $j] top_net bottom_net
        if {$bottom_net ni $bottoms} {lappend bottoms $bottom_net}
        set side [expr {$top_net eq "cfo" ? "f" : [string index $top_net 0]}]
        if {$top_net ni [dict get $tops $side]} {dict lappend tops $side $top_net}
    }
    if {[llength $bottoms] > [llength $bottom_slots]} {error "column $i has more bottom-plate nets than slots"}
    foreach net $bottoms x [lrange $bottom_slots 0 [expr {[llength $bottoms] - 1}]] {set track($i,$net) $x}
    set f [dict get $tops f]
    if {$f eq ""} {
        set order [concat [dict get $tops a] shield [dict get $tops b]]
    } elseif {$i < $cols / 2} {
        set order [concat [dict get $tops a] shield $f shield [dict get $tops b]]
    } else {
        set order [concat [dict get $tops b] shield $f shield [dict get $tops a]]
    }
    set track($i,shields) {}
    set k 1
    foreach net $order {
        if {$net eq "shield"} {
            lappend track($i,shields) [expr {0.8 * $k}]
        } else {
            set track($i,$net) [expr {0.8 * $k}]
        }
        incr k
    }
}

# vss plane between the track layers
set x_vss [expr {-$plate - 2.5}]
set y_cf [expr {-$plate - 1.5}]
rect metal3 [expr {$x_vss - 0.2}] [expr {$y_cf - 1.5}] $array_right $array_top

# vss strips between rows and columns
for {set j 0} {$j <= $rows} {incr j} {
    rect metal5 [expr {[cx 0] - 1.5}] [expr {[cy $j] + 5.05}] [expr {[cx [expr {$cols + 1}]] + 1.5}] [expr {[cy $j] + 6.45}]
}
for {set i 0} {$i <= $cols} {incr i} {
    set x [expr {[cx $i] + $pitch_x / 2.0 + 0.75}]
    rect metal5 [expr {$x - 0.4}] [expr {[cy 0] + 5.05}] [expr {$x + 0.4}] [expr {[cy $rows] + 6.45}]
}

# units
array set down {}
array set up {}
array set cf_top {}
for {set i 0} {$i < $cols} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [cx [expr {$i + 1}]]
        set y [cy [expr {$j + 1}]]
        lassign [unit_of $i $j] top_net bottom_net

        # bottom plate, widened below for its tap
        rect metal5 [expr {$x - $plate}] [expr {$y - $plate - 0.5}] [expr {$x + $plate}] [expr {$y - $plate + 0.1}]
        set yb [expr {$y - $plate - 0.1}]
        via 4 [expr {$x + $track($i,$bottom_net)}] $yb
        if {![info exists down($i,$bottom_net)] || $yb > $down($i,$bottom_net)} {set down($i,$bottom_net) $yb}

        # top plate to its stack
        set xs [expr {$x + $stack_dx}]
        set yt [expr {$y + 2.0}]
        rect metal6 [expr {$x + $top_half - 0.5}] [expr {$yt - 0.82}] [expr {$xs + 0.82}] [expr {$yt + 0.82}]
        via 5 $xs $yt
        via 4 $xs $yt
        box [expr {$xs - 0.9}] [expr {$yt - 0.9}] [expr {$xs + 0.9}] [expr {$yt + 0.9}]
        erase metal3
        stack $xs $yt 1 4
        set xl [expr {$x + $track($i,$top_net)}]
        hwire metal1 $xl $xs $yt
        via 1 $xl $yt
        if {$top_net eq "cfo"} {
            if {![info exists cf_top($i)] || $yt > $cf_top($i)} {set cf_top($i) $yt}
        } elseif {![info exists up($i,$top_net)] || $yt < $up($i,$top_net)} {
            set up($i,$top_net) $yt
        }
    }
}

# bus bands and switch columns
#
# top plates leave by the band above and the left side, bottom plates by the band below, and the two
# meet only in the switch field, where a spare column keeps them apart. Cf's top plate runs down
# between two vss lines to a bus under the vss plane and down the right side
set top_nets {al4 al3 al2 al1 al0 shield bl4 bl3 bl2 bl1 bl0}
set bottom_nets {ar4 ar3 ar2 ar1 ar0 br4 br3 br2 br1 br0 sum}
set bus_nets [concat [lsearch -all -inline -not $top_nets shield] $bottom_nets cfo]
set columns {al4 al3 al2 al1 al0 bl4 bl3 bl2 bl1 bl0 gap ar4 ar3 ar2 ar1 ar0 br4 br3 br2 br1 br0 sum cfo inv az}
proc top_bus_y {net} {
    global top_nets array_top track_pitch
    expr {$array_top + 2.0 + $track_pitch * [lsearch $top_nets $net]}
}
proc side_x {net} {
    global top_nets x_vss track_pitch
    expr {$x_vss - 2.0 - $track_pitch * [lsearch $top_nets $net]}
}
proc bottom_bus_y {net} {
    global bottom_nets y_cf track_pitch
    expr {$y_cf - 3.0 - $track_pitch * [lsearch $bottom_nets $net]}
}
set y_runs [expr {[bottom_bus_y [lindex $bottom_nets end]] - 3.0}]
proc run_y {net} {
    global top_nets y_runs track_pitch
    expr {$y_runs - $track_pitch * [lsearch $top_nets $net]}
}
set y_field [expr {[run_y bl0] - 3.0}]
proc column_x {net} {
    global columns column_pitch x_field
    expr {$x_field + $column_pitch * [lsearch $columns $net]}
}

# the field starts where no bottom-plate drop lands on a track passing its bus
proc drop_clear {} {
    global bottom_nets down track
    foreach net $bottom_nets {
        set xc [column_x $net]
        foreach key [array names down] {
            lassign [split $key ,] i other
            set x [expr {[cx [expr {$i + 1}]] + $track($i,$other)}]
            if {[bottom_bus_y $other] < [bottom_bus_y $net] - 0.1 && abs($x - $xc) < 0.9} {return 0}
        }
    }
    return 1
}
set x_field 6.0
while {![drop_clear]} {set x_field [expr {$x_field + 0.2}]}

# top-plate tracks up to their buses, with a vss line between the banks
array set span {}
foreach key [array names up] {
    lassign [split $key ,] i net
    set x [expr {[cx [expr {$i + 1}]] + $track($i,$net)}]
    vwire metal2 $x $up($key) [top_bus_y $net]
    via 1 $x [top_bus_y $net]
    lappend span($net) $x
}
for {set i 0} {$i < $cols} {incr i} {
    set y0 [expr {[info exists cf_top($i)] ? $y_cf + 1.0 : [cy 1] - 1.0}]
    foreach dx $track($i,shields) {
        set x [expr {[cx [expr {$i + 1}]] + $dx}]
        vwire metal2 $x $y0 [expr {[top_bus_y al4] - 0.8}]
        via 2 $x $y0
        lappend span(shield) $x
    }
}

# down the left side and along to the switch columns
foreach net $top_nets {
    set xb [side_x $net]
    hwire metal1 $xb [tcl::mathfunc::max {*}$span($net)] [top_bus_y $net]
    via 1 $xb [top_bus_y $net]
    vwire metal2 $xb [top_bus_y $net] [run_y $net]
    via 1 $xb [run_y $net]
    if {$net eq "shield"} {
        hwire metal1 $xb [column_x bl0] [run_y $net]
        via 1 $x_vss [run_y $net]
        continue
    }
    set xc [column_x $net]
    hwire metal1 $xb $xc [run_y $net]
    via 1 $xc [run_y $net]
    vwire metal2 $xc [run_y $net] [expr {$y_field + 0.5}]
    via 2 $xc [expr {$y_field + 0.5}]
}

# bottom-plate tracks down to their buses, and metal5 drops to the switch columns
array set span {}
foreach key [array names down] {
    lassign [split $key ,] i net
    set x [expr {[cx [expr {$i + 1}]] + $track($i,$net)}]
    vwire metal4 $x $down($key) [bottom_bus_y $net]
    via 3 $x [bottom_bus_y $net]
    lappend span($net) $x
}
foreach net $bottom_nets {
    set xc [column_x $net]
    set y [bottom_bus_y $net]
    lappend span($net) $xc
    hwire metal3 [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)] $y
    via 3 $xc $y
    via 4 $xc $y
    vwire metal5 $xc $y [expr {$y_field + 0.5}]
    stack $xc [expr {$y_field + 0.5}] 3 5
}

# Cf's top plate down to its bus and the right side
set xs_cf {}
foreach i [array names cf_top] {
    set x [expr {[cx [expr {$i + 1}]] + $track($i,cfo)}]
    vwire metal2 $x $cf_top($i) $y_cf
    via 1 $x $y_cf
    lappend xs_cf $x
}
set x_cfo [expr {$array_right + 2.0}]
set y_cfo [expr {$y_field + 3.0}]
hwire metal1 [tcl::mathfunc::min {*}$xs_cf] $x_cfo $y_cf
vwire metal1 $x_cfo $y_cf $y_cfo
hwire metal1 [column_x cfo] $x_cfo $y_cfo
vwire metal1 [column_x cfo] $y_cfo [expr {$y_field + 0.5}]
stack [column_x cfo] [expr {$y_field + 0.5}] 1 3

# vss metal2 under the lower band, between its buses and the top-plate runs
rect metal2 [expr {$x_vss - 0.2}] [expr {$y_runs + 0.9}] [expr {[column_x ar4] - 1.0}] [expr {[bottom_bus_y ar4] + 1.0}]

# dummy ring tied to vss
set ring_cells {}
for {set i 0} {$i <= $cols} {incr i} {lappend ring_cells [list $i 0]}
for {set j 0} {$j <= $rows} {incr j} {lappend ring_cells [list [expr {$cols + 1}] $j]}
for {set i [expr {$cols + 1}]} {$i > 0} {incr i -1} {lappend ring_cells [list $i [expr {$rows + 1}]]}
for {set j [expr {$rows + 1}]} {$j > 0} {incr j -1} {lappend ring_cells [list 0 $j]}

proc bridge {layer a b} {
    global top_half plate
    lassign $a i j
    lassign $b k l
    set h [expr {$layer eq "metal6" ? $top_half : $plate}]
    set x1 [cx [expr {min($i, $k)}]]
    set x2 [cx [expr {max($i, $k)}]]
    set y1 [cy [expr {min($j, $l)}]]
    set y2 [cy [expr {max($j, $l)}]]
    if {$j == $l} {
        rect $layer [expr {$x1 + $h - 0.1}] [expr {$y1 - 1.5}] [expr {$x2 - $h + 0.1}] [expr {$y1 + 1.5}]
    } else {
        rect $layer [expr {$x1 - 1.5}] [expr {$y1 + $h - 0.1}] [expr {$x1 + 1.5}] [expr {$y2 - $h + 0.1}]
    }
}
set count [llength $ring_cells]
for {set n 0} {$n < $count - 1} {incr n} {
    bridge metal6 [lindex $ring_cells $n] [lindex $ring_cells [expr {$n + 1}]]
    bridge metal5 [lindex $ring_cells $n] [lindex $ring_cells [expr {$n + 1}]]
}
rect metal6 [expr {$x_vss - 0.82}] -1.5 [expr {-$top_half + 0.1}] 1.5
rect metal5 [expr {$x_vss - 0.5}] -0.5 [expr {-$plate + 0.1}] 0.5
via 5 $x_vss 0
via 4 $x_vss 0
via 3 $x_vss 0
via 2 $x_vss 0

# switch field
#
# each switch meets its column line on the D side and its row's rail on the S side, with the gate
# above, or below in the p row
set y_z [expr {$y_field - 2.0}]
set y_s [expr {$y_z - 4.4}]
set y_n [expr {$y_s - 4.6}]
set y_p [expr {$y_n - 4.6}]
set rail_z [expr {$y_z - 1.6}]
set rail_s [expr {$y_s - 1.6}]
set rail_n [expr {$y_n - 2.0}]

set switch_args [list l $switch_l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
proc pass_switch {name device w net y {down 0}} {
    global switch_args sw
    set x [expr {[column_x $net] + 1.8}]
    set sides [expr {$down ? {topc 0 botc 1} : {topc 1 botc 0}}]
    place $name $device $x $y w $w {*}$switch_args {*}$sides
    set xd [px $name D]
    set xs [px $name S]
    set yd [py $name D]
    set yg [py $name G]
    set sw($name,d) [list [column_x $net] $yd]
    set sw($name,s) [list [expr {$xs + 1.5}] $yd]
    set sw($name,g) [list [px $name G] [expr {$down ? $yg - 0.9 : $yg + 0.9}]]
    hwire metal1 $xd [column_x $net] $yd 0.16
    hwire metal1 $xs [lindex $sw($name,s) 0] $yd 0.16
    vwire metal1 [px $name G] $yg [lindex $sw($name,g) 1] 0.2
    foreach end {d s g} {via 1 {*}$sw($name,$end)}
    via 2 {*}$sw($name,d)
}
proc to_rail {name y} {
    global sw
    lassign $sw($name,s) x ys
    vwire metal2 $x $ys $y
}

foreach bank {a b} {
    for {set g 4} {$g >= 0} {incr g -1} {
        set top_net ${bank}l$g
        set bottom_net ${bank}r$g
        pass_switch m_${top_net}_z sg13_lv_nmos $plate_sw_w $top_net $y_z
        pass_switch m_${top_net}_s sg13_lv_nmos $plate_sw_w $top_net $y_s
        pass_switch m_${top_net}_n sg13_lv_nmos $pass_n_w $top_net $y_n
        pass_switch m_${top_net}_p sg13_lv_pmos $pass_p_w $top_net $y_p 1
        pass_switch m_${bottom_net}_z sg13_lv_nmos $plate_sw_w $bottom_net $y_z
        pass_switch m_${bottom_net}_s sg13_lv_nmos $plate_sw_w $bottom_net $y_s
        foreach net [list $top_net $bottom_net] {
            to_rail m_${net}_z $rail_z
            to_rail m_${net}_s $rail_s
        }
        to_rail m_${top_net}_n $rail_n
        to_rail m_${top_net}_p $rail_n
    }
}
pass_switch m_rst_sum sg13_lv_nmos $rst_w sum $y_z
pass_switch m_rst_cfo sg13_lv_nmos $rst_w cfo $y_z
pass_switch m_out_n sg13_lv_nmos $out_n_w cfo $y_n
pass_switch m_out_p sg13_lv_pmos $out_p_w cfo $y_p 1
pass_switch m_inv_n sg13_lv_nmos $inv_n_w inv $y_n
pass_switch m_inv_p sg13_lv_pmos $inv_p_w inv $y_p 1
pass_switch m_az sg13_lv_nmos $az_w az $y_n
foreach name {m_rst_sum m_rst_cfo} {to_rail $name $rail_z}
foreach name {m_out_n m_out_p m_az} {to_rail $name $rail_n}

# column lines
set y_gates_p [lindex $sw(m_al4_p,g) 1]
foreach net $columns {
    if {$net eq "gap"} continue
    set ys {}
    foreach row {z s n p} {
        foreach name [list m_${net}_$row] {
            if {[info exists sw($name,d)]} {lappend ys [lindex $sw($name,d) 1]}
        }
    }
    switch $net {
        sum {lappend ys [lindex $sw(m_rst_sum,d) 1] $rail_s}
        cfo {lappend ys [lindex $sw(m_rst_cfo,d) 1] [lindex $sw(m_out_n,d) 1] [lindex $sw(m_out_p,d) 1]}
        inv {lappend ys [lindex $sw(m_inv_n,d) 1] [lindex $sw(m_inv_p,d) 1] $y_gates_p}
        az {lappend ys [lindex $sw(m_az,d) 1] [expr {$y_field + 1.5}]}
    }
    if {$net in $bus_nets} {lappend ys [expr {$y_field + 0.5}]}
    vwire metal3 [column_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
via 2 [column_x sum] $rail_s

# rails
set x_first [lindex $sw(m_al4_z,s) 0]
hwire metal2 $x_first [lindex $sw(m_rst_cfo,s) 0] $rail_z
# the summing rail also passes the first column, which every other left-plate column crosses
hwire metal2 [expr {[column_x al4] - 1.5}] [column_x sum] $rail_s
hwire metal2 $x_first [lindex $sw(m_bl0_n,s) 0] $rail_n
hwire metal2 [lindex $sw(m_out_n,s) 0] [lindex $sw(m_az,s) 0] $rail_n

# joined gates
proc join_gates {names} {
    global sw
    set xs {}
    foreach name $names {
        lappend xs [lindex $sw($name,g) 0]
        set y [lindex $sw($name,g) 1]
    }
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}
foreach bank {a b} {
    foreach row {n p} {
        set names {}
        for {set g 4} {$g >= 0} {incr g -1} {lappend names m_${bank}l${g}_$row}
        join_gates $names
    }
}
join_gates {m_rst_sum m_rst_cfo}
join_gates {m_out_n m_inv_n}
lassign $sw(m_out_p,g) x y
hwire metal2 $x [column_x inv] $y
via 2 [column_x inv] $y
lassign $sw(m_inv_p,g) x y
via 2 $x $y
vwire metal3 $x $y [lindex $sw(m_inv_n,g) 1]
via 2 {*}$sw(m_inv_n,g)

# inverter sources straight to the tap strips in metal1
lassign $sw(m_inv_n,s) x y
vwire metal1 $x $y $rail_s
lassign $sw(m_inv_p,s) x y
set y_ntap [expr {$y_gates_p - 1.3}]
vwire metal1 $x $y $y_ntap

# substrate taps
set x_right [expr {[column_x az] + 4.5}]
foreach y [list $rail_z $rail_s] {
    ptap_strip [expr {$x_field - 3.5}] $x_right $y
    via 1 [expr {$x_field - 3.0}] $y
    hwire metal2 $x_vss [expr {$x_field - 3.0}] $y
}
vwire metal2 $x_vss 0 $rail_s

# amplifier
set big_plate [expr {$big_c / 2.0 + 0.6}]
set big_top [expr {($big_c - 0.4) / 2.0}]
set x_caz [expr {$array_right + 4.0 + $big_plate}]
set y_caz [expr {-$plate + $big_plate}]
place caz cap_cmim $x_caz $y_caz w $big_c l $big_c wmax 75 lmax 75
set C [expr {$x_caz + $big_plate + 8.0}]
set x_inn [expr {$C - 6.5}]
set x_vzero [expr {$C - 4.5}]
set x_tail [expr {$C - 2.5}]
set x_d1 [expr {$C - 1.0}]
set x_x [expr {$C + 25.0}]
set x_vout [expr {$C + 33.5}]
set y_mirror 2.0
set y_pair 8.0
set y_vss -2.0

set half [expr {$in_nf / 2}]
set pair_nf [expr {2 * $in_nf + 2}]
set fingers [concat dummy [lrepeat $half a] [lrepeat $in_nf b] [lrepeat $half a] dummy]
place pair sg13_lv_pmos [expr {$C + 6.0}] $y_pair w $in_w l $in_l nf $pair_nf guard 1 conn_gates 0
place mirror sg13_lv_nmos [expr {$C + 12.35}] $y_mirror w $mirror_w l $mirror_l nf 2 guard 1 conn_gates 1 viagate 0 topc 1 botc 1
place m5 sg13_lv_nmos [expr {$C + 29.5}] 2.5 w $second_w l $second_l nf 1 guard 1

# input pair
#
# the sources sit between an a and a b finger, so the M1 drains take the ends and the dummies are
# shorted to d1
set yp [py pair D0]
array set track [list tail [expr {$yp + 0.6}] d1 $yp x [expr {$yp - 0.6}]]
set nets [list d1 d1 tail x tail d1 d1]
if {[llength $nets] != $pair_nf + 1} {error "pair terminals do not match $pair_nf fingers"}
array set span {}
for {set k 0} {$k <= $pair_nf} {incr k} {
    set net [lindex $nets $k]
    set x [tx pair $k $pair_nf]
    strip_via $x $track($net)
    lappend span($net) $x
}
set x_ring_tie [expr {[ring_left pair] - 1.0}]
foreach net {tail d1 x} x [list $x_tail $x_d1 $x_x] {
    set xs [concat $span($net) $x]
    hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($net) 0.3
    via 3 $x $track($net)
}
rect metal1 [expr {$x_ring_tie - 0.2}] [expr {$track(tail) - 0.2}] [expr {[ring_left pair] + 0.1}] [expr {$track(tail) + 0.2}]
stack $x_ring_tie $track(tail) 1 3

set gate_top [py pair G0]
set gate_bottom [expr {2 * $yp - $gate_top}]
set a_gates {}
set b_gates {}
for {set f 0} {$f < $pair_nf} {incr f} {
    set x [px pair G$f]
    switch [lindex $fingers $f] {
        a {gate_via $x $gate_top; lappend a_gates $x}
        b {gate_via $x $gate_bottom; lappend b_gates $x}
    }
}
hwire metal3 $x_inn [lindex $a_gates end] $gate_top 0.3
hwire metal3 $x_vzero [lindex $b_gates end] $gate_bottom 0.3
via 3 $x_inn $gate_top
via 3 $x_vzero $gate_bottom
foreach {f k} [list 0 0 [expr {$pair_nf - 1}] $pair_nf] {
    set xg [px pair G$f]
    set xt [tx pair $k $pair_nf]
    rect metal2 [expr {min($xt, $xg) - 0.1}] [expr {$gate_top - 0.42}] [expr {max($xt, $xg) + 0.1}] [expr {$gate_top + 0.145}]
}

# mirror
set ym [py mirror D0]
strip_via [tx mirror 0 2] [expr {$ym + 0.6}]
via 3 $x_d1 [expr {$ym + 0.6}]
strip_via [tx mirror 2 2] [expr {$ym - 0.6}]
hwire metal3 [tx mirror 2 2] $x_x [expr {$ym - 0.6}] 0.3
via 3 $x_x [expr {$ym - 0.6}]
set xg [lindex [pin mirror G] 0]
set yg [py mirror G]
set yv [expr {$yg - 0.1}]
rect metal1 [expr {$xg - 0.2}] [expr {$yv - 0.15}] [expr {$xg + 0.2}] [expr {$yv + 0.15}]
via 1 $xg $yv
via 2 $xg $yv
vwire metal3 $xg [expr {$ym + 0.6}] $yv
hwire metal3 $x_d1 $xg [expr {$ym + 0.6}] 0.3
vwire metal4 $x_d1 [expr {$ym + 0.6}] $track(d1)
set x_mid [tx mirror 1 2]
rect metal2 [expr {$x_mid - 0.1}] [expr {$y_vss - 0.2}] [expr {$x_mid + 0.1}] [expr {$ym - 0.5}]

# second stage
set y5 [py m5 D]
strip_via [px m5 D] [expr {$y5 + 0.6}]
hwire metal3 [px m5 D] $x_vout [expr {$y5 + 0.6}] 0.3
via 3 $x_vout [expr {$y5 + 0.6}]
gate_via [px m5 G] [py m5 G]
hwire metal3 $x_x [px m5 G] [py m5 G] 0.3
via 3 $x_x [py m5 G]
set x_m5_tie [expr {[ring_right m5] + 0.8}]
strip_via [px m5 S] [expr {$y5 - 0.6}]
hwire metal3 [px m5 S] $x_m5_tie [expr {$y5 - 0.6}] 0.3
via 2 $x_m5_tie [expr {$y5 - 0.6}]
vwire metal2 $x_m5_tie $y_vss [expr {$y5 - 0.6}] 0.3

# nulling resistor
#
# magic writes rppd without EXTBlock, so the resistor is written alone, given EXTBlock by
# layout/extblock.py and read back read-only
set x_rz [expr {$C + 37.0}]
set y_rz 22.0
place rz_gen rppd $x_rz $y_rz w $rz_w l $rz_l bar 0
set r_plus [pin rz_gen R1]
set r_minus [pin rz_gen R2]
set r_body [pin rz_gen B]
select cell rz_gen
delete
load $def_of(rz_gen)
gds write rz_raw.gds
load $top
cellname delete $def_of(rz_gen)
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join [file dirname $out_dir] .. .. layout extblock.py] rz_raw.gds rz.gds rz_body
gds readonly true
gds read rz.gds
load $top
getcell rz_body child 0 0 parent {*}$offset(rz_gen)
identify rz
set offset(rz) $offset(rz_gen)
set def_of(rz) rz_body
if {[pin rz R1] ne $r_plus} {error "read-only resistor has R1 at [pin rz R1], not $r_plus"}
select clear

# the generator already puts via1 on the resistor heads, and a second via1 there breaks V1.a
lassign $r_minus x y
via 2 $x $y
hwire metal3 $x_x $x $y 0.3
via 3 $x_x $y
vwire metal4 $x_x [expr {$ym - 0.6}] $y
vwire metal4 $x_x $track(x) $y
lassign $r_plus x y
stack $x $y 2 6

# Miller capacitor
set miller_plate [expr {$miller_c / 2.0 + 0.6}]
set miller_top [expr {($miller_c - 0.4) / 2.0}]
set x_cc [expr {$x_rz + 3.0 + $miller_plate}]
place cc cap_cmim $x_cc $y_rz w $miller_c l $miller_c wmax 75 lmax 75
rect metal6 [expr {$x_rz - 0.82}] [expr {[lindex $r_plus 1] - 0.82}] [expr {$x_cc - $miller_top + 0.5}] [expr {[lindex $r_plus 1] + 0.82}]
set x_tab [expr {$x_cc - $miller_plate + 5.0}]
rect metal5 [expr {$x_tab - 0.5}] 1.0 [expr {$x_tab + 0.5}] [expr {$y_rz - $miller_plate + 0.1}]
via 4 $x_tab 1.5
hwire metal4 $x_vout $x_tab 1.5

# auto-zero capacitor
set y_sum_stack [expr {$y_caz - $big_plate - 1.2}]
rect metal6 [expr {$x_caz - 0.82}] [expr {$y_sum_stack - 0.82}] [expr {$x_caz + 0.82}] [expr {$y_caz - $big_top + 0.5}]
via 5 $x_caz $y_sum_stack
via 4 $x_caz $y_sum_stack
vwire metal4 $x_caz $y_sum_stack [bottom_bus_y sum]
via 3 $x_caz [bottom_bus_y sum]
hwire metal3 [column_x sum] $x_caz [bottom_bus_y sum]
rect metal5 [expr {$x_caz + $big_plate - 0.1}] [expr {$gate_top - 0.5}] [expr {$x_inn + 0.2}] [expr {$gate_top + 0.5}]
via 4 $x_inn $gate_top
vwire metal4 $x_inn [expr {$y_field + 1.5}] $gate_top
hwire metal4 [column_x az] $x_inn [expr {$y_field + 1.5}]
via 3 [column_x az] [expr {$y_field + 1.5}]

# vzero to the pair
hwire metal2 [lindex $sw(m_rst_cfo,s) 0] $x_vzero $rail_z
stack $x_vzero $rail_z 2 4
vwire metal4 $x_vzero $rail_z $gate_bottom

# vss under the amplifier
# in metal1 where Cf's top-plate tracks cross
set x_cf_first [expr {[tcl::mathfunc::min {*}$xs_cf] - 2.0}]
set x_cf_last [expr {[tcl::mathfunc::max {*}$xs_cf] + 2.0}]
hwire metal2 $x_vss $x_cf_first $y_vss
hwire metal1 $x_cf_first $x_cf_last $y_vss
via 1 $x_cf_first $y_vss
via 1 $x_cf_last $y_vss
hwire metal2 $x_cf_last [expr {$x_rz + 0.2}] $y_vss
foreach {x y} [list [ring_left mirror] [ring_bottom mirror] [ring_left m5] [ring_bottom m5] [lindex $r_body 0] [lindex $r_body 1]] {
    vwire metal1 $x $y_vss $y 0.3
    via 1 $x $y_vss
}

# current sources, M0 above M6, one row each and left-aligned
set row_nfs [list $tail_nf $load_nf]
set y_rows [expr {$y_ntap - 3.85 - $source_w / 2.0}]
set source_rows [llength $row_nfs]
for {set r 0} {$r < $source_rows} {incr r} {
    set row_args [list w $source_w l $source_l nf [lindex $row_nfs $r] guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    lassign [half_size sg13_lv_pmos {*}$row_args] row_hw
    place src_$r sg13_lv_pmos [expr {$row_hw + 1.0}] [expr {$y_rows - $row_pitch * $r}] {*}$row_args
}
set x_first [tx src_0 0 $tail_nf]
set x_vbp [expr {$x_first - 1.5}]

# vdd rises right of the switch field's n-well tap, which the rows no longer span
set x_vdd [expr {max([tx src_1 $load_nf $load_nf] + 1.5, $x_right)}]
set x_tail_drop [expr {$x_vdd + 1.5}]
set x_vout_drop [expr {$x_vdd + 3.5}]
for {set r 0} {$r < $source_rows} {incr r} {
    set name src_$r
    set row_nf [lindex $row_nfs $r]
    set yd [py $name D0]
    set yg [py $name G]
    set ysb [expr {$yg + 1.0}]
    set ydb [expr {$yd - $source_w / 2.0 - 1.25}]
    for {set k 0} {$k <= $row_nf} {incr k} {
        set x [tx $name $k $row_nf]
        if {$k % 2} {
            rect metal1 [expr {$x - 0.2}] [expr {$yd - 0.8}] [expr {$x + 0.2}] $yd
            via 1 $x [expr {$yd - 0.5}]
            vwire metal2 $x [expr {$yd - 0.5}] $ysb
        } else {
            vwire metal1 $x $ydb [expr {$yd - 0.13}] 0.26
        }
    }
    set x_drop [expr {$r == 0 ? $x_tail_drop : $x_vout_drop}]
    hwire metal1 $x_first $x_drop $ydb
    stack $x_drop $ydb 1 4
    hwire metal2 [tx $name 1 $row_nf] $x_vdd $ysb 0.5
    via 2 $x_vdd $ysb
    ntap_strip [expr {$x_first - 0.5}] [expr {[tx $name $row_nf $row_nf] + 0.5}] $ysb
    for {set f 0} {$f < $row_nf} {incr f} {via 1 [gate_x $name $f $row_nf] $ysb}
    rect metal1 $x_vbp [expr {$yg - 0.08}] [gate_x $name 0 $row_nf] [expr {$yg + 0.08}]
    via 1 $x_vbp $yg
    lappend tail_ys $ydb
    set y_bottom $ydb
    set y_last_sb $ysb
}
set y_top_row [py src_0 G]
vwire metal2 $x_vbp $y_top_row [py src_[expr {$source_rows - 1}] G]

# vdd line and n-well
ntap_strip [expr {$x_field - 3.5}] [expr {$x_vdd + 0.5}] $y_ntap
stack $x_vdd $y_ntap 1 3
vwire metal3 $x_vdd $y_ntap $y_last_sb
rect nwell [expr {min($x_field - 4.5, $x_first - 2.5)}] [expr {$rail_n - 0.6}] [expr {$x_vdd + 1.5}] [expr {$y_bottom - 0.4}]

# tail and vout to the amplifier
set y_tail_run [expr {$y_rows + 2.0}]
vwire metal4 $x_tail_drop [lindex $tail_ys 0] $y_tail_run
hwire metal4 $x_tail_drop $x_tail $y_tail_run
vwire metal4 $x_tail $y_tail_run $track(tail)
set y_vout_run [expr {$y_bottom - 1.5}]
vwire metal4 $x_vout_drop [lindex $tail_ys 1] $y_vout_run
hwire metal4 $x_vout_drop $x_vout $y_vout_run
vwire metal4 $x_vout $y_vout_run [expr {$y5 + 0.6}]
stack $x_vout $y_vout_run 2 4

# ports in the schematic's order
proc port_label {name x y} {
    box $x $y $x $y
    label $name c metal2
    port make
}
proc gate_port {name switch} {
    global sw
    lassign $sw($switch,g) x y
    set dy [expr {[string match *_p $switch] ? -0.8 : 0.8}]
    vwire metal2 $x $y [expr {$y + $dy}] 0.3
    port_label $name $x [expr {$y + $dy}]
}
port_label in [expr {[lindex $sw(m_al4_n,s) 0] + 1.0}] $rail_n
port_label vzero [expr {[lindex $sw(m_rst_cfo,s) 0] + 1.5}] $rail_z
hwire metal2 $x_vout [expr {$x_vout + 2.0}] $y_vout_run
port_label vout [expr {$x_vout + 1.5}] $y_vout_run
port_label fb [expr {[lindex $sw(m_out_n,s) 0] + 1.0}] $rail_n
foreach bank {a b} {
    gate_port ${bank}_lp m_${bank}l4_n
    gate_port ${bank}_lp_b m_${bank}l4_p
    foreach {row side} {z l s l z r s r} {
        for {set g 4} {$g >= 0} {incr g -1} {
            gate_port ${bank}_${side}${row}\[$g\] m_${bank}${side}${g}_$row
        }
    }
}
gate_port int_rst m_rst_sum
gate_port int_az m_az
gate_port int_o m_out_n
port_label vbp $x_vbp [expr {($y_top_row + [py src_1 G]) / 2.0}]
port_label vdd [expr {$x_vdd - 1.0}] [expr {[py src_0 G] + 1.0}]
port_label vss [expr {$x_vss + 3.0}] $y_vss

select top cell
writeall force
gds write integrator.gds
quit -noprompt
