Delay chain energy at the tap reset
===================================

Symptom
-------

The first rebuilt chain took 163 fJ per cycle at tt, 107 fJ of it in the nanosecond after SE falls.

Cause
-----

The ramps ran down to VSS before SE fell and were recharged from VSS. While they recharged, the PMOS detectors
were still on and fought the reset of their own detector nodes. The tap gates were sized for the old MIM ramps.

Fix
---

Each ramp current now stops at its tap (a series switch on SE2B and on RSTB), so a ramp is recharged from about
0.8 V. The tap gates and the I2 and SP switches were narrowed to near minimum. A PMOS in series with each
detector, cut by SEB, was tried against the reset crowbar. Once the ramps stopped at their taps it saved nothing
and loaded SEB, so it was removed (81 fJ with it, 73 fJ without). The chain takes 72 fJ at tt. Against the 30 fJ
planned for ramps and gates it is still high, because the tap gate nodes and the SE inverter switch about 22 fF
in all.

Run
---

Sense testbench, schematic, tt, sig = 50 mV, chain supply integrated by window and by device.
