# GOLAR receptor core: transistors, MIM field, light shield and pins

# Device sizes (um), as in spice/. Every placement below follows from these.
set sizes {
    Clead {mim 8.66 8.66}
    XMref_bias {nfet 5 4}
    XMamp {nfet 8 4}
    XMsfsink {nfet 1 4}
    XMsink {nfet 5 4}
    XMsink_ref {nfet 5 4}
    XMstack {nfet 0.42 8}
    XMsf {nfet 4 1}
    XMcas {nfet 2 1}
    XMin {nfet 10 2}
    XMfol {nfet_lvt 20 2}
    XMref_slow_1 {nfet 5 4}
    XMref_slow_2 {nfet 5 4}
    XMref_slow_3 {nfet 5 4}
    XMref_slow_4 {nfet 5 4}
    XMref_slow_5 {nfet 5 4}
    XMref_slow_6 {nfet 5 4}
    XMref_slow_7 {nfet 5 4}
    XMref_slow_8 {nfet 5 4}
    XMref_slow_9 {nfet 5 4}
    XMref_sw {nfet 0.42 2}
    XMamp_sw {nfet 0.42 2}
    XMslow {nfet 0.84 8}
    XMslow_sw {nfet 0.42 0.5}
    XMslow_p {pfet 0.42 1}
    XMslow_n {nfet 0.42 1}
    XMref_amp {pfet 2 8}
    XMload {pfet 2 8}
    XMfb {nfet 8 1}
    XMel_up {pfet 0.42 4}
    XMel_down {pfet 0.42 4}
    XMadapt {pfet 0.42 0.15}
    XMadapt_p {pfet 0.42 10}
    XMstart_p {pfet 0.42 1}
    XMadapt_n {nfet 0.42 1}
    XMstart_n {nfet 0.42 1}
    XMstart_cap {pfet 10 10}
    XMstart_sink {nfet 0.42 8}
}

source [file join [file dirname [info script]] primitives.tcl]

proc erase_poly {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    erase poly
}

