Planted faults on the drawn core
================================

Failure
-------

Once the sense core was listed with its layout, the circuit fault that moved the
I1 switch onto SE2 in ``spice/sa_drive.spice`` no longer reached any simulation:
``signoff sim signoff/brasense.toml sense --corner ss`` on a patched copy at 9786517
printed the same figures as the clean one, because every bench takes the extracted
netlist of the core. Its row, ``split_at_tap1``, was also no longer met, so it could
not have gone from pass to fail.

The first replacement, a tap 1 ramp slice drawn 10 um long in the delay chain,
was aimed at ``sense_time``. On a patched copy the slice lost its mirror
operation and tap 1 came earlier (0.51 ns instead of 0.90 ns at ss), so the sense
time fell to 3.29 ns and the fault was not caught. ``.ci/run`` at 051b740 reported
it as such.

Fix
---

Circuit faults now go into blocks that stay schematic. The tap 2 ramp capacitor
drawn 1.5 um long instead of 0.5 um delays restore and gives 4.38 ns at ss on a
patched copy, so ``sense_time`` fails. Faults in the drawn core are layout patches:
a latch finger whose source strap is left off fails the core's LVS.
