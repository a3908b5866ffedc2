# Ellsi reference region: res_high_po divider column and MIM decoupling

namespace eval reference {
    # bars left to right: dummy, U L L U U L L U, dummy, where refr1..refr4
    # run from vl down to vref and refr5..refr8 from vref down to vss
    variable bars {refd1 refr1 refr8 refr7 refr2 refr3 refr6 refr5 refr4 refd2}
    variable pitch 1.2
    variable bar_width 0.35
    variable bar_height 59.16
    variable first_bar 1.145
    variable bar_bottom 0.97

    # substrate ring, outer edge, 0.17 um of tap
    variable ring {0.2 0.2 12.89 60.9}

    # 2 x 2 MIM array, lower-left corner of each bottom plate
    variable caps {refc1 16.0 2.0 refc2 16.0 23.0 refc3 38.46 2.0 refc4 38.46 23.0}
    variable cap_side 19.4

    # vref rises on met3 in the channel between the ring and the MIM array, vl over the column
    variable vref_x 14.3
    variable vl_x 6.0

    # region size
    variable width 60.0
    variable height 61.1
}

proc reference::um {value} {
    return [format %.3fum $value]
}

proc reference::rect {x y layer x1 y1 x2 y2} {
    box [um [expr {$x + $x1}]] [um [expr {$y + $y1}]] \
        [um [expr {$x + $x2}]] [um [expr {$y + $y2}]]
    paint $layer
}

# square via with a pad on the metal above and below
proc reference::via {x y type xc yc} {
    switch $type {
        via1 {set size 0.26; set pad 0.4; set layers {m1 m2}}
        via2 {set size 0.28; set pad 0.6; set layers {m2 m3}}
        via3 {set size 0.32; set pad 0.6; set layers {m3 m4}}
    }
    foreach layer $layers {
        rect $x $y $layer [expr {$xc - $pad / 2}] [expr {$yc - $pad / 2}] \
            [expr {$xc + $pad / 2}] [expr {$yc + $pad / 2}]
    }
    rect $x $y $type [expr {$xc - $size / 2}] [expr {$yc - $size / 2}] \
        [expr {$xc + $size / 2}] [expr {$yc + $size / 2}]
}

proc reference::place {x y name llx lly device args} {
    box [um [expr {$x + $llx}]] [um [expr {$y + $lly}]] \
        [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc reference::bar_x {index} {
    variable first_bar
    variable pitch
    return [expr {$first_bar + $index * $pitch}]
}

proc reference::draw_column {x y} {
    variable bars
    variable bar_width
    variable bar_height
    variable bar_bottom
    variable ring

    # resistor bars, body along y
    set index 0
    foreach name $bars {
        set bbox [place $x $y $name [expr {[bar_x $index] - $bar_width / 2}] \
            $bar_bottom sky130_fd_pr__res_high_po_0p35 l 55 guard 0]
        set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * [cif scale out]}]
        if {abs($height - $bar_height) > 0.01} {
            error "res_high_po_0p35 bar is $height um tall, the column expects $bar_height um"
        }
        incr index
    }

    # head metal: m1 over the contacts, from the bar's bounding box
    set top [expr {$bar_bottom + $bar_height}]
    set bottom_head [expr {$bar_bottom + 1.08}]
    set track_low [expr {$top - 1.55}]
    set track_high [expr {$top - 0.35}]
    set jumper_low [expr {$top - 1.5}]
    set jumper_high [expr {$top - 0.88}]

    # series path, upper half: vl, refr1, refr2, refr3, refr4, vref
    via $x $y via1 [bar_x 1] $track_high
    via $x $y via1 [bar_x 1] $bottom_head
    via $x $y via1 [bar_x 4] $bottom_head
    rect $x $y m2 [expr {[bar_x 1] - 0.25}] [expr {$bottom_head - 0.25}] \
        [expr {[bar_x 4] + 0.25}] [expr {$bottom_head + 0.25}]
    rect $x $y m1 [expr {[bar_x 4] - 0.125}] $jumper_low \
        [expr {[bar_x 5] + 0.125}] $jumper_high
    via $x $y via1 [bar_x 5] $bottom_head
    via $x $y via1 [bar_x 8] $bottom_head
    rect $x $y m2 [expr {[bar_x 5] - 0.25}] [expr {$bottom_head - 0.25}] \
        [expr {[bar_x 8] + 0.25}] [expr {$bottom_head + 0.25}]

    # lower half: vref, refr5, refr6, refr7, refr8, vss
    rect $x $y m1 [expr {[bar_x 7] - 0.125}] $jumper_low \
        [expr {[bar_x 8] + 0.125}] $jumper_high
    via $x $y via1 [bar_x 8] $track_low
    rect $x $y m1 [expr {[bar_x 6] - 0.125}] [expr {$bottom_head - 0.2}] \
        [expr {[bar_x 7] + 0.125}] [expr {$bottom_head + 0.2}]
    via $x $y via1 [bar_x 6] $track_low
    via $x $y via1 [bar_x 3] $track_low
    rect $x $y m2 [expr {[bar_x 3] - 0.25}] [expr {$track_low - 0.25}] \
        [expr {[bar_x 6] + 0.25}] [expr {$track_low + 0.25}]
    rect $x $y m1 [expr {[bar_x 2] - 0.125}] [expr {$bottom_head - 0.2}] \
        [expr {[bar_x 3] + 0.125}] [expr {$bottom_head + 0.2}]

    # risers to the ring: vss end of refr8, both ends of each dummy
    set ring_bottom [expr {[lindex $ring 1] - 0.06}]
    set ring_top [expr {[lindex $ring 3] + 0.06}]
    foreach index {0 2 9} {
        rect $x $y m1 [expr {[bar_x $index] - 0.15}] [expr {$top - 0.6}] \
            [expr {[bar_x $index] + 0.15}] $ring_top
    }
    foreach index {0 9} {
        rect $x $y m1 [expr {[bar_x $index] - 0.15}] $ring_bottom \
            [expr {[bar_x $index] + 0.15}] [expr {$bar_bottom + 0.6}]
    }

    return [list $track_high $track_low]
}

