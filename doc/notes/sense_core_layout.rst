Sense core layout
=================

Lean core
---------

The lean core is one drawn cell, 70.84 um by 56.0 um (3 967 um2,
``sense_core.area_um2``), built by ``make layout`` from ``layout/sense_core.tcl``
and its block files ``trim_array.tcl``, ``latch_restore.tcl`` and
``preq_drive.tcl``. They place the kit's device generators and draw the wires,
vias and labels by hand. The trim array's MIM field covers the whole cell, and
every device sits under it or in the hole left for the sense amplifier.

.. image:: sense_core_layout.png

Floorplan
~~~~~~~~~

- MIM field: each bank has eight columns of upright 2 um units on both sides of
  a 1.2 um channel, with 15 five-unit strings and one dummy string. The BL bank
  is left of the axis and the BLB bank is its mirror. Every string starts next
  to the channel, where its bitline's metal4 bus runs from the side edge to the
  hub, so that a top plate is about 1 um of metal4 from the bus. A ring of 58
  dummy units (ring columns, flat rows along the top and bottom edges, and the
  hub column) closes the field. Every dummy plate is on VSS.
- Sense amplifier: a 9.4 um hub between the banks holds it in a 9.4 um by
  11.2 um hole. The latch row lies under the two bitline straps and the restore
  row over them. Each bitline's precharge device sits at its strap's end, the
  2 um equalizer under BLB's, and the SP precharge and the rail switch above
  the restore row.
- Drive: right of the hub, the two mirror rows lie in the capm-free bands just
  below and just above the channel. The SN switches, the diode and XCD1 sit
  between them and the hole.
- Trim periphery: the lower half's capm-free bands hold, from the channel down,
  the TRIM rails, the bit logic (a NAND2 and an inverter a bit, 0.42 um
  devices, the sign inverter on the axis), the switches and the switch-node
  tracks. The eight plate resets sit together in the corridor beside the hub,
  so that PRST stays short.

Below metal3 every wire runs in the capm-free bands between unit rows, in the
column gaps or in the two corridors beside the hub, because KLayout's capm.10
forbids an edge of a lower layer under capm and capm.11 keeps metal2 0.14 um
from it. Magic keeps capm 1.34 um from any metal3 but its own plate, which sets
the 1.14 um gaps between units.

Matching
~~~~~~~~

- Latch: lvt fingers dummy A B B A dummy, each A sharing its source with the B
  beside it. The restore row has the same order, its drains on the same straight
  columns as the latch drains. Dummies are on VSS and VDD.
- Mirror: 1 um by 1 um fingers in two rows, D2 pairs around a three-finger D1,
  with a dummy finger at each end. The upper row is the lower one turned end for
  end, so both legs share one centroid. NBIAS runs along the gates between the
  D1 strap on the far side and the D2 strap on the channel side.
- MIM: bits 2 and 3 pair each upper slot with the lower slot of the mirrored
  column, so their centroid is the bank's centre, and bits 0 and 1 stay in the
  lower half. The two banks are mirror images inside one dummy ring.
- Bitlines: BL and BLB are mirrored on the same metals, metal4 buses of equal
  length in the channel and metal2 straps of equal length over the sense
  amplifier. The BLB strap runs on past the BL precharge column as far as BL's
  reaches past BLB's to the equalizer. Each bitline crosses only its own devices
  and the top plates of its own bank.

Port wiring
~~~~~~~~~~~

The figures are from the extracted layout, the sum of the C elements on each
port net in ``build/extracted/sense_core.spice`` as written by
``signoff extract signoff/brasense.toml sense_core``.

