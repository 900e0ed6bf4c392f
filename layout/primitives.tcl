# Drawing primitives that every block script sources: rectangles, wires, via stacks and pins

proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
    paint $layer
}

# Straight wire between two points on one axis, ends squared off
proc segment {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack at (x, y), square pads on every metal it joins
proc via {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set cuts {via1 {0.26 0.32} via2 {0.28 0.5} via3 {0.32 0.5} via4 {1.18 1.6}}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        set cut [lindex [dict keys $cuts] $i]
        lassign [dict get $cuts $cut] size pad
        foreach layer [lrange $levels $i [expr {$i + 1}]] {
            rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] \
                [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
        }
        rect $cut [expr {$x - $size / 2}] [expr {$y - $size / 2}] \
            [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
}

# Port on the shape x1 y1 x2 y2, which must reach the boundary
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# A terminal of a placed device, as its placement recorded it in devices
proc at {device terminal} {
    global devices
    return [dict get $devices $device $terminal]
}

# Terminals on metal2 to a metal3 bus at height y, the bus spanning them and any further
# x given. Terminals closer than 0.8 um share one via2.
proc net {y terminals {reach {}}} {
    set xs $reach
    set cuts {}
    foreach {device terminal} $terminals {
        lassign [at $device $terminal] x y0
        via $x $y0 m1 m2
        segment m2 $x $y0 $x $y
        set shared {}
        foreach cut $cuts {
            if {abs($cut - $x) < 0.8} {
                set shared $cut
            }
        }
        if {$shared ne {}} {
            segment m2 $x $y $shared $y 0.5
        } else {
            via $x $y m2 m3
            lappend cuts $x
        }
        lappend xs $x
    }
    segment m3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.5
}
