set root [file normalize [file join [file dirname [info script]] ..]]

# DRAWING HELPERS
# Every block draws through these, in um, with x mirrored when mirror is -1.
namespace eval draw {
    variable mirror 1
    variable channel_centre
    array set channel_centre {}
}

proc draw::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable mirror
    set xa [expr {$mirror * $x1}]
    set xb [expr {$mirror * $x2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc draw::clear {layers x1 y1 x2 y2} {
    variable mirror
    set xa [expr {$mirror * $x1}]
    set xb [expr {$mirror * $x2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($y1, $y2)}]]
    foreach layer $layers {
        erase $layer
    }
}

proc draw::centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc draw::hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc draw::vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# li to metal1
proc draw::mcon {x y} {
    centred locali $x $y 0.085 0.085
    centred viali $x $y 0.085 0.085
    centred metal1 $x $y 0.145 0.115
}

proc draw::via1 {x y} {
    centred metal1 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
    centred metal2 $x $y 0.16 0.16
}

# Magic cuts a via2 or via3 only where the drawn contact holds a whole cut
# with its border, 0.28 and 0.32 um.
proc draw::via2 {x y} {
    centred metal2 $x $y 0.14 0.185
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.165 0.165
}

proc draw::via3 {x y} {
    centred metal3 $x $y 0.16 0.16
    centred via3 $x $y 0.16 0.16
    centred metal4 $x $y 0.165 0.165
}

proc draw::label_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A kit device placed with the centre of its channels on (x, y), in one of
# Magic's orientations (90 turns the top gate contact to the right). The
# generator centres its outline rather than the channel, so the offset is read
# back from the drawn cell once for each parameter set.
proc draw::mos {device name x y parameters {orientation 0}} {
    variable mirror
    variable channel_centre
    set all [dict merge [sky130::sky130_fd_pr__${device}_defaults] {guard 0} $parameters]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$all
    set definition [instance list celldef $name]
    select cell $name
    delete
    if {![info exists channel_centre($definition)]} {
        set parent [cellname list self]
        load $definition
        box values -50um -50um 50um 50um
        select area nmos,pmos,nmoslvt,pmoslvt
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $parent
        set channel_centre($definition) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] \
            [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
    }
    lassign $channel_centre($definition) dx dy
    if {$mirror == -1} {
        set orientation [dict get {0 h h 0 90 270 270 90 180 v v 180} $orientation]
    }
    box values [um [expr {$mirror * $x}]] [um $y] [um [expr {$mirror * $x}]] [um $y]
    getcell $definition $orientation child [um $dx] [um $dy]
    identify $name
    select clear
}

# One MIM unit by its metal3 outline. Facing names the side of its bottom-plate
# contact, so the top-plate contact sits on the other side.
proc draw::mim {name x_left y_bottom facing parameters} {
    variable mirror
    set all [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $parameters]
    if {$mirror == -1} {
        set x_left [expr {-($x_left + 3.86)}]
        set facing [expr {$facing eq "east" ? "west" : "east"}]
    }
    box values [um $x_left] [um $y_bottom] [um $x_left] [um $y_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$all
    if {$facing eq "west"} {
        select cell $name
        sideways
    }
    select clear
}

proc draw::open_cell {name} {
    load $name
    box values -200um -200um 200um 200um
    select area
    delete
    select clear
}

source [file join $root layout trim_array.tcl]
source [file join $root layout latch_restore.tcl]
source [file join $root layout preq_drive.tcl]

# DRAW
draw_trim_array
draw_latch_restore
set bias_y [draw_preq_drive]

# OUTPUT
file mkdir [file join $root build layout]
load sense_core
foreach block {trim_array sa_core preq_drive} {
    box values 0 0 0 0
    getcell $block child 0 0
}

# BUSES TO STRAPS
# Each bus drops to its strap at the near end, clear of the array's capm.
foreach side {1 -1} y [list $latch_restore::bl_y $latch_restore::blb_y] {
    set draw::mirror $side
    draw::rect metal4 -3.415 0 -3.085 $y
    draw::via3 -3.25 $y
    draw::via2 -3.25 $y
    draw::centred metal3 -3.25 $y 0.25 0.25
}
set draw::mirror 1

# PORTS
# Bitlines and the drive controls at the sides
set edge [trim_array::half_width]
draw::label_pin BL metal4 -$edge -0.15 [expr {-$edge + 0.6}] 0.15
draw::label_pin BLB metal4 [expr {$edge - 0.6}] -0.15 $edge 0.15
draw::label_pin SE metal2 [expr {$edge - 0.6}] [expr {$preq_drive::se_y - 0.1}] $edge [expr {$preq_drive::se_y + 0.1}]
draw::label_pin SE2 metal2 [expr {$edge - 0.6}] [expr {$preq_drive::se2_y - 0.1}] $edge [expr {$preq_drive::se2_y + 0.1}]
draw::label_pin NBIAS metal2 [expr {$edge - 0.6}] [expr {$bias_y - 0.1}] $edge [expr {$bias_y + 0.1}]

# Precharge, equalize, restore and supply at the top edge
set top [trim_array::top_edge]
set inner [expr {$preq_drive::side_x - 0.22}]
foreach {name layer x width} [list PRE metal1 -$preq_drive::precharge_pad 0.2 VBLP_T metal1 -$inner 0.23 \
        EQ metal1 $preq_drive::equalizer_pad 0.14 VBLP_C metal2 $preq_drive::vblp_c_x 0.2 \
        RSTB metal1 $latch_restore::switch_x 0.23 VDD metal2 $latch_restore::vdd_x 0.2] {
    draw::label_pin $name $layer [expr {$x - $width / 2.0}] [expr {$top - 0.6}] [expr {$x + $width / 2.0}] $top
}

# Plate reset and ground at the bottom edge, trim code at the left
draw::label_pin PRST metal2 [expr {$trim_array::prst_x - 0.1}] -$top [expr {$trim_array::prst_x + 0.1}] [expr {-$top + 0.6}]
draw::label_pin VSS metal3 -1.0 -$top -0.2 [expr {-$top + 0.6}]
foreach {bit y} [concat 4 $trim_array::sign_y $trim_array::trim_rail] {
    draw::label_pin TRIM$bit metal2 -$edge [expr {$y - 0.1}] [expr {-$edge + 0.6}] [expr {$y + 0.1}]
}

select top cell
puts "sense_core bounds (um): [lmap value [box values] {magic::i2u $value}]"
gds write [file join $root build layout sense_core.gds]
quit -noprompt
