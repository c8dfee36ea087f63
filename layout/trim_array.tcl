namespace eval trim_array {
    # UNIT GRID
    # Units stand upright (2.4 um wide, 3.86 um tall). Magic keeps capm 1.34 um
    # from any metal3 but its own, which sets the 1.14 um gaps around each unit.
    variable mim {w 2 l 2 nx 1 ny 1 ccov +20}   ;# narrow top-plate contact, less fringe on the bitline
    variable unit_width 2.4
    variable unit_height 3.86
    variable column_pitch 3.54
    variable string_pitch 5.0
    variable channel 1.2          ;# between the two halves, holds the bitline buses
    variable hub 9.4              ;# between the banks, holds the sense amplifier
    variable columns 8            ;# per bank
    variable ring_height 2.4      ;# ring rows lie flat

    # BITS
    # Slot (column, half) of every string of a bank, column 0 next to the hub.
    # Bits 2 and 3 pair each upper slot with the lower slot of the mirrored
    # column, so their centroid is the bank's centre. Bits 0 and 1 stay in the
    # lower half, which keeps their switch nodes short.
    variable strings {
        3 {{0 up} {7 down} {1 up} {6 down} {6 up} {1 down} {7 up} {0 down}}
        2 {{2 up} {5 up} {3 up} {4 down}}
        1 {{2 down} {5 down}}
        0 {{3 down}}
    }
    variable dummy_string {4 up}

    # SWITCH NODES
    # The last unit of each string drops to a metal1 track in the band beside
    # the ring row. Upper strings reach the lower tracks through a column gap.
    variable low_track {0 -23.7 1 -24.15 2 -24.6 3 -25.05}
    variable high_track {2 23.95 3 24.4}
    variable drop_y 23.4              ;# between the last unit's capm and its contact
    variable high_link {2 -25.37 3 -32.45}

    # SWITCHES
    # One band up, each bit's switch fingers beside the column gap where its
    # track rises. Fingers of 0.5 or 1 um share the node on metal2.
    variable switch_link {0 -7.27 1 -10.81 2 -14.35 3 -17.89}
    variable switch_fingers {0 {1 0.5} 1 {1 1} 2 {2 1} 3 {4 1}}
    variable device_y -18.8
    variable node_y -19.7
    variable ground_y -20.5
    variable gate_via_y -17.5         ;# gate line from the logic turns to metal1 in the gap

    # RESETS
    # Gathered in the capm-free corridor beside the hub, so that PRST stays
    # short, each drain dropping to its bit's track.
    variable reset {w 0.42 l 0.15 nf 1 topc 1 botc 0 viagate 0}
    variable reset_x {0 -4.85 1 -3.85 2 -2.85 3 -1.85}
    variable prst_x 0.0               ;# PRST riser from the bottom edge, on the axis

    # BIT LOGIC
    # A NAND2 and inverter a bit, in the band above the switches: PMOS row on
    # top, NMOS row below, columns A (TRIMn), B (TRIM4 or SIGNB) and C (NT).
    # Each slice takes TRIMn through one column gap and hands GT to its switch
    # through the next one toward the hub.
    variable logic {w 0.42 l 0.15 nf 1 viagate 0}
    variable logic_p_y -13.53         ;# keeps the PMOS and NMOS gate contacts' npc apart
    variable logic_n_y -15.2
    variable input_y -14.06
    variable nt_y -14.46
    variable sign_y -14.6             ;# TRIM4 rail on the BL side, SIGNB on the BLB side
    variable vdd_y -12.95
    variable vss_y -15.65
    variable tap_x {6.9 22.9}
    variable logic_reach 23.6

    # TRIM INPUTS
    # Rails from the left edge in the band above the logic, each dropping to its
    # two slices through metal1 and the column gap.
    variable trim_rail {3 -8.05 2 -8.47 1 -8.89 0 -9.31}
    variable drop_via_y -11.8
}

proc trim_array::column_left {column} {
    variable hub
    variable unit_width
    variable column_pitch
    return [expr {-$hub / 2.0 - $unit_width - $column * $column_pitch}]
}

