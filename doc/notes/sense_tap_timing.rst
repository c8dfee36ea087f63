Tap timing and the restore race
===============================

Symptom
-------

With a 4 um SP switch the low bitline rose to 0.44 to 0.69 V after RSTB fell in the first cut. Once the SP
switch was narrowed, tap 2 came far too late at tt and ff and only just in time at fs. The same ramps put tap 1
at 0.47 ns at ff but at 0.99 ns at fs, while the latch needed 0.45 ns and 1.10 ns to reach a 150 mV split
there. At fs the split at tap 1 was 128 mV and the low bitline was at 263 mV at tap 2.

Cause
-----

When SP is switched hard to VDD, the PMOS on the low side sees VDD minus the high bitline, about 0.9 V of gate
drive, and outpulls I1 + I2. A narrow SP switch lets SP follow the high bitline, so that PMOS stays weak and the
low bitline keeps falling.

The ramp currents are mirrored from IREF and do not move with the corner, and the detector trips at a PMOS
threshold. The latch is NMOS and slows most at fs, where the NMOS is slow and cold and SN must fall to about
0.12 V before I1 flows, but the fast PMOS there trips the ramp early. At sf the reverse holds.

Fix
---

The SP switch is 1 um against a 2 um pair, and the low bitline no longer rises after RSTB (low_peak_mv equals
the level at tap 2 within 2 mV at every corner). Both ramps are set for fs, with the ramp currents at 1.4 and
1.55 uA, so the split at tap 1 is 173 mV and the low bitline 182 mV at tap 2 there. The taps then come 0.3 to
0.4 ns later than needed at sf and tt, which costs about 4 % of droop at sf. We tried a shorter mirror
(0.5 um) to give the I1 leg more headroom at fs, and it made fs no faster.

Run
---

Sense testbench, schematic, all five corners, sig = 50 mV.
