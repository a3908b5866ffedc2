# Ellsi receiver lane: the StrongARM and its SR latch as one cell, pins on its edges

set lane_folder [file dirname [file normalize [info script]]]
if {[info procs ::ellsi_sa_region] eq ""} {
    source [file join $lane_folder ellsi_sa.tcl]
}

namespace eval lane {
    # class and use of each pin, for the LEF abstract
    variable pins {
        line   {input signal}
        vref   {input signal}
        clk_rx {input clock}
        dout   {output signal}
        vdd    {bidirectional power}
        vss    {bidirectional ground}
    }
}

proc lane::pin {name layer x y} {
    variable pins
    ellsi_draw::pin_label $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] \
        {*}[dict get $pins $name]
}

# Draws ellsi_lane in its own cell with its lower-left corner at the origin. Returns the pin
# points, each on the cell's edge, and the cell's size.
proc ellsi_lane_draw {} {
    load ellsi_lane -force
    set points [ellsi_sa_region 0 0]
    lassign [ellsi_sa_region_size] width height

    # each label sits just inside its edge, on the end of its stub
    foreach {name dx dy} {line 0.1 0 vref 0.1 0 vss 0.1 0 clk_rx 0 -0.1 vdd 0 -0.1 dout -0.1 0} {
        lassign [dict get $points $name] layer x y
        lane::pin $name $layer [expr {$x + $dx}] [expr {$y + $dy}]
    }
    select clear
    return [dict create points $points size [list $width $height]]
}