proc trim_array::column_centre {column} {
    variable unit_width
    return [expr {[column_left $column] + $unit_width / 2.0}]
}

# Bottom of unit k of a string, counted from the channel
proc trim_array::unit_bottom {half k} {
    variable channel
    variable string_pitch
    variable unit_height
    set offset [expr {$channel / 2.0 + $k * $string_pitch}]
    return [expr {$half eq "up" ? $offset : -$offset - $unit_height}]
}

# Centres of the top-plate stripe and of the bottom-plate contact of unit k
proc trim_array::stripe_y {half k} {
    set bottom [unit_bottom $half $k]
    return [expr {$half eq "up" ? $bottom + 0.56 : $bottom + 3.3}]
}

proc trim_array::contact_y {half k} {
    set bottom [unit_bottom $half $k]
    return [expr {$half eq "up" ? $bottom + 3.6 : $bottom + 0.26}]
}

proc trim_array::top_edge {} {
    variable channel
    variable string_pitch
    variable unit_height
    variable ring_height
    return [expr {$channel / 2.0 + 4 * $string_pitch + $unit_height + 1.14 + $ring_height}]
}

proc trim_array::half_width {} {
    variable columns
    return [expr {-[column_left $columns]}]
}

# One upright unit, stripe toward the channel
proc trim_array::unit {name column half k} {
    variable mim
    set all [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $mim]
    set left [column_left $column]
    if {$draw::mirror == -1} {
        set left [expr {-$left - 2.4}]
    }
    set bottom [unit_bottom $half $k]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$all
    select cell $name
    clockwise [expr {$half eq "up" ? 270 : 90}]
    move to [draw::um $left] [draw::um $bottom]
    select clear
}

# STRINGS OF ONE BANK
# Each string runs away from the channel, top plate of its first unit tapped
# from the bus and bottom plate of its last unit on the switch node.
proc trim_array::strings {bank} {
    variable strings
    variable dummy_string
    set ends {}
    dict for {bit slots} $strings {
        set chain 0
        foreach slot $slots {
            lassign $slot column half
            set x [column_centre $column]
            for {set k 0} {$k < 5} {incr k} {
                unit XC${bank}${bit}_${chain}_$k $column $half $k
                if {$k < 4} {
                    draw::vline metal4 $x [contact_y $half $k] [stripe_y $half [expr {$k + 1}]] 0.3
                }
            }
            draw::vline metal4 $x 0 [stripe_y $half 0] 0.3
            lappend ends [list $bit $column $half]
            incr chain
        }
    }

    # Dummy string, plates shorted and tied to the ring row
    lassign $dummy_string column half
    for {set k 0} {$k < 5} {incr k} {
        unit DS${bank}_$k $column $half $k
    }
    set ring_y [expr {($half eq "up" ? 1 : -1) * ([top_edge] - 1.2)}]
    draw::vline metal4 [column_centre $column] [stripe_y $half 0] $ring_y 0.3
    return $ends
}

