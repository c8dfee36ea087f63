Array notes
===========

The column stores each bit on a 1.6 um x 1.6 um MIM capacitor (about 6.1 fF) behind a minimum thick-oxide access device (``nfet_g5v0d10v5``, w = 0.42 um, l = 0.5 um, the smallest binned size). The wordline driver decodes SEL and WLE in a thin NAND at VDD, shifts the result to VPP in a cross-coupled thick-oxide latch and drives WL through a thick inverter. The testbench ``benches/cell_store.sp`` writes a 1 and a 0 through 200 ohm onto an 80 fF bitline and measures the levels left after WL falls.

Results
-------

Schematic, one run per corner.

========  =============  ==============  =======  =========  ==========  ============  ===============
Corner    stored 1 (mV)  stored 0 (mV)   kick     WL high    WL rise     driver        power-up WL
                                         (mV)     (V)        (ns)        energy (fJ)   max (mV)
========  =============  ==============  =======  =========  ==========  ============  ===============
tt        1707           -119            93       3.31       0.41        227           185
ss        1555           -89             65       3.01       0.66        190           180
ff        1849           -142            132      3.61       0.31        267           176
sf        1530           -103            90       3.00       0.53        177           113
fs        1543           -104            77       3.01       0.58        218           335
========  =============  ==============  =======  =========  ==========  ============  ===============

At fs with VDD raised to 1.98 V and VPP left at 3.0 V, the stored 1 is 1728 mV. The node only reaches about 1.79 V before WL falls, because VPP less the body-affected threshold of the access device is below VDD there.

Design failures
---------------

Stored 1 is lower than expected
    We expected a stored 1 about 30 mV below VDD. It is 65 to 132 mV below VDD because WL falling by the full VPP swing couples through the gate overlap of the access device. Slowing the WL fall by a factor of four (pulldown l = 2 um) changed the kick by less than 5 mV, so channel charge is not the cause. The sense margin must be budgeted with the measured kick, or the cell must grow.

Wordline high at power-up
    With a symmetric shifter, WL rose to 1.5 V at fs when VPP ramped before VDD. XM9 was made shorter than XM10 and a thick PMOS gate capacitor (XM13) was added from X to VPP, so X follows VPP and WL stays low. WL now peaks below 340 mV for 100 ns ramps in either order and below 420 mV for a 2 ns step of both supplies. A long WL pulldown undid this fix and was dropped.

Driver energy over budget
    The target is 180 fJ for two drivers per read. One driver takes 177 to 267 fJ. About a quarter is the WL load, and the rest is the shifter node capacitance and the fight between XM7 and XM9. Widening XM7 to 2 um cut the fs energy from 338 fJ to 223 fJ. Shrinking all shifter PMOS to l = 0.5 um did not help because the fight grew.
