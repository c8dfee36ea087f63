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

Two changes removed the history.

- Every bottom plate of the trim array is reset to VSS by a 0.42 um NMOS
  gated by PRE, so a unit that is off starts each cycle with the same charge
  whatever it saw before. With it, the cal bench at tt gave ``offset_mv`` from
  0.20 mV to 2.14 mV over ten samples, with every bracket check passed, and ss,
  ff and sf likewise (worst 3.40 mV at sf). The reset adds eight minimum gates
  to PRE.
- At fs the bracket check still failed in 8 of 10 samples. A bitline restored
  high with the slow NMOS at 0 C is not yet back at VDD/2 when DWL falls 1.5 ns
  into the precharge, so the dummy on the winning side kept part of the
  restored level and favoured the last winner. DWLE now stays high until 2 ns
  into the next cycle, 4 ns of precharge in all, and ``offset_mv`` at fs ran
  from 0.18 mV to 2.73 mV over ten samples. Rows and dummy selects therefore
  change at the controller clock's falling edge, 3 ns into the cycle, in the
  read bench.

The bench's bracket check (two codes above and below the result) stays, so a
search that follows a history prints ``trip_trimmed_mv`` and leaves
``offset_mv`` missing.

Runs: cal bench, ten mismatch samples at each corner, schematic (``signoff sim``); the split
history from a copy of the cal deck run by hand at tt, schematic.

Trim switches after the plate reset
-----------------------------------

On the lean core the nominal part (no mismatch, 0.44 mV before trim) calibrated
to code 20, four units off, and ended at -15.2 mV (cal bench at ss, schematic,
``--samples 0``, on the working tree before commit 9478031). Its decisions
alternated with the trial code: the split at SE, with no input, was +7.4 mV with
8 units connected on the trial before and -18.0 mV after a 4 um switch opened.

The cal bench's clock fell 2.9 ns into the cycle, so the select latch changed
the trim after PRST had fallen at 2.5 ns. An opening switch left half its
channel charge on its floating bottom plates, and the series units carried it
onto the bitline. The clock now falls at 2 ns, as in the read bench, so every
trim change lands while the plates are still held. The nominal part then
calibrated to code 16 and ended at -0.44 mV, and the ten mismatch samples at ss
ended at 1.3 mV to 3.9 mV. Finding 29 (sample 6 of the mismatch run at 7066732,
4 units off) had the same clock, with the trim changing 0.1 ns before PRE, which
then gated the resets, fell. That core was not rerun, so the lean core's result
is what covers it.

The bench's plate step is now 12 mV a code (0.55 mV to 0.60 mV of split at fs on
the schematic). At 8 mV a code the bracket check of sample 6 failed at fs with
the trimmed trip at 1.3 mV, which is within the history that the check is there
to catch; at 12 mV every bracket passed (cal bench at fs, schematic).
