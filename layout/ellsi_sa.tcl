# StrongARM region of the Ellsi receiver core (ellsi_sa, with ellsi_srlatch beside it)

namespace eval ellsi_sa {
    # Fingers per input device, 2 um each; must be even (2 gives A B / B A, 4 gives A B B A / B A A B)
    variable input_fingers 4
    # Fingers per latch PMOS device, 2 um each, in A B B A order
    variable latch_fingers 2

    # clock buffer, P and N width of each stage, and the tail's width per finger (two fingers)
    variable clock_widths {1 {0.42 0.42} 2 {0.84 0.42} 3 {1.0 0.42}}
    variable tail_finger 1.0

    variable devices
    array set devices {}
    variable folder [file dirname [file normalize [info script]]]
}
if {[namespace exists ::ellsi_draw] == 0} {
    source [file join $ellsi_sa::folder ellsi_draw.tcl]
}
namespace eval ellsi_sa {
    namespace import ::ellsi_draw::*
}

# li to m2 on a tap ring
proc ellsi_sa::tap_stack {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Tap ring on a centre-line rectangle; kind n (nsd in n-well) or p (psd in substrate)
proc ellsi_sa::tap_ring {kind x1 y1 x2 y2} {
    lassign [tap_layers $kind] diffusion contact
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.205}] [expr {$b1 - 0.205}] [expr {$a2 + 0.205}] [expr {$b2 + 0.205}]
        rect $contact [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.205}] [expr {$b1 - 0.205}] [expr {$a2 + 0.205}] [expr {$b2 + 0.205}]
        rect $contact [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
}

# Device placement and terminal positions

proc ellsi_sa::device {name type x y w l nf} {
    variable devices
    place $name $type $x $y $w $l $nf
    set devices($name) [list $type $x $y $w $l $nf]
}

# Finger pitch of the kit's devices; fingers shorter than 0.185 um are spaced as if 0.185 um long
proc ellsi_sa::pitch {l nf} {
    if {$nf == 1} {
        set half [expr {$l / 2.0}]
    } else {
        set half [expr {ceil(max($l, 0.185) * 100.0 - 1e-6) / 200.0}]
    }
    return [expr {2.0 * $half + 0.29}]
}

proc ellsi_sa::column {name j} {
    variable devices
    lassign $devices($name) type x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * [pitch $l $nf]}]
}