# DUMMY RING AND HUB
# Ring units share one metal3 strip a side, which Magic accepts at capm
# spacing. Every plate is shorted to VSS on metal4.
proc trim_array::ring {bank} {
    variable unit_height
    variable ring_height
    variable mim
    set top [top_edge]
    set edge [half_width]
    set column [expr {$trim_array::columns}]

    # Ring column, split at the channel so the bus crosses no ground plate
    foreach half {up down} {
        for {set k 0} {$k < 5} {incr k} {
            unit RC${bank}_${half}_$k $column $half $k
        }
        set inner [expr {$half eq "up" ? [unit_bottom up 0] : [expr {[unit_bottom down 0] + $unit_height}]}]
        set outer [expr {$half eq "up" ? $top : -$top}]
        draw::rect metal3 -$edge $inner [expr {-$edge + 2.4}] $outer
        draw::vline metal4 [column_centre $column] [stripe_y $half 0] [expr {$outer - ($half eq "up" ? 1.2 : -1.2)}] 0.3
    }

    # Ring rows, flat units abutting on one strip, from the ring column to the axis
    set all [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $mim]
    set count [expr {int(floor(($edge - 1.5) / 3.86))}]
    foreach sign {1 -1} {
        set bottom [expr {$sign == 1 ? $top - $ring_height : -$top}]
        draw::rect metal3 -$edge $bottom 0 [expr {$bottom + $ring_height}]
        for {set i 0} {$i < $count} {incr i} {
            set left [expr {-$edge + 1.5 + 3.86 * $i}]
            if {$draw::mirror == -1} {
                set left [expr {-$left - 3.86}]
            }
            box values [draw::um $left] [draw::um $bottom] [draw::um $left] [draw::um $bottom]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 RR${bank}_${sign}_$i {*}$all
            if {$draw::mirror == -1} {
                select cell RR${bank}_${sign}_$i
                sideways
            }
            select clear
        }
        draw::hline metal4 -$edge 0 [expr {$bottom + 1.2}] 0.3
    }

    # Hub column, the half left of the axis
    foreach half {up down} {
        set sign [expr {$half eq "up" ? 1 : -1}]
        draw::rect metal3 -1.2 [expr {$sign * [unit_bottom up 1]}] 0 [expr {$sign * ($top - $ring_height)}]
    }
}

# The hub units' top plates are tied on a metal4 strip that ends on the hub
# plates past the last unit, clear of the PRST riser.
proc trim_array::hub_tie {} {
    foreach sign {1 -1} {
        set end [expr {$sign * ([unit_bottom up 3] + $trim_array::unit_height + 0.6)}]
        draw::rect metal4 -0.15 [expr {$sign * [unit_bottom up 1]}] 0.15 $end
        draw::via3 0 $end
    }
}

# Hub units beside the sense amplifier. The last row is left out, so that
# PRST can rise on the axis.
proc trim_array::hub_units {} {
    variable mim
    set all [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $mim]
    foreach half {up down} {
        for {set k 1} {$k < 4} {incr k} {
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 RH_${half}_$k {*}$all
            select cell RH_${half}_$k
            clockwise [expr {$half eq "up" ? 270 : 90}]
            move to -1.2um [draw::um [unit_bottom $half $k]]
            select clear
        }
    }
}

# Drops, tracks and links of one bank's switch nodes
proc trim_array::switch_nodes {bank ends} {
    variable low_track
    variable high_track
    variable drop_y
    variable high_link
    variable switch_link
    variable reset_x
    foreach {bit x} $switch_link {
        set drain [expr {[dict get $reset_x $bit] + 0.22}]
        set low_span($bit) [list [expr {min($x, $drain)}] [expr {max($x, $drain)}]]
    }
    foreach {bit x} $high_link {
        set low_span($bit) [list $x [lindex $low_span($bit) 1]]
        set high_span($bit) [list $x $x]
        draw::vline metal1 $x [dict get $low_track $bit] [dict get $high_track $bit] 0.2
    }
    foreach end $ends {
        lassign $end bit column half
        set x [column_centre $column]
        if {$half eq "down"} {
            set track [dict get $low_track $bit]
            set drop [expr {-$drop_y}]
            lassign $low_span($bit) low high
            set low_span($bit) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set track [dict get $high_track $bit]
            set drop $drop_y
            lassign $high_span($bit) low high
            set high_span($bit) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
        draw::via2 $x $drop
        draw::vline metal2 $x $drop $track 0.2
        draw::via1 $x $track
    }
    foreach bit [array names low_span] {
        lassign $low_span($bit) low high
        draw::hline metal1 [expr {$low - 0.1}] [expr {$high + 0.1}] [dict get $low_track $bit] 0.2
    }
    foreach bit [array names high_span] {
        lassign $high_span($bit) low high
        draw::hline metal1 [expr {$low - 0.1}] [expr {$high + 0.1}] [dict get $high_track $bit] 0.2
    }
}

# Switch of each bit, its node fed from the track through the column gap
proc trim_array::switches {bank} {
    variable low_track
    variable switch_link
    variable switch_fingers
    variable device_y
    variable node_y
    variable ground_y
    variable gate_via_y
    foreach {bit link} $switch_link {
        lassign [dict get $switch_fingers $bit] count width
        set gate_x [expr {$link - 0.4}]
        set first [expr {$gate_x - 1.0 * ($count - 1)}]
        set nodes {}
        set bottom [expr {$device_y - $width / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$first + 1.0 * $i}]
            draw::mos nfet_01v8 XW${bank}${bit}_$i $x $device_y \
                [list w $width l 0.15 nf 1 topc 1 botc 0 viagate 0]
            draw::rect metal1 [expr {$x - 0.335}] $ground_y [expr {$x - 0.105}] $bottom
            lappend nodes [expr {$x + 0.22}]
        }
        foreach x $nodes {
            draw::rect metal1 [expr {$x - 0.115}] $node_y [expr {$x + 0.115}] $device_y
            draw::via1 $x $node_y
        }
        draw::hline metal2 [lindex $nodes 0] $link $node_y 0.32
        draw::vline metal2 $link [dict get $low_track $bit] $node_y 0.2
        draw::via1 $link [dict get $low_track $bit]

        # Gates joined on li, fed on metal1 from the gap
        set gate_y [expr {$device_y + $width / 2.0 + 0.275}]
        draw::hline locali [expr {$first - 0.165}] [expr {$gate_x + 0.165}] $gate_y 0.17
        draw::mcon $gate_x $gate_y
        draw::vline metal1 $gate_x $gate_y $gate_via_y 0.23
        draw::via1 $gate_x $gate_via_y
    }
}

