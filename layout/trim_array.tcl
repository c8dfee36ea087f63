namespace eval trim_array {
    variable flip 1          ;# -1 draws the BLB half as the mirror image of the BL half

    # STRIP ROWS
    variable y_nmos 3.0
    variable y_pmos 13.25
    variable y_vss 1.4
    variable y_vdd 14.95
    variable rail_y {PRE 5.2 TRIM0 6.2 TRIM1 7.2 TRIM2 8.2 TRIM3 9.2 TRIM4 10.2 SIGNB 11.2}
    variable edge 40.5       ;# half width of the rails, the left end is the cell's left edge
    variable strip 22.0      ;# half width of the gate strip

    # GATE SLICES
    variable slice_offset {0 -6.6 1 -11.6 2 -16.6 3 -21.6}   ;# slice origin, BL half
    variable feed_y0 21.5    ;# switch gate feed of bit 0, the others step down
    variable feed_pitch 1.5

    # SWITCH COLUMN
    variable switch_fingers {0 1 1 1 2 2 3 4}
    variable switch_base {0 55.6 1 39.6 2 32.6 3 22.6}     ;# lowest finger of each bit
    variable switch_row {0 7 1 3 2 1 3 0}                  ;# chain row whose jog feeds the switch
    variable switch_x -35.2
    variable plate_line -34.4
    variable ground_line -36.05
    variable gate_line0 -36.8
    variable pre_line -39.7

    # MIM ARRAY
    variable row_pitch 3.8
    variable column_pitch 5.2
    variable inner_column 4.3
    variable row0 28.2
    variable trunk0 28.0
    variable trunk_pitch 1.8
}

proc trim_array::um {value} {
    return [format %.3fum $value]
}

proc trim_array::rect {layer x1 y1 x2 y2} {
    variable flip
    set xa [expr {$flip * $x1}]
    set xb [expr {$flip * $x2}]
    if {$xa > $xb} {
        lassign [list $xa $xb] xb xa
    }
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    box values [um $xa] [um $y1] [um $xb] [um $y2]
    paint $layer
}