proc label_net {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# MIM field, common centroid about C2
proc golar_draw_capacitors {} {
    global sizes
    # North row first: 2 is C2, 1 C1, L Cload, P Clead (bottom plate on pd), D a dummy
    set slots {
        {D D D D D D D}
        {D L 1 L 1 L D}
        {D D 1 D 1 1 D}
        {D 1 P 2 P 1 D}
        {D 1 1 D 1 D D}
        {D L 1 L 1 L D}
        {D D D D D D D}
    }
    set names {2 C2 1 C1 L Cload P Clead D dummy}

    set saved_units [units]
    set saved_snap [snap]
    set saved_drc [drc status]
    load golar_capacitors
    drc off
    units microns
    snap internal

    # The kit's unit for w = l = 10, from its lower-left corner: met3 bottom plate
    # 11.86 x 10.4, capm centred at (5.2, 5.2), top plate on met4 from 0.395 to 10.005
    # in both axes, and the bottom plate brought up to a met4 strip at x 11.36 to 11.84.
    set width 11.86
    set height 10.4

    # Gaps are symmetric about C2. The 4.4 um column gaps keep the vo line east of C2
    # 2.7 um from the east Clead. The 5.6 um row gaps either side of C2 hold the pd line
    # and the vf bar beside it, the 3.6 um outer ones the vo lines. A met3 line stays
    # 1.34 um from any capm that is not its own (capm.11).
    set position 0
    foreach gx {0 1 2 3 4 5 6} gap {1.2 1.2 4.4 4.4 1.2 1.2 0} {
        set left($gx) $position
        set centre($gx) [expr {$position + 5.2}]
        set strip($gx) [expr {$position + 11.36}]
        set position [expr {$position + $width + $gap}]
    }
    set field_width [expr {$left(6) + $width}]
    set position 0
    foreach gy {0 1 2 3 4 5 6} gap {3.6 1.2 5.6 5.6 1.2 3.6 0} {
        set bottom($gy) $position
        set position [expr {$position + $height + $gap}]
    }
    set field_height [expr {$bottom(6) + $height}]

    # Clead units are smaller and centred in their slots, so that their plates keep the
    # centroid of the pair on C2. Their bottom plates are inset by the same amount.
    lassign [dict get $sizes Clead] - lead
    set inset [expr {(10 - $lead) / 2.0}]
    set lead_top [expr {$inset + $lead + 0.4}]

    # units
    set count [dict create]
    foreach line [lreverse $slots] gy {0 1 2 3 4 5 6} {
        foreach kind $line gx {0 1 2 3 4 5 6} {
            set name [dict get $names $kind]
            dict incr count $name
            set side [expr {$kind eq "P" ? $lead : 10}]
            set shift [expr {$kind eq "P" ? $inset : 0}]
            box [expr {$left($gx) + $shift}]um [expr {$bottom($gy) + $shift}]um \
                [expr {$left($gx) + $shift}]um [expr {$bottom($gy) + $shift}]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 \
                ${name}_[dict get $count $name] w $side l $side
            dict set kinds $gx,$gy $kind
        }
    }

    # Every wire below is placed from the unit's geometry, so a different unit stops here.
    select top cell
    lassign [box values] llx lly urx ury
    if {abs($llx) + abs($lly) + abs($urx - $field_width) + abs($ury - $field_height) > 0.001} {
        error "golar_capacitors: the generator's unit is no longer $width x $height um"
    }
    select clear

    # vf bar and pd line in the row gap north of C2
    set gap [expr {$bottom(3) + $height}]
    set bar [list [expr {$gap + 1.26}] [expr {$gap + 2.86}]]
    set pd [list [expr {$bottom(4) - 2.34}] [expr {$bottom(4) - 1.14}]]
    set bar_end [expr {$centre(5) + 1}]

    # vss: dummy top plates tied to their own strips
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$kind eq "D"} {
            rect met4 [expr {$left($gx) + 9.9}] [expr {$bottom($gy) + 0.395}] \
                [expr {$left($gx) + 11.4}] [expr {$bottom($gy) + 10.005}]
        }
    }

    # vss: strips chained up each column between bottom plates on vss. The chains break
    # where the vf bar crosses, and each half reaches a ring row.
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$gy == 6} continue
        set pair [lsort [list $kind [dict get $kinds $gx,[expr {$gy + 1}]]]]
        if {"2" in $pair || "P" in $pair || ($gy == 3 && $strip($gx) < $bar_end)} continue
        set gap [expr {$bottom($gy) + $height}]
        rect met4 $strip($gx) [expr {$gap - 0.4}] [expr {$strip($gx) + 0.48}] \
            [expr {$bottom([expr {$gy + 1}]) + 0.4}]

        # A Cload plate 2 um from a C1 plate couples 0.35 fF of vo into vf, so a met4
        # line on vss runs between them from the strip chain.
        if {$pair eq {1 L}} {
            rect met4 [expr {$left($gx) + 0.395}] [expr {$gap + 0.35}] $strip($gx) \
                [expr {$gap + 0.85}]
        }
    }

    # vss: south and north ring rows joined on met3
    foreach gy {0 6} {
        foreach gx {0 1 2 3 4 5} {
            rect met3 [expr {$left($gx) + $width}] $bottom($gy) \
                $left([expr {$gx + 1}]) [expr {$bottom($gy) + $height}]
        }
    }

    # vo: met3 lines along the outer row gaps, joined outside the east ring, and the
    # C2 bottom plate down the gap east of it to the south line. Routed this way, no
    # vf or pd wire crosses vo.
    set south [expr {$bottom(0) + $height + 1.2}]
    set north [expr {$bottom(5) + $height + 1.2}]
    set east [expr {$left(3) + $width + 0.5}]
    set outside [expr {$field_width + 0.45}]
    rect met3 0 $south [expr {$outside + 1.2}] [expr {$south + 1.2}]
    rect met3 [expr {$centre(1) - 1.1}] $north [expr {$outside + 1.2}] [expr {$north + 1.2}]
    rect met3 $outside $south [expr {$outside + 1.2}] [expr {$north + 1.2}]
    rect met3 $east $south [expr {$east + 1.2}] [expr {$bottom(3) + $height / 2}]
    rect met3 [expr {$east - 0.5}] $bottom(3) $east [expr {$bottom(3) + $height / 2}]

    # vo: Cload top plates to the lines
    foreach gx {1 3 5} {
        set x $centre($gx)
        foreach {y plate} [list $south [expr {$bottom(1) + 1}] $north [expr {$bottom(5) + 9.4}]] {
            rect met4 [expr {$x - 1}] [expr {min($y, $plate)}] [expr {$x + 1}] \
                [expr {max($y, $plate) + 1.2}]
            rect via3 [expr {$x - 0.9}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 1.1}]
        }
    }

    # pd: both Clead bottom plates up to one line on the north side of the gap
    lassign $pd pd_low pd_high
    set pd_end 0
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$kind eq "P"} {
            rect met3 [expr {$left($gx) + 1.2}] [expr {$bottom($gy) + $lead_top}] \
                [expr {$left($gx) + 2.4}] $pd_high
            set pd_end [expr {max($pd_end, $left($gx) + 2.4)}]
        }
    }
    rect met3 0 $pd_low $pd_end $pd_high

    # vf: top plates bridged up the columns on met4
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$gy == 6} continue
        if {$kind in {1 P} && [dict get $kinds $gx,[expr {$gy + 1}]] in {1 P}} {
            rect met4 [expr {$centre($gx) - 1}] [expr {$bottom($gy) + 9}] \
                [expr {$centre($gx) + 1}] [expr {$bottom([expr {$gy + 1}]) + 1.4}]
        }
    }

    # vf: one met4 bar across the field between C2 and the pd line, with tabs from the
    # top plates south of it that have no bridge across the gap. No vf on met5, so the
    # shield plane lies over all of it.
    lassign $bar bar_low bar_high
    rect met4 0 $bar_low $bar_end $bar_high
    foreach gx {1 2 3 4 5} {
        if {[dict get $kinds $gx,3] in {1 P 2} && [dict get $kinds $gx,4] ni {1 P}} {
            rect met4 [expr {$centre($gx) - 1}] [expr {$bottom(3) + 9}] \
                [expr {$centre($gx) + 1}] $bar_high
        }
    }

    set pins {}
    foreach {net layer y1 y2} [list vf met4 $bar_low $bar_high pd met3 $pd_low $pd_high \
            vo met3 $south [expr {$south + 1.2}] vss met3 1 [expr {$height - 1}]] {
        dict set pins $net [list $layer 0 [expr {round($y1 * 1000) / 1000.0}] 2 \
            [expr {round($y2 * 1000) / 1000.0}]]
    }

    select clear
    snap $saved_snap
    units {*}$saved_units
    if {$saved_drc} {
        drc on
    }
    return [dict create width [expr {round(($outside + 1.2) * 1000) / 1000.0}] \
        height [expr {round($field_height * 1000) / 1000.0}] pins $pins]
}

