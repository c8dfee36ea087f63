brasense calibration and latch trip point

.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/delay_chain.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/bench_parts.spice

* The trim chains have floating inner nodes, so every node gets a 1 Tohm shunt.
.option rshunt=1e12

.param plate_lsb=12m
.csparam plate_lsb={plate_lsb}
.csparam vddc={vdd}

* START-UP
VVDD VDD 0 PWL(0 0 2n {vdd})
VVPP VPP 0 PWL(0 0 2n {vpp})
VBLP VBLPS 0 PWL(0 0 2n {vdd/2})
RBLPT VBLPS VBLP_T 20
RBLPC VBLPS VBLP_C 20
IREF VDD NBIAS PWL(0 0 2n 5u)
XBIAS NBIAS 0 bias
* Cycle 0 starts at 2 ns, once the supplies are up. Reset is held for two cycles
* because the mirror bias on its decoupling MIM is still rising through cycle 0,
* and a first SAR decision taken there was wrong in every mismatch sample.
VRST RSTN 0 PWL(0 0 42n 0 42.1n {vdd})

* READ PHASES
* As in a read, EQ falls 0.25 ns before PRE, so the precharge devices take its channel charge.
VPRE PRES 0 PULSE({vdd} 0 5n 100p 100p 14.9n 20n)
RPRE PRES PREI 200
XBPRE PREI PRE VDD 0 bench_buffer
* The trim plates are reset until 0.5 ns before PRE falls, while the bitlines are still held.
VPRST PRSTS 0 PULSE({vdd} 0 4.5n 100p 100p 15.4n 20n)
RPRST PRSTS PRSTI 200
XBPRST PRSTI PRST VDD 0 bench_buffer
VEQ EQS 0 PULSE({vdd} 0 4.75n 100p 100p 15.15n 20n)
REQ EQS EQI 200
XBEQ EQI EQ VDD 0 bench_buffer
VDWLE DWLES 0 PULSE(0 {vdd} 6n 100p 100p 17.9n 20n)
RDWLE DWLES DWLEI 200
XBDWLE DWLEI DWLE VDD 0 bench_buffer
VSE SES 0 PULSE(0 {vdd} 10n 100p 100p 8.9n 20n)
RSE SES SEI 200
XBSE SEI SE VDD 0 bench_buffer
VCSL CSLS 0 PULSE(0 {vdd} 14n 100p 100p 2.9n 20n)
RCSL CSLS CSLI 200
XBCSL CSLI CSL VDD 0 bench_buffer
* The controller clock rises at 17.5 ns of the cycle, not 17 ns. An Icarus edge
* inside the SE fall made ngspice step back behind the Verilog time, which the
* shim reports as a time reversal error. DOUT holds until PRE at 18 ns.
* The falling edge, 2 ns into the next cycle, latches the selects and the trim as DWLE falls
* and before the plate resets end, so a trim switch that opens leaves no charge on its units.
VCLK CLK 0 PULSE(0 {vdd} 19.5n 100p 100p 4.4n 20n)

* CONTROLLER AND TRIP SEARCH
XBOUT DOUT SAOUT VDD 0 bench_buffer
ABIN [CLK RSTN SAOUT] [dclk drstn dsa] bench_adc
ACAL [dclk drstn dsa]
+ [ddone ddselt ddselc dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+  dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dbr dn5 dn4 dn3 dn2 dn1 dn0] null cal_top
.model cal_top d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_top.vvp"] delay=10p
ABOUT [ddone ddselt ddselc dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+  dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dbr dn5 dn4 dn3 dn2 dn1 dn0]
+ [DONE QDSELT QDSELC QTRIM4 QTRIM3 QTRIM2 QTRIM1 QTRIM0
+  C7 C6 C5 C4 C3 C2 C1 C0 R7 R6 R5 R4 R3 R2 R1 R0 BR N5 N4 N3 N2 N1 N0] bench_dac
XBT4 QTRIM4 TRIM4 VDD 0 bench_buffer
XBT3 QTRIM3 TRIM3 VDD 0 bench_buffer
XBT2 QTRIM2 TRIM2 VDD 0 bench_buffer
XBT1 QTRIM1 TRIM1 VDD 0 bench_buffer
XBT0 QTRIM0 TRIM0 VDD 0 bench_buffer
XBDT QDSELT DSELT VDD 0 bench_buffer
XBDC QDSELC DSELC VDD 0 bench_buffer

* SENSE CORE
XCORE BL BLB PRE PRST EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sense_core
XCHAIN SE SE2 RSTB NBIAS VDD 0 delay_chain

* COLUMN LOADS
XIO BL BLB CSL 0 0 DOUT PRE VDD 0 col_io
XWDT DSELT DWLE DWLT VDD VPP 0 wl_driver
XWDC DSELC DWLE DWLC VDD VPP 0 wl_driver
XDT BL DWLT 0 dummy_cell
XDC BLB DWLC 0 dummy_cell
XC0 BL 0 0 cell
XC1 BL 0 0 cell
XC2 BL 0 0 cell
XC3 BL 0 0 cell
XC4 BL 0 0 cell
XC5 BL 0 0 cell
XC6 BL 0 0 cell
XC7 BL 0 0 cell
XC8 BLB 0 0 cell
XC9 BLB 0 0 cell
XC10 BLB 0 0 cell
XC11 BLB 0 0 cell
XC12 BLB 0 0 cell
XC13 BLB 0 0 cell
XC14 BLB 0 0 cell
XC15 BLB 0 0 cell
CWBL BL 0 10f
CWBLB BLB 0 10f

