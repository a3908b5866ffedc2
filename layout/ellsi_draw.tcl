# Drawing helpers shared by the StrongARM and SR latch regions, in um from ellsi_draw::origin

namespace eval ellsi_draw {
    variable origin {0 0}
    namespace export grid rect hwire vwire via1 via2 place tap_layers pin_label
}

proc ellsi_draw::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ellsi_draw::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    set left [grid [expr {$ox + min($x1, $x2)}]]
    set right [grid [expr {$ox + max($x1, $x2)}]]
    set bottom [grid [expr {$oy + min($y1, $y2)}]]
    set top [grid [expr {$oy + max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ellsi_draw::hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ellsi_draw::vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# diffusion and contact layers of a tap: n (nsd in the n-well) or p (psd in the substrate)
proc ellsi_draw::tap_layers {kind} {
    if {$kind eq "n"} {
        return {nsd nsc}
    }
    return {psd psc}
}

# m1 landing stretched vertically; m2 landing stretched along m2dir (h or v)
proc ellsi_draw::via1 {x y {m2dir h}} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$m2dir eq "h"} {
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ellsi_draw::via2 {x y {m2dir h}} {
    if {$m2dir eq "h"} {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    }
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The kit places a new device by its bounding box, so it is put back with its origin at (x, y).
# Further arguments go to the kit's procedure as parameter and value pairs.
proc ellsi_draw::place {name type x y w l nf args} {
    variable origin
    lassign $origin ox oy
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    set instance [getcell $cell child 0 0 parent [grid [expr {$ox + $x}]]um [grid [expr {$oy + $y}]]um]
    select cell $instance
    identify $name
    select clear
}

# Pin label on a rectangle in um, made a port with its class and use for the LEF abstract
proc ellsi_draw::pin_label {name layer x1 y1 x2 y2 class use} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}
