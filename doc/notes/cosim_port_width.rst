Icarus ports wider than 32 bits
===============================

The first calibration bench with the single Icarus top stopped making progress
at tt. ngspice used ten CPU minutes without reaching 60 ns, and a deck with only
the bridges and the top (no analog blocks) hung in the same way. Before it hung,
the outputs read back in ngspice were scrambled, with ``present`` low and the
search code off by whole bit fields.

The top had one 45-bit output vector. The Icarus shim of ``d_cosim`` keeps each
port value in one 32-bit word and walks the changed bits with a mask of
``1 << (bits - 1)``. Above 32 bits the mask wraps, the bits above it are never
cleared from the change set, and the loop never ends.

The output of ``tb/cal_top.sv`` is now 30 bits. The controller's calibration
code is read back from the trim outputs during the first search, and the two
trip codes share one 8-bit field (the trimmed result until the last clock
edge, then the untrimmed one). Any ``d_cosim`` top must keep every port at 32
bits or fewer.

The read bench top needed 36 outputs, so it has two output vectors of 18 bits
(row and dummy selects, then trim, data and status). With two vectors the
instance lists them in port order, each with its most significant bit first.
A test top with 32 outputs ran and the same top with 33 stalled.

Runs: cal bench at tt, schematic, a logic-only copy of the deck run by hand, and
the read bench at tt.