* INPUT SPLIT
* Each bitline takes charge through 1 fF from a plate that steps at 3.75 ns, after
* EQ falls and before the dummy wordlines rise, and returns at 16.5 ns while the
* latch holds. The plates move apart by 2 x plate_lsb a code step.
VWIN WIN 0 PULSE(0 1 5.75n 100p 100p 12.65n 20n)
BPT PTS 0 V = v(WIN) * {plate_lsb} * ((v(C7)*128 + v(C6)*64 + v(C5)*32 + v(C4)*16 + v(C3)*8 + v(C2)*4 + v(C1)*2 + v(C0)) / {vdd} - 128)
BPC PCS 0 V = -v(PTS)
RPT PTS PT 200
RPC PCS PC 200
CPT BL PT 1f
CPC BLB PC 1f

.control
set num_threads=1
save v(bl) v(blb) v(pt) v(pc) v(done) v(qtrim4) v(qtrim3) v(qtrim2) v(qtrim1) v(qtrim0)
+ v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(br) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
tran 100p 541n
let last = length(time) - 1
let high = 0.9 * vddc

* LOGIC OUTPUTS
* The result field holds the trimmed trip code until the last edge (539.5 ns),
* then the untrimmed one. The trim is read back during the first search.
if v(done)[last] lt high
  echo "cosim_ran = 0"
  quit 1
end
let cycles = 0
foreach bit 5 4 3 2 1 0
  let cycles = 2 * cycles + (v(n$bit)[last] gt high)
end
if cycles lt 1
  echo "calibration never started"
  quit 1
end
let trim_window = (time ge 169n) * (time le 171n)
let result_window = (time ge 505n) * (time le 507n)
let trip_trimmed = 0
let trip_untrimmed = 0
foreach bit 7 6 5 4 3 2 1 0
  let level = mean(v(r$bit) * result_window) / mean(result_window)
  let trip_trimmed = 2 * trip_trimmed + (level gt high)
  let trip_untrimmed = 2 * trip_untrimmed + (v(r$bit)[last] gt high)
end
let level = mean(v(br) * result_window) / mean(result_window)
let bracket_trimmed = level gt high
let bracket_untrimmed = v(br)[last] gt high
let trim_bits = 0
foreach bit 4 3 2 1 0
  let level = mean(v(qtrim$bit) * trim_window) / mean(trim_window)
  let trim_bits = 2 * trim_bits + (level gt high)
end
if trim_bits ge 16
  let cal_code = trim_bits
else
  let cal_code = 15 - trim_bits
end

* SPLIT PER CODE STEP
* The second cycle of each search steps the plates by half the range. The split
* just before and just after that step gives the scale, before the latch moves it.
let split = v(bl) - v(blb)
let plates = v(pt) - v(pc)
meas tran split_t0 find split at=165.7n
meas tran split_t1 find split at=165.95n
meas tran plates_t0 find plates at=165.7n
meas tran plates_t1 find plates at=165.95n
meas tran split_u0 find split at=365.7n
meas tran split_u1 find split at=365.95n
meas tran plates_u0 find plates at=365.7n
meas tran plates_u1 find plates at=365.95n
let step_t = plates_t1 - plates_t0
let step_u = plates_u1 - plates_u0
if (abs(step_t) lt 0.5) or (abs(step_u) lt 0.5)
  echo "plate step missing: $&step_t V, $&step_u V"
  quit 1
end
let lsb_trimmed_mv = (split_t1 - split_t0) / step_t * 2 * plate_lsb * 1e3
let lsb_untrimmed_mv = (split_u1 - split_u0) / step_u * 2 * plate_lsb * 1e3
echo "lsb_trimmed_mv = $&lsb_trimmed_mv"
echo "lsb_untrimmed_mv = $&lsb_untrimmed_mv"

* A trip code at either end of the range is a clipped search, not a trip point.
if (trip_trimmed eq 0) or (trip_trimmed eq 255) or (trip_untrimmed eq 0) or (trip_untrimmed eq 255)
  echo "trip point outside the search range"
  quit 1
end

echo "cosim_ran = 1"
echo "cycles = $&cycles"
echo "cal_code = $&cal_code"
echo "trip_trimmed_code = $&trip_trimmed"
echo "trip_untrimmed_code = $&trip_untrimmed"
echo "bracket_trimmed = $&bracket_trimmed"
echo "bracket_untrimmed = $&bracket_untrimmed"
let trip_trimmed_mv = (trip_trimmed + 0.5 - 128) * lsb_trimmed_mv
let trip_untrimmed_mv = (trip_untrimmed + 0.5 - 128) * lsb_untrimmed_mv

* A result that fails its bracket check depends on the previous decisions and
* is printed under its own name only.
if bracket_trimmed
  echo "offset_mv = $&trip_trimmed_mv"
else
  echo "trip_trimmed_mv = $&trip_trimmed_mv"
end
if bracket_untrimmed
  echo "offset_before_mv = $&trip_untrimmed_mv"
else
  echo "trip_untrimmed_mv = $&trip_untrimmed_mv"
end
.endc

.end
