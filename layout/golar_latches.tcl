# GOLAR event latches: the on latch west of x = 0, the off latch its mirror image east,
# the adapt inverter on the axis

# Device sizes (um), as in spice/golar_latches.spice. The on and off latches share them.
set sizes {
    adapt_n {nfet 1.26 0.15}
    adapt_p {pfet 0.42 1}
    blank_n {nfet 0.42 0.15}
    set_n {nfet 0.42 0.15}
    enable_n {nfet 0.42 0.15}
    hold_n {nfet 0.42 0.15}
    loop_n {nfet 0.84 0.15}
    reset_n {nfet 0.42 0.5}
    drive_n {nfet 0.42 0.15}
    pin_n {nfet 0.42 0.15}
    hold_low {nfet 4 4}
    blank_p {pfet 0.84 0.25}
    set_p {pfet 0.84 0.25}
    enable_p {pfet 0.84 0.25}
    hold_p {pfet 0.84 0.25}
    loop_p {pfet 0.42 0.5}
    reset_p {pfet 0.84 0.25}
    drive_p {pfet 0.84 0.25}
    pin_p {pfet 0.84 0.25}
    lift_high {pfet 4 4}
}

# Columns from the axis outward, each an nfet under a pfet on one centre line. The blanking
# pair comes first, next to the other latch. Every drain faces the axis, so that the
# series stacks meet drain to source.
set columns {
    blank {blank_n blank_p}
    set {set_n set_p}
    enable {enable_n enable_p}
    hold {hold_n hold_p}
    loop {loop_n loop_p}
    reset {reset_n reset_p}
    drive {drive_n drive_p}
    pin {pin_n pin_p}
    skew {hold_low lift_high}
}

# Channel tracks on met3 between the rows, from the nfet row up, with a net of each latch
# on a shared track. The two qb nets overlap at the axis and take a track each, with each
# latch's own q on the far side of its qb, so that both see the same neighbours. qb stays
# below stack_p, because the blanking column carries qb up from its nfet and stack_p down
# from its pfet.
set tracks {
    adapt
    {q_on out_b_off}
    qb_on
    qb_off
    {out_b_on q_off}
    {set_on set_off}
    {on off}
    adapt_b
    {stack_p_on stack_p_off}
}

source [file join [file dirname [info script]] primitives.tcl]

