One Icarus instance a deck
==========================

The first calibration deck held two ``d_cosim`` instances, the controller and
a bench-side trip search, each with its own .vvp. The second instance failed to
load with "This VVP simulation has already run and can not be reused", and
ngspice only warned about it (its port counts read n/0). The run went on with
the search's outputs held low, and it printed figures. A missing .vvp gives
the same warning and the same kind of run.

Icarus keeps one simulation a process, so a deck can load it once. Each bench
now has one SystemVerilog top that holds the controller with everything the
bench needs around it: ``tb/read_top.sv`` (checkerboard sequencer and result
counter) and ``tb/cal_top.sv`` (trip-point searches). Each top drives a bit
that only a running simulation sets, and the decks print it as ``cosim_ran``.
The read bench's ``correct_bits`` and the cal bench's ``cycles`` and offsets are
left out or zero without it, and ``make test`` runs the cal deck without its
.vvp and passes only when no figure is printed.

Runs: cal deck of the first cut at tt, schematic; ``tb/run_missing_vvp.sh``.
