namespace eval latch_restore {
    # LATCH ROW
    # Dummy A B B A dummy, lvt, gates contacted upward. Each A shares its source
    # diffusion with the B beside it, so the row fits between the banks.
    variable latch {w 2 l 0.5 nf 1 topc 1 botc 0 viagate 0}
    variable latch_y -2.0
    variable latch_x {D -2.84 A -1.49 B -0.70}

    # RESTORE ROW
    # The same order in PMOS, each finger half of one side, gates contacted
    # downward onto the same links as the latch. A and B sit so that their
    # drains line up with the latch drains, one straight column each.
    variable restore {w 0.5 l 0.15 nf 1 topc 0 botc 1 viagate 0}
    variable restore_y 1.7
    variable restore_x {D -2.7 A -1.665 B -0.525}

    # Bitline straps, metal2, as far apart as the gate pads allow
    variable bl_y 0.7
    variable blb_y -0.35
    variable strap_end 4.17       ;# outer columns of the precharge devices

    variable sn_y -3.35
    variable sp_y 2.4
    variable tap_vss_y -4.0
    variable tap_vdd_y 3.0

    # RAIL SWITCH
    variable switch {w 1 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    variable switch_x -1.5
    variable switch_y 4.3
    variable vdd_tap_x -2.3
    variable vdd_x -7.67             ;# column gap next to the hub
}

# Substrate or well tap strip with li and metal1 on top
proc latch_restore::tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    draw::rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    draw::rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw::rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    draw::rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw::rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.18}] [expr {$x2 - 0.14}] [expr {$y + 0.18}]
}

# Half of both rows, mirrored for the other half. In both halves A drains on
# BL and B on BLB.
proc latch_restore::half {side} {
    variable latch
    variable latch_y
    variable latch_x
    variable restore
    variable restore_y
    variable restore_x
    variable bl_y
    variable blb_y
    set draw::mirror [expr {-$side}]
    set index [expr {$side == -1 ? 0 : 1}]

    # Latch fingers, A0 and B0 on this side
    dict with latch_x {
        draw::mos nfet_01v8_lvt XLD$index $D $latch_y $latch
        draw::mos nfet_01v8_lvt XMA$index $A $latch_y $latch
        draw::mos nfet_01v8_lvt XMB$index $B $latch_y $latch
    }
    dict with restore_x {
        draw::mos pfet_01v8 XRD$index $D $restore_y $restore
        draw::mos pfet_01v8 XM1_$index $A $restore_y $restore
        draw::mos pfet_01v8 XM2_$index $B $restore_y $restore
    }

    # Gate pads and diffusion columns
    set latch_gate [expr {$latch_y + 1.275}]
    set latch_top [expr {$latch_y + 1.0}]
    set restore_gate [expr {$restore_y - 0.57}]
    set restore_bottom [expr {$restore_y - 0.25}]
    set a_latch [dict get $latch_x A]
    set b_latch [dict get $latch_x B]
    set a_restore [dict get $restore_x A]
    set b_restore [dict get $restore_x B]

    # Drains: A on the outer contacts, B on the inner ones
    set a_drain [expr {$a_latch - 0.395}]
    set b_drain [expr {$b_latch + 0.395}]
    foreach x [list $a_drain $b_drain] {
        draw::vline metal1 $x $latch_top $restore_bottom 0.23
    }

    # Gates on li, straight between the two pads of each pair
    set a_gate [expr {($a_latch + $a_restore) / 2.0}]
    set b_gate [expr {($b_latch + $b_restore) / 2.0}]
    foreach x [list $a_gate $b_gate] {
        draw::vline locali $x $latch_gate $restore_gate 0.17
    }

    # Strap contacts: BL on the A drain and the B gate, BLB on the A gate and
    # the B drain
    draw::via1 $a_drain $bl_y
    set pad [expr {$b_latch - 0.3}]
    draw::hline locali [expr {$pad - 0.085}] $b_gate $bl_y 0.17
    draw::mcon $pad $bl_y
    draw::via1 $pad $bl_y
    set pad [expr {$a_latch + 0.24}]
    draw::hline locali $a_gate [expr {$pad + 0.085}] $blb_y 0.17
    draw::mcon $pad $blb_y
    draw::via1 $pad $blb_y
    draw::via1 $b_drain $blb_y

    # Sources down to SN and up to SP
    variable sn_y
    variable sp_y
    variable tap_vss_y
    variable tap_vdd_y
    set source [expr {$a_latch + 0.395}]
    draw::rect metal1 [expr {$source - 0.115}] [expr {$sn_y - 0.1}] [expr {$source + 0.115}] [expr {$latch_y - 1.0}]
    foreach source [list [expr {$a_restore + 0.22}] [expr {$b_restore - 0.22}]] {
        draw::rect metal1 [expr {$source - 0.115}] [expr {$restore_y + 0.25}] [expr {$source + 0.115}] [expr {$sp_y + 0.1}]
    }

    # Dummies: latch fingers to VSS, restore fingers to VDD
    set d_latch [dict get $latch_x D]
    set d_restore [dict get $restore_x D]
    foreach x [list [expr {$d_latch - 0.395}] [expr {$d_latch + 0.395}]] {
        draw::rect metal1 [expr {$x - 0.115}] $tap_vss_y [expr {$x + 0.115}] [expr {$latch_y - 1.0}]
    }
    draw::rect locali [expr {$d_latch - 0.48}] [expr {$latch_gate - 0.085}] [expr {$d_latch + 0.25}] [expr {$latch_gate + 0.085}]
    draw::mcon [expr {$d_latch - 0.395}] $latch_gate
    draw::rect metal1 [expr {$d_latch - 0.51}] [expr {$latch_y + 1.0}] [expr {$d_latch - 0.28}] [expr {$latch_gate + 0.115}]
    foreach x [list [expr {$d_restore - 0.22}] [expr {$d_restore + 0.22}]] {
        draw::rect metal1 [expr {$x - 0.115}] [expr {$restore_y + 0.25}] [expr {$x + 0.115}] $tap_vdd_y
    }
    draw::rect locali [expr {$d_restore - 0.305}] [expr {$restore_gate - 0.085}] [expr {$d_restore + 0.165}] [expr {$restore_gate + 0.085}]
    draw::mcon [expr {$d_restore - 0.22}] $restore_gate
    draw::rect metal1 [expr {$d_restore - 0.335}] [expr {$restore_gate - 0.115}] [expr {$d_restore - 0.105}] [expr {$restore_y - 0.25}]
}

