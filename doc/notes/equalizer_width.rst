Equalizer width and decision history
====================================

Failure
-------

After the equalizer was cut from 2 um to 0.84 um to shrink its kick, the cal
bench at fs lost its trip points: in 9 of 10 mismatch samples on the extracted
core (``.ci/run`` at 051b740), and in all 10 on the schematic, both searches ended at code 127 or 128 with
the bracket check failed. That is the path of a latch that follows its previous
decision. Samples at tt and ss failed the same way now and then.

Cause
-----

Each of four changes of that step was undone on its own in a scratch copy (``signoff sim signoff/brasense.toml cal --corner fs --schematic --samples 0``
on copies of 051b740). Only the equalizer at 2 um brought the bracket
check back (trip code 128, both brackets passed); the bias current, the SP switch
and the cell's MIM made no difference. With the narrow equalizer the bitlines
are not yet equal when PRE falls at fs, so the side that won the last read starts
the next one a little high.

Fix
---

The equalizer is 2 um again and its cancellation devices are 1 um, half of it on
each side. The cal bench's plate step was doubled to 18 mV a code, because the
extracted bitline had cut the split a code to 0.18 mV, under the history that the
bracket check is meant to catch. The cal bench at fs on the extracted core
(``signoff sim signoff/brasense.toml cal --corner fs`` at 7e4f017) then gave ``offset_mv`` from -2.6 mV to 1.6 mV over the ten samples, every bracket
passed.

Lean core
---------

On the lean bitline the equalizer was first cut to 1 um, half of 2 um on half
the bitline. At ss the two bitlines were then still 140 mV apart 3 ns after EQ
rose (sense bench at ss, schematic, waveforms from a copy of its deck on the
working tree before commit 9478031). During precharge SN rests near the latch's
conduction point, so the latch regenerates the restored split while the
equalizer works at 0.3 V of overdrive. The equalizer is 2 um again, and the pair
then meets within 0.5 ns.
