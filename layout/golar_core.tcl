# GOLAR receptor core: thirteen transistors, their wiring and the MIM field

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
    set levels {m1 m2 m3 m4}
    set cuts {via1 {0.26 0.32} via2 {0.28 0.5} via3 {0.32 0.5}}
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

proc label_net {name layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    if {$port > 0} {
        port make $port
    }
}

# MIM field, common centroid about C2
proc golar_draw_capacitors {} {
    # North row first: 2 is C2, 1 C1, L Cload, P Clead (bottom plate on pd), D a dummy
    set slots {
        {D D D D D D D}
        {D L 1 L 1 L D}
        {D 1 1 D 1 1 D}
        {D 1 P 2 D 1 D}
        {D 1 1 D 1 1 D}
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

    # Gaps are symmetric about C2. The 2.9 um column gaps hold the vo line east of C2,
    # the 3.6 um row gaps the lines of vo (outermost), pd (south of C2) and vf (north
    # of C2). A met3 line stays 1.34 um from any capm that is not its own (capm.11).
    set position 0
    foreach gx {0 1 2 3 4 5 6} gap {1.2 1.2 2.9 2.9 1.2 1.2 0} {
        set left($gx) $position
        set centre($gx) [expr {$position + 5.2}]
        set strip($gx) [expr {$position + 11.36}]
        set position [expr {$position + $width + $gap}]
    }
    set field_width [expr {$left(6) + $width}]
    set position 0
    foreach gy {0 1 2 3 4 5 6} gap {3.6 1.2 3.6 3.6 1.2 3.6 0} {
        set bottom($gy) $position
        set position [expr {$position + $height + $gap}]
    }
    set field_height [expr {$bottom(6) + $height}]

    # units
    set count [dict create]
    foreach line [lreverse $slots] gy {0 1 2 3 4 5 6} {
        foreach kind $line gx {0 1 2 3 4 5 6} {
            set name [dict get $names $kind]
            dict incr count $name
            box $left($gx)um $bottom($gy)um $left($gx)um $bottom($gy)um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 \
                ${name}_[dict get $count $name] w 10 l 10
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

    # vss: dummy top plates tied to their own strips
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$kind eq "D"} {
            rect met4 [expr {$left($gx) + 9.9}] [expr {$bottom($gy) + 0.395}] \
                [expr {$left($gx) + 11.4}] [expr {$bottom($gy) + 10.005}]
        }
    }

    # vss: strips chained up each column between bottom plates on vss, except across
    # the vf line in the west ring
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$gy == 6} continue
        set pair [lsort [list $kind [dict get $kinds $gx,[expr {$gy + 1}]]]]
        if {"2" in $pair || "P" in $pair || ($gx == 0 && $gy == 3)} continue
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

    # vo: met3 lines along the outer row gaps, joined on met5 over the east ring, and
    # the C2 bottom plate down the gap east of it to the south line. Routed this way,
    # no vf wire crosses vo.
    set south [expr {$bottom(0) + $height + 1.2}]
    set north [expr {$bottom(5) + $height + 1.2}]
    set east [expr {$left(3) + $width + 0.5}]
    set ring $centre(6)
    rect met3 0 $south [expr {$ring + 1}] [expr {$south + 1.2}]
    rect met3 [expr {$centre(1) - 1.1}] $north [expr {$ring + 1}] [expr {$north + 1.2}]
    rect met3 $east $south [expr {$east + 1.2}] [expr {$bottom(3) + $height}]
    rect met3 [expr {$east - 0.5}] $bottom(3) $east [expr {$bottom(3) + $height}]
    foreach y [list $south $north] {
        rect met4 [expr {$ring - 3.2}] $y [expr {$ring + 1}] [expr {$y + 1.2}]
        rect via3 [expr {$ring - 3}] [expr {$y + 0.2}] [expr {$ring - 1.2}] [expr {$y + 1}]
        rect via4 [expr {$ring - 0.6}] $y [expr {$ring + 0.6}] [expr {$y + 1.2}]
    }
    rect met5 [expr {$ring - 1}] [expr {$south - 0.2}] [expr {$ring + 1}] [expr {$north + 1.4}]

    # vo: Cload top plates to the lines
    foreach gx {1 3 5} {
        set x $centre($gx)
        foreach {y plate} [list $south [expr {$bottom(1) + 1}] $north [expr {$bottom(5) + 9.4}]] {
            rect met4 [expr {$x - 1}] [expr {min($y, $plate)}] [expr {$x + 1}] \
                [expr {max($y, $plate) + 1.2}]
            rect via3 [expr {$x - 0.9}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 1.1}]
        }
    }

    # pd: Clead bottom plate west along the row gap south of it
    set pd [expr {$bottom(2) + $height + 1.2}]
    rect met3 0 $pd [expr {$left(2) + 2}] [expr {$pd + 1.2}]
    rect met3 $left(2) $pd [expr {$left(2) + 2}] $bottom(3)

    # vf: top plates bridged up the columns on met4
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$gy == 6} continue
        if {$kind in {1 P} && [dict get $kinds $gx,[expr {$gy + 1}]] in {1 P}} {
            rect met4 [expr {$centre($gx) - 1}] [expr {$bottom($gy) + 9}] \
                [expr {$centre($gx) + 1}] [expr {$bottom([expr {$gy + 1}]) + 1.4}]
        }
    }

    # vf: met5 bars in the row gaps either side of C2, each on the far side of its gap,
    # the south one only east of the vo line. Via4 cannot sit on a top plate over the
    # plate's own via3, so the bars land on the bridges and on met4 tabs from C2 and
    # from the C1 units beside the dummy east of it.
    set below [expr {$bottom(2) + $height + 0.9}]
    set above [expr {$bottom(4) - 0.9}]
    foreach {y first landings} [list $below 4 {4 5} $above 1 {1 2 3 4 5}] {
        rect met5 [expr {$centre($first) - 1}] [expr {$y - 0.8}] \
            [expr {$centre(5) + 1}] [expr {$y + 0.8}]
        foreach gx $landings {
            set x $centre($gx)
            rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        }
    }
    foreach {gx plate y} [list 3 [expr {$bottom(3) + 9}] $above \
            4 [expr {$bottom(2) + 9}] $below  4 [expr {$bottom(4) + 1.4}] $above] {
        rect met4 [expr {$centre($gx) - 1}] [expr {min($plate, $y - 0.8)}] \
            [expr {$centre($gx) + 1}] [expr {max($plate, $y + 0.8)}]
    }

    # vf: line west from the column 1 bridge
    set vf [expr {$bottom(3) + $height + 1.2}]
    rect met4 0 $vf [expr {$centre(1) + 1}] [expr {$vf + 1.2}]

    set pins {}
    foreach {net layer y1 y2} [list vf met4 $vf [expr {$vf + 1.2}] \
            pd met3 $pd [expr {$pd + 1.2}] vo met3 $south [expr {$south + 1.2}] \
            vss met3 1 [expr {$height - 1}]] {
        dict set pins $net [list $layer 0 [expr {round($y1 * 1000) / 1000.0}] 2 \
            [expr {round($y2 * 1000) / 1000.0}]]
    }

    select clear
    snap $saved_snap
    units {*}$saved_units
    if {$saved_drc} {
        drc on
    }
    return [dict create width [expr {round($field_width * 1000) / 1000.0}] \
        height [expr {round($field_height * 1000) / 1000.0}] pins $pins]
}