# p-tap ring on the substrate, tied to vss through m1
proc reference::draw_ring {x y} {
    variable ring
    lassign $ring left bottom right top
    set tap 0.17
    set sides [list \
        [list $left $bottom [expr {$left + $tap}] $top vertical] \
        [list [expr {$right - $tap}] $bottom $right $top vertical] \
        [list $left $bottom $right [expr {$bottom + $tap}] horizontal] \
        [list $left [expr {$top - $tap}] $right $top horizontal]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2 direction
        rect $x $y psd $x1 $y1 $x2 $y2
        rect $x $y li $x1 $y1 $x2 $y2
        rect $x $y m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        # mcon strips stop further from the corners than the tap contacts, for mcon.2
        foreach {layer inset} {psc 0.3 mcon 0.45} {
            if {$direction eq "vertical"} {
                rect $x $y $layer $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
            } else {
                rect $x $y $layer [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
            }
        }
    }
}

proc reference::draw_caps {x y} {
    variable caps
    variable cap_side
    variable vref_x

    # offsets inside the kit's 19.4 um cell, from its bottom plate corner
    set plate_margin 0.395
    set contact_left 20.76
    set contact_right 21.24
    set center [expr {$plate_margin + ($cap_side / 2)}]
    set plate_height 19.8

    foreach {name llx lly} $caps {
        place $x $y $name $llx $lly sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side
    }

    # top plates: join each column across the row gap, then above the array
    set rows [lsort -real -unique [lmap {name llx lly} $caps {set lly}]]
    set columns [lsort -real -unique [lmap {name llx lly} $caps {set llx}]]
    set low [lindex $rows 0]
    set high [lindex $rows end]
    set array_top [expr {$high + $plate_height}]
    set bar_low [expr {$array_top + 0.8}]
    set bar_high [expr {$array_top + 1.8}]
    foreach llx $columns {
        set xc [expr {$llx + $center}]
        rect $x $y m4 [expr {$xc - 1.0}] [expr {$low + $plate_height - 0.8}] \
            [expr {$xc + 1.0}] [expr {$high + 0.8}]
        rect $x $y m4 [expr {$xc - 1.0}] [expr {$array_top - 0.8}] \
            [expr {$xc + 1.0}] $bar_high
    }
    set stack_x $vref_x
    set stack_y [expr {($bar_low + $bar_high) / 2}]
    rect $x $y m4 [expr {$stack_x - 0.3}] $bar_low \
        [expr {[lindex $columns end] + $center + 1.0}] $bar_high
    via $x $y via3 $stack_x $stack_y
    via $x $y via2 $stack_x $stack_y

    # bottom plates: contact strips run down past the array to vss on m2
    set vss_y 1.0
    foreach llx $columns {
        set left [expr {$llx + $contact_left}]
        set right [expr {$llx + $contact_right}]
        rect $x $y m4 $left [expr {$vss_y - 0.3}] $right \
            [expr {$high + $plate_height - 0.06}]
        via $x $y via3 [expr {($left + $right) / 2}] $vss_y
        via $x $y via2 [expr {($left + $right) / 2}] $vss_y
    }

    return [list $stack_x $stack_y $vss_y]
}

# Draws the region with its lower-left corner at (x, y) um and returns the
# connection points: vl and vref on met3, vss on met2 at the right edge. Write
# the GDS before any `drc style drc(full)` in the same Magic session: after
# that switch Magic 8.3.629 wrote the bars without their RPM layer, and they
# extracted as res_generic_po.
proc draw_reference {x y} {
    lassign [reference::draw_column $x $y] track_high track_low
    reference::draw_ring $x $y
    lassign [reference::draw_caps $x $y] stack_x stack_y vss_y
    set right $reference::width
    set ring_right [lindex $reference::ring 2]
    set vl_x $reference::vl_x

    # vl from the column head up to met3 over the column
    reference::rect $x $y m2 [expr {[reference::bar_x 1] - 0.25}] [expr {$track_high - 0.25}] \
        [expr {$vl_x + 0.3}] [expr {$track_high + 0.25}]
    reference::via $x $y via2 $vl_x $track_high

    # vref from the midpoint to the MIM top plates, up the channel on met3
    reference::rect $x $y m2 [expr {[reference::bar_x 8] - 0.25}] [expr {$track_low - 0.25}] \
        [expr {$stack_x + 0.3}] [expr {$track_low + 0.25}]
    reference::via $x $y via2 $stack_x $track_low
    reference::rect $x $y m3 [expr {$stack_x - 0.25}] $stack_y \
        [expr {$stack_x + 0.25}] $track_low

    # vss from the ring to the bottom plates
    reference::via $x $y via1 [expr {$ring_right - 0.085}] $vss_y
    reference::rect $x $y m2 [expr {$ring_right - 0.3}] [expr {$vss_y - 0.25}] \
        $right [expr {$vss_y + 0.25}]

    select clear
    return [dict create \
        vl [list metal3 [expr {$x + $vl_x}] [expr {$y + $track_high}]] \
        vref [list metal3 [expr {$x + $stack_x}] [expr {$y + $track_low}]] \
        vss [list metal2 [expr {$x + $right}] [expr {$y + $vss_y}]]]
}
