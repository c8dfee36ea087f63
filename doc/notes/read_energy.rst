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

Lean column
-----------

The lean column redraws the sense core to wiring budgets around a bitline of
about 45 fF at code zero and resizes each part toward the floor of its gate and
wire charge. Attempts on the lean core, each the largest read of the read bench
at tt:

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - energy_pj
   * - 1: lean core schematic (five-unit trim, PRST, no kick pairs, 1 um
       restore), old bias, select buffers and column IO
     - ``signoff sim signoff/brasense.toml read --corner tt --schematic`` on
       the working tree before 9478031
     - 0.683
   * - 2: as 1, with the contention-free wordline driver, a 5 uA bias,
       one minimum inverter a select, minimum phase drivers and 1 um column IO
     - the same command at 9478031
     - 0.555
   * - 3: as 2, with the sense core extracted
     - the sign-off run recorded in the README
     - see the README

The largest read of attempt 2 by block and phase window, in fJ (schematic):

============ ========= ======= ===== ========== ===== ======= =====
Block        precharge wl_open i1    i2_restore csl   closing total
============ ========= ======= ===== ========== ===== ======= =====
sense core   4.2       0.2     0.6   99.3       -0.4  -1.7    102.1
phase inputs 73.2      14.8    10.7  14.2       0.0   27.3    140.1
wordline     66.3      26.3    1.0   0.0        0.8   41.9    136.3
delay chain  0.2       -5.1    13.5  14.2       0.0   52.8    75.6
selects      35.4      0.0     0.0   -0.1       12.4  1.3     49.0
column IO    25.5      0.0     0.0   0.0        9.1   -0.4    34.1
VBLP rails   7.1       0.0     0.0   0.0        0.0   -0.6    6.4
bias share   3.5       2.1     0.3   1.9        1.7   1.7     11.3
============ ========= ======= ===== ========== ===== ======= =====

Against the floors of the gate and wire charge that each part must switch:

============================ ======== ===== ======
Part                         measured floor budget
============================ ======== ===== ======
restore and the sense core   102      105   100
PRE, EQ, PRST and the others 140      135   125
WL and DWL pulses            136      100   100
delay chain                  76       62    45
selects                      49       none  15
column IO                    34       none  10
bias share                   11       11    5
total                        555      413   400
============================ ======== ===== ======

The floors are the charge of the gates and wires that each part switches once a
read at 1.8 V (the phase floor adds the 68 fJ of PRE and EQ to the 67 fJ of the
other phases). No floor was worked for the selects and column IO, so their
budgets stand alone. The sense core sits at its floor, since its restore now runs on
the lean bitline with no crowbar left in the i2_restore window. The rest is over
its floor by about 120 fJ, most of it in the wordline pulses, the selects and
column IO. The floors add up to more than 0.4 pJ, so in this architecture the
row cannot be met by sizing alone, and ``read_energy`` stays in
``signoff/pending`` with these attempts.
