Droop from the latch's own coupling
===================================

Symptom
-------

With SN fixed, the high bitline still fell by 19 to 26 % of VDD/2 before restore with an 8 um latch, and by
24 to 26 % at ss with 12 um, although the high-side device carried under 3 uA during I1 and under 1 uA
during I2. About 40 mV of the fall came in the first 150 ps after SE, while SN dropped.

Cause
-----

The overlap and fringe capacitance of the nfet_01v8_lvt latch is about 1.6 fF per um of width, and the device on
the low side keeps the high bitline on its gate. Its gate-source capacitance couples the fall of SN (about 0.4 V
from its precharge level to the end of I2) into the high bitline, and the gate-drain capacitances of both devices
couple the fall of the low bitline into it. With the latch idle, pulling BLB down by 0.39 V moved BL by 51 mV
(ratio 0.13, 8 um latch, tt). Conduction of the high side accounts for only about a third of the droop.

Fix
---

The coupling scales with the latch width, while the regeneration rate under I1 in weak inversion does not. We
cut the latch to 4 um per side (two 2 um fingers) and I1 to 15 uA, which keeps gm/Id at 15.3 or more under I1
at every corner. Droop fell by about 4 % at every corner. The smaller latch has a larger offset. Its threshold
mismatch at 7.5 uA per side is 5.3 mV (one sigma over 40 Monte Carlo pairs at tt) against 3.4 mV for a 10 um
latch, and the trim must cover it. A smaller restore pair made no difference to droop and
slowed the restore, so the pair stayed at 2 um.

Run
---

Sense testbench, schematic, all corners, sig = 50 to 200 mV, first-cycle testbench of the time. At tt the
droop at 50 mV went from 22.9 % (8 um) through 19.7 % (6 um) to 16.2 % (4 um), all with I1 = 20 uA and the taps
unchanged. I1 = 15 uA then gave 13.9 %.
