# GOLAR receptor core: thirteen transistors, their wiring and the MIM field

source [file join [file dirname [file normalize [info script]]] golar_capacitors.tcl]

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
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
