namespace eval latch_restore {
    variable bitline_x 2.0         ;# BL at -x and BLB at +x in every block of the core
}

# PAINT HELPERS

proc latch_restore::um {value} {
    return [format %.3fum $value]
}

proc latch_restore::grid {value} {
    return [expr {round($value * 1000.0) / 1000.0}]
}

proc latch_restore::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc latch_restore::centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc latch_restore::via1 {x y} {
    centred metal1 $x $y 0.16 0.16
    centred metal2 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
}

proc latch_restore::via2 {x y} {
    centred metal2 $x $y 0.19 0.19
    centred metal3 $x $y 0.17 0.17
    centred via2 $x $y 0.14 0.14
}

proc latch_restore::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Both poly contacts are drawn without mcon, so every finger has the same poly
# and the bounding box is centred on the gate. The gate is tied by hand on one
# side only, which leaves the other side free for the drain to pass over.
proc latch_restore::finger {device name width length x y} {
    set params [dict merge [sky130::${device}_defaults] \
        [list w $width l $length nf 1 guard 0 topc 1 botc 1 viagate 0]]
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set bounds [box values]
    set half_width [expr {[magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] / 2.0}]
    set half_height [expr {[magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] / 2.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

proc latch_restore::gate_tie {x y length} {
    centred viali $x $y [expr {max($length / 2.0 - 0.08, 0.085)}] 0.085
}

proc latch_restore::tap_row {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.085}] [expr {$x2 - 0.07}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y - 0.2}] [expr {$x2 - 0.07}] [expr {$y + 0.2}]
    rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

proc latch_restore::open_cell {name} {
    load $name
    box values -100um -100um 100um 100um
    select area
    delete
    select clear
}

# CROSS-COUPLED ROW

# Fingers pair up with facing drains, and the pairs alternate outward from the
# axis (A B B A, then B A A B B A A B), so the row is mirrored about x = 0 and
# both devices share one centroid. A drains and B gates meet on the upper
# strap (BL), B drains and A gates on the lower one (BLB).
proc latch_restore::cross_pair {device width length fingers pitch poly_gap names tap} {
    if {$fingers % 2 != 0} {
        error "fingers per side must be even for a one-row common centroid"
    }
    lassign $names name_a name_b name_dummy
    lassign $tap tap_diffusion tap_contact

    variable bitline_x
    set contact_x [expr {$length / 2.0 + 0.145}]
    set pad_y [expr {$width / 2.0 + $poly_gap}]
    set strap_low [expr {$pad_y - 0.115}]
    set strap_high [expr {$pad_y + 0.205}]
    set rail_y [expr {$strap_high + 0.42}]
    set dummy_x [expr {($fingers + 0.5) * $pitch}]
    set column [expr {$contact_x + 0.115}]
    set span [expr {($fingers - 0.5) * $pitch + $column}]
    set row_end [expr {$dummy_x + $contact_x + 0.4}]

    # finger plan
    set plan {}
    for {set pair 0} {$pair < $fingers / 2} {incr pair} {
        foreach side {-1 1} {
            set centre [expr {$side * (2 * $pair + 1) * $pitch}]
            set inner [expr {$centre - $side * $pitch / 2.0}]
            set outer [expr {$centre + $side * $pitch / 2.0}]
            if {$pair % 2 == 0} {
                lassign {B A} inner_type outer_type
            } else {
                lassign {A B} inner_type outer_type
            }
            lappend plan [list $inner $inner_type [expr {$side * $contact_x}]]
            lappend plan [list $outer $outer_type [expr {-$side * $contact_x}]]
        }
    }
    set plan [lsort -real -index 0 $plan]

    # fingers, drains and gate ties
    set count(A) 0
    set count(B) 0
    foreach entry $plan {
        lassign $entry x type drain_offset
        set name [expr {$type eq "A" ? $name_a : $name_b}]$count($type)
        incr count($type)
        finger $device $name $width $length $x 0
        set drain [expr {$x + $drain_offset}]
        set source [expr {$x - $drain_offset}]
        if {$type eq "A"} {
            rect metal1 [expr {$drain - 0.115}] 0 [expr {$drain + 0.115}] $strap_high
            gate_tie $x [expr {-$pad_y}] $length
        } else {
            rect metal1 [expr {$drain - 0.115}] 0 [expr {$drain + 0.115}] [expr {-$strap_high}]
            gate_tie $x $pad_y $length
        }
        via1 $source 0
        via2 $source 0
    }

    # straps
    rect metal1 [expr {-$span}] $strap_low $span $strap_high
    rect metal1 [expr {-$span}] [expr {-$strap_low}] $span [expr {-$strap_high}]
    rect metal3 [expr {-$dummy_x - 0.17}] -0.2 [expr {$dummy_x + 0.17}] 0.2
    via1 [expr {-$bitline_x}] [expr {($strap_low + $strap_high) / 2.0}]
    via1 $bitline_x [expr {-($strap_low + $strap_high) / 2.0}]

    # dummies, every terminal on the rail
    set index 0
    foreach x [list [expr {-$dummy_x}] $dummy_x] {
        finger $device $name_dummy$index $width $length $x 0
        incr index
        rect metal1 [expr {$x - $column}] [expr {-$rail_y}] [expr {$x + $column}] $rail_y
        gate_tie $x $pad_y $length
        gate_tie $x [expr {-$pad_y}] $length
    }

    # tap rows
    foreach y [list [expr {-$rail_y}] $rail_y] {
        tap_row $tap_diffusion $tap_contact [expr {-$row_end}] $row_end $y
    }

    return [dict create pad_y $pad_y strap_high $strap_high rail_y $rail_y \
        dummy_x $dummy_x row_end $row_end]
}

# SENSE LATCH
proc draw_sa_latch {} {
    set width 2.0                ;# finger width
    set fingers 2                ;# fingers per side, even
    set length 0.5
    set poly_gap 0.275           ;# gate to poly contact, from the kit generator
    set bitline_x $latch_restore::bitline_x
    set pitch $bitline_x         ;# puts the inner pair centres under BL and BLB

    set previous [cellname list self]
    latch_restore::open_cell sa_latch
    set core [latch_restore::cross_pair sky130_fd_pr__nfet_01v8_lvt $width $length \
        $fingers $pitch $poly_gap {XMA XMB XMD} {psd psc}]
    dict with core {}

    # tap implant reaches 0.125 past the tap, and the stacking margin is 1 um
    set top [expr {ceil(($rail_y + 0.375 + 1.05) * 20.0) / 20.0}]
    set edge [expr {floor((-$row_end - 0.2) * 20.0) / 20.0}]

    # bitlines
    latch_restore::pin BL metal2 [expr {-$bitline_x - 0.2}] [expr {-$top}] [expr {-$bitline_x + 0.2}] $top
    latch_restore::pin BLB metal2 [expr {$bitline_x - 0.2}] [expr {-$top}] [expr {$bitline_x + 0.2}] $top

    # stubs
    latch_restore::via2 [expr {-$dummy_x}] 0
    latch_restore::pin SN metal2 $edge -0.2 [expr {-$dummy_x + 0.19}] 0.2
    latch_restore::via1 [expr {$edge + 0.6}] [expr {-$rail_y}]
    latch_restore::pin VSS metal2 $edge [expr {-$rail_y - 0.4}] [expr {$edge + 1.2}] [expr {-$rail_y + 0.4}]

    load $previous
    return [list [list SN 0.0] [list VSS [latch_restore::grid [expr {-$rail_y}]]]]
}

# RESTORE PAIR
proc draw_sa_restore {} {
    set width 1.0                ;# finger width, two fingers make one w=2 device
    set fingers 2                ;# fingers per side, even
    set length 0.15
    set poly_gap 0.32            ;# gate to poly contact, from the kit generator
    set bitline_x $latch_restore::bitline_x
    set pitch $bitline_x         ;# puts the inner pair centres under BL and BLB
    set switch_width 2.0

    set previous [cellname list self]
    latch_restore::open_cell sa_restore
    set core [latch_restore::cross_pair sky130_fd_pr__pfet_01v8 $width $length \
        $fingers $pitch $poly_gap {XM1_ XM2_ XMD} {nsd nsc}]
    dict with core {}

    # The upper tap row doubles as a VDD shield, so RSTB and the switch above it
    # couple into neither strap and BL sees the same neighbours as BLB.
    set switch_y [expr {$rail_y + 0.35 + $switch_width / 2.0 + $poly_gap + 0.165}]
    set switch_y [expr {ceil($switch_y * 20.0) / 20.0}]
    set contact_x [expr {$length / 2.0 + 0.145}]
    set well_low [expr {-$rail_y - 0.43}]
    set well_high [expr {$switch_y + $switch_width / 2.0 + 0.5}]
    set top [expr {ceil(($well_high + 1.1) * 20.0) / 20.0}]
    set bottom [expr {floor(($well_low - 1.05) * 20.0) / 20.0}]
    set edge [expr {floor((-$row_end - 0.38) * 20.0) / 20.0}]

    # rail switch on the axis
    latch_restore::finger sky130_fd_pr__pfet_01v8 XM0 $switch_width $length 0 $switch_y
    latch_restore::rect metal1 [expr {-$contact_x - 0.115}] $rail_y [expr {-$contact_x + 0.115}] $switch_y
    latch_restore::via1 $contact_x $switch_y
    latch_restore::via2 $contact_x 0

    # SP drop, carried on past the lower strap so it crosses both straps
    latch_restore::rect metal2 [expr {$contact_x - 0.15}] $switch_y [expr {$contact_x + 0.15}] \
        [expr {-$strap_high - 0.12}]

    # RSTB line, full width so that both bitlines cross it
    set rstb_y [expr {$switch_y + $switch_width / 2.0 + $poly_gap}]
    latch_restore::gate_tie 0 $rstb_y $length
    latch_restore::rect metal1 [expr {$edge + 0.7}] [expr {$rstb_y - 0.115}] \
        [expr {-$edge - 0.7}] [expr {$rstb_y + 0.205}]
    set rstb_stub [latch_restore::grid [expr {$rstb_y + 0.045}]]

    latch_restore::rect nwell [expr {-$row_end - 0.18}] $well_low [expr {$row_end + 0.18}] $well_high

    # bitlines
    latch_restore::pin BL metal2 [expr {-$bitline_x - 0.2}] $bottom [expr {-$bitline_x + 0.2}] $top
    latch_restore::pin BLB metal2 [expr {$bitline_x - 0.2}] $bottom [expr {$bitline_x + 0.2}] $top

    # stubs
    latch_restore::via2 [expr {-$dummy_x}] 0
    latch_restore::pin SP metal2 $edge -0.2 [expr {-$dummy_x + 0.19}] 0.2
    latch_restore::via1 [expr {$edge + 0.9}] $rstb_stub
    latch_restore::pin RSTB metal2 $edge [expr {$rstb_stub - 0.2}] [expr {$edge + 1.2}] [expr {$rstb_stub + 0.2}]
    latch_restore::via1 [expr {$edge + 0.8}] [expr {-$rail_y}]
    latch_restore::pin VDD metal2 $edge [expr {-$rail_y - 0.4}] [expr {$edge + 1.2}] [expr {-$rail_y + 0.4}]

    load $previous
    return [list [list SP 0.0] [list RSTB $rstb_stub] [list VDD [latch_restore::grid [expr {-$rail_y}]]]]
}
