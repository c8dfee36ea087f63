Calibration started before the bias settled
===========================================

In the first ten mismatch samples of the cal bench at tt, every sample ended
calibration on code 16, although the untrimmed trip points ran from -13.7 mV
to +11.4 mV. The first SAR decision was a BLB win in every sample, and the
later decisions then cleared each trial bit again.

Reset was released at 3 ns, one nanosecond after VDD and IREF reached their
final values. The mirror gate IREF charges its 8 um x 8 um decoupling MIM from
the 10 uA reference and was at 0.26 V when PRE fell in cycle 0 and at 0.64 V at
the clock edge (it settles near 0.72 V at tt). The latch had almost no current
in that cycle and did not resolve, and DOUT read as a BLB win.

The bench now holds reset for the first two cycles (release at 42 ns) and the
first decision is taken in cycle 2, with IREF within 5 mV of its final value.
The cycle count still runs from reset release, so ``cycles`` stays at 5. A
macro must likewise hold the controller in reset until the mirror has
settled, which takes about 40 ns after the reference is applied.

Run: cal bench at tt, schematic, mismatch sample 9, with IREF, BL, BLB and
DOUT written out for the first five cycles.