# Distance from the device centre to its gate contacts
proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

# Kit MOS centred at (x, y). The generator draws the drain west of the gate, the
# source east, a gate contact above and below and the guard ring round them, all
# symmetric about the cell origin, so the bounding box gives the centre. flip
# mirrors the device east to west.
proc mos {name model w l x y {options {}} {flip 0}} {
    global devices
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
        ring [list [expr {$x + $side * ($l / 2.0 + 0.715)}] [expr {$y - $gate - 0.51}]]]
}

# Devices west to east from x, the bottom sides of their guard rings along y
proc row {x y gap list} {
    foreach {name model w l options} $list {
        set half [expr {$l / 2.0 + 0.715}]
        set x [expr {$x + $half}]
        mos $name $model $w $l $x [expr {$y + [gate_offset $model $w] + 0.51}] $options
        set x [expr {$x + $half + $gap}]
    }
}

proc at {device terminal} {
    global devices
    return [dict get $devices $device $terminal]
}

# Terminals up or down on metal2 to a metal3 bus at height y, the bus spanning
# them and any further x given
proc net {y terminals {reach {}}} {
    set xs $reach
    foreach {device terminal} $terminals {
        lassign [at $device $terminal] x y0
        via $x $y0 m1 m2
        segment m2 $x $y0 $x $y
        via $x $y m2 m3
        lappend xs $x
    }
    segment m3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.5
}

# Source to the side of its own guard ring, on local interconnect
proc tie {device} {
    lassign [at $device s] x y
    segment li $x $y [lindex [at $device ring] 0] $y 0.23
}

