# write_ref_sdc.tcl redefines the clock by its period alone, which moves the falling edge
# to half the cycle. The clock is defined again from the stage's own SDC before it is written.
set cts_sdc [open $::env(RESULTS_DIR)/4_cts.sdc]
set clocks [lsearch -all -inline [split [read $cts_sdc] "\n"] "create_clock *"]
close $cts_sdc
if { [llength $clocks] != 1 } {
  error "post_global_route: expected one create_clock in 4_cts.sdc, found [llength $clocks]"
}
eval [lindex $clocks 0]
set_propagated_clock [all_clocks]
