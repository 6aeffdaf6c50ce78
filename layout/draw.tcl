# geometry helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y {w ""}} {
    if {$w eq ""} {set w $::wire_w}
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w ""}} {
    if {$w eq ""} {set w $::wire_w}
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
    rect metal[expr {$n + 1}] [expr {$x - $wx / 2.0 - 0.05}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0 + 0.05}] [expr {$y + $wy / 2.0}]
}

proc strip_via {x y} {thin_via 2 $x $y 0.2 0.3}
proc gate_via {x y} {thin_via 2 $x $y 0.3 0.2}

# device placement from the kit's generators, abutment box centred on (x, y)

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

# position of a generator's terminal label, in the top cell
proc pin {name label} {
    global top offset def_of
    load $def_of($name)
    box 0 0 0 0
    findlabel $label
    set b [box values]
    load $top
    if {$b eq "0 0 0 0" || $b eq "0.0 0.0 0.0 0.0"} {error "no label $label in $name"}
    list [expr {round(([lindex $b 0] + [lindex $offset($name) 0]) * 200) / 200.0}] \
         [expr {round(([lindex $b 1] + [lindex $offset($name) 1]) * 200) / 200.0}]
}

# source or drain k of a multi-finger device; the generator's label on the last one is missing or misnumbered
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
proc tx {name k nf} {lindex [terminal $name $k $nf] 0}

proc gate_x {name f nf} {
    expr {([tx $name $f $nf] + [tx $name [expr {$f + 1}] $nf]) / 2.0}
}

# ring of a guarded device: left, bottom, right, top centre lines
proc ring {name} {
    select cell $name
    set a [instance list abutment]
    select clear
    return $a
}
proc ring_left {name} {lindex [ring $name] 0}
proc ring_bottom {name} {lindex [ring $name] 1}
proc ring_right {name} {lindex [ring $name] 2}
proc ring_top {name} {lindex [ring $name] 3}

# half width and half height of a generator's abutment box, from a trial placement
proc half_size {device args} {
    eval [list place trial $device 0 0] $args
    set a [ring trial]
    select cell trial
    delete
    list [expr {([lindex $a 2] - [lindex $a 0]) / 2.0}] [expr {([lindex $a 3] - [lindex $a 1]) / 2.0}]
}

proc ptap_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc ntap_strip {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}