proc label_net {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc size {name} {
    global sizes
    lassign [dict get $sizes $name] kind w l
    return [list [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $kind] $w $l]
}

# Distance from the device centre to its gate contacts
proc gate_offset {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
}

proc ring_height {name} {
    lassign [size $name] model w
    return [expr {2 * [gate_offset $model $w] + 1.02}]
}

# Kit MOS centred at (x, y), drain west of the gate and source east unless flipped.
# The generator's cell is symmetric about its origin, so its bounding box gives the centre.
proc mos {name key x y options flip} {
    global devices
    lassign [size $key] model w l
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
    set ring [expr {$l / 2.0 + 0.715}]
    dict set devices $name [dict create \
        d [list [expr {$x - $contact}] $y] s [list [expr {$x + $contact}] $y] \
        g [list $x [expr {$y + $gate}]] gb [list $x [expr {$y - $gate}]] \
        dring [expr {$x - $side * $ring}] sring [expr {$x + $side * $ring}] \
        west [expr {$x - $ring}] east [expr {$x + $ring}] \
        bottom [expr {$y - $gate - 0.51}] top [expr {$y + $gate + 0.51}]]
}

# Drain or source to its own guard ring on local interconnect
proc tie {device terminal} {
    lassign [at $device $terminal] x y
    segment li $x $y [at $device ${terminal}ring] $y 0.23
}

# Terminal onto the met2 column at x, a drain or source through a met1 stub at the
# height of its contact. The column itself is drawn once all of its terminals are known.
# A gate's via sits 0.1 um out from its contact, because centred on it the pad would
# come 0.115 um from the drain and source metal of a 0.42 um device (m1.2).
proc reach {net device terminal {x {}}} {
    global points
    lassign [at $device $terminal] tx ty
    set ty [expr {$ty + [dict get {d 0 s 0 g 0.1 gb -0.1} $terminal]}]
    if {$x eq {}} {
        set x $tx
    }
    if {abs($x - $tx) > 0.001} {
        rect m1 $tx [expr {$ty - 0.15}] $x [expr {$ty + 0.15}]
    }
    via $x $ty m1 m2
    dict lappend points $net [list $x $ty]
}

# The gate contact that no wire takes is widened outward to the met1 minimum area (m1.6).
proc widen {device terminal} {
    lassign [at $device $terminal] x y
    set out [expr {$terminal eq "g" ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $out * 0.115}] [expr {$x + 0.145}] [expr {$y + $out * 0.2}]
}

# Two contacts of one net joined straight across on met1, at the height of the first
proc bridge {device1 terminal1 device2 terminal2} {
    lassign [at $device1 $terminal1] x1 y
    lassign [at $device2 $terminal2] x2
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# One latch. side is -1 for the on latch (west) and 1 for the off latch (east); other is
# the latch whose qb blanks this one.
proc latch {name other side centres offsets nrow prow} {
    global columns
    foreach {column pair} $columns {
        lassign $pair n p
        set x [expr {$side * [dict get $centres $column]}]
        foreach device $pair y [list [expr {$nrow + [ring_height $n] / 2.0}] \
                [expr {$prow - [ring_height $p] / 2.0}]] rails {{viagb 100} {viagt 100}} \
                unused {gb g} {
            mos XM${name}_$device $device $x $y $rails [expr {$side < 0}]
            widen XM${name}_$device $unused
        }
    }

    # drain and source columns of each pair, toward and away from the axis
    set toward [dict create]
    set away [dict create]
    foreach {column pair} $columns {
        set x [expr {$side * [dict get $centres $column]}]
        set offset [dict get $offsets $column]
        dict set toward $column [expr {$x - $side * $offset}]
        dict set away $column [expr {$x + $side * $offset}]
    }
    set n XM${name}_
    set qb qb_$name
    set blank qb_$other

    # set gate: the nfet stack in series on met1, the pfets in parallel on stack_p
    reach $qb ${n}blank_n d [dict get $toward blank]
    reach $blank ${n}blank_n g
    bridge ${n}blank_n s ${n}set_n d
    bridge ${n}set_n s ${n}enable_n d
    tie ${n}enable_n s
    reach $blank ${n}blank_p gb
    reach set_$name ${n}set_n g
    reach set_$name ${n}set_p gb
    reach adapt_b ${n}enable_n g
    reach adapt_b ${n}enable_p gb
    foreach device {blank_p set_p enable_p} {
        reach stack_p_$name $n$device d [dict get $toward [lindex [split $device _] 0]]
        tie $n$device s
    }
    reach $qb ${n}hold_n d [dict get $toward hold]
    reach $qb ${n}hold_p d [dict get $toward hold]
    reach q_$name ${n}hold_n g
    reach q_$name ${n}hold_p gb
    tie ${n}hold_n s
    reach stack_p_$name ${n}hold_p s [dict get $away hold]

    # reset NOR, the series pfets joined on met1
    reach q_$name ${n}loop_n d [dict get $toward loop]
    reach q_$name ${n}loop_p d [dict get $toward loop]
    reach $qb ${n}loop_n g
    reach $qb ${n}loop_p gb
    tie ${n}loop_n s
    bridge ${n}loop_p s ${n}reset_p d
    reach q_$name ${n}reset_n d [dict get $toward reset]
    reach adapt ${n}reset_n g
    reach adapt ${n}reset_p gb
    tie ${n}reset_n s
    tie ${n}reset_p s

    # pin buffer
    foreach {column net input} [list drive out_b_$name q_$name pin $name out_b_$name] {
        reach $net $n${column}_n d [dict get $toward $column]
        reach $net $n${column}_p d [dict get $toward $column]
        reach $input $n${column}_n g
        reach $input $n${column}_p gb
        tie $n${column}_n s
        tie $n${column}_p s
    }

    # Skew capacitors. The pfet's gate is taken 1 um out from the centre line, clear of
    # the nfet's gate column below it.
    foreach device {hold_low lift_high} {
        tie $n$device s
        tie $n$device d
    }
    reach q_$name ${n}hold_low g
    lassign [at ${n}lift_high gb] x
    reach $qb ${n}lift_high gb [expr {$x + $side * 1.0}]
}

proc draw_latches {} {
    global columns tracks points devices
    set points [dict create]
    set devices [dict create]
    load golar_latches
    drc off
    units microns
    snap internal

    # column centres from the axis outward, 1.2 um between guard rings
    set gap 1.2
    lassign [size adapt_n] - - ln
    lassign [size adapt_p] - - lp
    set inverter_half [expr {max($ln, $lp) / 2.0 + 0.715}]
    set inverter_offset [expr {$inverter_half + 0.21}]
    set centre $inverter_half
    foreach {column pair} $columns {
        lassign $pair n p
        set half [expr {max([lindex [size $n] 2], [lindex [size $p] 2]) / 2.0 + 0.715}]
        dict set centres $column [expr {$centre + $gap + $half}]
        dict set offsets $column [expr {$half + 0.21}]
        set centre [expr {$centre + $gap + 2 * $half}]
    }
    set edge [expr {$centre + 0.1}]

    # rows: nfet ring bottoms on y = 0, pfet ring tops on prow, the tracks between
    set nrow 0.0
    set ntop 0.0
    set pheight 0.0
    foreach {column pair} $columns {
        lassign $pair n p
        set ntop [expr {max($ntop, [ring_height $n])}]
        set pheight [expr {max($pheight, [ring_height $p])}]
    }
    set y [expr {$ntop + 1.0}]
    foreach track $tracks {
        foreach net $track {
            dict set level $net $y
        }
        set y [expr {$y + 1.0}]
    }
    set prow [expr {$y + $pheight}]

    # adapt inverter on the axis, its drain west
    mos XMadapt_n adapt_n 0 [expr {$nrow + [ring_height adapt_n] / 2.0}] {viagb 100} 0
    mos XMadapt_p adapt_p 0 [expr {$prow - [ring_height adapt_p] / 2.0}] {viagt 100} 0
    reach adapt_b XMadapt_n d [expr {-$inverter_offset}]
    reach adapt_b XMadapt_p d [expr {-$inverter_offset}]
    reach adapt XMadapt_n g
    reach adapt XMadapt_p gb
    tie XMadapt_n s
    tie XMadapt_p s
    widen XMadapt_n gb
    widen XMadapt_p g

    latch on off -1 $centres $offsets $nrow $prow
    latch off on 1 $centres $offsets $nrow $prow

    # columns and tracks: every terminal of a net at one x shares a met2 column, which
    # drops a via2 onto the net's track
    set spans {}
    set extent [dict create]
    dict for {net list} $points {
        set y [dict get $level $net]
        set byx [dict create]
        foreach point $list {
            lassign $point x y0
            dict lappend byx [format %.3f $x] $y0
        }
        dict for {x ys} $byx {
            set low [tcl::mathfunc::min $y {*}$ys]
            set high [tcl::mathfunc::max $y {*}$ys]
            segment m2 $x $low $x $high
            via $x $y m2 m3
            lappend spans [list $net $x $low $high]
            dict lappend extent $net $x
        }
        dict set tracky $net $y
    }

    # A column that passes another net's within 0.62 um would short it or break the
    # met2 spacing, so the script stops there.
    foreach first $spans {
        lassign $first net1 x1 low1 high1
        foreach second $spans {
            lassign $second net2 x2 low2 high2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.62 && $low1 < $high2 + 0.5 && $low2 < $high1 + 0.5} {
                error "met2 columns of $net1 and $net2 meet at x $x1 and $x2"
            }
        }
    }

    # boundary, 1 um outside the outermost guard rings
    set west [expr {-$edge - 1.0}]
    set east [expr {$edge + 1.0}]
    set south -2.0
    set north [expr {$prow + 2.0}]

    # Light shield: one vss plane on met5 over the whole block. It is painted before any
    # via4, because met5 painted later over a via4 replaces the cut.
    rect m5 $west $south $east $north

    # tracks, those of a port carried out to its edge
    set ports {set_on west on west adapt west set_off east off east}
    dict for {net xs} $extent {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $ports $net]} {
            if {[dict get $ports $net] eq "west"} {
                set x1 [expr {$west + 0.25}]
            } else {
                set x2 [expr {$east - 0.25}]
            }
        }
        segment m3 $x1 [dict get $tracky $net] $x2 [dict get $tracky $net] 0.5
    }

    # ground: nfet rings along one met1 rail, down to the south strap and the plane
    # between the columns
    set rail_west [expr {-$edge + 0.2}]
    set rail_east [expr {$edge - 0.2}]
    segment m1 $rail_west $nrow $rail_east $nrow
    rect m4 $west $south $east [expr {$nrow + 0.3}]
    set gaps {}
    foreach {column pair} $columns {
        lappend gaps [expr {[dict get $centres $column] - [dict get $offsets $column] + 0.21 - $gap / 2.0}]
    }
    foreach u $gaps {
        foreach x [list [expr {-$u}] $u] {
            via $x $nrow m1 m5
        }
    }

    # vdd: pfet rings along one met1 rail, up to the north strap
    segment m1 $rail_west $prow $rail_east $prow
    rect m4 $west [expr {$prow - 0.3}] $east $north
    foreach u $gaps {
        foreach x [list [expr {-$u}] $u] {
            via $x $prow m1 m4
        }
    }

    # One n-well over the pfet row, so that neighbouring rings do not leave gaps under
    # the well spacing.
    set nwell_bottom $prow
    foreach name [dict keys $devices] {
        if {[string match *_p $name] || [string match *lift_high $name]} {
            set nwell_bottom [expr {min($nwell_bottom, [at $name bottom])}]
        }
    }
    rect nwell [expr {-$edge - 0.35}] [expr {$nwell_bottom - 0.265}] [expr {$edge + 0.35}] \
        [expr {$prow + 0.265}]

    box ${west}um ${south}um ${east}um ${north}um
    units internal
    property FIXED_BBOX [box values]
    units microns

    # ports in the order of the schematic, each touching the boundary
    pin vdd m4 1 $west [expr {$north - 1.0}] [expr {$west + 1.0}] $north
    pin vss m4 2 $west $south [expr {$west + 1.0}] [expr {$south + 1.0}]
    foreach {net index} {set_on 3 set_off 4 adapt 5 on 6 off 7} {
        set y [dict get $tracky $net]
        if {[dict get $ports $net] eq "west"} {
            pin $net m3 $index $west [expr {$y - 0.25}] [expr {$west + 0.5}] [expr {$y + 0.25}]
        } else {
            pin $net m3 $index [expr {$east - 0.5}] [expr {$y - 0.25}] $east [expr {$y + 0.25}]
        }
    }

    # latch nodes for probes
    foreach net {q_on qb_on q_off qb_off adapt_b} label {on_q on_qb off_q off_qb adapt_b} {
        set xs [dict get $extent $net]
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        label_net $label m3 $x [dict get $tracky $net]
    }
}

if {[catch {draw_latches} result]} {
    puts stderr "golar_latches: $result"
    exit 1
}
gds write golar_latches.gds
lef write golar_latches.lef -hide
quit -noprompt
