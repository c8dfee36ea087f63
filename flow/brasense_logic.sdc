source /opt/signoff/sdc.tcl

# CLOCK
# The rising edge is at 17 ns of the read cycle. The select latch loads at the falling edge,
# which must come after DWLE falls at 2 ns and before WLE and DWLE rise at 4 ns. It is placed
# at 2 ns, 5 ns after the rising edge. The latch's set flops reach the ports 1.4 to 1.8 ns
# after the mean clock arrival at the slow corner, more than the 1 ns that a falling edge at 3 ns leaves.
create_clock -name clk -period 20.0 -waveform {0.0 5.0} [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set register_inputs [get_ports {rst_n addr[*] din force_en force_code[*]}]
set phase_outputs [get_ports {row[*] dsel_t dsel_c trim[*]}]
set status_outputs [get_ports {dout cal_done}]

# ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]    ;# outside logic of drive 4, the clock too
set_load 0.01 [get_ports {row[*] dsel_t dsel_c din_phys}]    ;# one wordline driver's select gates or the write driver, and the wire
set_load 0.03 [get_ports {trim[*]}]                          ;# TRIM4's ten switch gates in the trim array, and the wire
set_load 0.01 $status_outputs                                ;# an outside register's input and its wire

# INPUT DELAYS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $register_inputs    ;# outside register on the rising edge and its wire, two fifths of the high phase
set_input_delay {*}$outside -min 0.1 $register_inputs    ;# shortest clock-to-output of that register
set_input_delay {*}$outside -max 15.0 [get_ports sa_out]    ;# SE rises 11 ns after the edge and the latch decides within the 4 ns sense time
set_input_delay {*}$outside -min 1.0 [get_ports sa_out]     ;# the decision holds until PRE rises at 18 ns, 1 ns after the edge

# OUTPUT DELAYS
set_output_delay {*}$outside -clock_fall -max 18.0 $phase_outputs    ;# WLE and DWLE rise 2 ns after the falling edge
set_output_delay {*}$outside -clock_fall -min 0.0 $phase_outputs     ;# the old selects are needed until DWLE falls, at the falling edge
set_output_delay {*}$outside -clock_fall -max 10.0 [get_ports din_phys]    ;# the write driver takes DIN when CSL rises at 12 ns, 10 ns after the falling edge
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports din_phys]     ;# held up to the falling edge like the selects
set_output_delay {*}$outside -max 4.0 $status_outputs    ;# outside register's setup and wire, a fifth of the cycle
set_output_delay {*}$outside -min 0.0 $status_outputs    ;# outside register with no hold time