# Plate resets beside the hub, drains down to the tracks
proc trim_array::resets {bank} {
    variable low_track
    variable reset
    variable reset_x
    variable device_y
    variable ground_y
    foreach {bit x} $reset_x {
        draw::mos nfet_01v8 XR${bank}$bit $x $device_y $reset
        set drain [expr {$x + 0.22}]
        draw::via1 $drain $device_y
        draw::vline metal2 $drain [dict get $low_track $bit] $device_y 0.2
        draw::via1 $drain [dict get $low_track $bit]
        set source [expr {$x - 0.22}]
        draw::rect metal1 [expr {$source - 0.115}] $ground_y [expr {$source + 0.115}] [expr {$device_y - 0.21}]
    }

    # Gates joined on li up to the axis, where PRST arrives
    set gate_y [expr {$device_y + 0.485}]
    draw::hline locali [expr {[tcl::mathfunc::min {*}[dict values $reset_x]] - 0.165}] 0 $gate_y 0.17
}

# One bit's NAND2 and inverter with its column A on x. The A input arrives
# from above on metal2, GT leaves on metal2 to the gap at gate_x.
proc trim_array::slice {bank bit x gate_x} {
    variable logic
    variable logic_p_y
    variable logic_n_y
    variable input_y
    variable nt_y
    variable sign_y
    variable vdd_y
    variable vss_y
    variable gate_via_y
    set p_gate [expr {$logic_p_y - 0.485}]
    set n_gate [expr {$logic_n_y + 0.485}]
    foreach column {a b c} dx {0 1 2} {
        set column_x [expr {$x + $dx}]
        draw::mos pfet_01v8 XP${bank}${bit}$column $column_x $logic_p_y [dict merge $logic {topc 0 botc 1}]
        draw::mos nfet_01v8 XN${bank}${bit}$column $column_x $logic_n_y [dict merge $logic {topc 1 botc 0}]
        draw::vline locali $column_x $n_gate $p_gate 0.17
    }

    # Inputs: A from TRIMn, B from the TRIM4 or SIGNB rail
    draw::hline locali [expr {$x - 0.385}] $x $input_y 0.17
    draw::mcon [expr {$x - 0.3}] $input_y
    draw::via1 [expr {$x - 0.3}] $input_y
    draw::hline locali [expr {$x + 1}] [expr {$x + 1.385}] $input_y 0.17
    draw::mcon [expr {$x + 1.3}] $input_y
    draw::via1 [expr {$x + 1.3}] $input_y
    draw::vline metal2 [expr {$x + 1.3}] $sign_y $input_y 0.2

    # NT: both PMOS drains, the NMOS stack top and the inverter gates
    draw::rect metal1 [expr {$x + 0.105}] [expr {$logic_p_y - 0.21}] [expr {$x + 0.895}] [expr {$logic_p_y + 0.21}]
    draw::vline metal1 [expr {$x + 0.5}] $nt_y $logic_p_y 0.2
    draw::vline metal1 [expr {$x - 0.22}] $logic_n_y $nt_y 0.23
    draw::hline metal1 [expr {$x - 0.335}] [expr {$x + 1.75}] $nt_y 0.2
    draw::rect locali [expr {$x + 1.665}] $n_gate [expr {$x + 2}] [expr {$nt_y + 0.085}]
    draw::mcon [expr {$x + 1.75}] $nt_y

    # Stack middle, rails
    draw::rect metal1 [expr {$x + 0.105}] [expr {$logic_n_y - 0.21}] [expr {$x + 0.895}] [expr {$logic_n_y + 0.21}]
    foreach dx {-0.22 1.22 1.78} {
        draw::vline metal1 [expr {$x + $dx}] $logic_p_y $vdd_y 0.23
    }
    foreach dx {1.22 1.78} {
        draw::vline metal1 [expr {$x + $dx}] $vss_y $logic_n_y 0.23
    }

    # GT to the gap, then down to the switch
    set out [expr {$x + 2.22}]
    draw::vline metal1 $out $logic_n_y $logic_p_y 0.23
    draw::via1 $out $logic_n_y
    draw::hline metal2 $out $gate_x $logic_n_y 0.2
    draw::vline metal2 $gate_x $gate_via_y $logic_n_y 0.2
}