.. list-table::
   :header-rows: 1

   * - port
     - enters at
     - wiring (fF)
     - budget (fF)
   * - BL
     - left edge, metal4
     - 13.97
     - 10
   * - BLB
     - right edge, metal4
     - 13.52
     - 10, within 0.5 of BL
   * - PRE
     - top edge, metal1
     - 7.10
     - 10
   * - PRST
     - bottom edge, metal2
     - 3.92
     - 4
   * - EQ
     - top edge, metal1
     - 3.21
     - 4
   * - SE
     - right edge, metal2
     - 4.91
     - 4
   * - SE2
     - right edge, metal2
     - 4.62
     - 4
   * - RSTB
     - top edge, metal1
     - 2.85
     - 4
   * - VBLP_T, VBLP_C
     - top edge
     - 4.63, 4.83
     -
   * - NBIAS
     - right edge, metal2
     - 17.04
     -
   * - TRIM4 to TRIM0
     - left edge, metal2
     - 9.2 to 15.4
     -
   * - VDD, VSS
     - top edge, bottom edge
     - 36.5, 199.7
     -

BL and BLB are 0.45 fF apart but about 4 fF over their budget. Of BL's
13.97 fF, the 15 top plates of its bank take 5.5 fF (0.29 fF from plate to plate
and 0.08 fF to the substrate on one generator unit, 2 um with ccov 20), the
metal4 bus about 2.4 fF, and the sense amplifier's hole about 6.5 fF, of which
2.0 fF is to BLB across the cross-coupled rows and the straps. SE and SE2 are
0.9 fF and 0.6 fF over, because their switches sit beside the latch and the
nearest edge is 28 um away.

``signoff run signoff/sense_core.toml`` on this layout passes DRC (KLayout and
Magic), LVS and the planted fault ``tests/faults/latch_source_strap_missing.patch``,
which leaves the latch sources' strap to SN off. Its sense time at ss is
4.0 ns to 4.38 ns over the eight cases against 4 ns (2.89 ns to 3.54 ns on the
schematic), and the row stands in ``signoff/pending``.

Sense time on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We took the sense deck at ss (sig = 50 mV, schematic run folder of
``signoff sim signoff/brasense.toml sense --corner ss --schematic``), put in the
extracted core of this layout at an earlier step (4.37 ns, with PRST at 4.7 fF
and SE2 at 4.8 fF), kept the worst case (15 trim units, side 0), and removed one
group of C elements at a time:

.. list-table::
   :header-rows: 1

   * - C elements removed
     - sense time (ns)
   * - none
     - 4.37
   * - all of them
     - 3.53
   * - on BL and BLB
     - 4.02
   * - on the inner chain nodes (top-plate fringe included)
     - 4.03
   * - between the inner chain nodes and VSS only
     - 4.17
   * - between the inner chain nodes and the wiring under them
     - 4.27
   * - on the switch nodes
     - 4.32
   * - on SN and SP
     - 4.30
   * - on D1 and D2
     - 4.34
   * - on SE, SE2, NBIAS and D5
     - 4.37

The bitline wiring and the inner nodes of the trim chains cost about as much
each. In the schematic a switched-off chain floats, but each extracted inner
node has about 0.3 fF to the substrate and more to its neighbours, so the
chains that are off still load their bitline. The budgets alone would not bring
the row under 4 ns.

Rework
~~~~~~

- Magic cuts a via2 or a via3 only where the drawn contact holds a whole cut
  with its border (0.28 um and 0.32 um). The first 0.2 um contacts left the bus
  drops and the plate drops open, which LVS reported as bitlines without their
  latch. The drawing helpers now draw full contacts.
- The upper half's VSS reached the rest only through the substrate, which
  signoff's LVS rejects. A metal2 tie in a column gap joins the sources of the
  two mirror rows across the channel.
- Each mirror row's D2 strap crossed the metal1 link of the BLB bank's bit 2 and
  shorted D2 to BC2. The strap hops over it on metal2.
- The PMOS and NMOS gate contacts of each logic column left their npc 0.265 um
  apart (KLayout npc.2). The PMOS row moved up by 20 nm.
- With the equalizer in two halves at both strap ends, EQ crossed the hole and
  came to 5.2 fF. One 2 um equalizer under BLB's end needs one riser (3.2 fF).
- A contact stack on each of the eight reset gates cost about 0.2 fF each, and
  PRST came to 4.7 fF. The gates are now joined on li up to the axis, where PRST
  rises alone (3.9 fF).
- SE2 first ran beside SE in the plate-free strip under the trim rails, with
  2.1 fF between them. It now leaves straight under the lower mirror row.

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
