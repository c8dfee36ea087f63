set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout trim_array.tcl]
source [file join $root layout preq_drive.tcl]
source [file join $root layout latch_restore.tcl]

namespace eval sense_core {
    variable gap 2.0              ;# between stacked blocks
    variable bitline_x 2.0        ;# BL at -x, BLB at +x in every block
    variable bitline_width 0.4
    variable track_pitch 1.4      ;# vertical metal3 bus, left of the stack
    variable track_width 0.6
    variable supply_width 1.2
}

proc sense_core::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc sense_core::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc sense_core::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# bounding box of a drawn block in um
proc sense_core::bounds {cell} {
    load $cell
    select top cell
    set box [box values]
    return [lmap value $box {magic::i2u $value}]
}

proc sense_core::place {cell name y_bottom} {
    set bounds [bounds $cell]
    load sense_core
    set left [lindex $bounds 0]
    box values [um $left] [um $y_bottom] [um $left] [um $y_bottom]
    getcell $cell
    identify $name
    select clear
    set y_origin [expr {$y_bottom - [lindex $bounds 1]}]
    return [list $y_origin $left [expr {$y_origin + [lindex $bounds 3]}]]
}

# DRAW THE BLOCKS
set stubs(trim_array) [draw_trim_array]
set stubs(sa_drive) [draw_sa_drive]
set stubs(sa_latch) [draw_sa_latch]
set stubs(sa_restore) [draw_sa_restore]
set stubs(preq) [draw_preq]

load sense_core
box values -200um -200um 400um 400um
select area
delete
select clear

# STACK
# Bottom to top, so the latch sits between its drive (SN) and its restore, and precharge faces the array.
set y 0.0
foreach cell {trim_array sa_drive sa_latch sa_restore preq} {
    lassign [sense_core::place $cell x_$cell $y] origin($cell) left($cell) top($cell)
    set y [expr {$top($cell) + $sense_core::gap}]
}
set stack_top $top(preq)
set stack_left [tcl::mathfunc::min {*}[lmap cell [array names left] {set left($cell)}]]

# BITLINES
# One metal2 run each, from the trim array's top through every block, mirrored about x = 0.
set half [expr {$sense_core::bitline_width / 2.0}]
foreach {net x_line} [list BL [expr {-$sense_core::bitline_x}] BLB $sense_core::bitline_x] {
    sense_core::rect metal2 [expr {$x_line - $half}] [expr {$top(trim_array) - 1.0}] [expr {$x_line + $half}] $stack_top
    box values [sense_core::um [expr {$x_line - $half}]] [sense_core::um [expr {$stack_top - 0.4}]] \
        [sense_core::um [expr {$x_line + $half}]] [sense_core::um $stack_top]
    label $net n metal2
    port make
}

# LOCAL NETS
# SN joins the drive to the latch and SP the restore to precharge, each by a short metal3 jog left
# of the two blocks, so neither runs down the bus.
proc sense_core::stub_y {cell net} {
    upvar ::stubs stubs ::origin origin
    foreach stub $stubs($cell) {
        if {[lindex $stub 0] eq $net} {
            return [expr {$origin($cell) + [lindex $stub 1]}]
        }
    }
    error "$cell has no stub $net"
}

foreach {net lower upper} {SN sa_drive sa_latch SP sa_restore preq} {
    set x_jog [expr {min($left($lower), $left($upper)) - 0.6}]
    set y_lower [sense_core::stub_y $lower $net]
    set y_upper [sense_core::stub_y $upper $net]
    sense_core::rect metal2 $x_jog [expr {$y_lower - 0.2}] $left($lower) [expr {$y_lower + 0.2}]
    sense_core::rect metal2 $x_jog [expr {$y_upper - 0.2}] $left($upper) [expr {$y_upper + 0.2}]
    sense_core::via2 $x_jog $y_lower
    sense_core::via2 $x_jog $y_upper
    sense_core::rect metal3 [expr {$x_jog - 0.2}] $y_lower [expr {$x_jog + 0.2}] $y_upper
    box values [sense_core::um [expr {$x_jog - 0.2}]] [sense_core::um $y_lower] \
        [sense_core::um [expr {$x_jog + 0.2}]] [sense_core::um $y_upper]
    label $net w metal3
}

# BUS
# One metal3 track a port, left of the widest block. Each block's metal2 stub is carried left to its
# track and dropped there by a via2.
set ports {VSS VDD NBIAS PRE EQ VBLP_T VBLP_C SE SE2 RSTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}
set x_track [expr {$stack_left - 1.5}]
foreach net $ports {
    set width [expr {$net in {VDD VSS} ? $sense_core::supply_width : $sense_core::track_width}]
    set x_bus($net) [expr {$x_track - $width / 2.0}]
    set x_track [expr {$x_track - $width - ($sense_core::track_pitch - $sense_core::track_width)}]
    set reach($net) {}
}
foreach cell {trim_array sa_drive sa_latch sa_restore preq} {
    foreach stub $stubs($cell) {
        lassign $stub net y_local
        if {$net in {SN SP}} continue
        set y_stub [expr {$origin($cell) + $y_local}]
        set height [expr {$net in {VDD VSS} ? 0.8 : 0.4}]
        sense_core::rect metal2 [expr {$x_bus($net) - 0.3}] [expr {$y_stub - $height / 2.0}] \
            $left($cell) [expr {$y_stub + $height / 2.0}]
        sense_core::via2 $x_bus($net) $y_stub
        lappend reach($net) $y_stub
    }
}
foreach net $ports {
    if {[llength $reach($net)] == 0} {
        error "no block has a stub for $net"
    }
    set width [expr {$net in {VDD VSS} ? $sense_core::supply_width : $sense_core::track_width}]
    set y_low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    sense_core::rect metal3 [expr {$x_bus($net) - $width / 2.0}] $y_low \
        [expr {$x_bus($net) + $width / 2.0}] [expr {$stack_top + 1.0}]
    box values [sense_core::um [expr {$x_bus($net) - $width / 2.0}]] [sense_core::um $stack_top] \
        [sense_core::um [expr {$x_bus($net) + $width / 2.0}]] [sense_core::um [expr {$stack_top + 1.0}]]
    label $net n metal3
    port make
}

# PORT ORDER
# The subcircuit's order, so the extracted netlist lines up with spice/sense_core.spice.
set order {BL BLB PRE EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS}
set index 1
foreach net $order {
    port $net index $index
    incr index
}

# OUTPUT
file mkdir [file join $root build layout]
select top cell
puts "sense_core bounds (um): [lmap value [box values] {magic::i2u $value}]"
gds write [file join $root build layout sense_core.gds]
quit -noprompt
