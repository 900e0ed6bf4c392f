# GOLAR MIM capacitor field, common centroid about C2

proc golar_capacitors_rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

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
    set rect golar_capacitors_rect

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
            $rect met4 [expr {$left($gx) + 9.9}] [expr {$bottom($gy) + 0.395}] \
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
        $rect met4 $strip($gx) [expr {$gap - 0.4}] [expr {$strip($gx) + 0.48}] \
            [expr {$bottom([expr {$gy + 1}]) + 0.4}]

        # A Cload plate 2 um from a C1 plate couples 0.35 fF of vo into vf, so a met4
        # line on vss runs between them from the strip chain.
        if {$pair eq {1 L}} {
            $rect met4 [expr {$left($gx) + 0.395}] [expr {$gap + 0.35}] $strip($gx) \
                [expr {$gap + 0.85}]
        }
    }

    # vss: south and north ring rows joined on met3
    foreach gy {0 6} {
        foreach gx {0 1 2 3 4 5} {
            $rect met3 [expr {$left($gx) + $width}] $bottom($gy) \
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
    $rect met3 0 $south [expr {$ring + 1}] [expr {$south + 1.2}]
    $rect met3 [expr {$centre(1) - 1.1}] $north [expr {$ring + 1}] [expr {$north + 1.2}]
    $rect met3 $east $south [expr {$east + 1.2}] [expr {$bottom(3) + $height}]
    $rect met3 [expr {$east - 0.5}] $bottom(3) $east [expr {$bottom(3) + $height}]
    foreach y [list $south $north] {
        $rect met4 [expr {$ring - 3.2}] $y [expr {$ring + 1}] [expr {$y + 1.2}]
        $rect via3 [expr {$ring - 3}] [expr {$y + 0.2}] [expr {$ring - 1.2}] [expr {$y + 1}]
        $rect via4 [expr {$ring - 0.6}] $y [expr {$ring + 0.6}] [expr {$y + 1.2}]
    }
    $rect met5 [expr {$ring - 1}] [expr {$south - 0.2}] [expr {$ring + 1}] [expr {$north + 1.4}]

    # vo: Cload top plates to the lines
    foreach gx {1 3 5} {
        set x $centre($gx)
        foreach {y plate} [list $south [expr {$bottom(1) + 1}] $north [expr {$bottom(5) + 9.4}]] {
            $rect met4 [expr {$x - 1}] [expr {min($y, $plate)}] [expr {$x + 1}] \
                [expr {max($y, $plate) + 1.2}]
            $rect via3 [expr {$x - 0.9}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 1.1}]
        }
    }

    # pd: Clead bottom plate west along the row gap south of it
    set pd [expr {$bottom(2) + $height + 1.2}]
    $rect met3 0 $pd [expr {$left(2) + 2}] [expr {$pd + 1.2}]
    $rect met3 $left(2) $pd [expr {$left(2) + 2}] $bottom(3)

    # vf: top plates bridged up the columns on met4
    dict for {slot kind} $kinds {
        lassign [split $slot ,] gx gy
        if {$gy == 6} continue
        if {$kind in {1 P} && [dict get $kinds $gx,[expr {$gy + 1}]] in {1 P}} {
            $rect met4 [expr {$centre($gx) - 1}] [expr {$bottom($gy) + 9}] \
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
        $rect met5 [expr {$centre($first) - 1}] [expr {$y - 0.8}] \
            [expr {$centre(5) + 1}] [expr {$y + 0.8}]
        foreach gx $landings {
            set x $centre($gx)
            $rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        }
    }
    foreach {gx plate y} [list 3 [expr {$bottom(3) + 9}] $above \
            4 [expr {$bottom(2) + 9}] $below  4 [expr {$bottom(4) + 1.4}] $above] {
        $rect met4 [expr {$centre($gx) - 1}] [expr {min($plate, $y - 0.8)}] \
            [expr {$centre($gx) + 1}] [expr {max($plate, $y + 0.8)}]
    }

    # vf: line west from the column 1 bridge
    set vf [expr {$bottom(3) + $height + 1.2}]
    $rect met4 0 $vf [expr {$centre(1) + 1}] [expr {$vf + 1.2}]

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
