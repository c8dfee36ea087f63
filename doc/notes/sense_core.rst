Sense core
==========

Design
------

The sense core is a cross-coupled NMOS latch on the bitlines, drawn from its common source SN by a two-level
constant current. I1 (30 uA) starts with SE. The delay chain raises SE2 at tap 1, which adds I2 (120 uA), and
lowers RSTB at tap 2, which switches SP to VDD so the PMOS pair restores the high bitline. Both currents and the
chain's ramp currents are mirrored from NBIAS, the gate line of the 2 um diode in the ``bias`` block, which
a macro's 16 columns share and the testbench feeds with 10 uA.

SN is set during precharge by a small lvt diode to VSS, switched by PRE. With the bitlines at their precharge level
the diode and the latch settle where they carry the same small current, so SN waits just above conduction and
the latch draws almost nothing from the bitlines between PRE and SE. When SE rises, the I1 switch connects SN to
the leg's drain node D1, which has rested at VSS with an 8 fF gate capacitor on it. The charge sharing drops SN to
the I1 point at once, and I1 regenerates from the first few hundred picoseconds.

The latch is 4 um per side. A wider latch regenerates no faster under I1, because the split rate is set by I1
and the bitline capacitance in weak inversion, but its overlap capacitance couples the falling SN and the falling
low bitline into the high bitline (see sense_gate_coupling.rst). At 3.75 uA per 2 um finger, gm/Id is 15.3 at ss
and sf and 17 to 18 at the other corners.

Each tap is a ramp node held at VDD while its enable is low and discharged by a 1.4 to 1.6 uA slice of the mirror
into a few fF of its own devices and an NMOS gate capacitor. A PMOS detector lifts a node that is reset low while
SE is low, so the slow ramp sees no opposing pull-down, and a keeper snaps the node high once the tap gate
trips. The ramp current stops at its tap, which keeps the reset short. SE2 is a NAND of SE and the tap 1 detector
followed by an inverter, and RSTB is the NAND of SE and the tap 2 detector, so both release within two and one
gate delays of SE falling.

The SP switch is 2 um, as wide as one side of the restore pair. A 1 um switch kept the low side's PMOS weak on the
schematic, but on the extracted core it held the restore back by 0.6 ns at ss (see sense_core_layout.rst).

The figures below are from the first cut's schematic bench, before the sense bench took the read's phase order.
The current sense bench is described in sense_bench.rst and its figures are in the README.

Ports
-----

The bias diode left the core for the ``bias`` block, so NBIAS replaces IREF.

.. list-table::
   :header-rows: 1

   * - block
     - ports
   * - sense_core
     - BL BLB PRE EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
   * - delay_chain
     - SE SE2 RSTB NBIAS VDD VSS
   * - sa_drive
     - SN NBIAS SE SE2 PRE VDD VSS
   * - preq
     - BL BLB SP PRE EQ VBLP_T VBLP_C VDD VSS (VDD for the phase inverters of the kick cancellation)
   * - sa_latch
     - BL BLB SN VSS
   * - sa_restore
     - BL BLB SP RSTB VDD

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - block
     - device
     - size
   * - sa_latch
     - nfet_01v8_lvt, each side
     - 2 x 2 um / 0.5 um
   * - sa_drive
     - I1 leg, I2 leg (nfet_01v8); the diode (2 um / 1 um) is in ``bias``
     - 4 + 2 um / 1 um; 6 x 4 um / 1 um
   * - sa_drive
     - I1 and I2 switches
     - 1 um / 0.15 um each
   * - sa_drive
     - SN diode (lvt) and its PRE switch
     - 2 um / 0.5 um, 0.42 um / 0.15 um
   * - sa_drive
     - D1 capacitor (pfet_01v8 gate)
     - 1 um / 1 um
   * - sa_restore
     - pfet_01v8 pair, SP switch
     - 2 um / 0.15 um, 2 um / 0.15 um
   * - preq
     - nfet_01v8_lvt precharge, equalize, SP precharge, PRE and EQ kick pairs
     - 2 um, 0.84 um, 1 um, 2.6 um and 0.42 um, all / 0.15 um
   * - delay_chain
     - ramp slices (tap 1, tap 2)
     - 0.56 um / 1 um (2.8 uA), 0.62 um / 1 um (3.1 uA)
   * - delay_chain
     - ramp capacitors (nfet_01v8 gate)
     - 0.42 um / 0.42 um, 0.42 um / 0.5 um
   * - trim_array
     - unit Cu
     - four 2 um x 2 um MIM in series, about 2.3 fF

Testbench
---------

The sense testbench (benches/sense.sp) loads each bitline with eight cells, a dummy, the bitline wire estimate
(10 fF) and col_io, as in brasense_column. The cell on BL and the dummy on BLB are open throughout, so their
storage nodes follow the bitlines and add a read's load. The input difference is set by the split precharge
rails, VBLP_T and VBLP_C at VDD/2 plus and minus sig/2.

