Read energy over the limit
==========================

The read bench meters every block on its own source and prints the largest of
the 32 reads as ``energy_pj``. The specification's limit is 0.4 pJ at tt, and
the schematic is at 0.602 pJ. The row stays on the pending list.

Shares of the largest read at tt, from ``.ci/run`` on a clean clone
(commit 45474f7), schematic:

=========================== ======
Block                       fJ
=========================== ======
wordline drivers (VDD, VPP) 196
phase inverters             159
sense core                  124
delay chain                 74
column IO                   46
precharge rails             3
=========================== ======

The phase inverters were measured one at a time in a copy of the read deck at
tt (one read cycle, schematic, before the trim plate reset): WLE 58 fJ, SE
29 fJ, PRE 21 fJ, CSL 19 fJ, DWLE 10 fJ, EQ 9 fJ and WE under 1 fJ. WLE drives
the select gate of all 18 wordline drivers on every cycle, although only two of
them fire.

Attempts, each a read bench run at tt, schematic:

- Each phase through two inverters: 0.729 pJ, 258 fJ of it in the phase
  buffers, because the buffers' own gates and drains switch every cycle.
- One inverter a phase, fed by the inverted phase: 0.583 pJ (147 fJ in the
  phases).
- The rebuilt delay chain and narrower drive switches in the core, with the
  contention-free wordline driver: 0.576 pJ.
- The trim plate reset on PRE (eight minimum gates) and its charge from the
  precharge rails: 0.602 pJ.

What is left needs a change of structure rather than of sizes: a predecoded
wordline enable, so that WLE switches four gates rather than eighteen, and a
wordline driver with fewer thick-oxide gates (see array.rst).

Counted whole, with the sense core extracted
--------------------------------------------

The read energy now counts everything that switches in a read: the select
buffers of the rows, dummy selects and data (``energy_select_fj``) and a
sixteenth of the bias block, which a macro's 16 columns share
(``energy_bias_share_fj``, 22.5 fJ at tt). The static bias current is printed as
``bias_static_ua`` (10 uA). With the sense core extracted, the mirror currents
doubled, the PRE and EQ pairs and the wide PRE and EQ drivers, the largest read
at tt came to 1.19 pJ, extracted, in ``.ci/run`` at 7e4f017: phase drivers 416 fJ,
sense core 281 fJ, wordline drivers 197 fJ, delay chain 164 fJ, select inputs
78 fJ, column IO 40 fJ. The figures of the last sign-off run are
in the README. Energy work comes after the rest of the specification is built.

Two bench faults met on the way
-------------------------------

- A transient step of 20 ps also capped the largest step at 20 ps. A 20 ns
  copy of the read deck without its logic ran at about 0.4 s of CPU per ns,
  which puts the 1.2 us read near 8 minutes against the plan's 5. The deck
  asks for 100 ps, the edges are still resolved at the sources' breakpoints,
  and a run takes about 110 s. The read's figures were not compared at both
  steps; the cal bench found the same trip codes at 20 ps and 100 ps.
- In the control block, ``let x = a > b`` wrote a file named after ``b``,
  because ngspice takes ``>`` as an output redirection, and ``correct_bits``
  came out empty. The deck uses ``gt``.
