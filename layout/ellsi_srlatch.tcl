# SR latch of the Ellsi receiver core: input inverters, NAND latch, output buffer

if {[namespace exists ::ellsi_draw] == 0} {
    source [file join [file dirname [file normalize [info script]]] ellsi_draw.tcl]
}
namespace eval ellsi_srlatch {
    namespace import ::ellsi_draw::*
}

proc ellsi_srlatch::device {name type x y w} {
    place $name $type $x $y $w 0.15 1
}

# One column: P above, N below, one gate, the P device's bottom contact and the
# N device's top contact on the band lines. Returns the row centres.
proc ellsi_srlatch::column {name x pwidth nwidth bands} {
    dict with bands {}
    set p_row [expr {$p_pad + 0.32 + $pwidth / 2.0}]
    set n_row [expr {$n_pad - 0.275 - $nwidth / 2.0}]
    device latch_${name}p pfet $x $p_row $pwidth
    device latch_${name}n nfet $x $n_row $nwidth
    # unused contacts grown away from the device to reach the met1 minimum area
    set top [expr {$p_pad + 0.64 + $pwidth}]
    set bottom [expr {$n_pad - 0.55 - $nwidth}]
    rect m1 [expr {$x - 0.145}] [expr {$top - 0.115}] [expr {$x + 0.145}] [expr {$top + 0.215}]
    rect m1 [expr {$x - 0.145}] [expr {$bottom - 0.215}] [expr {$x + 0.145}] [expr {$bottom + 0.115}]
    vwire m1 $x $n_pad $p_pad 0.29
    return [list $p_row $n_row]
}

# Source of a device to its rail
proc ellsi_srlatch::to_rail {x row rail} {
    via1 $x $row v
    vwire m2 $x $row $rail
}

# Drain line joining the P and N drains of an inverter column
proc ellsi_srlatch::drain_line {x p_row n_row} {
    via1 $x $p_row v
    via1 $x $n_row v
    vwire m2 $x $n_row $p_row
}

# Gate entry from m3 at (x, y), jogging in m1 to the gate line at gate_x
proc ellsi_srlatch::gate_entry {gate_x x y} {
    via2 $x $y
    via1 $x $y
    hwire m1 $y $gate_x $x 0.36
}

