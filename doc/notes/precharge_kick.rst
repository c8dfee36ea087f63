Precharge kick
==============

Failure
-------

In the read bench of the first cut both bitlines sat 74 mV to 107 mV under VDD/2
when WL rose, while ``precharge_settled`` read under 4 mV because it was taken at
3 ns, when PRE only starts to fall. The read's common mode at SE was therefore
well under VDD/2, and the sense rows had been taken at a kinder one.

Cause
-----

A probe of every node of the sense core at tt (schematic, a copy of the sense deck's run
folder from ``signoff sim signoff/brasense.toml sense --corner tt`` at commit 45c8559 with a
new control block, 50 ps before and 350 ps after PRE falls) showed two steps of about
equal size.

- PRE falling took 45 mV off both bitlines. Most of it came through the trim
  array: the plate reset devices kick every floating bottom plate 34 mV to
  80 mV negative, and the series chains carry that onto the bitlines. The
  precharge channels and the SN switch made the rest.
- EQ falling took another 38 mV, from the equalizer's channel and overlap.

Fix
---

Each phase now has a cancellation pair: an lvt NMOS with source and drain on the
bitline, gated by the inverted phase, which gives the charge back as the phase
falls. The equalizer was cut to 0.84 um, since the precharge devices share its
work, and its inverter has a strong pull-up so that EQD rises while the
equalizer is still turning off.

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - worst deviation, EQ fall to WL rise
   * - 1: EQ-phase pair only, 2.4 um
     - the same copy with preq swapped, schematic, five corners
     - 70 mV: the final level was within 5 mV, but the PRE step is still there when EQ falls
   * - 2: PRE pair 1.6 um, EQ pair 0.42 um, equalizer 0.84 um
     - the same copy with preq swapped, schematic, five corners (landed in 2ce9c56)
     - 8.7 mV (fs)
   * - 3: drawn core, second PRE pair (2.6 um in all), wide PRE and EQ drivers
     - read bench, every corner, extracted (``.ci/run`` at 7e4f017, with the equalizer back at 2 um)
     - 11.8 mV at tt, 12.3 mV at ss, 16.2 mV at ff, 11.8 mV at sf, 7.6 mV at fs

The extracted core's PRE line (bus track, eight trim resets, the precharge
devices) made PRE's fall slow enough that the PRE pair had not acted when EQ
fell, which gave a 23 mV dip (copy of the extracted ss run folder of
``signoff sim signoff/sense_core.toml sense`` at 3b12779). The phase drivers for PRE and EQ in the benches are
now the wide inverter, and the second pair sits in the free space under the
first. The spread between corners (the cancellation overshoots at tt and falls
short at ss) keeps the row open, so ``precharge_settled`` stands in
``signoff/pending``.

Lean core
---------

The lean core drops both cancellation pairs, because their gates sat on the
bitlines through the whole read with their channels on (about 5 fF a bitline).
Two changes replace part of what they did:

- The trim's plate resets moved from PRE to their own phase, PRST, which falls
  0.5 ns before PRE while the precharge devices still hold the bitlines, so
  their kick goes to VBLP.
- EQ now falls 0.25 ns before PRE, so the precharge devices also take the
  equalizer's charge.

What is left is PRE's own fall on the 1.5 um precharge devices. On the sense
bench at ss (schematic, ``signoff sim signoff/brasense.toml sense --corner ss
--schematic --at sig=0.05`` on the working tree before commit 9478031) the worst
deviation from EQ's fall to WL's rise went from 63 mV with EQ after PRE to
35 mV to 38 mV with EQ first. The read bench at tt on the schematic
(``signoff sim signoff/brasense.toml read --corner tt --schematic`` at 9478031)
gives 40.9 mV. The precharge devices cannot be made smaller, because they must
return the dummy's reset charge and SN's charge (next section), so
``precharge_settled`` stays in ``signoff/pending``. The sense rows are taken at
this common mode, since the sense bench runs the read's own phase order.

Precharge supply on the lean bitline
------------------------------------

With 0.42 um precharge devices the bitlines were 30 mV to 100 mV under VDD/2 for
most of the precharge at ss (same sense bench run, with the waveforms written
out by hand from a copy of its deck). Right after EQ shorted the restored
levels they sat at 0.71 V against 0.81 V, because the open dummy was being set
to VDD/2 from the pair and SN was returning to its rest level through the
latch, about 13 fC together, and the 0.42 um devices took 4 ns to give it back.
At 1.5 um the pair is within 1 mV of VDD/2 2.5 ns after PRE rises.