# Well and substrate taps of the logic band
proc trim_array::logic_taps {x} {
    variable logic_p_y
    variable logic_n_y
    variable vdd_y
    variable vss_y
    latch_restore::tap n [expr {$x - 0.5}] [expr {$x + 0.5}] $logic_p_y
    latch_restore::tap p [expr {$x - 0.5}] [expr {$x + 0.5}] $logic_n_y
    draw::vline metal1 $x $logic_p_y $vdd_y 0.23
    draw::vline metal1 $x $vss_y $logic_n_y 0.23
}

# Bit logic of one bank, slices from the hub outward
proc trim_array::logic {bank} {
    variable switch_link
    variable trim_rail
    variable drop_via_y
    variable input_y
    foreach {bit link} $switch_link {
        set gate_x [expr {$link - 0.4}]
        set gap [expr {$gate_x - $trim_array::column_pitch}]
        slice $bank $bit [expr {$gap + 0.3}] $gate_x

        # TRIMn drop: metal1 across the other rails, metal2 through the gap
        set rail_y [dict get $trim_rail $bit]
        draw::via1 $gap $rail_y
        draw::vline metal1 $gap $drop_via_y $rail_y 0.23
        draw::via1 $gap $drop_via_y
        draw::vline metal2 $gap $input_y $drop_via_y 0.2
    }
    foreach x $trim_array::tap_x {
        logic_taps [expr {-$x}]
    }
}

# Sign inverter on the axis: TRIM4 in from the BL side, SIGNB out to the BLB side
proc trim_array::sign_inverter {} {
    variable logic
    variable logic_p_y
    variable logic_n_y
    variable input_y
    variable sign_y
    variable vdd_y
    variable vss_y
    draw::mos pfet_01v8 XPS 0 $logic_p_y [dict merge $logic {topc 0 botc 1}]
    draw::mos nfet_01v8 XNS 0 $logic_n_y [dict merge $logic {topc 1 botc 0}]
    draw::vline locali 0 [expr {$logic_n_y + 0.485}] [expr {$logic_p_y - 0.485}] 0.17
    draw::hline locali -0.385 0 $input_y 0.17
    draw::mcon -0.3 $input_y
    draw::via1 -0.3 $input_y
    draw::vline metal2 -0.3 $sign_y $input_y 0.2
    draw::vline metal1 -0.22 $logic_p_y $vdd_y 0.23
    draw::vline metal1 -0.22 $vss_y $logic_n_y 0.23
    draw::vline metal1 0.22 $logic_n_y $logic_p_y 0.23
    draw::via1 0.22 $sign_y
}