# NAND latch and output buffer with their lower-left corner at (x, y) um, set and reset
# inverters at the columns set_x and reset_x (um), all on the rows and rails in bands as
# ellsi_sa_region lays them out. Returns the met3 entry points of outp and outn, q on met2,
# the reset inverter's vdd point and the width of the NAND block.
proc ellsi_srlatch_draw {x y bands set_x reset_x} {
    # the StrongARM region goes on drawing from its own origin afterwards
    set region_origin $ellsi_draw::origin
    set ellsi_draw::origin [list $x $y]
    dict with bands {}

    # Channel levels between the N top contacts and the P bottom contacts
    set entry [expr {$n_pad + 0.45}]
    set link [expr {$n_pad + 0.85}]
    set turn [expr {$n_pad + 1.3}]
    set qi_track [expr {$n_pad + 1.75}]
    set qbi_track [expr {$n_pad + 2.45}]

    # Columns: set and reset inverters beside the StrongARM, then NAND1 (setb, qbi),
    # NAND2 (qi, rstb) and the buffer, left to right
    set column_x(is) [expr {$set_x - $x}]
    set column_x(ir) [expr {$reset_x - $x}]
    foreach {index name} {0 n1a 1 n1b 2 n2b 3 n2a 4 b} {
        set column_x($name) [expr {0.6 + $index * 1.5}]
    }
    set sizes {is {0.42 0.42} ir {0.42 0.42} n1a {0.42 0.64} n1b {0.42 0.64} n2b {0.42 0.64} \
               n2a {0.42 0.64} b {0.64 0.42}}
    foreach name {is ir n1a n1b n2b n2a b} {
        lassign [dict get $sizes $name] pwidth nwidth
        lassign [ellsi_srlatch::column $name $column_x($name) $pwidth $nwidth $bands] p_row($name) n_row($name)
        set left($name) [expr {$column_x($name) - 0.22}]
        set right($name) [expr {$column_x($name) + 0.22}]
    }

    # Set inverter: outp from the left, setb under the clock buffer on met3 to NAND1
    ellsi_srlatch::to_rail $left(is) $p_row(is) $vdd_rail
    ellsi_srlatch::to_rail $left(is) $n_row(is) $vss_rail
    ellsi_srlatch::drain_line $right(is) $p_row(is) $n_row(is)
    set outp_x [expr {$column_x(is) - 0.35}]
    ellsi_srlatch::gate_entry $column_x(is) $outp_x $branch
    set setb [expr {$right(is) + 0.38}]
    ellsi_srlatch::hwire m2 $link $right(is) $setb 0.28
    ellsi_srlatch::via2 $setb $link
    set setb_gate [expr {$column_x(n1a) + 0.35}]
    ellsi_srlatch::vwire m3 $setb $set_track $link 0.38
    ellsi_srlatch::hwire m3 $set_track [expr {$setb - 0.19}] [expr {$setb_gate + 0.19}] 0.38
    ellsi_srlatch::vwire m3 $setb_gate $set_track $entry 0.38
    ellsi_srlatch::gate_entry $column_x(n1a) $setb_gate $entry

    # Reset inverter, the mirror image: outn from the right, rstb under the region on met3 to NAND2
    ellsi_srlatch::to_rail $right(ir) $p_row(ir) $vdd_rail
    ellsi_srlatch::to_rail $right(ir) $n_row(ir) $vss_rail
    ellsi_srlatch::drain_line $left(ir) $p_row(ir) $n_row(ir)
    set outn_x [expr {$column_x(ir) + 0.35}]
    ellsi_srlatch::gate_entry $column_x(ir) $outn_x $branch
    set rstb [expr {$left(ir) - 0.38}]
    ellsi_srlatch::hwire m2 $link $rstb $left(ir) 0.28
    ellsi_srlatch::via2 $rstb $link
    set rstb_gate [expr {$column_x(n2a) - 0.35}]
    ellsi_srlatch::vwire m3 $rstb $reset_track $link 0.38
    ellsi_srlatch::hwire m3 $reset_track [expr {$rstb - 0.19}] [expr {$rstb_gate + 0.19}] 0.38
    ellsi_srlatch::vwire m3 $rstb_gate $reset_track $entry 0.38
    ellsi_srlatch::gate_entry $column_x(n2a) $rstb_gate $entry

    # NAND1 drives qi: parallel PMOS drains joined in the row, series NMOS through n1
    ellsi_srlatch::to_rail $left(n1a) $p_row(n1a) $vdd_rail
    ellsi_srlatch::to_rail $right(n1b) $p_row(n1b) $vdd_rail
    ellsi_srlatch::to_rail $right(n1b) $n_row(n1b) $vss_rail
    ellsi_srlatch::hwire m1 $p_row(n1a) $right(n1a) $left(n1b) 0.23
    ellsi_srlatch::hwire m1 $n_row(n1a) $right(n1a) $left(n1b) 0.23
    ellsi_srlatch::via1 $right(n1a) $p_row(n1a) v
    ellsi_srlatch::via1 $left(n1a) $n_row(n1a) v
    ellsi_srlatch::vwire m2 $right(n1a) $turn $p_row(n1a)
    ellsi_srlatch::vwire m2 $left(n1a) $n_row(n1a) $turn
    ellsi_srlatch::hwire m2 $turn [expr {$left(n1a) - 0.13}] [expr {$right(n1a) + 0.13}]

    # NAND2 drives qbi, mirrored
    ellsi_srlatch::to_rail $left(n2b) $p_row(n2b) $vdd_rail
    ellsi_srlatch::to_rail $right(n2a) $p_row(n2a) $vdd_rail
    ellsi_srlatch::to_rail $left(n2b) $n_row(n2b) $vss_rail
    ellsi_srlatch::hwire m1 $p_row(n2b) $right(n2b) $left(n2a) 0.23
    ellsi_srlatch::hwire m1 $n_row(n2b) $right(n2b) $left(n2a) 0.23
    ellsi_srlatch::via1 $left(n2a) $p_row(n2a) v
    ellsi_srlatch::via1 $right(n2a) $n_row(n2a) v
    ellsi_srlatch::vwire m2 $left(n2a) $turn $p_row(n2a)
    ellsi_srlatch::vwire m2 $right(n2a) $n_row(n2a) $turn
    ellsi_srlatch::hwire m2 $turn [expr {$left(n2a) - 0.13}] [expr {$right(n2a) + 0.13}]

    # Cross-coupling on met3: qi to NAND2's qi gate, qbi to NAND1's qbi gate and the buffer
    set qi_gate [expr {$column_x(n2b) - 0.35}]
    ellsi_srlatch::via2 $right(n1a) $qi_track
    ellsi_srlatch::hwire m3 $qi_track [expr {$right(n1a) - 0.19}] [expr {$qi_gate + 0.19}] 0.38
    ellsi_srlatch::gate_entry $column_x(n2b) $qi_gate $qi_track
    set qbi_gate [expr {$column_x(n1b) + 0.35}]
    set buffer_gate [expr {$column_x(b) - 0.35}]
    ellsi_srlatch::via2 $left(n2a) $qbi_track
    ellsi_srlatch::hwire m3 $qbi_track [expr {$qbi_gate - 0.19}] [expr {$buffer_gate + 0.19}] 0.38
    ellsi_srlatch::gate_entry $column_x(n1b) $qbi_gate $qbi_track
    ellsi_srlatch::gate_entry $column_x(b) $buffer_gate $qbi_track

    # Output buffer: q on its drain line
    ellsi_srlatch::to_rail $left(b) $p_row(b) $vdd_rail
    ellsi_srlatch::to_rail $left(b) $n_row(b) $vss_rail
    ellsi_srlatch::drain_line $right(b) $p_row(b) $n_row(b)

    set ellsi_draw::origin $region_origin
    return [dict create \
        outp [list met3 [expr {$x + $outp_x}] [expr {$y + $branch}]] \
        outn [list met3 [expr {$x + $outn_x}] [expr {$y + $branch}]] \
        q [list met2 [expr {$x + $right(b)}] [expr {$y + $link}]] \
        reset_vdd [list met2 [expr {$x + $right(ir)}] [expr {$y + $vdd_rail}]] \
        width [expr {$column_x(b) + 0.6}]]
}
