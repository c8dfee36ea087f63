namespace eval preq_drive {}

# DRAWING HELPERS

proc preq_drive::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc preq_drive::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc preq_drive::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc preq_drive::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# li pad to met2
proc preq_drive::stack {x y} {
    mcon $x $y
    via1 $x $y
}

# Vertical met1 strip of a diffusion contact, 0.23 wide
proc preq_drive::strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc preq_drive::hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc preq_drive::vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Places the device by its origin, which the generator puts at the gate centre
# as long as both poly contacts are drawn.
proc preq_drive::device {type name x y parameters} {
    box values 0 0 0 0
    set all [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        {guard 0 viagate 0} $parameters]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$all
    set definition [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $definition child 0 0
    identify $name
    select clear
}

# Substrate or well tap strip with li and met1 on top
proc preq_drive::tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc preq_drive::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Left-edge met2 stub with its via1 down to met1
proc preq_drive::stub {name y left length via_x {height 0.4}} {
    set half [expr {$height / 2.0}]
    pin $name metal2 $left [expr {$y - $half}] [expr {$left + $length}] [expr {$y + $half}]
    via1 $via_x $y
    return [list $name $y]
}

proc preq_drive::open_cell {name} {
    set previous [cellname list self]
    load $name
    box values 0 0 0 0
    return $previous
}

proc preq_drive::close_cell {previous} {
    select clear
    if {$previous ne ""} {
        catch {load $previous}
    }
}

# PRECHARGE AND EQUALIZE

# One phase inverter in the left column: input tab on the left, output on the
# right contact, output brought up to met2 at y_output.
proc preq_drive::phase_inverter {suffix x y_n y_p w_p y_gate y_output} {
    device nfet_01v8 XN$suffix $x $y_n {w 0.42 l 0.15}
    device pfet_01v8 XP$suffix $x $y_p [list w $w_p l 0.15]
    set pad_p [expr {$y_p - $w_p / 2.0 - 0.32}]
    vline locali $x [expr {$y_n + 0.4}] [expr {$pad_p + 0.085}] 0.17
    hline locali [expr {$x - 0.685}] $x $y_gate 0.17
    stack [expr {$x - 0.6}] $y_gate
    strip [expr {$x + 0.22}] [expr {$y_n - 0.21}] [expr {$y_p + $w_p / 2.0}]
    via1 [expr {$x + 0.22}] $y_output
}

proc draw_preq {} {
    namespace path ::preq_drive
    set previous [open_cell preq]

    set left -7.0
    set stub_length 1.2
    set via_x -6.1
    set height 17.4
    set rail_left -6.8
    set rail_right 4.8

    # Bitline tracks
    pin BL metal2 -2.2 0 -1.8 $height
    pin BLB metal2 1.8 0 2.2 $height

    # Bitline devices, mirrored about x = 0
    set y_kick_pre 8.7
    set y_kick_eq 10.9
    set y_equalize 13.2
    set y_precharge 13.5
    set y_rail 14.0
    foreach side {-1 1} suffix {{10 6 1} {11 7 2}} {
        lassign $suffix pre_kick eq_kick precharge
        set x [expr {$side * 2.0}]
        device nfet_01v8_lvt XM$pre_kick $x $y_kick_pre {w 1.6 l 0.15 topc 0}
        device nfet_01v8_lvt XM$eq_kick $x $y_kick_eq {w 1 l 0.15 topc 0}
        device nfet_01v8_lvt XM$precharge [expr {$side * 2.22}] $y_precharge {w 2 l 0.15}
    }
    device nfet_01v8_lvt XM3 0 $y_equalize {w 2 l 0.15 topc 0}
    device nfet_01v8_lvt XM5 -3.3 $y_rail {w 1 l 0.15}

    # Supplies
    set y_vss 1.45
    set y_vdd 6.855
    tap p $rail_left $rail_right $y_vss
    hline metal1 $rail_left $rail_right $y_vss 0.8
    rect nwell -5.6 3.7 -2.85 7.3
    tap n -5.3 -3.1 $y_vdd
    hline metal1 $rail_left $rail_right $y_vdd 0.8

    # Phase inverters for EQ and PRE
    set x_eq_inverter -4.9
    set x_pre_inverter -3.6
    set y_inverter_n 2.6
    set y_inverter_p 5.2
    set y_gate 3.56
    phase_inverter 8 $x_eq_inverter $y_inverter_n $y_inverter_p 1.68 $y_gate 5.0
    phase_inverter 9 $x_pre_inverter $y_inverter_n $y_inverter_p 0.84 $y_gate 5.2
    foreach x [list $x_eq_inverter $x_pre_inverter] {
        strip [expr {$x - 0.22}] $y_vss $y_inverter_n
        strip [expr {$x - 0.22}] $y_inverter_p $y_vdd
    }

    # Kick devices tie both diffusions to their bitline
    foreach side {-1 1} {
        foreach y [list $y_kick_pre $y_kick_eq] {
            via1 [expr {$side * 2.0 - 0.22}] $y
            via1 [expr {$side * 2.0 + 0.22}] $y
        }
    }

    # Second PRE kick pair below, in parallel with the first, so the pair reaches w=2.6 in all
    set y_kick_low 4.0
    foreach side {-1 1} name {XM12 XM13} {
        device nfet_01v8_lvt $name [expr {$side * 2.0}] $y_kick_low {w 1 l 0.15}
        via1 [expr {$side * 2.0 - 0.22}] $y_kick_low
        via1 [expr {$side * 2.0 + 0.22}] $y_kick_low
    }

    # PRED and EQD across both bitlines, on the lower poly contacts
    set x_pred [expr {$x_pre_inverter + 0.22}]
    set x_eqd [expr {$x_eq_inverter + 0.22}]
    set y_pred [expr {$y_kick_pre - 1.075}]
    set y_eqd [expr {$y_kick_eq - 0.775}]
    hline locali [expr {$x_pred - 0.085}] 2.085 $y_pred 0.17
    set y_pred_low [expr {$y_kick_low - 0.775}]
    hline metal1 $x_pred -2.75 4.3 0.23
    mcon -2.75 4.3
    vline locali -2.75 $y_pred_low 4.385 0.17
    hline locali -2.835 2.085 $y_pred_low 0.17
    stack $x_pred $y_pred
    vline metal2 $x_pred 5.2 $y_pred 0.26
    hline locali [expr {$x_eqd - 0.085}] 2.085 $y_eqd 0.17
    stack $x_eqd $y_eqd
    vline metal2 $x_eqd 5.0 $y_eqd 0.26

    # EQ from the left edge to the equalizer gate and its inverter
    set y_eq [expr {$y_equalize - 1.275}]
    hline metal1 [expr {$via_x - 0.145}] 2.6 $y_eq 0.23
    mcon 0 $y_eq
    set x_eq_input [expr {$x_eq_inverter - 0.6}]
    via1 $x_eq_input $y_eq
    vline metal2 $x_eq_input $y_gate $y_eq 0.26

    # Equalizer and precharge drains on the bitlines
    set y_bar 12.76
    foreach side {-1 1} {
        via1 [expr {$side * 2.0}] $y_precharge
        hline metal1 [expr {$side * 2.0}] [expr {$side * 0.22}] $y_bar 0.3
    }

    # PRE on the upper poly contacts and down to its inverter
    set y_pre [expr {$y_precharge + 1.275}]
    hline locali [expr {$via_x - 0.085}] 2.385 $y_pre 0.17
    mcon $via_x $y_pre
    set x_pre_input [expr {$x_pre_inverter - 0.6}]
    stack $x_pre_input $y_pre
    vline metal2 $x_pre_input $y_gate $y_pre 0.26

    # Precharge levels
    set y_vblp_t 15.8
    set y_vblp_c 16.85
    strip -2.44 $y_precharge $y_vblp_t
    strip -3.08 $y_rail $y_vblp_t
    hline metal1 [expr {$via_x - 0.145}] -2.325 $y_vblp_t 0.3
    strip 2.44 $y_precharge $y_vblp_c
    hline metal1 [expr {$via_x - 0.145}] 2.555 $y_vblp_c 0.3

    # SP rail output
    set y_sp 13.75
    hline metal1 [expr {$via_x - 0.145}] -3.52 $y_sp 0.3

    # STUBS
    set stubs {}
    lappend stubs [stub VSS $y_vss $left $stub_length $via_x 0.8]
    lappend stubs [stub VDD $y_vdd $left $stub_length $via_x 0.8]
    lappend stubs [stub EQ $y_eq $left $stub_length $via_x]
    lappend stubs [stub SP $y_sp $left $stub_length $via_x]
    lappend stubs [stub PRE $y_pre $left $stub_length $via_x]
    lappend stubs [stub VBLP_T $y_vblp_t $left $stub_length $via_x]
    lappend stubs [stub VBLP_C $y_vblp_c $left $stub_length $via_x]

    close_cell $previous
    return $stubs
}

# SENSE AMPLIFIER CURRENT DRIVE

proc draw_sa_drive {} {
    namespace path ::preq_drive
    set previous [open_cell sa_drive]

    set left -9.6
    set stub_length 1.2
    set via_x -8.7
    set array_left -8.2
    set array_right 8.2
    set pitch 1.29

    # MIRROR ARRAY
    # Three rows of twelve w=1 l=1 fingers. Each drain contact serves two
    # fingers, so a unit is a finger pair: D2 D2 D1 D2 D2 across every row,
    # with a grounded dummy finger at each end.
    set y_rows {2.9 5.3 8.15}
    set y_rail_a 1.45
    set y_rail_b 6.7
    set y_channel_1 4.4
    set y_channel_2 9.45
    set row 0
    foreach y $y_rows {
        incr row
        device nfet_01v8 XMIRROR$row 0 $y {w 1 l 1 nf 12}
    }
    foreach y [list $y_rail_a $y_rail_b] {
        tap p $array_left $array_right $y
        hline metal1 $array_left $array_right $y 0.5
    }

    # Drain and source strips to their channels
    set drain_targets [list $y_channel_1 $y_channel_1 $y_channel_2]
    set source_targets [list $y_rail_a $y_rail_b $y_rail_b]
    foreach y $y_rows drain_y $drain_targets source_y $source_targets {
        for {set contact 0} {$contact <= 12} {incr contact} {
            set x [expr {($contact - 6) * $pitch}]
            if {$contact == 6} {
                via1 $x $y
            } elseif {$contact % 2 == 0 && $contact != 0 && $contact != 12} {
                strip $x $y $drain_y
            } else {
                strip $x $y $source_y
            }
        }
    }
    hline metal1 [expr {-4 * $pitch - 0.115}] [expr {4 * $pitch + 0.115}] $y_channel_1 0.3
    hline metal1 -7.595 [expr {4 * $pitch + 0.115}] $y_channel_2 0.3

    # Gates, NBIAS on the upper contacts, dummies on the lower
    set finger_2 [expr {-4.5 * $pitch}]
    foreach y $y_rows {
        set y_top [expr {$y + 0.775}]
        set y_bottom [expr {$y - 0.775}]
        hline locali [expr {$finger_2 - 0.42}] [expr {-$finger_2 + 0.42}] $y_top 0.17
        stack -0.75 $y_top
        stack 0.75 $y_top
        foreach side {-1 1} {
            set edge [expr {$side * 6 * $pitch}]
            set x1 [expr {$edge + $side * 0.085}]
            set x2 [expr {$edge - $side * 0.34}]
            rect locali [expr {min($x1, $x2)}] [expr {$y_bottom - 0.085}] \
                [expr {max($x1, $x2)}] [expr {$y_bottom + 0.085}]
            vline locali $edge [expr {$y_bottom - 0.085}] [expr {$y - 0.44}] 0.17
        }
    }

    # Vertical met2, kept clear of the bitline tracks
    set y_nbias 0.2
    set y_top_gate [expr {[lindex $y_rows 2] + 0.775}]
    foreach x {-0.75 0.75} {
        via1 $x $y_nbias
        vline metal2 $x $y_nbias $y_top_gate 0.26
    }
    hline metal1 [expr {$via_x - 0.13}] 2.6 $y_nbias 0.3
    foreach x [list [expr {-4 * $pitch}] [expr {4 * $pitch}]] {
        via1 $x $y_channel_1
        via1 $x $y_channel_2
        vline metal2 $x $y_channel_1 $y_channel_2 0.26
    }
    set y_diode 12.5
    foreach x [list [expr {-3 * $pitch}] [expr {3 * $pitch}]] {
        via1 $x $y_rail_a
        via1 $x $y_rail_b
        set top [expr {$x < 0 ? $y_diode : $y_rail_b}]
        vline metal2 $x $y_rail_a $top 0.26
    }
    set y_switch 10.4
    vline metal2 0 [lindex $y_rows 0] $y_switch 0.26

    # SWITCHES
    # XS2 and XS1 share the SN diffusion: D2 SN D1 from left to right.
    set x_sn -7.0
    device nfet_01v8 XS12 $x_sn $y_switch {w 1 l 0.15 nf 2}
    device nfet_01v8 XS5 [expr {$x_sn + 0.22}] $y_diode {w 0.42 l 0.15}
    device nfet_01v8_lvt XD5 -4.265 $y_diode {w 2 l 0.5}
    strip [expr {$x_sn - 0.48}] $y_switch $y_channel_2
    set x_d1 [expr {$x_sn + 0.48}]
    hline metal1 [expr {$x_d1 - 0.115}] 0.13 $y_switch 0.3
    via1 0 $y_switch
    strip $x_sn $y_switch $y_diode

    # Gate lines to the left edge
    set y_se2 [expr {$y_switch - 0.775}]
    set y_se [expr {$y_switch + 0.775}]
    hline locali [expr {$via_x - 0.085}] [expr {$x_sn - 0.155}] $y_se2 0.17
    mcon $via_x $y_se2
    hline locali [expr {$via_x - 0.085}] [expr {$x_sn + 0.325}] $y_se 0.17
    mcon $via_x $y_se
    set y_pre_pad [expr {$y_diode + 0.485}]
    set y_pre 13.2
    hline locali [expr {$via_x - 0.085}] [expr {$x_sn + 0.305}] $y_pre_pad 0.17
    vline locali $via_x [expr {$y_pre_pad - 0.085}] [expr {$y_pre + 0.085}] 0.17
    mcon $via_x $y_pre

    # Diode XD5 and its switch
    hline metal1 [expr {$x_sn + 0.44}] -4.66 $y_diode 0.3
    rect locali -4.745 [expr {$y_diode + 0.85}] -4.4 [expr {$y_diode + 1.36}]
    via1 [expr {-3 * $pitch}] $y_diode

    # D1 gate capacitor
    set y_cap 12.4
    set y_well_tap 14.3
    set y_vdd 15.4
    device pfet_01v8 XCD1 0 $y_cap {w 1 l 1}
    strip 0 $y_switch [expr {$y_cap - 0.82}]
    mcon 0 [expr {$y_cap - 0.82}]
    rect nwell -1.3 11.3 1.3 14.75
    tap n -0.9 0.9 $y_well_tap
    rect metal1 -0.9 [expr {$y_well_tap - 0.115}] 0.9 $y_vdd

    # VDD rail along the top edge, so the cell boundary is metal only
    hline metal1 [expr {$via_x - 0.13}] 2.6 $y_vdd 0.8
    strip -0.645 $y_cap $y_vdd
    strip 0.645 $y_cap $y_vdd

    # STUBS
    set stubs {}
    lappend stubs [stub NBIAS $y_nbias $left $stub_length $via_x]
    lappend stubs [stub VSS $y_rail_a $left $stub_length $via_x 0.8]
    hline metal1 [expr {$via_x - 0.13}] $array_left $y_rail_a 0.5
    lappend stubs [stub SE2 $y_se2 $left $stub_length $via_x]
    lappend stubs [stub SE $y_se $left $stub_length $via_x]
    set y_sn 12.2
    lappend stubs [stub SN $y_sn $left [expr {$x_sn + 0.13 - $left}] $x_sn]
    lappend stubs [stub PRE $y_pre $left $stub_length $via_x]
    lappend stubs [stub VDD $y_vdd $left $stub_length $via_x 0.8]

    close_cell $previous
    return $stubs
}
