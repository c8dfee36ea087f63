Latch decisions that follow the previous trim and decision
==========================================================

Symptom
-------

Over ten mismatch samples at tt the calibration ended on codes 14 to 16 in
every sample, although the trip points with the trim at zero ran from -11.0 mV
to +10.6 mV. In samples 4 and 7 the untrimmed trip points were +10.1 mV and
+10.6 mV, the controller kept code 16 (no unit connected) and the trimmed trip
points stayed at +9.7 mV and +10.6 mV, so ``offset_mv`` missed the
specification's +-10 mV. One unit moved the trip point by 3.9 mV (sample 9,
code 14, -11.0 mV to -7.1 mV), so the trim had the range to null them.

In samples 2, 3 and 6 the trimmed and untrimmed searches ran with the same
trim (code 16) and ended 4 mV to 7.5 mV apart. The trimmed search ended at
code 127 (-0.2 mV) each time, which is the bisection that takes BL at its first
decision and BLB at every decision after it.

Cause
-----

The decisions follow the history of the latch. In a run at tt without
mismatch, written out by hand on the core as it was before its latest update,
the split 0.45 ns after EQ fell was 3.8 mV toward BL after a BL win and 0.8 mV
after a BLB win, with the same trim code and no input. After the SAR had tried
8 units on BL, the split at the same point with no unit connected was 4.8 mV
toward BL, and it decayed by a few mV a cycle. The bottom plate of a unit whose
switch is off floats (0.76 V at rest, -0.41 V one cycle after its unit was
switched off with BL restored to VDD), so the capacitance that each bank hangs
on its bitline depends on what the bank saw before. The common-mode drop of the
bitlines when PRE and EQ fall (about 70 mV) turns that imbalance into a split.

A SAR that decides each bit once takes that history as offset, so it keeps
clearing trial bits after a BL win and ends near the zero code.

Fix
---

Not made in the bench, which measures what the column does. The bench now
ends each trip search with a bracket check (two codes above and below the
result), so a search that followed the history prints its result as
``trip_trimmed_mv`` and leaves ``offset_mv`` missing. The history must be
removed in the sense core (for example by holding the bottom plates of
unselected units at a fixed level instead of letting them float) and
``offset_mv`` measured again. A controller that fires the latch twice for
each bit and keeps the second decision was tried on a scratch copy at tt (ten
samples, ten cycles to ``cal_done``). The codes then moved (12 to 17), the
worst trimmed trip point that passed its check fell from 10.56 mV to 6.29 mV,
and seven of the ten trimmed results passed the bracket check, as before.
Samples 4 and 7 still stopped one or two units short of their +10 mV offsets.
The committed controller still decides each bit once, because the read bench
is built around its five-clock calibration.

Run
---

Cal bench, schematic, ten mismatch samples at every corner, and one run at tt
without mismatch written out by hand (BL, BLB, DOUT, the trim and the bottom
plates of bit 0).
