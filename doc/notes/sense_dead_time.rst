Dead time under I1
==================

Symptom
-------

In the first cut the split at tap 1 was no larger than the input (50.9 mV for 50 mV at tt) and even shrank by
about 5 mV in the first nanosecond after SE. Nearly all of the split came from I2 and the restore, and the sense
time at ss was 4.63 ns against the specification's 4 ns.

Cause
-----

SN was precharged to VBLP_T with the bitlines. At SE the latch was off, and I1 spent most of its phase pulling
SN down by about 0.55 V through SN's own capacitance. The latch conducted only in the last nanosecond before
tap 1.

Fix
---

We removed the SN precharge from preq. An lvt diode to VSS, switched by PRE, now sets SN where it and the latch
carry the same small current, a few subthreshold steps above the I1 point (about 0.4 V at ss and fs). The I1 leg's drain
node rests at VSS with an 8 fF gate capacitor, so SN drops to the I1 point by charge sharing as SE rises. A
first attempt held SN with a 0.25 uA mirror sink, which left SN too high after a restore (see
sense_precharge_history.rst).

Run
---

Sense testbench, schematic, tt, sig = 50 mV. The split at tap 1 went from 50.9 mV to 226 mV, and the sense time
at ss from 4.63 ns to 3.48 ns.
