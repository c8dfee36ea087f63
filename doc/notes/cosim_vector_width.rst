Read bench stalls in d_cosim
============================

The first run of the read deck never left the first time point. It used 16
minutes of CPU at tt and printed nothing, and a deck holding only the bench top,
its bridges and a clock stalled the same way.

The bench top had one output vector of 36 bits. The Icarus shim of ``d_cosim``
carries at most 32 bits a vector: a test top with 32 outputs ran, the same top
with 33 stalled, and with 36 it ran but drove every output low. The controller's
own wrapper has 26 outputs, which is why the smoke deck never showed it.

We split the read top's outputs into two vectors of 18 bits (row and dummy
selects, then trim, data and status). A top with two vectors lists them in port
order, each with its most significant bit first.

Time reversal in the Icarus shim
================================

With the top running, the read deck at tt printed 59 lines of
``Error: time reversal (...) in Icarus Shim VPI!`` at the clock edges where
outputs change, although all 32 reads were right. The analog solver rejects a
step after the digital side has advanced by the bridge delay, and the shim
reports any step back longer than one tick of the Verilog time precision. The
steps back were 2 ps to 7 ps, always after the input edge that caused them, so
the logic state was never wrong.

Setting the top's precision to 10 ps (``timescale 1ns/10ps``) removed every
message, with the same 32 correct reads. A zero ``d_cosim`` delay did not help
(34 messages). The bench tops therefore use a 10 ps precision, far finer than
the 20 ns cycle.
