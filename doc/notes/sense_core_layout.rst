Sense core layout
=================

Lean core
---------

The lean core is 70.8 um by 56.0 um (3 967 um2, against 15 289 um2 for the first
drawn core). The trim array's MIM field, 150 units in five-unit chains with a
ring of dummy units, covers the whole cell on metal3 and capm. The devices sit
under it: the latch and restore rows and the precharge and equalize devices in
the middle column beside the bitlines, the mirror legs below them, and each trim
bit's switch, reset and gate logic under the rows of its own units. BL and BLB
run mirrored on metal2 down the middle column and cross only the devices that
hang on them. Every port enters at the edge next to the devices that it drives.
The matching of the first core is kept: ABBA latch and restore rows with dummy
fingers, interdigitated mirror legs, and the two banks as one common-centroid
array.

Extracted wiring of each port net, the sum of the C elements on the net in the
netlist of ``signoff extract signoff/brasense.toml sense_core`` at commit
455658d (extracted layout, capacitance only):

====== ====== ======
Net    fF     budget
====== ====== ======
BL     13.97  10
BLB    13.50  10
PRE    7.10   10
PRST   4.16   4
EQ     3.21   4
SE     4.91   4
SE2    4.80   4
RSTB   2.85   4
NBIAS  16.89
====== ====== ======

BL and BLB are 3.5 fF to 4 fF over their budget, because the top plates of the
trim chains that hang on them are spread over the array, and SE, SE2 and PRST
are up to 0.9 fF over. The layout fault ``tests/faults/latch_source_strap_missing.patch``
leaves off the latch's source strap to SN.

First drawn core
----------------

The sections below describe the first drawn core, which the lean core replaced.

The sense core is one drawn cell, built by ``layout/sense_core.tcl`` (``make
layout``) from the kit's device generators. Five block cells are stacked from the
bottom: trim array, current drive, latch, restore, precharge and equalize. The
memory array lies above the precharge block. BL and BLB run the whole height on
metal2, 4 um apart and mirrored about the core's axis. Every other port leaves its
block as a metal2 stub on the left edge and drops onto a vertical metal3 bus
track, one track a port, left of the trim array. SN (drive to latch) and SP
(restore to precharge) take a short metal3 jog beside their two blocks and do not
run down the bus.

- Latch: one row of w=2 um, l=0.5 um lvt fingers, dummy A B B A dummy, with the
  inner pair under the bitlines and every dummy terminal on VSS.
- Restore: the same row with two w=1 um PMOS fingers a side, dummies on VDD, and
  the SP switch on the axis above it.
- Drive: the mirror legs as w=1 um, l=1 um fingers in three rows of twelve, each
  row D2 D2 D1 D2 D2 so that the I1 units sit on the axis, NBIAS along the rows,
  dummy fingers at the row ends. The I1 and I2 switches share the SN diffusion.
- Precharge and equalize: every bitline device mirrored about the axis, the
  equalizer on it, and the two cancellation pairs on the bitline tracks.
- Trim array: one MIM array of the 120 units with a ring of 50 dummy units
  (both plates on VSS). The BL bank is the left half and the BLB bank its mirror.
  Each bit's rows are placed symmetrically about the middle row, so every bit
  shares the array's centre, and each bitline reaches its units from one metal4
  spine. The switches and resets sit beside the rows of their own bit, which
  keeps the switch node of bit 0 at 4.1 fF instead of the 7.1 fF that a strip
  under the array gave.

The cell is 104 um by 147 um (15 289 um2, ``sense_core.area_um2`` from signoff's
LVS). ``signoff run signoff/sense_core.toml`` gives zero DRC errors in KLayout and
Magic and an LVS match.

.. image:: sense_core_layout.png

Extracted loads
---------------

From ``signoff extract signoff/brasense.toml sense_core`` at 3b12779 (capacitance only):

.. list-table::
   :header-rows: 1

   * - net
     - wiring
     - largest parts
   * - BL, BLB
     - 28.9 fF, 28.8 fF
     - 8.0 fF to VSS, 4.2 fF BL to BLB, 10 fF of trim top-plate fringe
   * - SN
     - 6.2 fF
     - 0.9 fF to each bitline
   * - SP
     - 7.3 fF
     - 0.9 fF to each bitline

The schematic had carried 4 fF a bitline and 3 fF on SN.

Failure: the sense rows on the extracted core
---------------------------------------------

With the first extraction (commit 3b12779) the sense bench at ss, 50 mV, gave a sense time of
4.93 ns, a split at tap 1 of 92 mV and a low-bitline peak of 444 mV (schematic:
3.75 ns, 139 mV, 282 mV). The bitline load grew by about a third, the restore
rail was held back by its 1 um switch, and the ramps of the delay chain, which
do not see the bitline wiring, fired at the schematic's times.

Attempts, each on the extracted netlist at ss, sig = 50 mV, worst of the four
trim-side and data cases. The first row is the run of ``signoff sim
signoff/sense_core.toml sense --corner ss`` at 3b12779. The next rows ran a copy of that
run folder with the change applied to the extracted netlist or to the bench's bias
current, and the landed rows are the same command at 9786517:

.. list-table::
   :header-rows: 1

   * - attempt
     - sense time (ns)
     - split at tap 1 (mV)
     - low peak (mV)
     - droop (%)
   * - first cut, extracted
     - 4.93
     - 92
     - 444
     - 13.8
   * - SP switch 2 um
     - 4.31
     - 99
     - 433
     - 13.3
   * - SP switch 2 um, mirror currents 1.5x
     - 3.86
     - 99
     - 459
     - 13.4
   * - and latch 8 um a side
     - 4.05
     - 98
     - 382
     - 16.4
   * - and both taps later (ramp slices 0.42 um)
     - 4.30
     - 106
     - 318
     - 17.3
   * - SP switch 2 um, mirror currents 2x (landed)
     - 3.60
     - 98
     - 469
     - 13.6
   * - landed, tap 2 later by 0.16, 0.25, 0.30 ns
     - 3.72, 3.78, 3.82
     - 98
     - 433, 412, 404
     - 14.1 to 14.5

The landed core doubles every mirror current at the bias diode (2 um instead of
4 um), widens the SP switch to 2 um and keeps the taps, which meets the sense
time with 10 % to spare. The equalizer later went back from 0.84 um to 2 um
(equalizer_width.rst), which gave 3.68 ns at ss extracted in ``.ci/run`` at 7e4f017. On the 90 fF extracted bitline the I1 phase runs the
latch at a gm/Id near 9 per volt, so the split only doubles before tap 1, and the
PMOS on the low side sees nearly full drive when SP rises while the low bitline
is still near 0.45 V. A later tap 2 lowers the peak by about 200 mV a nanosecond,
which the sense time cannot pay for. ``split_at_tap1`` and ``restore_low_peak``
stand in ``signoff/pending`` with these attempts.

The cell's MIM was raised from 1.64 um to 1.8 um a side in the same step, because
the read bench at fs on the extracted core gave ``worst_signal_mv`` of 49.4 mV
(``signoff sim signoff/brasense.toml read --corner fs`` at 9786517); ``.ci/run`` at
7e4f017 gave 58.0 mV.