proc size {name} {
    global sizes
    lassign [dict get $sizes $name] kind w l
    set model [dict get {nfet sky130_fd_pr__nfet_01v8 nfet_lvt sky130_fd_pr__nfet_01v8_lvt \
        pfet sky130_fd_pr__pfet_01v8} $kind]
    return [list $model $w $l]
}

# Distance from the device centre to its gate contacts
proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

# Kit MOS centred at (x, y). The generator draws the drain west of the gate, the
# source east, a gate contact above and below and the guard ring round them, all
# symmetric about the cell origin, so the bounding box gives the centre. flip
# mirrors the device east to west.
proc mos {name x y {options {}} {flip 0}} {
    global devices
    lassign [size $name] model w l
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name w $w l $l nf 1 {*}$options
    select cell $name
    lassign [box values] llx lly urx ury
    move e [expr {$x - ($llx + $urx) / 2.0}]um
    move n [expr {$y - ($lly + $ury) / 2.0}]um
    if {$flip} {
        sideways
    }
    select clear
    set side [expr {$flip ? -1 : 1}]
    set gate [gate_offset $model $w]
    set contact [expr {$side * ($l / 2.0 + 0.145)}]
    dict set devices $name [dict create \
        d [list [expr {$x - $contact}] $y] s [list [expr {$x + $contact}] $y] \
        g [list $x [expr {$y + $gate}]] gb [list $x [expr {$y - $gate}]] \
        ring [list [expr {$x + $side * ($l / 2.0 + 0.715)}] [expr {$y - $gate - 0.51}]] \
        top [expr {$y + $gate + 0.51}] west [expr {$x - $l / 2.0 - 0.715}] \
        east [expr {$x + $l / 2.0 + 0.715}]]
}

# Height of a row from the bottom to the top of its tallest guard ring
proc row_height {names} {
    set height 0
    foreach name $names {
        lassign [size $name] model w
        set height [expr {max($height, 2 * [gate_offset $model $w] + 1.02)}]
    }
    return $height
}

# Devices west to east from x, the bottom sides of their guard rings along y
proc row {x y gap names options {flipped {}}} {
    foreach name $names {
        lassign [size $name] model w l
        set half [expr {$l / 2.0 + 0.715}]
        set x [expr {$x + $half}]
        mos $name $x [expr {$y + [gate_offset $model $w] + 0.51}] $options \
            [expr {$name in $flipped}]
        set x [expr {$x + $half + $gap}]
    }
}

# Source to the side of its own guard ring, on local interconnect
proc tie {device} {
    lassign [at $device s] x y
    segment li $x $y [lindex [at $device ring] 0] $y 0.23
}

# Dummy with drain, source and gate on its own guard ring, so that LVS drops it
proc short_dummy {device} {
    tie $device
    lassign [at $device d] x y
    set side [expr {[lindex [at $device ring] 0] > $x ? "west" : "east"}]
    segment li $x $y [at $device $side] $y 0.23
    lassign [at $device gb] x y
    segment li $x $y $x [lindex [at $device ring] 1] 0.23
}

# Guard ring to the vss plane through a short met1 tab east of the ring
proc ring_to_plane {device} {
    lassign [at $device ring] - y
    set x [at $device east]
    segment m1 [expr {$x - 0.4}] $y [expr {$x + 0.8}] $y
    via [expr {$x + 0.8}] $y m1 m5
}

