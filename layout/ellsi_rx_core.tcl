# Ellsi receiver core: reference region on the left, StrongARM and SR latch on the right

set folder [file dirname [file normalize [info script]]]
source [file join $folder ellsi_ref.tcl]
source [file join $folder ellsi_sa.tcl]
source [file join $folder ellsi_srlatch.tcl]

namespace eval core {
    # space between the two regions, holding the vss spine and the line riser
    variable gap 2.0
    variable spine_x 0.75
    variable riser_x 1.0

    # where vl leaves the divider's head wire for the top edge, clear of the MIM array
    variable vl_x 30.0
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
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# entry points of the StrongARM region relative to its corner, from a throwaway copy
proc core::sense_offsets {} {
    load ellsi_sense_probe
    set points [ellsi_sa_region 0 0]
    load ellsi_rx_core
    cellname delete ellsi_sense_probe
    return $points
}

proc core::draw {} {
    variable gap
    variable spine_x
    variable riser_x
    variable vl_x

    set offsets [sense_offsets]
    set reference [draw_reference 0 0]
    lassign [dict get $reference vref] layer reference_right vref_y
    lassign [dict get $reference vl] layer - vl_y
    lassign [dict get $reference vss] layer - vss_y

    # The StrongARM region sits so that its vref entry lines up with the divider's midpoint
    # stub, which keeps vref one straight met2 wire.
    set sense_x [expr {$reference_right + $gap}]
    set sense_y [expr {$vref_y - [lindex [dict get $offsets vref] 2]}]
    set sense [ellsi_sa_region $sense_x $sense_y]
    lassign [ellsi_sa_region_size] sense_width sense_height
    set top [expr {$sense_y + $sense_height}]
    set right [expr {$sense_x + $sense_width}]

    # vref
    hwire m2 $vref_y $reference_right $sense_x

    # vss spine in the gap, from the bottom edge to the StrongARM's rail
    set spine [expr {$reference_right + $spine_x}]
    lassign [dict get $sense vss] layer - sense_vss_y
    vwire m2 $spine 0 [expr {$sense_vss_y + 0.25}]
    hwire m2 $vss_y $reference_right [expr {$spine + 0.25}]
    hwire m2 $sense_vss_y [expr {$spine - 0.25}] $sense_x

    # line riser on met3 in the gap, up to the top edge
    set riser [expr {$reference_right + $riser_x}]
    lassign [dict get $sense line] layer - line_y
    hwire m2 $line_y [expr {$riser - 0.3}] $sense_x
    via2 $riser $line_y
    vwire m3 $riser $line_y $top

    # vl from the divider's head wire, up on met3 above the MIM array
    via2 $vl_x $vl_y
    vwire m3 $vl_x $vl_y $top

    # pins on metal at the cell edges
    lassign [dict get $sense clk_rx] layer clock_x -
    lassign [dict get $sense vdd] layer vdd_x -
    lassign [dict get $sense dout] layer - dout_y
    pin line m3 $riser [expr {$top - 0.1}]
    pin clk_rx m2 $clock_x [expr {$top - 0.1}]
    pin dout m2 [expr {$right - 0.1}] $dout_y
    pin vdd m2 $vdd_x [expr {$top - 0.1}]
    pin vl m3 $vl_x [expr {$top - 0.1}]
    pin vss m2 $spine 0.1
    return [list $right $top]
}

if {[catch {
    drc off
    load ellsi_rx_core -force
    lassign [core::draw] width height
    puts "ellsi_rx_core: [format %.2f $width] x [format %.2f $height] um"
    select top cell
    catch {cellname delete (UNNAMED)}
    writeall force
    gds write ellsi_rx_core.gds
} message]} {
    puts stderr "ellsi_rx_core: $message"
    exit 1
}
quit -noprompt