proc ellsi_sa::gate {name k} {
    variable devices
    lassign $devices($name) type x y w l nf
    return [expr {$x + ($k - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

proc ellsi_sa::device_x {name} {
    variable devices
    return [lindex $devices($name) 1]
}

proc ellsi_sa::device_y {name} {
    variable devices
    return [lindex $devices($name) 2]
}

proc ellsi_sa::pad {name side} {
    variable devices
    lassign $devices($name) type x y w l nf
    set offset [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# An unused gate contact is too small for met1 on its own, so it is grown away from the device
proc ellsi_sa::pad_fill {name k side} {
    set x [gate $name $k]
    set y [pad $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {$y - $sign * 0.115}] [expr {$x + 0.145}] [expr {$y + $sign * 0.215}]
}

# m1 from a gate contact to (gate x, y), as wide as the contact
proc ellsi_sa::gate_stub {name k side y} {
    vwire m1 [gate $name $k] [pad $name $side] $y 0.29
}

# Off device tied to vdd on the given side; its other gate contact is filled
proc ellsi_sa::dummy_tie {name side} {
    set y [pad $name $side]
    set left [column $name 0]
    set right [column $name 1]
    set row [device_y $name]
    foreach x [list $left $right] {
        vwire m1 $x $row $y 0.23
    }
    hwire m1 $y [expr {$left - 0.115}] [expr {$right + 0.115}] 0.23
    pad_fill $name 0 [expr {$side eq "top" ? "bottom" : "top"}]
}

# Inverter column of the clock buffer: P above, N below, gates joined by m1.
# The drain is the left column, so the signal runs from right to left.
proc ellsi_sa::clock_stage {index x pwidth nwidth bands} {
    dict with bands {}
    set p sa_ckp$index
    set n sa_ckn$index
    device $p pfet $x [expr {$p_pad + $pwidth / 2.0 + 0.32}] $pwidth 0.15 1
    device $n nfet $x [expr {$n_pad - $nwidth / 2.0 - 0.275}] $nwidth 0.15 1
    pad_fill $p 0 top
    pad_fill $n 0 bottom
    vwire m1 $x [pad $n top] [pad $p bottom] 0.23

    set drain [column $p 0]
    set source [column $p 1]
    via1 $drain [device_y $p] v
    via1 $drain [device_y $n] v
    vwire m2 $drain [device_y $n] [device_y $p]
    via1 $source [device_y $p] v
    vwire m2 $source [device_y $p] $vdd_rail
    via1 $source [device_y $n] v
    vwire m2 $source [device_y $n] $vss_rail

    # output jog, ready for the next stage's gate
    set out [expr {$x - 0.6}]
    hwire m2 $jog $out $drain
    via1 $out $jog
    return $out
}


# StrongARM and clock buffer, mirror-symmetric about the column xq except for the
# input entry on the left and the clock on the right. Returns the points the region needs.
proc ellsi_sa::draw {bands} {
    variable input_fingers
    variable latch_fingers
    variable clock_widths
    variable tail_finger
    if {$input_fingers % 2 != 0 || $input_fingers < 2} {
        error "ellsi_sa: input_fingers must be even"
    }
    if {$latch_fingers < 1} {
        error "ellsi_sa: latch_fingers must be at least 1"
    }
    dict with bands {}

    # Columns
    set islands [expr {$input_fingers / 2}]
    set island_pitch 1.87
    set island_span [expr {$islands * 1.47 + ($islands - 1) * 0.4}]
    set dummy_offset [expr {$island_span / 2.0 + 0.6 + 0.44}]
    set quad_half [expr {$dummy_offset + 0.44}]
    set latch_islands [expr {2 * $latch_fingers}]
    set latch_half [expr {($latch_islands - 1) * 0.6 + 0.415}]
    # xn and xp run in the gaps of the latch rows, outp and outn outside the latch PMOS
    set out_offset [expr {max(2.65, $latch_half + 0.45)}]
    set core_half [expr {max($quad_half, $out_offset + 0.7)}]
    set xq [expr {max($quad_half + 3.22, $core_half + 3.2)}]
    set xn_line [expr {$xq - 1.2}]
    set xp_line [expr {$xq + 1.2}]
    set xn_reset [expr {$xq - 1.8}]
    set xp_reset [expr {$xq + 1.8}]
    set outn_line [expr {$xq - $out_offset}]
    set outp_line [expr {$xq + $out_offset}]
    set join_a [expr {$xq - $quad_half - 0.25}]
    set join_b [expr {$join_a - 0.45}]
    set strap_left [expr {$join_b - 0.42}]
    set strap_right [expr {2.0 * $xq - $strap_left}]
    set set_x [expr {$xq + $core_half + 0.9}]
    set reset_x [expr {$xq - $core_half - 0.9}]
    set riser [expr {$set_x + 1.3}]

    # Input quad: two rows of shared-tail islands, a dummy at each row end
    set rows [list sa_in1 $input_row_1 sa_in2 $input_row_2]
    foreach {row y} $rows {
        for {set k 0} {$k < $islands} {incr k} {
            set x [expr {$xq + ($k - ($islands - 1) / 2.0) * $island_pitch}]
            device ${row}_$k pfet $x $y 2 0.3 2
        }
        device ${row}_dl pfet [expr {$xq - $dummy_offset}] $y 2 0.3 1
        device ${row}_dr pfet [expr {$xq + $dummy_offset}] $y 2 0.3 1
    }

    # finger f of row 1 belongs to A (MINP, line) when f mod 4 is 0 or 3; row 2 is the mirror
    set owner [dict create]
    foreach {row y} $rows {
        set xn_cols [list $xn_line]
        set xp_cols [list $xp_line]
        set tail_cols [list $xq]
        for {set k 0} {$k < $islands} {incr k} {
            set island ${row}_$k
            for {set i 0} {$i < 2} {incr i} {
                set finger [expr {2 * $k + $i}]
                set is_a [expr {($finger % 4 == 0 || $finger % 4 == 3) == ($row eq "sa_in1")}]
                set x [column $island [expr {2 * $i}]]
                if {$is_a} {
                    via1 $x [expr {$y + 0.55}]
                    lappend xn_cols $x
                } else {
                    via1 $x [expr {$y - 0.55}]
                    lappend xp_cols $x
                }
                dict set owner $island $i [expr {$is_a ? "A" : "B"}]
            }
            via1 [column $island 1] $y
            lappend tail_cols [column $island 1]
        }
        foreach {dy cols} [list 0.55 $xn_cols 0 $tail_cols -0.55 $xp_cols] {
            hwire m2 [expr {$y + $dy}] [tcl::mathfunc::min {*}$cols] [tcl::mathfunc::max {*}$cols]
        }
        via2 $xn_line [expr {$y + 0.55}]
        via2 $xq $y
        via2 $xp_line [expr {$y - 0.55}]
    }

    # Input channel: tracks A1 B1 A2 B2 from the top, so every gate reaches its net
    # without a jog and each net has one short and one long stub
    set step 0.52
    set a1 [expr {[pad sa_in1_0 bottom] - 0.295}]
    set b1 [expr {$a1 - $step}]
    set a2 [expr {$a1 - 2 * $step}]
    set b2 [expr {$a1 - 3 * $step}]
    set far [expr {max($xp_line + 0.5, [gate sa_in1_[expr {$islands - 1}] 1] + 0.3)}]
    for {set k 0} {$k < $islands} {incr k} {
        for {set i 0} {$i < 2} {incr i} {
            set x [gate sa_in1_$k $i]
            if {[dict get $owner sa_in1_$k $i] eq "A"} {
                gate_stub sa_in1_$k $i bottom $a1
                via1 $x $a1
                gate_stub sa_in2_$k $i top $b2
                via1 $x $b2
            } else {
                gate_stub sa_in1_$k $i bottom $b1
                via1 $x $b1
                gate_stub sa_in2_$k $i top $a2
                via1 $x $a2
            }
            pad_fill sa_in1_$k $i top
            pad_fill sa_in2_$k $i bottom
        }
    }
    foreach {x upper lower} [list $join_a $a1 $a2 $join_b $b1 $b2] {
        via1 $x $upper
        via1 $x $lower
        vwire m1 $x $lower $upper 0.23
    }
    # line and vref: equal m2 from the left edge, each with an equal pair of tracks
    hwire m2 $a1 0 $far
    hwire m2 $b2 0 $far
    hwire m2 $a2 $join_b $far
    hwire m2 $b1 $join_b $far
    hwire m2 $a1 0 1.2 0.5
    hwire m2 $b2 0 1.2 0.5

    # Dummies on vdd through m1 straps
    foreach {name side strap} [list sa_in1_dl top $strap_left sa_in1_dr top $strap_right \
                                   sa_in2_dl bottom $strap_left sa_in2_dr bottom $strap_right] {
        dummy_tie $name $side
        set y [pad $name $side]
        set x [expr {$strap < [device_x $name] ? [column $name 0] : [column $name 1]}]
        hwire m1 $y $strap $x 0.23
    }
    foreach strap [list $strap_left $strap_right] {
        vwire m1 $strap [expr {[pad sa_in2_dl bottom] - 0.115}] $top_rail 0.3
        via1 $strap $top_rail
    }

    # Tail: vdd on the outer columns, tail in the middle, gates looped round the right side
    # the vias keep clear of the gate contacts on a narrow finger
    device sa_tail pfet $xq $tail_row $tail_finger 0.15 2
    set tail_via [expr {min(0.5, $tail_finger / 2.0 - 0.18)}]
    foreach j {0 2} {
        set x [column sa_tail $j]
        via1 $x [expr {$tail_row + $tail_via}] v
        vwire m2 $x [expr {$tail_row + $tail_via}] $top_rail
    }
    via1 $xq [expr {$tail_row - $tail_via}]
    via2 $xq [expr {$tail_row - $tail_via}]
    vwire m3 $xq $input_row_2 [expr {$tail_row - $tail_via}] 0.4
    set loop [expr {$xq + 0.9}]
    set upper [pad sa_tail top]
    set lower [pad sa_tail bottom]
    hwire m1 $upper [gate sa_tail 1] $loop 0.23
    vwire m1 $loop $lower $upper 0.23
    hwire m1 $lower [gate sa_tail 0] $loop 0.23
    via1 $loop $lower
    hwire m2 $lower $loop $riser
    via1 $riser $lower

    # xn and xp from the quad down to the resets, equal in length; they step out between
    # the latch NMOS drain tracks so as to pass midway between its inner and outer gates
    set x_step [expr {$n_pad + 0.825}]
    foreach upper [list $xn_line $xp_line] lower [list $xn_reset $xp_reset] {
        vwire m3 $upper $x_step [expr {$input_row_1 + 0.55}] 0.4
        hwire m3 $x_step [expr {min($upper, $lower) - 0.2}] [expr {max($upper, $lower) + 0.2}] 0.4
        vwire m3 $lower $reset_row $x_step 0.4
    }

    # Latch PMOS: single-finger islands A B B A (A is MLPP: outp, xp; B is MLPN: outn, xn).
    # Every row track spans the whole row so that the pairs see the same wiring.
    set tracks [dict create xp [expr {$latch_row + 0.75}] outp [expr {$latch_row + 0.25}] \
                    outn [expr {$latch_row - 0.25}] xn [expr {$latch_row - 0.75}]]
    set gates_a {}
    set gates_b {}
    for {set i 0} {$i < $latch_islands} {incr i} {
        set name sa_lp$i
        set x [expr {$xq + ($i - ($latch_islands - 1) / 2.0) * 1.2}]
        device $name pfet $x $latch_row 2 0.25 1
        # sources face the neighbouring island of the other device and drains face their
        # own kind or the row end, so that no output sits beside the other side's x node
        set drain [column $name [expr {$i % 4 == 0 || $i % 4 == 2 ? 0 : 1}]]
        set source [column $name [expr {$i % 4 == 0 || $i % 4 == 2 ? 1 : 0}]]
        if {$i % 4 == 0 || $i % 4 == 3} {
            via1 $source [dict get $tracks xp]
            via1 $drain [dict get $tracks outp]
            lappend gates_a $x
            pad_fill $name 0 top
        } else {
            via1 $source [dict get $tracks xn]
            via1 $drain [dict get $tracks outn]
            lappend gates_b $x
            pad_fill $name 0 bottom
        }
    }
    set span [expr {max([column sa_lp[expr {$latch_islands - 1}] 1] - $xq + 0.18, $outp_line - $xq + 0.19)}]
    dict for {net y} $tracks {
        hwire m2 $y [expr {$xq - $span}] [expr {$xq + $span}]
    }
    via2 $xp_line [dict get $tracks xp]
    via2 $xn_line [dict get $tracks xn]
    via2 $outp_line [dict get $tracks outp]
    via2 $outn_line [dict get $tracks outn]

    # Latch PMOS gates, cross-coupled: MLPN (outp) above the row, MLPP (outn) below it,
    # on stubs of the same length
    set gate_outp [expr {[pad sa_lp0 top] + 0.41}]
    set gate_outn [expr {[pad sa_lp0 bottom] - 0.41}]
    foreach x $gates_a {
        vwire m1 $x [pad sa_lp0 bottom] $gate_outn 0.29
        via1 $x $gate_outn
    }
    foreach x $gates_b {
        vwire m1 $x [pad sa_lp0 top] $gate_outp 0.29
        via1 $x $gate_outp
    }
    hwire m2 $gate_outn [expr {$xq - $span}] [expr {$xq + $span}]
    hwire m2 $gate_outp [expr {$xq - $span}] [expr {$xq + $span}]
    via2 $outn_line $gate_outn
    via2 $outp_line $gate_outp
    vwire m3 $outp_line $reset_row $gate_outp 0.4
    vwire m3 $outn_line $reset_row $gate_outp 0.4

    # Latch NMOS: single-finger islands A B B A with MLNN (outn, gate outp) outside
    # and MLNP (outp, gate outn) inside, the reverse of the PMOS row
    set ln_row [expr {$n_pad - 0.25 - 0.275}]
    set ln_outp [expr {$n_pad + 0.55}]
    set ln_outn [expr {$ln_outp + 0.55}]
    set ln_outer [expr {$out_offset + 0.25}]
    foreach {i x} [list 0 [expr {$xq - $ln_outer}] 1 [expr {$xq - 0.7}] 2 [expr {$xq + 0.7}] 3 [expr {$xq + $ln_outer}]] {
        set name sa_ln$i
        device $name nfet $x $ln_row 0.5 0.3 1
        set inner [expr {$x < $xq ? [column $name 1] : [column $name 0]}]
        set outer [expr {$x < $xq ? [column $name 0] : [column $name 1]}]
        if {$i == 0 || $i == 3} {
            set drain $outer
            set source $inner
            set track $ln_outn
            # gate to outp, landing clear of the drain
            set landing [expr {$x < $xq ? $x + 0.12 : $x - 0.12}]
            gate_stub $name 0 top $ln_outp
            hwire m1 $ln_outp $landing $x 0.26
            via1 $landing $ln_outp v
        } else {
            set drain $inner
            set source $outer
            set track $ln_outp
            gate_stub $name 0 top $ln_outn
            via1 $x $ln_outn
        }
        pad_fill $name 0 bottom
        via1 $drain $ln_row v
        vwire m2 $drain $ln_row $track
        via1 $source $ln_row v
        vwire m2 $source $ln_row $vss_rail
    }
    set outer_drain [column sa_ln3 1]
    hwire m2 $ln_outn [expr {2.0 * $xq - $outer_drain}] $outer_drain
    set outp_end [expr {[device_x sa_ln3] - 0.12 + 0.13}]
    hwire m2 $ln_outp [expr {2.0 * $xq - $outp_end}] $outp_end
    via2 $outn_line $ln_outn
    via2 $outp_line $ln_outp

    # Resets on clkb: outn, xn, xp, outp to ground, each drain under its m3 line
    set reset_gate [expr {$reset_row + 0.21 + 0.275}]
    foreach {name x drain_side} [list sa_rn [expr {$outn_line - 0.22}] 1 sa_rxn [expr {$xn_reset + 0.22}] 0 \
                                      sa_rxp [expr {$xp_reset - 0.22}] 1 sa_rp [expr {$outp_line + 0.22}] 0] {
        device $name nfet $x $reset_row 0.42 0.15 1
        set drain [column $name $drain_side]
        set source [column $name [expr {1 - $drain_side}]]
        via1 $drain $reset_row v
        via2 $drain $reset_row v
        via1 $source $reset_row v
        vwire m2 $source $reset_row $bottom_rail
        pad_fill $name 0 bottom
    }
    set mirror_riser [expr {2.0 * $xq - $riser}]
    hwire m1 $reset_gate $mirror_riser $riser 0.23

    # clkb riser from the resets to the tail, and its mirror image beside the reset inverter
    # as far as the band rail, so that outp and outn see the same clkb wiring
    vwire m1 $riser $reset_gate [pad sa_tail bottom] 0.3
    vwire m1 $mirror_riser $reset_gate $vdd_rail 0.3

    # Clock buffer, three inverters running right to left into the riser
    set first [expr {$riser + 1.3}]
    set out [clock_stage 3 $first {*}[dict get $clock_widths 3] $bands]
    hwire m1 $jog $riser $out 0.23
    set out [clock_stage 2 [expr {$first + 1.5}] {*}[dict get $clock_widths 2] $bands]
    hwire m1 $jog $first $out 0.23
    set out [clock_stage 1 [expr {$first + 3.0}] {*}[dict get $clock_widths 1] $bands]
    hwire m1 $jog [expr {$first + 1.5}] $out 0.23
    set clock_x [expr {$first + 3.0}]
    set clock_in [expr {$clock_x + 0.35}]
    via2 $clock_in $clock_entry
    via1 $clock_in $clock_entry
    hwire m1 $clock_entry $clock_x $clock_in 0.36

    return [dict create xq $xq a1 $a1 b2 $b2 outp_line $outp_line outn_line $outn_line \
                set_x $set_x reset_x $reset_x strap_left $strap_left straps [list $strap_left $strap_right] \
                band_left [expr {$set_x - 0.6}] clock_in $clock_in right [expr {$first + 3.8}]]
}

# StrongARM and SR latch as one region with its lower-left corner at (x, y) um.
# Returns the connection points, each the outer end of a met2 stub on the region's edge.
proc ellsi_sa_region {x y} {
    if {[info procs ::ellsi_srlatch_draw] eq ""} {
        source [file join $ellsi_sa::folder ellsi_srlatch.tcl]
    }
    set ellsi_draw::origin [list $x $y]
    array unset ellsi_sa::devices

    # Rows, rails and tracks, bottom to top
    set bands [dict create \
        bottom_rail 0.5 reset_track 1.3 set_track 2.0 reset_row 3.0 vss_rail 3.55 n_pad 5.655 jog 6.505 \
        branch 7.0 well 7.2 clock_entry 7.3 p_pad 8.3 latch_row 9.62 vdd_rail 12.6 \
        input_row_2 13.9 input_row_1 18.69 tail_row 21.9 top_rail 24.0]
    dict with bands {}

    set core [ellsi_sa::draw $bands]
    set set_x [dict get $core set_x]
    set reset_x [dict get $core reset_x]

    # SR latch: input inverters either side of the StrongARM, the rest beyond the clock buffer
    set latch_x [expr {[dict get $core right] + 0.4}]
    set latch [ellsi_srlatch_draw [expr {$x + $latch_x}] $y $bands [expr {$x + $set_x}] [expr {$x + $reset_x}]]
    set width [expr {$latch_x + [dict get $latch width] + 1.8}]
    set height 25.3
    set ellsi_sa::size [list $width $height]

    # StrongARM outputs to the SR latch, mirror images of each other:
    # outp to the set inverter on the right, outn to the reset inverter on the left
    set outp_line [dict get $core outp_line]
    set outn_line [dict get $core outn_line]
    set set_entry [expr {[lindex [dict get $latch outp] 1] - $x}]
    set reset_entry [expr {[lindex [dict get $latch outn] 1] - $x}]
    ellsi_sa::hwire m3 $branch $outp_line $set_entry 0.4
    ellsi_sa::hwire m3 $branch $outn_line $reset_entry 0.4

    # One n-well for every PMOS, with its n-tap ring; a substrate ring round the region
    ellsi_sa::rect nwell 1.0 $well [expr {$width - 1.0}] [expr {$top_rail + 0.385}]
    ellsi_sa::tap_ring n 1.385 [expr {$well + 0.385}] [expr {$width - 1.385}] $top_rail
    ellsi_sa::tap_ring p 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]

    # vdd: top rail on the n-tap ring, band rail over the clock buffer and latch,
    # the reset inverter through the left dummy strap
    ellsi_sa::hwire m2 $top_rail 1.0 [expr {$width - 1.0}] 0.5
    for {set tap 2.0} {$tap < $width - 2.0} {set tap [expr {$tap + 3.0}]} {
        set clear 1
        foreach strap [dict get $core straps] {
            if {abs($tap - $strap) < 0.7} {
                set clear 0
            }
        }
        if {$clear} {
            ellsi_sa::tap_stack $tap $top_rail
        }
    }
    ellsi_sa::hwire m2 $vdd_rail [dict get $core band_left] [expr {$width - 1.385}] 0.5
    ellsi_sa::vwire m2 [expr {$width - 1.385}] $vdd_rail $top_rail 0.5
    set strap [dict get $core strap_left]
    lassign [dict get $latch reset_vdd] layer reset_vdd
    set reset_vdd [expr {$reset_vdd - $x}]
    ellsi_sa::hwire m2 $vdd_rail [expr {min($strap, $reset_vdd) - 0.13}] [expr {max($strap, $reset_vdd) + 0.13}]
    ellsi_sa::via1 $strap $vdd_rail

    # vss: bottom rail on the substrate ring, middle rail under the NMOS row
    ellsi_sa::hwire m2 $bottom_rail 0.5 [expr {$width - 0.5}] 0.5
    for {set tap 1.5} {$tap < $width - 1.0} {set tap [expr {$tap + 3.0}]} {
        ellsi_sa::tap_stack $tap $bottom_rail
    }
    ellsi_sa::hwire m2 $vss_rail 0 [expr {$width - 0.5}] 0.4
    ellsi_sa::vwire m2 0.5 $bottom_rail $vss_rail 0.5
    ellsi_sa::tap_stack 0.5 $vss_rail
    ellsi_sa::tap_stack [expr {$width - 0.5}] $vss_rail

    # Pin stubs
    ellsi_sa::hwire m2 $vss_rail 0 1.2 0.5
    set clock_in [dict get $core clock_in]
    ellsi_sa::vwire m2 $clock_in [expr {$height - 0.6}] $height 0.5
    ellsi_sa::via2 $clock_in [expr {$height - 0.45}] v
    ellsi_sa::vwire m3 $clock_in $clock_entry [expr {$height - 0.45}] 0.4
    set vdd_x [expr {$width - 2.5}]
    ellsi_sa::vwire m2 $vdd_x $top_rail $height 0.5
    lassign [dict get $latch q] layer q_x q_y
    set q_x [expr {$q_x - $x}]
    set q_y [expr {$q_y - $y}]
    ellsi_sa::hwire m2 $q_y $q_x $width 0.5

    return [dict create \
        line [list met2 $x [expr {$y + [dict get $core a1]}]] \
        vref [list met2 $x [expr {$y + [dict get $core b2]}]] \
        clk_rx [list met2 [expr {$x + $clock_in}] [expr {$y + $height}]] \
        dout [list met2 [expr {$x + $width}] [expr {$y + $q_y}]] \
        vdd [list met2 [expr {$x + $vdd_x}] [expr {$y + $height}]] \
        vss [list met2 $x [expr {$y + $vss_rail}]]]
}

# Width and height in um of the region drawn last
proc ellsi_sa_region_size {} {
    return $ellsi_sa::size
}
