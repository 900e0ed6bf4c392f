# GOLAR change comparators: ON south of the bias lines, OFF mirrored north of them

# Device sizes (um), as in spice/golar_comparators.spice. The input units are drawn as two
# fingers of half their width, so that a single unit can sit at the centroid of the row.
set sizes {
    pair {pfet 10.8 0.9}
    mirror {nfet 3.5 7}
    tail {pfet 1 4}
    load {pfet 1 4}
    pdiode {pfet 1 4}
    lift {pfet 2 2}
    inv_p {pfet 0.42 0.5}
    gain {nfet 2 2}
    inv_n {nfet 0.42 0.5}
    sink {nfet 2 4}
}

# Input fingers west to east, drain net and gate net, for ON then OFF. Each centroid falls on
# the middle of its row: ON three units on out against one on ref, OFF five on ref against one.
set fingers {
    on {dummy diode:out diode:out first:ref diode:out diode:out first:ref diode:out diode:out dummy}
    off {dummy diode:ref diode:ref diode:ref first:out diode:ref diode:ref diode:ref diode:ref
        first:out diode:ref diode:ref diode:ref dummy}
}

# Mirror load in two rows, the diode units on the centroid of the output units
set mirror_rows {
    {dummy first diode first first dummy}
    {dummy first first diode first dummy}
}

source [file join [file dirname [info script]] primitives.tcl]

proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