The testbench runs two read cycles and measures the second. The first cycle starts from the operating point,
where SN sits lower and the bitlines are exactly at their rails, which made every figure look better than a
cycle that follows a restore (see sense_precharge_history.rst). EQ is high for the first 3 ns of each precharge,
as in a read, and opens 2 ns before PRE falls so that the split rails set the input.

split_se_mv is the split when SE rises. It exceeds the input at tt, ff and sf (at ff by 21 mV for a 50 mV
input and by 53 mV for 200 mV), because the latch still conducts a fraction of a microampere between PRE and SE
there. At fs with 200 mV it falls 32 mV short, because the precharge devices cannot move the bitlines the full
100 mV from the equalized level in 2 ns.

Droop is the high bitline's fall from its level at SE to its minimum before RSTB falls, in percent of VDD/2.
Sense time runs from SE at VDD/2 to BL - BLB at 0.9 VDD with the sign of the input, so a wrong decision leaves it
unmeasured. The delay chain and the core have their own supplies, and core_energy_fj and chain_energy_fj
integrate them over the second cycle.

Results
-------

Schematic, sense testbench, sig = 50 mV, from the sign-off run of ``.ci/run`` on a clean clone
(commit 990d5a8; unchanged at 45474f7), with the trim plates reset during precharge.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - sense_time_ns
     - 2.66
     - 3.59
     - 1.86
     - 3.03
     - 3.51
   * - droop_pct
     - 15.0
     - 14.0
     - 15.6
     - 16.6
     - 12.6
   * - split_se_mv
     - 59.6
     - 54.6
     - 68.3
     - 64.7
     - 47.6
   * - split_tap1_mv
     - 203
     - 172
     - 192
     - 208
     - 161
   * - sn_tap1_mv
     - 166
     - 109
     - 248
     - 141
     - 76.5
   * - tap1_ns
     - 0.86
     - 1.16
     - 0.56
     - 0.93
     - 1.23
   * - tap2_ns
     - 1.71
     - 2.26
     - 1.12
     - 1.85
     - 2.47
   * - low_tap2_mv
     - 128
     - 210
     - 150
     - 136
     - 227
   * - low_peak_mv
     - 128
     - 209
     - 148
     - 136
     - 226
   * - bias_dip_mv
     - 7.82
     - 1.44
     - 13.7
     - 5.42
     - 1.69
   * - release_ps
     - 94.7
     - 133
     - 70.4
     - 109
     - 112
   * - core_energy_fj
     - 123
     - 105
     - 145
     - 99.0
     - 101
   * - chain_energy_fj
     - 72.3
     - 60.9
     - 88.1
     - 60.2
     - 58.6

Droop in percent at the three input levels, same run.

.. list-table::
   :header-rows: 1

   * - sig
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 50 mV
     - 15.0
     - 14.0
     - 15.6
     - 16.6
     - 12.6
   * - 100 mV
     - 14.4
     - 12.9
     - 15.2
     - 15.7
     - 11.9
   * - 200 mV
     - 15.1
     - 13.0
     - 16.2
     - 16.4
     - 9.18

The tightest rows are droop at sf (16.6 % against the specification's 20 %) and the low bitline
at tap 2 at fs (227 mV against the project's 300 mV row; the plan's 200 mV target at fs is
missed in this run, against 186 mV in the sense bench run before the trim plates were reset). Tap 1 tracks the
latch poorly between sf and fs, because the ramp detector is a PMOS threshold while the latch is NMOS, so
both taps are set for fs and come late at sf (see sense_tap_timing.rst).

Energy
------

All of the core's VDD energy passes the SP switch. At tt it was 121 fJ in the sense bench run before the trim
plates were reset (123 fJ in the run above), of which the restore of the high bitline
and the open cell (about 63 fF from 0.74 V to VDD) is about 110 fJ and SP about 10 fJ. The bitline with its real
loads is heavier than the 52 fF of the energy plan, so the 95 fJ restore budget is exceeded by the load, not by a
race. The chain takes 72 fJ at tt. About 23 fJ of it charges SE2 and RSTB with the I2 and SP switch gates, 13 fJ
the two ramps and the rest the tap gates and the SE inverter, against 30 fJ planned for ramps and gates (see
delay_chain_energy.rst).

Design failures
---------------

* Dead time under I1 in the first cut, where SN was precharged to VBLP_T (sense_dead_time.rst).
* Droop of 20 to 25 % from the latch's own overlap capacitance with 8 to 12 um latches
  (sense_gate_coupling.rst).
* Figures from the first cycle only, with SN and the bitlines set by the operating point
  (sense_precharge_history.rst).
* Tap timing across corners and the restore race (sense_tap_timing.rst).
* Delay chain energy at the reset of the taps (delay_chain_energy.rst).
