# Ellsi driver: break-before-make predriver and NMOS output stage as one cell, pins on its edges

set folder [file dirname [file normalize [info script]]]
source [file join $folder ellsi_draw.tcl]

namespace eval driver {
    namespace import ::ellsi_draw::*

    # class and use of each pin, for the LEF abstract
    variable pins {
        d    {input signal}
        line {output signal}
        vdd  {bidirectional power}
        vl   {bidirectional power}
        vss  {bidirectional ground}
    }

    # Predriver columns, P above N on one gate line each, named by NOR and gate: the d
    # inverter, then NOR A and NOR B side by side, so that the cross-coupled pair shares its
    # junctions in the rows and its gate wires stay inside the channel
    variable columns {
        inverter {x 1.0 p {M1 0.84} n {M2 0.42}}
        nor_a_db {x 2.0 p {M3 2}    n {M5 0.5}}
        nor_a_pd {x 3.0 p {M4 2}    n {M6 0.5}}
        nor_b_pu {x 4.0 p {M8 1}    n {M10 0.5}}
        nor_b_d  {x 5.0 p {M7 1}    n {M9 0.5}}
    }

    # rows: N diffusion tops and P diffusion bottoms in line, so every gate contact of a row
    # sits at one height
    variable n_top 1.85
    variable p_bottom 5.6

    # channel tracks between the rows
    variable track_d 2.6
    variable track_db 3.3
    variable track_pu 4.0
    variable track_pd 4.7

    # output stage: the pull-down below the pull-up, their line terminals on one vertical
    variable out_x 6.6
    variable pulldown_y 3.425
    variable pullup_y 6.6

    # rails, and the cell's size
    variable vss_rail {0 0.8}
    variable vdd_rail {8.2 9.0}
    variable width 7.7
    variable height 9.2
}

# The kit's device procedure, with the gate contact on the channel side only, so that each
# source can run straight out to its rail on met1. The device is put back with its
# diffusion centred on (x, y).
proc driver::device {name type x y w nf} {
    if {$nf > 1} {
        set contacts {}
        set shift 0
    } elseif {$type eq "pfet"} {
        set contacts {topc 0 botc 1}
        set shift -0.18
    } else {
        set contacts {topc 1 botc 0}
        set shift 0.155
    }
    place $name $type $x [expr {$y + $shift}] $w 0.15 $nf {*}$contacts
}

# Gate contact centre of a single-finger device on its channel side
proc driver::pad {type y w} {
    if {$type eq "pfet"} {
        return [expr {$y - $w / 2.0 - 0.32}]
    }
    return [expr {$y + $w / 2.0 + 0.275}]
}