proc draw_trim_array {} {
    set previous [cellname list self]
    draw::open_cell trim_array

    foreach bank {T C} mirror {1 -1} {
        set draw::mirror $mirror
        set ends($bank) [trim_array::strings $bank]
        trim_array::ring $bank
        trim_array::switch_nodes $bank $ends($bank)
        trim_array::switches $bank
        trim_array::resets $bank
        trim_array::logic $bank

        # Bus from the edge to the hub
        set edge [trim_array::half_width]
        draw::hline metal4 -$edge -3.085 0 0.3
    }
    set draw::mirror 1
    trim_array::hub_units
    trim_array::hub_tie
    trim_array::sign_inverter

    # PRST: riser from the bottom edge onto the reset gate line
    variable ::trim_array::prst_x
    variable ::trim_array::ground_y
    variable ::trim_array::device_y
    set gate_y [expr {$device_y + 0.485}]
    draw::mcon $prst_x $gate_y
    draw::via1 $prst_x $gate_y
    draw::vline metal2 $prst_x [expr {-[trim_array::top_edge]}] $gate_y 0.2

    # Switch ground and its taps, tied to the hub plates
    set reach [expr {[lindex $::trim_array::tap_x end] - 0.3}]
    draw::hline metal1 -$reach $reach $ground_y 0.2
    foreach x [list -$reach $reach] {
        draw::rect psd [expr {$x - 0.205}] [expr {$device_y - 0.6}] [expr {$x + 0.205}] [expr {$device_y + 0.6}]
        draw::rect psc [expr {$x - 0.085}] [expr {$device_y - 0.48}] [expr {$x + 0.085}] [expr {$device_y + 0.48}]
        draw::rect locali [expr {$x - 0.085}] [expr {$device_y - 0.56}] [expr {$x + 0.085}] [expr {$device_y + 0.56}]
        draw::rect viali [expr {$x - 0.085}] [expr {$device_y - 0.48}] [expr {$x + 0.085}] [expr {$device_y + 0.48}]
        draw::rect metal1 [expr {$x - 0.145}] $ground_y [expr {$x + 0.145}] [expr {$device_y + 0.55}]
    }
    draw::via1 -0.7 $ground_y
    draw::via2 -0.7 $ground_y

    # Logic rails and well, tied to VSS through the hub plates
    variable ::trim_array::logic_reach
    variable ::trim_array::vdd_y
    variable ::trim_array::vss_y
    variable ::trim_array::logic_p_y
    variable ::trim_array::sign_y
    draw::hline metal1 -$logic_reach $logic_reach $vdd_y 0.2
    draw::hline metal1 -$logic_reach $logic_reach $vss_y 0.2
    draw::rect nwell -$logic_reach [expr {$logic_p_y - 0.71}] $logic_reach [expr {$vdd_y + 0.1}]
    draw::vline metal1 -0.7 $vss_y -15.25 0.23
    draw::via1 -0.7 -15.25
    draw::via2 -0.7 -15.25

    # TRIM4 and SIGNB rails, TRIM rails from the left edge
    set edge [trim_array::half_width]
    set far [expr {[dict get $::trim_array::switch_link 3] - 0.4 - $::trim_array::column_pitch}]
    draw::hline metal2 -$edge -0.3 $sign_y 0.2
    draw::hline metal2 0.22 [expr {-($far + 1.6)}] $sign_y 0.2
    foreach {bit rail_y} $::trim_array::trim_rail {
        set gap [expr {[dict get $::trim_array::switch_link $bit] - 0.4 - $::trim_array::column_pitch}]
        draw::hline metal2 -$edge [expr {-$gap}] $rail_y 0.2
    }

    if {$previous ne ""} {
        load $previous
    }
    return [array get ends]
}