# Element pair and adapt switch in one n-well of their own, left floating. West to east:
# vf, down element (gate vo), vo, up element (gate vf), vf, switch (gate adapt_b), vo. Each is
# generated without a ring and flattened, placed so that neighbouring contacts coincide, which
# merges their diffusions. (x, y) is the centre of the vf contact shared by the up element
# and the switch.
proc element {x y} {
    global devices
    set up [lindex [size XMel_up] 2]
    set down [lindex [size XMel_down] 2]
    set west [expr {$x - $up - 0.29}]
    set edge [expr {$west - $down - 0.29}]
    foreach {name centre contacts diff} [list XMel_down [expr {$west - $down / 2.0 - 0.145}] \
            {topc 1 botc 0} 0.52 XMel_up [expr {$x - $up / 2.0 - 0.145}] {topc 0 botc 1} 0.71 \
            XMadapt [expr {$x + 0.22}] {topc 1 botc 0} 0.52] {
        lassign [size $name] model w l
        if {$w != 0.42 || ($name eq "XMadapt" && $l != 0.15) || ($name ne "XMadapt" && $l < 1)} {
            error "$name: the drawn element strip is for 0.42 wide elements and a 0.42/0.15 switch only"
        }
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 {*}$contacts
        select cell $name
        lassign [box values] llx lly urx ury
        move e [expr {$centre - ($llx + $urx) / 2.0}]um
        move n [expr {$y - $lly - $diff}]um
        select clear
        flatten -doinplace $name
    }

    # The switch's gate contact pad comes 0.2 um from the corner of the up element's gate,
    # under the 0.21 um poly spacing, so its west edge is trimmed by 0.02 um. The pad
    # still encloses its contact by 0.06 um.
    erase_poly [expr {$x + 0.055}] [expr {$y + 0.3}] [expr {$x + 0.075}] [expr {$y + 0.8}]

    # One well over the strip. Its tap, west of it, is joined to nothing else, since the
    # well must float, but it carries metal so that the well rules see a tapped well.
    set east [expr {$x + 0.44}]
    set tap [expr {$edge - 0.9}]
    rect nsd [expr {$tap - 0.205}] [expr {$y - 0.205}] [expr {$tap + 0.205}] [expr {$y + 0.205}]
    rect nsc [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$tap - 0.17}] [expr {$y - 0.17}] [expr {$tap + 0.17}] [expr {$y + 0.17}]
    rect mcon [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$tap - 0.17}] [expr {$y - 0.17}] [expr {$tap + 0.17}] [expr {$y + 0.17}]
    rect nwell [expr {$tap - 0.5}] [expr {$y - 0.75}] [expr {$x + 1.2}] [expr {$y + 0.75}]
    label_net well m1 $tap $y

    # vo: east contact round the north side to the middle one, and the down element's gate
    rect m1 $east [expr {$y - 0.15}] [expr {$east + 0.6}] [expr {$y + 0.15}]
    rect m1 [expr {$east + 0.3}] [expr {$y - 0.15}] [expr {$east + 0.6}] [expr {$y + 1.25}]
    rect m1 [expr {$west - 0.115}] [expr {$y + 0.95}] [expr {$east + 0.6}] [expr {$y + 1.25}]
    rect m1 [expr {$west - 0.115}] [expr {$y - 0.15}] [expr {$west + 0.115}] [expr {$y + 1.25}]
    rect m1 [expr {$west - 0.2}] [expr {$y + 0.415}] $west [expr {$y + 0.645}]

    # vf: shared contact down to the up element's gate contacts, and the west contact
    # along under the strip to them
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.645}] [expr {$x + 0.115}] [expr {$y - 0.415}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.645}] [expr {$x + 0.115}] [expr {$y + 0.1}]
    rect m1 [expr {$edge - 0.115}] [expr {$y - 0.645}] [expr {$west + 0.3}] [expr {$y - 0.415}]
    rect m1 [expr {$edge - 0.115}] [expr {$y - 0.645}] [expr {$edge + 0.115}] [expr {$y + 0.1}]

    dict set devices element [dict create vo [list $west $y] vf [list [expr {$x - 1.2}] \
        [expr {$y - 0.53}]] adapt_b [list [expr {$x + 0.22}] [expr {$y + 0.53}]]]
}