proc draw_core {} {
    set field [golar_draw_capacitors]
    load golar_core
    drc off
    units microns
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Ring vias on the bottom side only: with a second side the generator puts
    # the corner contacts of the two sides too close together (mcon.2).
    set rail {viagb 100}

    # field pins
    set fieldx 36.5
    foreach net {vss vo pd vf} {
        lassign [dict get $field pins $net] layer llx lly urx ury
        set pin($net) [list [string map {met m} $layer] [expr {$fieldx + $urx}] \
            [expr {($lly + $ury) / 2.0}]]
    }
    lassign $pin(pd) pdlayer - pdy
    lassign $pin(vf) vflayer - vfy
    if {$vfy - $pdy < 9.0} {
        error "the vf pin must be 9 um or more above the pd pin to fit the feedback column"
    }

    # mirror row: bias reference, amplifier load reference, cascode sink, follower sink
    row 0 0 1.2 [list \
        XMref_bias $nfet 5 4 $rail  XMamp $nfet 4 4 $rail \
        XMsfsink $nfet 1 4 $rail  XMsink $nfet 5 4 $rail]

    # diode stack, cascode follower, amplifier cascode and input, output follower
    row -0.3 10.8 1.2 [list \
        XMstack $nfet 0.42 8 $rail  XMsf $nfet 4 1 $rail  XMcas $nfet 1 1 $rail \
        XMin $nfet 5 2 $rail  XMfol ${nfet}_lvt 10 1 $rail]

    # amplifier load pair
    row 1.0 27.4 2.0 [list XMref_amp $pfet 1 8 {}  XMload $pfet 1 8 {}]

    # Feedback transistor at the pd pin, expansive element above it at the vf pin.
    # The element is flipped so that its vo side faces west, away from the field.
    set x 32.5
    mos XMfb $nfet 8 1 $x $pdy $rail
    mos XMel $pfet 0.42 2 $x [expr {$vfy - 0.53}] {} 1

    foreach device {XMref_bias XMamp XMsfsink XMsink XMin XMref_amp XMload XMel} {
        tie $device
    }

    # lower channel
    net 7.6 {XMref_bias d XMref_bias g XMamp g XMsfsink g XMsink g XMstack s}
    net 8.6 {XMsfsink d XMsf s XMcas gb}
    net 9.6 {XMsink d XMfol s}

    # cascode source to input drain
    lassign [at XMcas s] x1 y
    set x2 [lindex [at XMin d] 0]
    via $x1 $y m1 m2
    via $x2 $y m1 m2
    segment m2 $x1 $y $x2 $y

    # upper channel, vdd out to the feedback drain, vo out to its column
    set vox 27.5
    set vdd 24.4
    set vo 25.4
    net 23.4 {XMstack d XMstack g XMsf g} -1.0
    net $vdd {XMsf d XMfol d XMref_amp s XMload s} [list -1.0 [lindex [at XMfb d] 0]]
    net $vo {XMcas d XMfol g XMload d} $vox
    net 26.4 {XMamp d XMref_amp d XMref_amp gb XMload gb}
    lassign [at XMfb d] x y
    via $x $y m1 m2
    segment m2 $x $vdd $x $y
    via $x $vdd m2 m3

    # vo column from its pin up to the element
    lassign $pin(vo) layer pinx y
    via $vox $vo m2 m3
    via $vox $y m2 $layer
    segment $layer $vox $y $pinx $y 0.5
    lassign [at XMel s] x y
    via $x $y m1 m2
    segment m2 $vox $y $x $y
    segment m2 $vox [lindex $pin(vo) 2] $vox $y

    # pd
    lassign [at XMfb s] x y
    via $x $y m1 $pdlayer
    segment $pdlayer $x $y [lindex $pin(pd) 1] $y 0.5

    # vf: feedback gate up to the element gate, element drain to gate, gate to pin
    segment m1 {*}[at XMfb g] {*}[at XMel gb]
    lassign [at XMel d] x y
    lassign [at XMel g] gx gy
    rect m1 [expr {$x + 0.115}] $y [expr {$gx + 0.9}] [expr {$gy + 0.115}]
    via $gx $gy m1 $vflayer
    segment $vflayer $gx $gy [lindex $pin(vf) 1] $gy 0.5

    # ground: both rails and the feedback ring on one trunk to the pin
    set vssx 26.2
    set ring [lindex [at XMfb ring] 1]
    segment m1 -0.5 0 $vssx 0
    segment m1 -0.8 10.8 $vssx 10.8
    segment m1 $vssx $ring [lindex [at XMfb g] 0] $ring
    foreach y [list 0 10.8 $ring] {
        via $vssx $y m1 m2
    }
    lassign $pin(vss) layer pinx y
    segment m2 $vssx 0 $vssx $ring
    via $vssx $y m2 $layer
    segment $layer $vssx $y $pinx $y 0.5

    # pd_amp from the input gate, ending beside pd
    lassign [at XMin g] x y
    via $x $y m1 m4
    segment m4 $x $y $x $pdy
    segment m4 $x $pdy 30.5 $pdy

    # MIM field
    box ${fieldx}um 0um ${fieldx}um 0um
    getcell golar_capacitors

    # ports, then the two nets that benches probe
    label_net vdd m3 -0.8 $vdd 1
    label_net vss [lindex $pin(vss) 0] 27.0 [lindex $pin(vss) 2] 2
    label_net iref m3 -0.8 23.4 3
    label_net pd $pdlayer 34.5 $pdy 4
    label_net pd_amp m4 30.3 $pdy 5
    label_net out m3 [lindex [at XMfol s] 0] 9.6 6
    label_net vf $vflayer 34.5 $vfy
    label_net vo [lindex $pin(vo) 0] 30.0 [lindex $pin(vo) 2]
}

if {[catch {draw_core} result]} {
    puts stderr "golar_core: $result"
    exit 1
}
gds write golar_core.gds
quit -noprompt