proc trim_array::via1 {x y} {
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc trim_array::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc trim_array::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICE PLACEMENT

# NMOS carry their gate contact on top only and PMOS on the bottom only, so
# the source and drain straps can leave the other way. The generator centres
# such a cell on its outline rather than on the channel, so the placement box
# is offset from the channel centre by the contact side.
proc trim_array::mos {type name w x y} {
    variable flip
    set cx [expr {$flip * $x}]
    if {$type eq "nfet"} {
        set param [list w $w l 0.15 nf 1 guard 0 topc 1 botc 0]
        set left [expr {$cx - 0.365}]
        set bottom [expr {$y - $w / 2.0 - 0.13}]
    } else {
        set param [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]
        set left [expr {$cx - 0.545}]
        set bottom [expr {$y - $w / 2.0 - 0.5}]
    }
    set device sky130_fd_pr__${type}_01v8
    set param [dict merge [sky130::${device}_defaults] $param]
    box values [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::$device $name {*}$param
    select clear
}

# One minimum MIM unit centred on its bottom plate. The BL half is flipped so
# that every bottom-plate contact faces away from the bitlines.
proc trim_array::mim {name x y} {
    variable flip
    set cx [expr {$flip * $x}]
    set param [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2 nx 1 ny 1}]
    box values [um [expr {$cx - 1.93}]] [um [expr {$y - 1.2}]] [um [expr {$cx - 1.93}]] [um [expr {$y - 1.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$param
    if {$flip == 1} {
        select cell $name
        sideways
    }
    select clear
}

# Strap as wide as a source or drain pad
proc trim_array::pad_strap {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# GATE SLICE

# Columns from the outside in: NAND input B (TRIM4 or SIGNB), NAND input A
# (TRIMn), inverter, switch gate net.
proc trim_array::slice {bit bank} {
    variable y_nmos
    variable y_pmos
    variable rail_y
    variable slice_offset

    set origin [dict get $slice_offset $bit]
    set yn $y_nmos
    set yp $y_pmos
    set x_sign [expr {$origin + 0.6}]
    set x_trim [expr {$origin + 2.0}]
    set x_inverter [expr {$origin + 3.4}]
    set x_gate [expr {$origin + 4.2}]
    if {$bank eq "T"} {
        set sign TRIM4
    } else {
        set sign SIGNB
    }

    # NAND and inverter
    mos pfet P${bank}${bit}b 1 $x_sign $yp
    mos pfet P${bank}${bit}a 1 $x_trim $yp
    mos pfet P${bank}${bit}c 1 $x_inverter $yp
    mos nfet N${bank}${bit}b 1 $x_sign $yn
    mos nfet N${bank}${bit}a 1 $x_trim $yn
    mos nfet N${bank}${bit}c 0.5 $x_inverter $yn

    # Supply straps
    set ground [expr {$yn - 0.8}]
    set supply [expr {$yp + 0.8}]
    foreach x [list [expr {$x_sign - 0.22}] [expr {$x_inverter - 0.22}]] {
        pad_strap $x $ground $yn
    }
    foreach x [list [expr {$x_sign - 0.22}] [expr {$x_trim + 0.22}] [expr {$x_inverter - 0.22}]] {
        pad_strap $x $yp $supply
    }

    # Series node of the NAND
    rect metal1 [expr {$x_sign + 0.105}] [expr {$yn - 0.15}] [expr {$x_trim - 0.105}] [expr {$yn + 0.15}]

    # NAND inputs
    foreach {x net} [list $x_sign $sign $x_trim TRIM$bit] {
        rect metal1 [expr {$x - 0.145}] [expr {$yn + 0.66}] [expr {$x + 0.145}] [expr {$yp - 0.705}]
        via1 $x [dict get $rail_y $net]
    }

    # NAND output, m2 on both sides of the rails
    rect metal1 [expr {$x_inverter - 0.145}] [expr {$yn + 0.41}] [expr {$x_inverter + 0.145}] [expr {$yp - 0.705}]
    set low [expr {$yn + 1.4}]
    set high [expr {$yp - 1.4}]
    via1 [expr {$x_trim + 0.22}] $yn
    rect metal2 [expr {$x_trim + 0.07}] $yn [expr {$x_trim + 0.37}] [expr {$low + 0.15}]
    rect metal2 [expr {$x_trim + 0.07}] [expr {$low - 0.15}] [expr {$x_inverter + 0.15}] [expr {$low + 0.15}]
    via1 $x_inverter $low
    rect metal1 [expr {$x_sign + 0.105}] [expr {$yp - 0.15}] [expr {$x_trim - 0.105}] [expr {$yp + 0.15}]
    set x_middle [expr {($x_trim + $x_sign) / 2.0}]
    via1 $x_middle $yp
    rect metal2 [expr {$x_middle - 0.15}] [expr {$high - 0.15}] [expr {$x_middle + 0.15}] $yp
    rect metal2 [expr {$x_middle - 0.15}] [expr {$high - 0.15}] [expr {$x_inverter + 0.15}] [expr {$high + 0.15}]
    via1 $x_inverter $high

    # Switch gate, up over the supply rail to its feed line
    rect metal1 [expr {$x_inverter + 0.105}] [expr {$yn - 0.15}] [expr {$x_gate + 0.115}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x_gate - 0.115}] [expr {$yn - 0.15}] [expr {$x_gate + 0.115}] [expr {$yp + 0.15}]
    rect metal1 [expr {$x_inverter + 0.105}] [expr {$yp - 0.15}] [expr {$x_gate + 0.115}] [expr {$yp + 0.15}]
    via1 $x_gate $yp
    via2 $x_gate $yp
    rect metal3 [expr {$x_gate - 0.2}] $yp [expr {$x_gate + 0.2}] [expr {[feed_y $bit] + 0.2}]
}

# SWITCH COLUMN

# The switch and reset of each bit sit beside the array at the height of one
# of its chain rows, so the floating plate node carries no wiring down to the
# strip. Fingers are stacked upwards with the reset on top, sources to the
# ground line on the left, drains to the plate line on the right.
proc trim_array::switch_stack {bit bank} {
    variable switch_fingers
    variable switch_base
    variable switch_x
    variable plate_line
    variable ground_line
    variable pre_line

    set x $switch_x
    set fingers [dict get $switch_fingers $bit]
    set base [dict get $switch_base $bit]
    set gate_line [gate_line $bit]
    for {set j 0} {$j <= $fingers} {incr j} {
        set y [expr {$base + 2.0 * $j}]
        if {$j < $fingers} {
            set w [expr {$bit == 0 ? 0.5 : 1.0}]
            mos nfet W${bank}${bit}_$j $w $x $y
        } else {
            set w 0.42
            mos nfet R${bank}${bit} $w $x $y
        }
        rect metal1 $ground_line [expr {$y - 0.15}] [expr {$x - 0.105}] [expr {$y + 0.15}]
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.15}] $plate_line [expr {$y + 0.15}]
        via1 $plate_line $y

        # Gate contact raised clear of the drain straps
        set gate [expr {$y + $w / 2.0 + 0.6}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $w / 2.0 + 0.16}] [expr {$x + 0.145}] $gate
        via1 $x $gate
        if {$j < $fingers} {
            rect metal2 $gate_line [expr {$gate - 0.15}] $x [expr {$gate + 0.15}]
            set top $gate
        } else {
            via2 $x $gate
            rect metal3 $pre_line [expr {$gate - 0.2}] $x [expr {$gate + 0.2}]
        }
    }
    set last [expr {$base + 2.0 * $fingers}]
    rect metal2 [expr {$plate_line - 0.15}] [expr {$base - 0.15}] [expr {$plate_line + 0.15}] [expr {$last + 0.15}]

    # Substrate tap along the ground line
    set low [expr {$base - 0.6}]
    set high [expr {$last + 0.6}]
    rect psubdiff [expr {$ground_line - 0.35}] $low [expr {$ground_line + 0.15}] $high
    rect locali [expr {$ground_line - 0.15}] [expr {$low + 0.1}] [expr {$ground_line + 0.15}] [expr {$high - 0.1}]
    rect psubdiffcont [expr {$ground_line - 0.085}] [expr {$low + 0.2}] [expr {$ground_line + 0.085}] [expr {$high - 0.2}]
    rect viali [expr {$ground_line - 0.085}] [expr {$low + 0.2}] [expr {$ground_line + 0.085}] [expr {$high - 0.2}]

    # Gate line from the feed
    set feed [feed_y $bit]
    via2 $gate_line $feed
    rect metal2 [expr {$gate_line - 0.15}] $feed [expr {$gate_line + 0.15}] [expr {$top + 0.15}]
}

# CAPACITOR BANK

# Rows are stacked about the middle row 7 with each bit taking rows in pairs
# at equal distance from it (bit 0 alone in row 7), so every bit shares the
# array's centroid in y. Every chain runs the same way, which fixes the
# centroid in x. The BLB bank is the mirror image of the BL bank rather than
# interleaved with it, so each bitline reaches its own units from one spine in
# the middle gap and both spines see the same neighbours.
proc trim_array::row_bit {row} {
    return [lindex {0 3 2 3 1 3 2 3} [expr {abs($row - 7)}]]
}

proc trim_array::unit_x {column} {
    variable inner_column
    variable column_pitch
    return [expr {-($inner_column + $column_pitch * ($column - 1))}]
}

proc trim_array::row_y {row} {
    variable row0
    variable row_pitch
    return [expr {$row0 + $row_pitch * $row}]
}

proc trim_array::trunk_x {bit} {
    variable trunk0
    variable trunk_pitch
    return [expr {-($trunk0 + $trunk_pitch * $bit)}]
}

proc trim_array::gate_line {bit} {
    variable gate_line0
    return [expr {$gate_line0 - 0.6 * (3 - $bit)}]
}

proc trim_array::feed_y {bit} {
    variable feed_y0
    variable feed_pitch
    return [expr {$feed_y0 - $feed_pitch * $bit}]
}

proc trim_array::dummy {name x y} {
    mim $name $x $y
    rect metal4 [expr {$x - 1.91}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via2 [expr {$x - 1.0}] $y
}

proc trim_array::bank {bank bitline} {
    variable slice_offset
    variable switch_row
    variable plate_line
    variable ground_line
    variable pre_line
    variable switch_base
    variable rail_y

    # Active chains, top plate of column 1 on the bitline
    for {set row 0} {$row < 15} {incr row} {
        set y [row_y $row]
        set bit [row_bit $row]
        set chain [expr {[incr count($bit)] - 1}]
        for {set column 1} {$column <= 4} {incr column} {
            set x [unit_x $column]
            mim C${bank}${bit}_${chain}_[expr {$column - 1}] $x $y
            if {$column < 4} {
                rect metal4 [expr {$x - 3.8}] [expr {$y - 0.5}] [expr {$x - 1.43}] [expr {$y + 0.5}]
            }
        }
        rect metal4 -2.9 [expr {$y - 0.5}] -1.8 [expr {$y + 0.5}]

        # Bottom plate of column 4 out to its bit trunk between the rows
        set x [unit_x 4]
        set trunk [trunk_x $bit]
        set jog [expr {$y + 1.9}]
        rect metal4 [expr {$x - 1.91}] [expr {$y + 0.9}] [expr {$x - 1.43}] [expr {$y + 2.1}]
        rect metal4 $trunk [expr {$jog - 0.2}] [expr {$x - 1.43}] [expr {$jog + 0.2}]
        via3 $trunk $jog
        if {[dict get $switch_row $bit] == $row} {
            rect metal4 $plate_line [expr {$jog - 0.2}] $trunk [expr {$jog + 0.2}]
            via3 $plate_line $jog
            via2 $plate_line $jog
        }
        if {![info exists low($bit)]} {
            set low($bit) $jog
        }
        set high($bit) $jog
    }

    # Trunks, switches and their gate feeds from the strip
    foreach bit {0 1 2 3} {
        set trunk [trunk_x $bit]
        rect metal3 [expr {$trunk - 0.2}] [expr {$low($bit) - 0.2}] [expr {$trunk + 0.2}] [expr {$high($bit) + 0.2}]
        switch_stack $bit $bank
        set feed [feed_y $bit]
        set gate [expr {[dict get $slice_offset $bit] + 4.2}]
        rect metal3 [gate_line $bit] [expr {$feed - 0.2}] $gate [expr {$feed + 0.2}]
    }

    # Ground and reset lines of the switch column
    set column_top [expr {[dict get $switch_base 0] + 4.0}]
    rect metal1 [expr {$ground_line - 0.2}] 0 [expr {$ground_line + 0.2}] $column_top
    via2 $pre_line [dict get $rail_y PRE]
    rect metal3 [expr {$pre_line - 0.25}] [dict get $rail_y PRE] [expr {$pre_line + 0.25}] $column_top

    # Dummy ring. The plates are tied to ground on metal2 rather than merged
    # on metal3, so they keep the outline of an active unit and the jogs from
    # column 4 cross no ground plate on their way to the trunks.
    set outer [unit_x 5]
    for {set row -1} {$row <= 15} {incr row} {
        dummy D${bank}_${row}_5 $outer [row_y $row]
    }
    foreach row {-1 15} {
        for {set column 1} {$column <= 4} {incr column} {
            dummy D${bank}_${row}_$column [unit_x $column] [row_y $row]
        }
    }
    set x [expr {$outer - 1.0}]
    rect metal2 [expr {$x - 0.2}] [expr {[row_y -1] - 0.2}] [expr {$x + 0.2}] [expr {[row_y 15] + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {[row_y -1] - 0.2}] 0 [expr {[row_y -1] + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {[row_y 15] - 0.2}] [expr {[unit_x 1] - 0.8}] [expr {[row_y 15] + 0.2}]

    # Bitline: metal4 spine in the middle gap, metal2 to the top edge
    set spine_top [expr {[row_y 15] + 2.7}]
    set top [expr {[row_y 15] + 4.2}]
    rect metal4 -2.2 [expr {[row_y 0] - 0.5}] -1.8 [expr {$spine_top + 0.25}]
    via3 -2.0 $spine_top
    via2 -2.0 $spine_top
    rect metal2 -2.2 [expr {$spine_top - 0.2}] -1.8 $top
    rect metal2 -2.2 [expr {$top - 0.6}] -1.8 $top
    label $bitline c metal2
    port make
}

# RAILS, TAPS AND SIGN INVERTER
proc trim_array::rails {} {
    variable flip
    variable edge
    variable strip
    variable rail_y
    variable y_vss
    variable y_vdd
    variable y_nmos
    variable y_pmos
    set flip 1
    set yn $y_nmos
    set yp $y_pmos

    # Ground rail with substrate taps
    rect metal1 [expr {-$edge + 0.2}] 0 [expr {$edge - 0.2}] [expr {$yn - 0.7}]
    rect metal2 -$edge [expr {$y_vss - 0.4}] $edge [expr {$y_vss + 0.4}]
    rect via1 [expr {-$edge + 0.4}] [expr {$y_vss - 0.13}] [expr {$edge - 0.4}] [expr {$y_vss + 0.13}]
    rect psubdiff [expr {-$edge + 0.4}] 1.15 [expr {$edge - 0.4}] 1.65
    rect locali [expr {-$edge + 0.5}] 1.25 [expr {$edge - 0.5}] 1.55
    rect psubdiffcont [expr {-$edge + 0.6}] 1.315 [expr {$edge - 0.6}] 1.485
    rect viali [expr {-$edge + 0.6}] 1.315 [expr {$edge - 0.6}] 1.485

    # Supply rail with well taps
    rect nwell -$strip 12.1 $strip 16.3
    rect metal1 [expr {-$strip + 0.1}] [expr {$yp + 0.7}] [expr {$strip - 0.1}] [expr {$yp + 2.7}]
    rect metal2 -$edge [expr {$y_vdd - 0.4}] $edge [expr {$y_vdd + 0.4}]
    rect via1 [expr {-$strip + 0.3}] [expr {$y_vdd - 0.13}] [expr {$strip - 0.3}] [expr {$y_vdd + 0.13}]
    rect nsubdiff [expr {-$strip + 0.3}] [expr {$y_vdd - 0.26}] [expr {$strip - 0.3}] [expr {$y_vdd + 0.26}]
    rect locali [expr {-$strip + 0.4}] [expr {$y_vdd - 0.15}] [expr {$strip - 0.4}] [expr {$y_vdd + 0.15}]
    rect nsubdiffcont [expr {-$strip + 0.5}] [expr {$y_vdd - 0.085}] [expr {$strip - 0.5}] [expr {$y_vdd + 0.085}]
    rect viali [expr {-$strip + 0.5}] [expr {$y_vdd - 0.085}] [expr {$strip - 0.5}] [expr {$y_vdd + 0.085}]

    # Control rails
    dict for {net y} $rail_y {
        set start [expr {$net eq "SIGNB" ? 0.635 : -$edge}]
        rect metal2 $start [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
    }

    # Sign inverter
    mos pfet PS 1 0 $yp
    mos nfet NS 0.5 0 $yn
    pad_strap -0.22 [expr {$yn - 0.8}] $yn
    pad_strap -0.22 $yp [expr {$yp + 0.8}]
    rect metal1 -0.145 [expr {$yn + 0.41}] 0.145 [expr {$yp - 0.705}]
    via1 0 [dict get $rail_y TRIM4]
    rect metal1 0.105 [expr {$yn - 0.15}] 0.915 [expr {$yn + 0.15}]
    rect metal1 0.105 [expr {$yp - 0.15}] 0.915 [expr {$yp + 0.15}]
    rect metal1 0.685 [expr {$yn - 0.15}] 0.915 [expr {$yp + 0.15}]
    via1 0.8 [dict get $rail_y SIGNB]

    # Dummy ring to ground through the middle
    via2 0 $y_vss
    via2 0 [row_y -1]
    rect metal3 -0.25 $y_vss 0.25 [row_y -1]

    # Port stubs
    set stubs {}
    foreach {net y half} [list VSS $y_vss 0.4 VDD $y_vdd 0.4] {
        box values [um -$edge] [um [expr {$y - $half}]] [um [expr {-$edge + 1.0}]] [um [expr {$y + $half}]]
        label $net c metal2
        port make
        lappend stubs [list $net $y]
    }
    foreach net {PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} {
        set y [dict get $rail_y $net]
        box values [um -$edge] [um [expr {$y - 0.2}]] [um [expr {-$edge + 1.0}]] [um [expr {$y + 0.2}]]
        label $net c metal2
        port make
        lappend stubs [list $net $y]
    }
    return [lsort -real -index 1 $stubs]
}

proc draw_trim_array {} {
    cellname create trim_array
    magic::pushstack trim_array
    select clear

    set stubs [trim_array::rails]
    foreach {bank bitline flip} {T BL 1 C BLB -1} {
        set trim_array::flip $flip
        foreach bit {0 1 2 3} {
            trim_array::slice $bit $bank
        }
        trim_array::bank $bank $bitline
    }
    set trim_array::flip 1

    select clear
    magic::popstack
    return $stubs
}