proc draw_core {} {
    global sizes
    set field [golar_draw_capacitors]
    load golar_core
    drc off
    units microns
    snap internal

    # Ring vias on the bottom side only: with a second side the generator puts
    # the corner contacts of the two sides too close together (mcon.2).
    set rail {viagb 100}

    # mirror row: bias reference, amplifier bias, cascode sink, the two follower sinks
    set mirror {XMref_bias XMamp XMsfsink XMsink XMsink_ref}
    row 0 0 1.2 $mirror $rail

    # The field's south vo line is level with the highest bus. Short mirror devices would
    # bring the field down onto the south strap, so the buses start 6.6 um up at least.
    set top [expr {max([row_height $mirror], 6.6)}]

    # Buses over the mirror row, out and ref lowest so that they leave by the south-west
    # corner without crossing a bias line. vo is the highest and meets the field's vo line.
    foreach bus {out ref ibias vcas iref vo} {
        set top [expr {$top + 1.0}]
        set y($bus) $top
    }

    # middle row: amplifier input and cascode (mirrored so that the input drain meets the
    # cascode source), cascode follower, diode stack
    set middle {XMin XMcas XMsf XMstack}
    set base [expr {$y(vo) + 1.2}]
    row -0.3 $base 1.2 $middle $rail {XMin XMcas}
    set riser [expr {[at XMstack east] + 0.6}]

    # slow leg east of the diode stack, clear of the vo riser
    lassign [size XMslow] model w length
    mos XMslow [expr {$riser + 1.315 + $length / 2.0}] [expr {$base + [gate_offset $model $w] + 0.51}] $rail
    tie XMslow
    ring_to_plane XMslow

    set top [expr {max($base + [row_height $middle], $base + [row_height XMslow])}]
    set y(vdd) [expr {$top + 0.7}]
    set y(fast) [expr {$y(vdd) + 1.0}]
    set y(ampref) [expr {$y(fast) + 1.0}]

    # amplifier load pair, mirrored so that the load drain meets the vo riser
    lassign [size XMload] - - length
    set x [expr {$riser - 2 * $length - 4.29}]
    set load [expr {$y(ampref) + 1.0}]
    row $x $load 2.0 {XMref_amp XMload} {} {XMref_amp XMload}

    # bias leg switches east of the load pair, the slow inverter above them
    row [expr {[at XMload east] + 2.0}] $load 1.2 {XMslow_sw XMamp_sw} $rail
    segment m1 [at XMslow_sw west] $load [expr {[at XMamp_sw east] + 0.75}] $load
    via [expr {[at XMamp_sw east] + 0.75}] $load m1 m5
    set switches [expr {$load + [row_height {XMslow_sw XMamp_sw}]}]
    set inverter [expr {$switches + 2.0}]
    row [expr {[at XMslow_sw east] + 0.5}] $inverter 2.0 {XMslow_n XMslow_p} $rail
    tie XMslow_n
    tie XMslow_p
    ring_to_plane XMslow_n
    set y(slow_b) [expr {($switches + $inverter) / 2.0}]

    foreach device {XMref_bias XMamp XMsfsink XMsink XMsink_ref XMin XMref_amp XMload} {
        tie $device
    }

    # Output and reference followers interdigitated, out ref ref out, between two shorted
    # dummies. Each follower is drawn as two fingers of half its width. The last gap is
    # left on the vo riser, which passes up through the row.
    lassign [dict get $sizes XMfol] kind width length
    set fingers {XMfol_dummy_west XMfol_out_1 XMfol_ref_1 XMfol_ref_2 XMfol_out_2 XMfol_dummy_east}
    foreach name $fingers {
        dict set sizes $name [list $kind [expr {$width / 2.0}] $length]
    }
    set pitch [expr {$length + 1.43 + 1.2}]
    set x [expr {$riser + 0.6 - 5 * $pitch}]
    set follow [expr {$load + [row_height XMload] + 1.0}]
    foreach bus {ref2 out2 vo2} {
        set y($bus) $follow
        set follow [expr {$follow + 1.0}]
    }
    set y(slow) [expr {max($follow, $inverter + [row_height {XMslow_n XMslow_p}] + 0.5)}]
    set follow [expr {$y(slow) + 1.0}]
    row $x $follow 1.2 $fingers $rail
    set y(vdd2) [expr {$follow + [row_height $fingers] + 0.7}]
    foreach name {XMfol_dummy_west XMfol_dummy_east} {
        short_dummy $name
    }
    segment m1 [at XMfol_dummy_west west] $follow [at XMfol_dummy_east east] $follow
    foreach gap {1 3} {
        via [expr {$x + $gap * $pitch - 0.6}] $follow m1 m5
    }

    # field, its vo line level with the vo bus
    set fieldx 36.0
    lassign [dict get $field pins vo] - - vo1 - vo2
    set fieldy [expr {$y(vo) - ($vo1 + $vo2) / 2.0}]

    # Light shield: one vss plane on met5 over the whole core. It is painted before any
    # via4, because met5 painted later over a via4 replaces the cut.
    set west -4.0
    set south -1.8
    set east [expr {$fieldx + [dict get $field width] + 0.5}]
    set north [expr {$fieldy + [dict get $field height]}]
    rect m5 $west $south $east $north
    foreach net {vss vo pd vf} {
        lassign [dict get $field pins $net] layer - lly - ury
        set pin($net) [list [string map {met m} $layer] $fieldx \
            [expr {$fieldy + ($lly + $ury) / 2.0}]]
    }
    box ${fieldx}um ${fieldy}um ${fieldx}um ${fieldy}um
    getcell golar_capacitors
    lassign $pin(vf) - - vfy
    lassign $pin(pd) - - pdy

    # lower buses
    net $y(out) {XMsink d} -2.2
    net $y(ref) {XMsink_ref d} -3.2
    net $y(ibias) {XMref_bias d XMref_bias g XMamp g XMsfsink g XMsink g XMsink_ref g XMstack s} -3.75
    net $y(vcas) {XMsfsink d XMsf s XMcas gb}
    net $y(iref) {XMstack d XMstack gb XMsf gb} -3.75
    net $y(vo) {XMcas d} $fieldx

    # slow leg gate down to the mirror's gate line, its drain over to the slow switch
    lassign [at XMslow gb] x y1
    via $x $y1 m1 m2
    segment m2 $x $y(ibias) $x $y1
    via $x $y(ibias) m2 m3
    lassign [at XMslow d] x1 y1
    lassign [at XMslow_sw s] x2 y2
    set jog [expr {($y(vdd) + $y(fast)) / 2.0}]
    via $x1 $y1 m1 m2
    segment m2 $x1 $y1 $x1 $jog
    via $x1 $jog m1 m2
    segment m1 $x1 $jog $x2 $jog
    via $x2 $jog m1 m2
    segment m2 $x2 $jog $x2 $y2
    via $x2 $y2 m1 m2

    # input drain to cascode source
    lassign [at XMcas s] x1 y1
    set x2 [lindex [at XMin d] 0]
    via $x1 $y1 m1 m2
    via $x2 $y1 m1 m2
    segment m2 $x1 $y1 $x2 $y1

    # feedback transistor under the vf line, its upper gate contact on it
    lassign [size XMfb] model w
    set x 31.8
    mos XMfb $x [expr {$vfy - [gate_offset $model $w]}] $rail

    # upper buses
    net $y(vdd) {XMsf d XMref_amp s XMload s XMslow_p s} -1.8
    net $y(fast) {XMamp d XMamp_sw s}
    net $y(ampref) {XMref_amp d XMref_amp gb XMload gb XMslow_sw d XMamp_sw d}
    net $y(slow_b) {XMslow_n d XMslow_p d XMamp_sw g}
    net $y(slow) {XMslow_sw g XMslow_n g XMslow_p g} -3.75

    # follower buses: sources down to out and ref, gates of the output pair on vo,
    # drains up to a second vdd bus that also takes the feedback drain
    net $y(ref2) {XMfol_ref_1 s XMfol_ref_2 s} -2.3
    net $y(out2) {XMfol_out_1 s XMfol_out_2 s} -1.6
    net $y(vo2) {XMfol_out_1 gb XMfol_out_2 gb} $riser
    net $y(vdd2) {XMfol_out_1 d XMfol_ref_1 d XMfol_ref_2 d XMfol_out_2 d XMfb d} -1.8
    via -1.8 $y(vdd2) m3 m4
    foreach {bus x} {out -1.6 ref -2.3} {
        via $x $y($bus) m2 m3
        segment m2 $x $y($bus) $x $y(${bus}2)
        via $x $y(${bus}2) m2 m3
    }

    # element and switch above the vf line, spaced from the vdd wells
    set ex 31.0
    set ey [expr {$vfy + 4.0}]
    element $ex $ey

    # vo: riser from the bus through the load drain to the element
    lassign [at element vo] x y1
    via $riser $y(vo) m2 m3
    via $riser $y(vo2) m2 m3
    lassign [at XMload d] - drain
    via $riser $drain m1 m2
    segment m2 $riser $y(vo) $riser $y1
    via $riser $y1 m2 m3
    segment m3 $riser $y1 $x $y1 0.5
    via $x $y1 m1 m3

    # vf: field line west to the reference follower gates, with the feedback gate and
    # the element's gate row on it
    lassign [at XMfol_ref_1 g] rx
    segment m4 $rx $vfy $fieldx $vfy 1.6
    foreach name {XMfol_ref_1 XMfol_ref_2} {
        lassign [at $name g] x y1
        via $x $y1 m1 m2
        segment m2 $x $y1 $x $vfy
        via $x $vfy m2 m4
    }
    lassign [at XMfb g] x y1
    via $x $y1 m1 m4
    lassign [at element vf] x y1
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $vfy
    via $x $vfy m2 m4

    # pd: feedback source up across the vf line to the field's pd line, then north
    lassign [at XMfb s] x y1
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $pdy
    via $x $pdy m2 m3
    segment m3 $x $pdy $fieldx $pdy 1.2
    set pdx [expr {$fieldx - 1.5}]

    # ground: row rails and the feedback ring down to the plane
    set ring [lindex [at XMfb ring] 1]
    segment m1 -0.5 0 [at XMsink_ref east] 0
    segment m1 -0.8 $base [at XMstack east] $base
    foreach {x y1} [list -0.5 0 -0.8 $base [at XMstack east] $base 31.8 $ring] {
        via $x $y1 m1 m5
    }
    foreach device $mirror {
        via [lindex [at $device g] 0] 0 m1 m4
    }

    # adapt NOR in the north-west, under the vdd strap: the series pfets west, both rings on vdd
    set nor {XMstart_p XMadapt_p XMadapt_n XMstart_n}
    set iy [expr {$north - 8.0 - [row_height $nor]}]
    row 4.0 $iy 2.5 $nor $rail
    tie XMstart_p
    tie XMadapt_n
    tie XMstart_n
    foreach device {XMadapt_n XMstart_n} {
        via [expr {[at $device east] - 0.6}] $iy m1 m5
    }
    segment m1 -1.8 $iy [at XMadapt_p west] $iy
    via -1.8 $iy m1 m4
    set y(adapt) [expr {[at XMadapt_p top] + 0.8}]
    net $y(adapt) {XMadapt_p g XMadapt_n g} -3.75
    set y(adapt_b) [expr {$iy - 1.0}]
    lassign [at element adapt_b] x y1
    net $y(adapt_b) {XMadapt_p d XMadapt_n d XMstart_n d} $x
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $y(adapt_b)
    via $x $y(adapt_b) m2 m3
    set y(nor_mid) [expr {$iy - 2.0}]
    net $y(nor_mid) {XMstart_p d XMadapt_p s}

    # Power-up pulse below the NOR: the accumulation capacitor in a well of its own on start,
    # its gate on vdd, and under it the sink from the mirror's gate line
    lassign [size XMstart_cap] model w
    set cy [expr {$iy - 5.0 - [row_height XMstart_cap]}]
    row 4.0 $cy 0 XMstart_cap $rail
    tie XMstart_cap
    set sy [expr {$cy - 4.0 - [row_height XMstart_sink]}]
    row 4.0 $sy 0 XMstart_sink $rail
    tie XMstart_sink
    via [expr {[at XMstart_sink east] - 0.6}] $sy m1 m5
    set y(start) [expr {$iy - 3.0}]
    net $y(start) {XMstart_p gb XMstart_n gb XMstart_cap d XMstart_cap s XMstart_sink d}

    # capacitor gate up to the adapt pfet's ring on vdd
    lassign [at XMstart_cap g] - y1
    set x 12.0
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $iy
    via $x $iy m1 m2

    # ibias up the west edge from its bus to the sink's gate
    set y(sink) [expr {$sy - 1.0}]
    net $y(sink) {XMstart_sink gb} -3.0
    via -3.0 $y(ibias) m2 m3
    segment m2 -3.0 $y(ibias) -3.0 $y(sink)
    via -3.0 $y(sink) m2 m3

    # Slow-mode reference units, 3 x 3 east of the power-up capacitor with one orientation,
    # their gates and drains joined up the columns on met2. Their rings join along each
    # row and reach the plane in the gaps between columns.
    set units [lmap number {1 2 3 4 5 6 7 8 9} {format XMref_slow_%d $number}]
    lassign [size XMref_slow_1] - - length
    set ux 16.3
    set uy [expr {$y(sink) + 0.9}]
    set pitch [expr {$length + 1.43 + 1.2}]
    set height [expr {[row_height $units] + 0.8}]
    foreach name $units number {0 1 2 3 4 5 6 7 8} {
        set column [expr {$number % 3}]
        set line [expr {$number / 3}]
        row [expr {$ux + $column * $pitch}] [expr {$uy + $line * $height}] 0 $name $rail
        tie $name
    }
    if {$uy + 3 * $height - 0.8 > $iy - 1.0} {
        error "reference units reach the adapt NOR"
    }
    foreach line {0 1 2} {
        set y1 [expr {$uy + $line * $height}]
        segment m1 $ux $y1 [expr {$ux + 3 * $pitch - 1.2}] $y1
        foreach column {1 2} {
            via [expr {$ux + $column * $pitch - 0.6}] $y1 m1 m5
        }
    }
    foreach column {0 1 2} {
        lassign [lrange $units $column end] first - - second - - third
        foreach terminal {gb d} {
            lassign [at $first $terminal] x y1
            set y2 [lindex [at $third $terminal] 1]
            foreach name [list $first $second $third] {
                via $x [lindex [at $name $terminal] 1] m1 m2
            }
            segment m2 $x $y1 $x $y2
        }
        lassign [at $first gb] x y1
        via $x $y(sink) m2 m3
        segment m2 $x $y(sink) $x $y1
    }
    lassign [at [lindex $units 2] gb] x
    segment m3 -3.0 $y(sink) $x $y(sink) 0.5

    # units' switch west of the power-up sink, its ring joined to the sink's
    lassign [size XMref_sw] - - length
    row 0.0 $sy 0 XMref_sw $rail
    segment m1 [expr {[at XMref_sw east] - 0.3}] $sy [expr {[at XMstart_sink west] + 0.3}] $sy
    net $y(sink) {XMref_sw d}
    set y(ref_slow) [lindex [at XMref_slow_1 d] 1]
    lassign [at XMref_sw s] x y1
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $y(ref_slow)
    via $x $y(ref_slow) m2 m3
    foreach column {0 1 2} {
        lassign [at [lindex $units $column] d] x1
        via $x1 $y(ref_slow) m2 m3
    }
    segment m3 $x $y(ref_slow) $x1 $y(ref_slow) 0.5

    # slow up the west edge from its bus to the units' switch
    set y(slow2) [expr {$y(ref_slow) + 1.1}]
    net $y(slow2) {XMref_sw g} -3.6
    via -3.6 $y(slow) m2 m3
    segment m2 -3.6 $y(slow) -3.6 $y(slow2)
    via -3.6 $y(slow2) m2 m3

    # pd_amp from the input gate north, then east to beside pd
    lassign [at XMin g] x y1
    set pdampx [expr {$pdx - 1.5}]
    set turn [expr {$north - 3.2}]
    via $x $y1 m1 m4
    segment m4 $x $y1 $x $turn 0.4
    segment m4 $x $turn $pdampx $turn 0.4
    segment m4 $pdampx $turn $pdampx [expr {$north - 0.2}] 0.4
    segment m3 $pdx $pdy $pdx [expr {$north - 0.25}] 0.5

    # vss: south strap, field ring down to it
    rect m4 -1.6 $south $east -0.2
    foreach x [list 5.0 20.0 [expr {$fieldx + 30}] [expr {$fieldx + 70}]] {
        via $x -1.0 m4 m5
    }
    lassign $pin(vss) - - y1
    rect m3 [expr {$fieldx - 2.3}] [expr {$y1 - 0.6}] $fieldx [expr {$y1 + 0.6}]
    segment m3 [expr {$fieldx - 1.8}] -1.0 [expr {$fieldx - 1.8}] $y1 1.0
    via [expr {$fieldx - 1.8}] -1.0 m3 m4

    # vdd: north strap, down the west edge to the vdd bus
    set strap_end [expr {$pdampx - 0.9}]
    rect m4 $west [expr {$north - 1.4}] $strap_end $north
    segment m4 -1.8 $y(vdd) -1.8 [expr {$north - 0.5}] 1.0
    via -1.8 $y(vdd) m3 m4

    # out and ref down to the south edge
    foreach {bus x} {out -2.2 ref -3.2} {
        via $x $y($bus) m3 m4
        segment m4 $x [expr {$south + 0.25}] $x $y($bus) 0.5
    }

    # boundary
    box ${west}um ${south}um ${east}um ${north}um
    units internal
    property FIXED_BBOX [box values]
    units microns

    # ports in the order of the schematic, each touching the boundary
    pin vdd m4 1 $west [expr {$north - 1.4}] [expr {$west + 1.0}] $north
    pin vss m4 2 -1.6 $south -0.6 -0.2
    pin iref m3 3 $west [expr {$y(iref) - 0.25}] [expr {$west + 0.5}] [expr {$y(iref) + 0.25}]
    pin pd m3 4 [expr {$pdx - 0.25}] [expr {$north - 0.5}] [expr {$pdx + 0.25}] $north
    pin pd_amp m4 5 [expr {$pdampx - 0.2}] [expr {$north - 0.5}] [expr {$pdampx + 0.2}] $north
    pin out m4 6 -2.45 $south -1.95 [expr {$south + 0.5}]
    pin ref m4 7 -3.45 $south -2.95 [expr {$south + 0.5}]
    pin ibias m3 8 $west [expr {$y(ibias) - 0.25}] [expr {$west + 0.5}] [expr {$y(ibias) + 0.25}]
    pin adapt m3 9 $west [expr {$y(adapt) - 0.25}] [expr {$west + 0.5}] [expr {$y(adapt) + 0.25}]
    pin slow m3 10 $west [expr {$y(slow) - 0.25}] [expr {$west + 0.5}] [expr {$y(slow) + 0.25}]

    # nets that benches probe
    label_net vf m4 [expr {$fieldx - 0.5}] $vfy
    label_net vo m3 [expr {$fieldx - 0.5}] $y(vo)
    label_net adapt_b m3 [expr {[at XMadapt_n east] + 1.0}] $y(adapt_b)
    label_net start m3 [lindex [at XMstart_n gb] 0] $y(start)
}

if {[catch {draw_core} result]} {
    puts stderr "golar_core: $result"
    exit 1
}
gds write golar_core.gds
lef write golar_core.lef -hide
quit -noprompt