proc draw_latch_restore {} {
    namespace path ::latch_restore
    set previous [cellname list self]
    draw::open_cell sa_core
    variable ::latch_restore::bl_y
    variable ::latch_restore::blb_y
    variable ::latch_restore::strap_end

    latch_restore::half -1
    latch_restore::half 1
    set draw::mirror 1

    # Bitline straps of equal length: BL reaches the equalizer's inner column,
    # BLB runs on as far past the BL precharge column
    draw::hline metal2 [expr {-$strap_end - 0.1}] [expr {$strap_end - 0.44 + 0.1}] $bl_y 0.2
    draw::hline metal2 [expr {-$strap_end + 0.44 - 0.1}] [expr {$strap_end + 0.1}] $blb_y 0.2

    # SN and SP straps, taps
    variable ::latch_restore::sn_y
    variable ::latch_restore::sp_y
    variable ::latch_restore::tap_vss_y
    variable ::latch_restore::tap_vdd_y
    draw::hline metal1 -1.21 1.21 $sn_y 0.2
    draw::hline metal1 -1.395 1.395 $sp_y 0.2
    latch_restore::tap p -3.45 3.45 $tap_vss_y
    latch_restore::tap n -3.05 3.05 $tap_vdd_y

    # The two SP drains cross the VDD tap on metal1, so its metal1 is cut there
    # and the li carries VDD under them.
    foreach side {-1 1} {
        draw::clear {metal1 viali} [expr {$side * 1.025}] [expr {$tap_vdd_y - 0.2}] \
            [expr {$side * 1.535}] [expr {$tap_vdd_y + 0.2}]
    }
    set well_x [expr {-[dict get $::latch_restore::restore_x D] + 0.365 + 0.18}]
    draw::rect nwell -$well_x 0.95 $well_x 3.44

    # Rail switch, drain down to SP through the cut in the VDD tap
    variable ::latch_restore::switch
    variable ::latch_restore::switch_x
    variable ::latch_restore::switch_y
    draw::mos pfet_01v8 XM0 $switch_x $switch_y $switch
    draw::rect nwell [expr {$switch_x - 0.9}] 3.3 [expr {$switch_x + 0.9}] 5.7
    set inward [expr {$switch_x < 0 ? 0.22 : -0.22}]
    set drain [expr {$switch_x + $inward}]
    draw::vline metal1 $drain $sp_y $switch_y 0.23
    set source [expr {$switch_x - $inward}]
    draw::rect metal1 [expr {$source - 0.115}] $tap_vdd_y [expr {$source + 0.115}] $switch_y

    # RSTB rises to the top edge in the corridor. VDD runs on metal2 over the
    # BL precharge to the column gap, away from the bitline columns, and there
    # rises to the top edge and drops to the trim logic.
    variable ::latch_restore::vdd_tap_x
    variable ::latch_restore::vdd_x
    set top [trim_array::top_edge]
    set gate [expr {$switch_y + [dict get $switch w] / 2.0 + 0.275}]
    draw::mcon $switch_x $gate
    draw::vline metal1 $switch_x $gate $top 0.23
    set vdd_run [expr {$tap_vdd_y + 0.05}]     ;# 0.14 um over the capm of the first unit row
    draw::via1 $vdd_tap_x $tap_vdd_y
    draw::hline metal2 $vdd_x $vdd_tap_x $vdd_run 0.2
    draw::via1 $vdd_x $vdd_run
    draw::vline metal1 $vdd_x $trim_array::vdd_y $vdd_run 0.23
    draw::vline metal2 $vdd_x $vdd_run $top 0.2

    if {$previous ne ""} {
        load $previous
    }
}
