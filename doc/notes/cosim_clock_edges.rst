Double clock edges in d_cosim
=============================

The first cosimulation smoke run ended calibration after three clocks instead
of five, and each clock edge moved the trim code by two bits.

The cause was the ``adc_bridge`` threshold band (``in_low = 0.8``,
``in_high = 1.0``). While the clock ramps through the band the bridge passes an
unknown level, and Icarus treats both 0 to X and X to 1 as a rising edge.

We now set ``in_low = in_high = 0.9`` on every bridge that feeds the
controller. The smoke deck confirms one SAR step per clock and ``cal_done``
after the fifth rising clock.
