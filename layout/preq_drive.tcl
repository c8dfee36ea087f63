namespace eval preq_drive {
    # PRECHARGE AND EQUALIZE
    # Beside the sense amplifier at both ends of the straps: each bitline's
    # precharge device, and under BLB's the equalizer, which takes BL on its
    # inner column. One equalizer keeps EQ to a single riser.
    variable equalizer {w 2 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    variable precharge {w 1.5 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    variable rail_precharge {w 0.42 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    variable side_x 3.95
    variable equalizer_pad 3.35      ;# EQ contact inward, under the EQ riser
    variable precharge_pad 4.35      ;# PRE contact outward
    variable equalizer_y 1.05
    variable precharge_y 3.6
    variable rail_precharge_x 1.5    ;# SP precharge, mirror of the rail switch
    variable rail_precharge_y 4.3
    variable level_y 3.55            ;# metal2 tracks of the precharge levels
}

# One end of the straps. Side 1 is BLB's end, side -1 BL's, mirrored.
proc preq_drive::side {side} {
    variable equalizer
    variable precharge
    variable side_x
    variable equalizer_y
    variable precharge_y
    variable equalizer_pad
    variable precharge_pad
    set draw::mirror $side
    set inner [expr {$side_x - 0.22}]
    set outer [expr {$side_x + 0.22}]
    set own_y [expr {$side == 1 ? $::latch_restore::blb_y : $::latch_restore::bl_y}]
    set high [expr {$precharge_y - [dict get $precharge w] / 2.0}]

    # Precharge, outer column down to this side's strap
    draw::mos nfet_01v8_lvt [expr {$side == 1 ? "XM2" : "XM1"}] $side_x $precharge_y $precharge
    draw::rect metal1 [expr {$outer - 0.115}] $own_y [expr {$outer + 0.115}] $high
    draw::via1 $outer $own_y
    set pre_gate [expr {$precharge_y + [dict get $precharge w] / 2.0 + 0.275}]
    draw::hline locali $side_x [expr {$precharge_pad + 0.085}] $pre_gate 0.17
    draw::mcon $precharge_pad $pre_gate

    # Equalizer between the straps, gate pad inward
    if {$side == 1} {
        draw::mos nfet_01v8_lvt XM3 $side_x $equalizer_y $equalizer
        draw::via1 $inner $::latch_restore::bl_y
        set eq_gate [expr {$equalizer_y + [dict get $equalizer w] / 2.0 + 0.275}]
        draw::hline locali [expr {$equalizer_pad - 0.085}] $side_x $eq_gate 0.17
        draw::mcon $equalizer_pad $eq_gate
    }
}

# CONTROL RISERS
# PRE, EQ and the precharge levels enter from the top edge through the
# corridors beside the hub, each riser on its own. Horizontal runs are on
# metal2 and risers on metal1, so that they cross freely.
namespace eval preq_drive {
    variable pre_y 5.4
    variable pre_drop 4.6            ;# PRE down the BLB side to the SN precharge switch
    variable vblp_c_x 7.3
}

proc preq_drive::risers {} {
    variable side_x
    variable equalizer
    variable precharge
    variable equalizer_y
    variable precharge_y
    variable equalizer_pad
    variable precharge_pad
    variable rail_precharge_x
    variable rail_precharge_y
    variable pre_y
    variable pre_drop
    variable switch_y
    set draw::mirror 1
    set top [trim_array::top_edge]
    set eq_gate [expr {$equalizer_y + [dict get $equalizer w] / 2.0 + 0.275}]
    set pre_gate [expr {$precharge_y + [dict get $precharge w] / 2.0 + 0.275}]
    set strip_top [expr {$precharge_y + [dict get $precharge w] / 2.0}]

    # PRE: port riser on the BL side, across on metal2, down the BLB side
    draw::vline metal1 -$precharge_pad $pre_gate $top 0.2
    draw::via1 -$precharge_pad $pre_y
    draw::hline metal2 -$precharge_pad $pre_drop $pre_y 0.2
    set rail_gate [expr {$rail_precharge_y + 0.485}]
    draw::mcon $rail_precharge_x $rail_gate
    draw::vline metal1 $rail_precharge_x $rail_gate $pre_y 0.23
    draw::via1 $rail_precharge_x $pre_y
    draw::via1 $pre_drop $pre_y
    draw::hline metal1 $precharge_pad $pre_drop $pre_gate 0.23
    set switch_gate [expr {$switch_y - 0.485}]
    draw::vline metal1 $pre_drop $switch_gate $pre_y 0.2
    draw::hline metal1 $pre_drop 4.92 $switch_gate 0.23

    # EQ: one riser from the equalizer
    draw::vline metal1 $equalizer_pad $eq_gate $top 0.14

    # Precharge levels: VBLP_T straight up the BL-side corridor, VBLP_C over
    # to the column gap on metal2, clear of the EQ riser
    variable vblp_c_x
    variable level_y
    set inner [expr {$side_x - 0.22}]
    draw::vline metal1 -$inner $strip_top $top 0.23
    draw::via1 $inner $level_y
    draw::hline metal2 $inner $vblp_c_x $level_y 0.2
    draw::vline metal2 $vblp_c_x $level_y $top 0.2
}

proc draw_preq_drive {} {
    set previous [cellname list self]
    draw::open_cell preq_drive

    preq_drive::side 1
    preq_drive::side -1
    set draw::mirror 1

    # SP precharge, drain down to SP through the cut in the VDD tap, source
    # over to the BL precharge source on metal2
    variable ::preq_drive::rail_precharge
    variable ::preq_drive::rail_precharge_x
    variable ::preq_drive::rail_precharge_y
    variable ::preq_drive::side_x
    variable ::preq_drive::level_y
    draw::mos nfet_01v8_lvt XM5 $rail_precharge_x $rail_precharge_y $rail_precharge
    set inward [expr {$rail_precharge_x < 0 ? 0.22 : -0.22}]
    set drain [expr {$rail_precharge_x + $inward}]
    draw::vline metal1 $drain $::latch_restore::sp_y $rail_precharge_y 0.23
    set source [expr {$rail_precharge_x - $inward}]
    draw::vline locali $source [expr {$level_y - 0.085}] $rail_precharge_y 0.17
    draw::mcon $source $level_y
    draw::via1 $source $level_y
    draw::via1 [expr {-$side_x + 0.22}] $level_y
    draw::hline metal2 [expr {-$side_x + 0.22}] $source $level_y 0.2

    preq_drive::risers
    set bias_y [draw_drive]

    if {$previous ne ""} {
        load $previous
    }
    return $bias_y
}

# SENSE CURRENT DRIVE
# Right of the sense amplifier, in the capm-free bands just below and above
# the channel. The mirror legs are 1 um fingers in two rows, D2 pairs around a
# three-finger D1, with a dummy finger at each end. The upper row is the lower
# one turned end for end, so both legs share the centroid. Each row's gates
# lie between the D1 strap on the far side and the D2 strap on the channel side.
namespace eval preq_drive {
    variable mirror_unit {w 1 l 1 viagate 0}
    variable mirror_row_y 4.3
    variable mirror_x0 13.6           ;# clears the bit 2 link of the BLB bank at 25.37
    variable mirror_rows {
        A {D2 SDS D2 SDS D1 SDSD D2 SDS D2 SDS D2 SDS}
        B {D2 SDS D2 SDS D2 SDS D1 DSDS D2 SDS D2 SDS}
    }
    variable strip_pitch 1.29
    variable strip_gap 0.8            ;# drain strip next to a separate diffusion
    variable crossing_pair 4          ;# D2 drain that crosses the channel, in a column gap
    variable switch {w 1 l 0.15 nf 1 viagate 0}
    variable rail_switch {w 0.42 l 0.15 nf 1 viagate 0}
    variable diode {w 2 l 0.5 nf 1 viagate 0}
    variable gate_cap {w 0.42 l 0.15 nf 1 viagate 0}
    variable switch_y -4.2
    variable bias_x 29.2
    variable se_y -10.03              ;# side exits in the plate-free strips between unit rows
    variable se2_y -5.05
}

# One mirror row; sign -1 below the channel, 1 above
proc preq_drive::mirror_row {sign} {
    variable mirror_unit
    variable mirror_row_y
    variable mirror_x0
    variable mirror_rows
    variable strip_pitch
    variable strip_gap
    variable bias_x
    set y [expr {$sign * $mirror_row_y}]
    set half [expr {[dict get $mirror_unit w] / 2.0}]
    set contacts [expr {$sign == -1 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set far_contacts [expr {$sign == -1 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set inner [expr {$y - $sign * $half}]       ;# channel-side diffusion edge
    set outer [expr {$y + $sign * $half}]
    set gate [expr {$inner - $sign * 0.275}]
    set d2_y [expr {$inner - $sign * 0.75}]
    set rail_y [expr {$outer + $sign * 0.7}]
    set row [expr {$sign == -1 ? "A" : "B"}]
    set strap_y [expr {$y - $sign * 0.15}]     ;# VSS strap toward the channel, clear of SE2

    # Fingers from the left; neighbours share a strip only where both are sources
    set cursor [expr {$mirror_x0 - $strip_pitch}]
    set sources {}
    set d1_drains {}
    set d2_drains {}
    set k 0
    foreach {leg strips} [dict get $mirror_rows $row] {
        set fingers [expr {[string length $strips] - 1}]
        if {[string index $strips 0] eq "D"} {
            set cursor [expr {$cursor + $strip_gap}]
        }
        set x [expr {$cursor + $strip_pitch * $fingers / 2.0}]
        draw::mos nfet_01v8 XM${leg}${row}$k $x $y [dict merge $mirror_unit [list nf $fingers] $contacts]
        for {set i 0} {$i <= $fingers} {incr i} {
            set strip [expr {$cursor + $strip_pitch * $i}]
            if {[string index $strips $i] eq "S"} {
                lappend sources $strip
            } elseif {$leg eq "D2"} {
                lappend d2_drains $strip
            } else {
                lappend d1_drains $strip
            }
        }
        set cursor [expr {$cursor + $strip_pitch * $fingers}]
        if {[string index $strips end] eq "D"} {
            set cursor [expr {$cursor + $strip_gap}]
        }
        incr k
    }
    set x_first [expr {$mirror_x0 - $strip_pitch - 0.645}]
    set x_last [expr {$cursor + 0.645}]
    draw::mos nfet_01v8 XMD${row}0 $x_first $y [dict merge $mirror_unit {nf 1} $contacts]
    draw::mos nfet_01v8 XMD${row}1 $x_last $y [dict merge $mirror_unit {nf 1} $far_contacts]

    foreach x $d2_drains {
        draw::rect metal1 [expr {$x - 0.115}] $inner [expr {$x + 0.115}] [expr {$d2_y - $sign * 0.1}]
    }
    foreach x $d1_drains {
        draw::rect metal1 [expr {$x - 0.115}] $outer [expr {$x + 0.115}] [expr {$rail_y + $sign * 0.1}]
    }
    foreach x [lsort -unique -real $sources] {
        draw::via1 $x $strap_y
    }

    # NBIAS along the gates, D2 on the channel side, VSS over the row
    draw::hline locali [expr {$mirror_x0 - 1.145}] [expr {$x_last - 0.645}] $gate 0.17
    draw::mcon $bias_x $gate
    set bias_y [expr {$gate - $sign * 0.35}]
    draw::vline metal1 $bias_x $gate $bias_y 0.32
    draw::via1 $bias_x $bias_y
    # The D2 strap hops over the bit 2 link of the BLB bank on metal2
    set link [expr {-[dict get $trim_array::high_link 2]}]
    set hop_left [expr {$link - 0.47}]
    set hop_right [expr {$link + 0.48}]
    draw::hline metal1 [lindex $d2_drains 0] $hop_left $d2_y 0.2
    draw::hline metal1 $hop_right [lindex $d2_drains end] $d2_y 0.2
    foreach x [list $hop_left $hop_right] {
        draw::via1 $x $d2_y
    }
    draw::hline metal2 $hop_left $hop_right $d2_y 0.2
    draw::hline metal2 [expr {$x_first - 0.645}] [expr {$x_last + 0.645}] $strap_y 0.32

    # Dummy fingers, every terminal on VSS. The last one is contacted on the
    # far side so that NBIAS can pass it.
    set far_gate [expr {$outer + $sign * 0.275}]
    foreach x [list $x_first $x_last] gate_y [list $gate $far_gate] edge [list $inner $outer] side {-1 1} {
        foreach column [list [expr {$x - 0.645}] [expr {$x + 0.645}]] {
            draw::via1 $column $strap_y
        }
        set column [expr {$x + $side * 0.645}]
        draw::rect locali [expr {$column - 0.085}] [expr {$gate_y - 0.085}] $x [expr {$gate_y + 0.085}]
        draw::mcon $column $gate_y
        draw::rect metal1 [expr {$column - 0.115}] $edge [expr {$column + 0.115}] $gate_y
    }

    # Substrate tap beyond the last dummy
    set tap_x [expr {$x_last + 1.3}]
    set tap_half [expr {$half - 0.04}]
    draw::rect psd [expr {$tap_x - 0.205}] [expr {$y - $half}] [expr {$tap_x + 0.205}] [expr {$y + $half}]
    draw::rect psc [expr {$tap_x - 0.085}] [expr {$y - $half + 0.12}] [expr {$tap_x + 0.085}] [expr {$y + $half - 0.12}]
    draw::rect locali [expr {$tap_x - 0.085}] [expr {$y - $tap_half}] [expr {$tap_x + 0.085}] [expr {$y + $tap_half}]
    draw::rect viali [expr {$tap_x - 0.085}] [expr {$y - $half + 0.12}] [expr {$tap_x + 0.085}] [expr {$y + $half - 0.12}]
    draw::rect metal1 [expr {$tap_x - 0.145}] [expr {$y - $tap_half}] [expr {$tap_x + 0.145}] [expr {$y + $tap_half}]
    draw::via1 $tap_x $strap_y
    draw::hline metal2 [expr {$x_last + 0.645}] $tap_x $strap_y 0.32
    return [list $d1_drains $d2_drains $d2_y $bias_y $rail_y $x_last]
}

proc draw_drive {} {
    namespace path ::preq_drive
    variable ::preq_drive::switch
    variable ::preq_drive::rail_switch
    variable ::preq_drive::diode
    variable ::preq_drive::gate_cap
    variable ::preq_drive::switch_y
    variable ::preq_drive::mirror_x0
    variable ::preq_drive::crossing_pair
    variable ::preq_drive::bias_x
    set draw::mirror 1
    lassign [preq_drive::mirror_row -1] d1_below d2_drains d2_below bias_below rail_below
    lassign [preq_drive::mirror_row 1] d1_above d2_drains d2_above bias_above rail_above x_last

    # Switches beside the sense amplifier: XS5 D5 | XD5 | SN XS1 D1 | D2 XS2 SN
    set y $switch_y
    draw::mos nfet_01v8 XS5 5.4 $y [dict merge $rail_switch {topc 0 botc 1}]
    draw::mos nfet_01v8_lvt XD5 6.6 $y [dict merge $diode {topc 0 botc 1}]
    draw::mos nfet_01v8 XS1 7.8 $y [dict merge $switch {topc 0 botc 1}]
    draw::mos nfet_01v8 XS2 8.9 $y [dict merge $switch {topc 0 botc 1}]

    # SN over the switches to the latch sources
    set sn_y -3.5
    foreach x {5.18 7.58 9.12} bottom [list [expr {$y + 0.21}] [expr {$y + 0.5}] [expr {$y + 0.5}]] {
        draw::rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $sn_y
        draw::via1 $x $sn_y
    }
    draw::via1 1.0 $sn_y
    draw::hline metal2 1.0 9.12 $sn_y 0.2

    # D5: XS5 to the diode, gate on its drain
    draw::hline metal1 5.62 6.205 $y 0.2
    draw::hline locali 6.205 6.6 [expr {$y - 1.275}] 0.17
    draw::mcon 6.205 [expr {$y - 1.275}]
    draw::rect metal1 6.09 [expr {$y - 1.275}] 6.32 [expr {$y - 1.0}]

    # VSS: diode source, substrate tap, the mirror row and the latch tap
    set vss_y -4.45
    set tap_x 9.95
    draw::rect psd [expr {$tap_x - 0.205}] [expr {$y - 0.75}] [expr {$tap_x + 0.205}] [expr {$y + 0.75}]
    draw::rect psc [expr {$tap_x - 0.085}] [expr {$y - 0.63}] [expr {$tap_x + 0.085}] [expr {$y + 0.63}]
    draw::rect locali [expr {$tap_x - 0.085}] [expr {$y - 0.71}] [expr {$tap_x + 0.085}] [expr {$y + 0.71}]
    draw::rect viali [expr {$tap_x - 0.085}] [expr {$y - 0.63}] [expr {$tap_x + 0.085}] [expr {$y + 0.63}]
    draw::rect metal1 [expr {$tap_x - 0.145}] [expr {$y - 0.7}] [expr {$tap_x + 0.145}] [expr {$y + 0.7}]
    foreach x [list 6.995 $tap_x] {
        draw::via1 $x $vss_y
    }
    draw::via1 3.1 $latch_restore::tap_vss_y
    draw::vline metal2 3.1 $vss_y $latch_restore::tap_vss_y 0.2
    draw::hline metal2 3.0 [expr {$mirror_x0 - 2.58}] $vss_y 0.2
    draw::vline metal2 [expr {$mirror_x0 - 2.58}] [expr {-$::preq_drive::mirror_row_y + 0.15}] $vss_y 0.32

    # D2: switch to the channel-side strap below; one D2 drain common to both rows crosses the channel
    draw::rect metal1 8.565 [expr {$y + 0.5}] 8.795 [expr {$d2_below + 0.1}]
    draw::hline metal1 8.565 $mirror_x0 $d2_below 0.2
    draw::vline metal1 [lindex $d2_drains $crossing_pair] $d2_below $d2_above 0.23

    # D1: far-side straps of both rows, joined in the column gap beside the switches
    set d1_zone 8.2
    draw::rect metal1 7.905 [expr {$y - 0.5}] 8.135 [expr {$rail_below + 0.1}]
    draw::hline metal1 7.905 [lindex $d1_below end] $rail_below 0.2
    draw::vline metal1 $d1_zone $rail_below $rail_above 0.23
    draw::hline metal1 6.1 [lindex $d1_above end] $rail_above 0.2

    # D1 gate capacitor, on VDD, with its own well tap
    set cap_y 4.3
    draw::mos pfet_01v8 XCD1 6.2 $cap_y [dict merge $gate_cap {topc 1 botc 0}]
    draw::rect nwell 4.95 3.3 7.85 5.75
    draw::rect nsd 7.27 3.8 7.67 4.8
    draw::rect nsc 7.385 3.92 7.555 4.68
    draw::rect locali 7.385 3.84 7.555 4.76
    draw::rect viali 7.385 3.92 7.555 4.68
    draw::rect metal1 7.325 3.85 7.615 4.75
    set cap_gate [expr {$cap_y + [dict get $gate_cap w] / 2.0 + 0.275}]
    draw::mcon 6.2 $cap_gate
    draw::rect metal1 6.085 $cap_gate 6.315 $rail_above
    set vdd_y $latch_restore::tap_vdd_y
    draw::rect metal1 5.865 $vdd_y 6.535 $cap_y
    foreach x {6.2 7.47} {
        draw::rect metal1 [expr {$x - 0.115}] $vdd_y [expr {$x + 0.115}] $cap_y
        draw::via1 $x $vdd_y
    }
    draw::via1 2.0 $vdd_y
    draw::hline metal2 2.0 7.47 $vdd_y 0.2

    # The two rows' sources joined across the channel, so that the upper
    # half's VSS does not hang on the substrate
    set strap [expr {$::preq_drive::mirror_row_y - 0.15}]
    set tie_x [expr {$mirror_x0 + $::preq_drive::strip_pitch}]
    draw::vline metal2 $tie_x -$strap $strap 0.2

    # Both rows to the ring for VSS
    set ring_x [expr {[trim_array::half_width] - 1.2}]
    foreach sign {-1 1} {
        set row_y [expr {$sign * $strap}]
        draw::hline metal2 $x_last $ring_x $row_y 0.32
        draw::via2 $ring_x $row_y
    }

    # Gate pads: PRE from the side, SE and SE2 below their switches
    draw::hline locali 4.9 5.4 [expr {$y - 0.485}] 0.17
    draw::mcon 4.92 [expr {$y - 0.485}]
    set gate_y [expr {$y - 0.775}]
    foreach gate {7.8 8.9} pad {7.6 9.1} end {7.515 9.185} pad_y [list -5.45 $::preq_drive::se2_y] {
        draw::hline locali $gate $end $gate_y 0.17
        draw::vline locali $pad $pad_y $gate_y 0.17
        draw::mcon $pad $pad_y
    }
    draw::via1 9.1 $::preq_drive::se2_y

    # SE and SE2 leave at the side in two plate-free strips: SE2 straight
    # under the mirror row, SE down the column gap on metal1 across the trim
    # inputs. NBIAS leaves beside the mirror row.
    set edge [trim_array::half_width]
    draw::vline metal1 7.6 $::preq_drive::se_y -5.45 0.23
    draw::via1 7.6 $::preq_drive::se_y
    draw::hline metal2 7.6 $edge $::preq_drive::se_y 0.2
    draw::hline metal2 9.1 $edge $::preq_drive::se2_y 0.2
    draw::hline metal2 $bias_x $edge $bias_below 0.2

    # NBIAS across the channel in the column gap
    draw::vline metal2 $bias_x $bias_below $bias_above 0.2
    return $bias_below
}
