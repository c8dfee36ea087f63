Time reversal at the controller clock
=====================================

With the controller clock rising at 17 ns of the cycle, the cal run at tt
printed ``Error: time reversal (3.9059e-08->3.905296593e-08) in Icarus Shim
VPI!`` 23 times, on 12 of the 21 clock edges. The figures were right, but
signoff counts any ngspice error as a failed run.

The clock crossed the bridge threshold while SE was falling through its buffer.
ngspice then rejected the analog step that held the edge and retried a shorter
one, which put the SPICE time a few picoseconds behind the time that Icarus had
already reached. The shim cannot move Icarus back, so it reports the error.

The calibration bench clocks the controller at 17.5 ns instead, after the SE
edge has settled and before PRE rises at 18 ns. DOUT is still held there. Runs
with the clock at 16.5 ns and at 17.5 ns printed no error and gave the same
trip codes, and the 50 mismatch runs at the five corners are clean at 17.5 ns.

The read bench showed the same error, 59 times at tt, at the clock edges where
the top's outputs change, with all 32 reads right. There the steps back were
2 ps to 7 ps and always after the input edge that caused them, so the logic
state was never wrong. The shim reports a step back longer than one tick of the
Verilog time precision, and the read top is written with a 10 ps precision
(``timescale 1ns/10ps``), far finer than the 20 ns cycle. That removed every
message with the same 32 reads. A zero ``d_cosim`` delay did not help
(34 messages). The cal top showed the same errors at its falling clock edge
once the select latch was clocked there, and now has the same 10 ps precision;
its trip points at tt and fs were unchanged.

Runs: cal bench at tt, schematic; read bench at tt, schematic.
