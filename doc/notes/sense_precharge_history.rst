Figures from a cycle without history
====================================

Symptom
-------

The sense testbench measured the first cycle, which starts from the operating point. A copy run for two cycles
gave a split at tap 1 of 128 mV at ss in the second cycle against 173 mV in the first, and at fs the second
cycle started with the high bitline still at 1.13 V, so the input was about 380 mV instead of 50 mV.

Cause
-----

Two effects. First, at the end of a read SN sits at the low bitline, and when the precharge lifts that bitline
the latch pulls SN up with it to about 0.5 V. The 0.25 uA hold sink of the time needed tens of nanoseconds to
bring SN back, so SN entered the next SE 0.12 V higher than in the first cycle. Second, with EQ held low for the
whole cycle the precharge devices alone must carry the high bitline from VDD to VDD/2. Their source sits at
VDD/2, so body effect leaves them little drive, most of all at fs (0 C, slow NMOS).

Fix
---

The testbench runs two cycles and prints the second. EQ is high for the first 3 ns of each precharge, as in a
read, and opens 2 ns before PRE falls, so the split rails set the input alone. SN is now set by an lvt diode
switched by PRE, which pulls hard from above and brings SN back within the precharge. A 2 uA sink during PRE
also brought SN back but left the latch conducting after PRE fell, and BLB fell by 33 mV before SE at fs.
Widening the precharge devices to 6 um settled the bitline without EQ but made the kick when PRE falls 70 mV.

Run
---

Sense testbench, schematic, fs and ss, sig = 50 mV, two cycles with the waveforms dumped by hand.
