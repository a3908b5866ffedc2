# Ellsi receiver core: the reference cell, and the lane cell above its MIM array

set folder [file dirname [file normalize [info script]]]
source [file join $folder ellsi_ref.tcl]
source [file join $folder ellsi_lane.tcl]

namespace eval core {
    # The lane sits over the MIM array, clear of the top-plate bar, and right of the channel
    # that carries vss, vref and the line between it and the resistor column.
    variable lane_x 15.7
    variable lane_y 44.8
    variable spine_x 13.45
    variable riser_x 15.1

    variable pins {
        line   {input signal}
        clk_rx {input clock}
        dout   {output signal}
        vdd    {bidirectional power}
        vl     {bidirectional power}
        vss    {bidirectional ground}
    }
}

proc core::um {value} {
    return [format %.3fum $value]
}

proc core::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc core::hwire {layer y x1 x2 {width 0.5}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc core::vwire {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc core::via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc core::pin {name layer x y} {
    variable pins
    ellsi_draw::pin_label $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] \
        {*}[dict get $pins $name]
}

proc core::ref_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc core::place {cell x y} {
    box 0um 0um 0um 0um
    set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    select clear
    return $instance
}

proc core::draw {} {
    variable lane_x
    variable lane_y
    variable spine_x
    variable riser_x

    # the two cells, each drawn at its own origin
    set lane [ellsi_lane_draw]
    load ellsi_ref -force
    set reference [draw_reference 0 0]
    dict for {name point} $reference {
        lassign $point layer x y
        ref_label $name $layer $x $y
    }
    select clear

    load ellsi_rx_core -force
    place ellsi_ref 0 0
    place ellsi_lane $lane_x $lane_y
    lassign [dict get $lane size] lane_width lane_height
    set right [expr {max($reference::width, $lane_x + $lane_width)}]
    set top [expr {$lane_y + $lane_height}]

    set entry [dict create]
    dict for {name point} [dict get $lane points] {
        lassign $point layer x y
        dict set entry $name [list [expr {$lane_x + $x}] [expr {$lane_y + $y}]]
    }

    # vref: the reference's met3 riser goes on up the channel to the lane's entry
    lassign [dict get $reference vref] layer vref_x vref_low
    lassign [dict get $entry vref] - vref_y
    vwire m3 $vref_x $vref_low $vref_y
    via2 $vref_x $vref_y
    hwire m2 $vref_y $vref_x $lane_x

    # line from the top edge down the channel on met3
    lassign [dict get $entry line] - line_y
    hwire m2 $line_y [expr {$riser_x - 0.3}] $lane_x
    via2 $riser_x $line_y
    vwire m3 $riser_x $line_y $top

    # vss spine in the channel, from the bottom edge through the reference's vss stub to the lane
    lassign [dict get $entry vss] - lane_vss_y
    vwire m2 $spine_x 0 [expr {$lane_vss_y + 0.25}]
    hwire m2 $lane_vss_y [expr {$spine_x - 0.25}] $lane_x

    # vl over the resistor column
    lassign [dict get $reference vl] layer vl_x vl_y
    vwire m3 $vl_x $vl_y $top

    # dout out to the right edge
    lassign [dict get $entry dout] dout_x dout_y
    hwire m2 $dout_y $dout_x $right

    lassign [dict get $entry clk_rx] clock_x -
    lassign [dict get $entry vdd] vdd_x -
    pin line m3 $riser_x [expr {$top - 0.1}]
    pin clk_rx m2 $clock_x [expr {$top - 0.1}]
    pin vdd m2 $vdd_x [expr {$top - 0.1}]
    pin vl m3 $vl_x [expr {$top - 0.1}]
    pin dout m2 [expr {$right - 0.1}] $dout_y
    pin vss m2 $spine_x 0.1
    select clear
    return [list $right $top]
}

if {[catch {
    drc off
    lassign [core::draw] width height
    puts "ellsi_rx_core: [format %.2f $width] x [format %.2f $height] um"
    catch {cellname delete (UNNAMED)}
    writeall force

    # The lane and the reference get their own GDS from layout/ellsi_cells.tcl in a Magic of
    # their own. Written in this session after the core (or the core after them), two divider
    # bars lost their RPM layer in the second file and extracted as res_generic_po.
    load ellsi_rx_core
    gds write ellsi_rx_core.gds

    # supplies were given class and use when labelled, so the abstract carries them
    load ellsi_rx_core
    lef write ellsi_rx_core.lef -hide
} message]} {
    puts stderr "ellsi_rx_core: $message"
    exit 1
}
quit -noprompt