# Row of substrate or n-well contacts at height y from x1 to x2, with li and met1 over it
proc driver::tap_row {kind y x1 x2} {
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion [expr {$x1 - 0.205}] [expr {$y - 0.205}] [expr {$x2 + 0.205}] [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# via1 and via2 stacked, for a met3 wire landing on met1
proc driver::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc driver::pin {name layer x1 y1 x2 y2} {
    variable pins
    pin_label $name $layer $x1 $y1 $x2 $y2 {*}[dict get $pins $name]
}

proc driver::draw {} {
    variable columns
    variable n_top
    variable p_bottom
    variable track_d
    variable track_db
    variable track_pu
    variable track_pd
    variable out_x
    variable pulldown_y
    variable pullup_y
    variable vss_rail
    variable vdd_rail
    variable width
    variable height

    load ellsi_driver -force
    lassign $vss_rail vss_bottom vss_top
    lassign $vdd_rail vdd_bottom vdd_top

    # Predriver devices and gate lines
    dict for {column spec} $columns {
        dict with spec {}
        lassign $p pname pwidth
        lassign $n nname nwidth
        set p_y($column) [expr {$p_bottom + $pwidth / 2.0}]
        set n_y($column) [expr {$n_top - $nwidth / 2.0}]
        device $pname pfet $x $p_y($column) $pwidth 1
        device $nname nfet $x $n_y($column) $nwidth 1
        set left($column) [expr {$x - 0.22}]
        set right($column) [expr {$x + 0.22}]
        set gate_x($column) $x
        set p_top($column) [expr {$p_bottom + $pwidth}]
        set n_bottom($column) [expr {$n_top - $nwidth}]
        vwire m1 $x [pad nfet $n_y($column) $nwidth] [pad pfet $p_y($column) $pwidth] 0.29
    }

    # Sources straight out to the rails
    foreach {column side} {inverter left nor_a_db left nor_b_d right} {
        set x [set ${side}($column)]
        vwire m1 $x $p_top($column) $vdd_bottom 0.23
    }
    foreach {column side} {inverter left nor_a_db left nor_a_pd right nor_b_pu left nor_b_d right} {
        set x [set ${side}($column)]
        vwire m1 $x $vss_top $n_bottom($column) 0.23
    }

    # Junctions inside the rows: xa and xb between the series PMOS, pu and pd between the
    # parallel NMOS
    set xa_y [expr {$p_bottom + 1.0}]
    set xb_y [expr {$p_bottom + 0.5}]
    set junction_y [expr {$n_top - 0.25}]
    hwire m1 $xa_y $right(nor_a_db) $left(nor_a_pd) 0.23
    hwire m1 $xb_y $right(nor_b_pu) $left(nor_b_d) 0.23
    # the NMOS are too short for a via beside their contacts, so each junction is one block
    rect m1 [expr {$right(nor_a_db) - 0.115}] $n_bottom(nor_a_db) [expr {$left(nor_a_pd) + 0.115}] $n_top
    rect m1 [expr {$right(nor_b_pu) - 0.115}] $n_bottom(nor_b_pu) [expr {$left(nor_b_d) + 0.115}] $n_top
    set pu_n [expr {($gate_x(nor_a_db) + $gate_x(nor_a_pd)) / 2.0}]
    set pd_n [expr {($gate_x(nor_b_pu) + $gate_x(nor_b_d)) / 2.0}]

    # db: inverter drains to NOR A's db gate
    set x $right(inverter)
    via1 $x $p_y(inverter) v
    via1 $x $n_y(inverter) v
    vwire m2 $x $n_y(inverter) $p_y(inverter)
    hwire m2 $track_db [expr {$x - 0.13}] $gate_x(nor_a_db)
    via1 $gate_x(nor_a_db) $track_db

    # pu: NOR A's drains to NOR B's pu gate
    set pu_p $right(nor_a_pd)
    via1 $pu_p $p_y(nor_a_pd) v
    vwire m2 $pu_p $track_pu $p_y(nor_a_pd)
    via1 $pu_n $junction_y v
    vwire m2 $pu_n $junction_y [expr {$track_pu + 0.13}]
    hwire m2 $track_pu [expr {$pu_n - 0.13}] $gate_x(nor_b_pu)
    via1 $gate_x(nor_b_pu) $track_pu

    # pd: NOR B's drains, then on met3 to NOR A's pd gate and to the pull-down
    set pd_p $left(nor_b_pu)
    via1 $pd_p $p_y(nor_b_pu) v
    vwire m2 $pd_p [expr {$track_pd - 0.13}] $p_y(nor_b_pu)
    via1 $pd_n $junction_y v
    vwire m2 $pd_n $junction_y [expr {$track_pd + 0.13}]
    hwire m2 $track_pd [expr {$pd_p - 0.13}] [expr {$pd_n + 0.13}]
    via2 $pd_n $track_pd
    set pd_gate $gate_x(nor_a_pd)
    stack $pd_gate $track_db
    vwire m3 $pd_gate $track_db [expr {$track_pd + 0.15}] 0.3

    # d: from the bottom edge on met2 to the inverter's gate on met1, and on met3 to NOR B's
    set d_x 0.35
    vwire m2 $d_x 0 $track_d
    via1 $d_x $track_d
    via2 $d_x $track_d
    hwire m1 $track_d $d_x $gate_x(inverter)
    hwire m3 $track_d $d_x $gate_x(nor_b_d) 0.3
    stack $gate_x(nor_b_d) $track_d

    # Output stage
    set pulldown_x [expr {$out_x - 0.22}]
    device M12 nfet $pulldown_x $pulldown_y 2 1
    device M11 nfet $out_x $pullup_y 2 2
    vwire m1 [expr {$pulldown_x - 0.22}] $vss_top [expr {$pulldown_y - 1.0}] 0.23

    # pd reaches the pull-down's gate from the left, clear of the line
    set pd_drop [expr {$pulldown_x - 0.7}]
    set pulldown_pad [pad nfet $pulldown_y 2]
    hwire m1 $pulldown_pad $pd_drop $pulldown_x 0.23
    hwire m3 $track_pd [expr {$pd_gate - 0.15}] $pd_drop 0.3
    stack $pd_drop $track_pd

    # M11 is two fingers, and the kit contacts them at alternate ends. The lower gate contact
    # takes pu, and a poly bridge under the diffusion joins the upper finger to it, which
    # keeps pu off a wire round the device. The upper contact's met1 is grown to its least area.
    set lower [expr {$pullup_y - 1.275}]
    set upper [expr {$pullup_y + 1.275}]
    rect poly [expr {$out_x - 0.24}] [expr {$lower - 0.125}] [expr {$out_x + 0.315}] [expr {$pullup_y - 1.1}]
    hwire m1 $upper [expr {$out_x + 0.24}] [expr {$out_x + 0.7}] 0.23
    set loop [expr {$out_x + 0.45}]
    hwire m1 $lower [expr {$out_x - 0.24}] [expr {$loop + 0.115}] 0.23
    vwire m1 $loop $track_pu $lower 0.23

    # pu on met3 from NOR B's gate down to the pull-up's lower gate contact
    hwire m3 $track_pu $gate_x(nor_b_pu) $loop 0.3
    via2 $gate_x(nor_b_pu) $track_pu
    via1 $loop $track_pu v
    via2 $loop $track_pu v

    # line: pull-down drain to the pull-up's middle terminal on met2, then up on met3
    set upper_via [expr {$pullup_y + 0.5}]
    foreach y [list [expr {$pulldown_y - 0.45}] [expr {$pulldown_y + 0.45}] [expr {$pullup_y - 0.5}] $upper_via] {
        via1 $out_x $y v
    }
    vwire m2 $out_x [expr {$pulldown_y - 0.45}] $upper_via
    via2 $out_x $upper_via v
    vwire m3 $out_x $upper_via $height 0.4

    # vl: both outer terminals of the pull-up up to the vl rail
    foreach x [list [expr {$out_x - 0.48}] [expr {$out_x + 0.48}]] {
        via1 $x [expr {$pullup_y - 0.5}] v
        via1 $x $upper_via v
        vwire m2 $x [expr {$pullup_y - 0.5}] $vdd_bottom
    }

    # Rails: vss on met1 over the substrate contacts, vdd on met1 over the n-well contacts,
    # and vl on met2 over the vdd rail
    rect m1 0 $vss_bottom $width $vss_top
    tap_row p [expr {($vss_bottom + $vss_top) / 2.0}] 0.6 [expr {$width - 0.6}]
    rect m1 0 $vdd_bottom $width $vdd_top
    rect m2 0 $vdd_bottom $width $vdd_top
    set well_right [expr {$gate_x(nor_b_d) + 0.6}]
    rect nwell 0.3 [expr {$p_bottom - 0.6}] $well_right $height
    tap_row n [expr {($vdd_bottom + $vdd_top) / 2.0}] 0.9 [expr {$well_right - 0.6}]

    # Pins, each on its edge
    pin vss m1 0 $vss_bottom 0.2 $vss_top
    # vdd and vl share the top rail's width on two layers, so their labels sit apart
    set rail_middle [expr {($vdd_bottom + $vdd_top) / 2.0}]
    pin vdd m1 0 $vdd_bottom 0.2 [expr {$rail_middle - 0.05}]
    pin vl m2 0 [expr {$rail_middle + 0.05}] 0.2 $vdd_top
    pin d m2 [expr {$d_x - 0.13}] 0 [expr {$d_x + 0.13}] 0.2
    pin line m3 [expr {$out_x - 0.2}] [expr {$height - 0.2}] [expr {$out_x + 0.2}] $height
    select clear
    return [list $width $height]
}

if {[catch {
    lassign [driver::draw] width height
    puts "ellsi_driver: [format %.2f $width] x [format %.2f $height] um"

    drc check
    drc catchup
    set errors [drc list count total]
    puts "ellsi_driver: $errors Magic DRC errors"
    if {$errors != 0} {
        error "Magic's DRC finds $errors errors"
    }

    catch {cellname delete (UNNAMED)}
    writeall force
    load ellsi_driver
    gds write ellsi_driver.gds
    lef write ellsi_driver.lef -hide
} message]} {
    puts stderr "ellsi_driver: $message"
    exit 1
}
quit -noprompt