# Kit MOS centred at (x, y), drain west of the gate and source east. side is -1 in the
# southern half and 1 in the northern one, and the terminals are named from the axis between
# them: gi is the gate contact towards it, go the one away, and rin and rout points on the
# guard ring's two long sides. Ring vias go on the side named by vias (in or out) only,
# because vias on both sides put the corner contacts too close together (mcon.2).
proc mos {name kind x y side vias} {
    global sizes devices
    lassign [dict get $sizes $kind] type w l
    set model [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $type]
    set towards [expr {$vias eq "in" ? -$side : $side}]
    set option [expr {$towards > 0 ? "viagt" : "viagb"}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name w $w l $l nf 1 $option 100
    select cell $name
    lassign [box values] llx lly urx ury
    move e [expr {$x - ($llx + $urx) / 2.0}]um
    move n [expr {$y - ($lly + $ury) / 2.0}]um
    select clear
    set gate [gate_offset $model $w]
    set contact [expr {$l / 2.0 + 0.145}]
    set ring [expr {$gate + 0.51}]
    dict set devices $name [dict create \
        d [list [expr {$x - $contact}] $y] s [list [expr {$x + $contact}] $y] \
        gi [list $x [expr {$y - $side * $gate}]] go [list $x [expr {$y + $side * $gate}]] \
        rin [expr {$y - $side * $ring}] rout [expr {$y + $side * $ring}] \
        west [expr {$x - $l / 2.0 - 0.715}] east [expr {$x + $l / 2.0 + 0.715}]]
}

# Devices west to east from x with their inner ring sides on y; returns the east end
proc row {x y gap side vias names kinds} {
    global sizes
    foreach name $names kind $kinds {
        lassign [dict get $sizes $kind] type w l
        set half [expr {$l / 2.0 + 0.715}]
        set x [expr {$x + $half}]
        set model [expr {$type eq "pfet" ? "pfet" : "nfet"}]
        mos $name $kind $x [expr {$y + $side * ([gate_offset $model $w] + 0.51)}] $side $vias
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# Source to the east side of its own guard ring, on local interconnect
proc tie {device} {
    lassign [at $device s] x y
    segment li $x $y [at $device east] $y 0.23
}

# Drain to the west side of its own guard ring
proc tie_drain {device} {
    lassign [at $device d] x y
    segment li $x $y [at $device west] $y 0.23
}

# Dummy with drain, source and gate on its own guard ring, so that LVS drops it
proc short_dummy {device} {
    tie $device
    tie_drain $device
    lassign [at $device go] x y
    segment li $x $y $x [at $device rout] 0.23
}

# Guard ring to the vss plane through a short metal1 tab east of the ring
proc ring_to_plane {device side} {
    set y [at $device $side]
    set x [at $device east]
    segment m1 [expr {$x - 0.4}] $y [expr {$x + 0.8}] $y
    via [expr {$x + 0.8}] $y m1 m5
}

# Gate contact out sideways on metal1 to x, then on metal2 to the bus at y
proc gate_jog {device terminal x y} {
    lassign [at $device $terminal] x0 y0
    segment m1 $x0 $y0 $x $y0 0.23
    via $x $y0 m1 m2
    segment m2 $x $y0 $x $y
    via $x $y m2 m3
}

# One comparator in the half given by side. Distances are measured from the axis (y = 0),
# where the pbias line runs, and every y below is side times such a distance.
proc comparator {name side} {
    global fingers mirror_rows bus
    set at_distance [list apply {{side distance} {expr {$side * $distance}}} $side]

    # bias row: the pbias diode unit, three tail units, the gain stage load, the lift
    # capacitor and the output inverter pfet, one merged well on vdd
    set inner 1.0
    set names [list ${name}_pdiode ${name}_tail_1 ${name}_tail_2 ${name}_tail_3 ${name}_load \
        ${name}_lift ${name}_inv_p]
    set east [row 8.0 [{*}$at_distance $inner] 0.48 $side in $names \
        {pdiode tail tail tail load lift inv_p}]
    foreach device $names {
        tie $device
    }
    tie_drain ${name}_lift
    segment m1 8.0 [{*}$at_distance $inner] [expr {$east + 1.6}] [{*}$at_distance $inner]
    dict set bus ${name}_vdd [list [expr {$east + 1.6}] [{*}$at_distance $inner]]

    # buses between the bias row and the input row: the row above reaches the first three,
    # the input row the last two, so that no two risers cross
    foreach net {tail second set ref out} distance {5.6 6.6 7.6 8.6 9.6} {
        set y($net) [{*}$at_distance $distance]
    }

    # input row, its merged well and guard rings on the tail
    set pair [{*}$at_distance 10.6]
    set count 0
    set names {}
    foreach finger [dict get $fingers $name] {
        lappend names ${name}_in_[incr count]
    }
    set row_east [row 0.0 $pair 0.48 $side in $names [lrepeat $count pair]]
    segment m1 -0.8 $pair $row_east $pair

    # gain stage and output inverter nfet east of the bias row
    set gain_x [expr {$east + 2.4}]
    row $gain_x $pair 1.2 $side out [list ${name}_gain ${name}_inv_n] {gain inv_n}
    foreach device [list ${name}_gain ${name}_inv_n] {
        tie $device
        ring_to_plane $device rout
    }

    # mirror rows, rings on vss through strips on their outer sides
    set first_row 27.76
    set second_row 35.83
    set mirror_names {}
    foreach line $mirror_rows distance [list $first_row $second_row] number {1 2} {
        set names {}
        foreach unit $line {
            lappend names ${name}_mirror_${number}_[llength $names]
        }
        set mirror_east [row 0.0 [{*}$at_distance $distance] 1.2 $side out $names \
            [lrepeat [llength $names] mirror]]
        set strip [at [lindex $names 0] rout]
        segment m1 0.0 $strip $mirror_east $strip
        foreach device [lrange $names 0 end-1] {
            via [expr {[at $device east] + 0.6}] $strip m1 m5
        }
        foreach device $names unit $line {
            tie $device
            if {$unit eq "dummy"} {
                short_dummy $device
            }
        }
        lappend mirror_names $names
    }

    # outer buses: the input row's drains land on the first pair, the first mirror row
    # on the second, the second mirror row between the rows; joined west of the devices
    foreach net {first_in diode_in first_mirror diode_mirror} distance {23.76 24.76 25.76 26.76} {
        set y($net) [{*}$at_distance $distance]
    }
    set y(first_outer) [{*}$at_distance 33.83]
    set y(diode_outer) [{*}$at_distance 34.83]

    # input pair
    set terminals [dict create diode {} first {} out {} ref {}]
    set count 0
    foreach finger [dict get $fingers $name] {
        set device ${name}_in_[incr count]
        tie $device
        if {$finger eq "dummy"} {
            short_dummy $device
            continue
        }
        lassign [split $finger :] drain gate
        dict lappend terminals $drain $device d
        dict lappend terminals $gate $device gi
    }
    net $y(out) [dict get $terminals out] -4.0
    net $y(ref) [dict get $terminals ref] -3.0
    net $y(first_in) [dict get $terminals first] -0.8
    net $y(diode_in) [dict get $terminals diode] -1.6

    # mirror
    lassign $mirror_names row_one row_two
    foreach names [list $row_one $row_two] line $mirror_rows \
            first [list $y(first_mirror) $y(first_outer)] diode [list $y(diode_mirror) $y(diode_outer)] {
        set to_first {}
        set to_diode {}
        foreach device $names unit $line {
            switch $unit {
                first {lappend to_first $device d; lappend to_diode $device gi}
                diode {lappend to_diode $device d $device gi}
            }
        }
        net $first $to_first -0.8
        net $diode $to_diode -1.6
    }
    segment m2 -0.8 $y(first_in) -0.8 $y(first_outer)
    segment m2 -1.6 $y(diode_in) -1.6 $y(diode_outer)
    foreach net {first_in first_mirror first_outer} {
        via -0.8 $y($net) m2 m3
    }
    foreach net {diode_in diode_mirror diode_outer} {
        via -1.6 $y($net) m2 m3
    }

    # gain stage gate down to the first stage
    net $y(first_in) [list ${name}_gain go] -0.8
    set jog [expr {[at ${name}_inv_n east] + 0.6}]

    # second stage, its load, the lift capacitor's gate and the inverter's gates
    net $y(second) [list ${name}_load d ${name}_lift go ${name}_gain d]
    gate_jog ${name}_inv_p go [expr {[at ${name}_inv_p east] + 0.6}] $y(second)
    gate_jog ${name}_inv_n gi $jog $y(second)
    segment m3 [lindex [at ${name}_gain d] 0] $y(second) $jog $y(second) 0.5

    # output
    net $y(set) [list ${name}_inv_p d ${name}_inv_n d]
    dict set bus ${name}_set $y(set)

    # tail: the tail units' drains, and the input row's ring strip joined at its west end
    net $y(tail) [list ${name}_tail_1 d ${name}_tail_2 d ${name}_tail_3 d] -0.8
    via -0.8 $pair m1 m2
    segment m2 -0.8 $pair -0.8 $y(tail)
    via -0.8 $y(tail) m2 m3

    dict set bus ${name}_out $y(out)
    dict set bus ${name}_ref $y(ref)
}

proc draw_comparators {} {
    global bus devices
    load golar_comparators
    drc off
    units microns
    snap internal

    set west -6.0
    set east 61.0
    set south -42.0
    set north 42.0

    # Light shield: one vss plane on met5 over the whole block, painted before any via4,
    # because met5 painted later over a via4 replaces the cut
    rect m5 $west $south $east $north

    comparator on -1
    comparator off 1

    # bias: the sink from the ibias line at the west end of the axis, drain on pbias
    lassign [dict get $::sizes sink] - w l
    mos sink sink [expr {$l / 2.0 + 0.715}] 0.0 -1 out
    tie sink
    ring_to_plane sink rout
    net 0.0 [list sink d on_pdiode d on_pdiode gi off_pdiode d off_pdiode gi \
        on_tail_1 gi on_tail_2 gi on_tail_3 gi on_load gi \
        off_tail_1 gi off_tail_2 gi off_tail_3 gi off_load gi]
    lassign [at sink go] x y
    via $x $y m1 m3
    segment m3 $west $y $x $y 0.5
    set ibias_y $y

    # out and ref: the southern buses run to the west edge, joined north on metal4
    foreach net {out ref} x {-4.0 -3.0} {
        set y1 [dict get $bus on_$net]
        set y2 [dict get $bus off_$net]
        via $x $y1 m3 m4
        via $x $y2 m3 m4
        segment m4 $x $y1 $x $y2 0.5
        segment m3 $west $y1 $x $y1 0.5
    }

    # vdd: both bias rows' ring strips up to one strap on metal4 at the east edge
    lassign [dict get $bus on_vdd] x1 y1
    lassign [dict get $bus off_vdd] x2 y2
    set x [expr {max($x1, $x2)}]
    foreach {x0 y0} [list $x1 $y1 $x2 $y2] {
        segment m1 $x0 $y0 $x $y0
        via $x $y0 m1 m4
    }
    rect m4 [expr {$x - 0.8}] [expr {$y1 - 0.8}] $east [expr {$y2 + 0.8}]

    # set_on and set_off east to the edge
    foreach net {on_set off_set} {
        set y [dict get $bus $net]
        segment m3 [expr {$east - 16.0}] $y $east $y 0.5
    }

    # vss: a pad at the east edge down to the plane
    set vss_y -20.0
    rect m4 [expr {$east - 2.0}] [expr {$vss_y - 1.0}] $east [expr {$vss_y + 1.0}]
    via [expr {$east - 1.0}] $vss_y m4 m5

    # boundary
    box ${west}um ${south}um ${east}um ${north}um
    units internal
    property FIXED_BBOX [box values]
    units microns

    # ports in the order of the schematic, each touching the boundary
    set on_set [dict get $bus on_set]
    set off_set [dict get $bus off_set]
    set out_y [dict get $bus on_out]
    set ref_y [dict get $bus on_ref]
    pin vdd m4 1 [expr {$east - 1.0}] [expr {$y1 - 0.8}] $east [expr {$y2 + 0.8}]
    pin vss m4 2 [expr {$east - 1.0}] [expr {$vss_y - 1.0}] $east [expr {$vss_y + 1.0}]
    pin out m3 3 $west [expr {$out_y - 0.25}] [expr {$west + 0.5}] [expr {$out_y + 0.25}]
    pin ref m3 4 $west [expr {$ref_y - 0.25}] [expr {$west + 0.5}] [expr {$ref_y + 0.25}]
    pin ibias m3 5 $west [expr {$ibias_y - 0.25}] [expr {$west + 0.5}] [expr {$ibias_y + 0.25}]
    pin set_on m3 6 [expr {$east - 0.5}] [expr {$on_set - 0.25}] $east [expr {$on_set + 0.25}]
    pin set_off m3 7 [expr {$east - 0.5}] [expr {$off_set - 0.25}] $east [expr {$off_set + 0.25}]
}

if {[catch {draw_comparators} result]} {
    puts stderr "golar_comparators: $result"
    exit 1
}
gds write golar_comparators.gds
lef write golar_comparators.lef -hide
quit -noprompt
