Sense model
===========

The model in ``model/`` integrates the latch's three node equations (BL, BLB
and SN) through the two current levels of the drive, in the normalized form of
the thesis "Study and simulation of MOS DRAM sense amplifiers" (chapter 6 for
one constant current, chapter 7 for two). We keep the thesis's structure and
replace or add what our circuit needs:

- The EKV law in place of the square law, so that the latch is described in
  weak and moderate inversion, where it sits for most of the I1 phase.
- A capacitance on SN. At SE and again at tap 1, SN shares its charge with the
  leg's drain node that rested at VSS, and takes the switch's gate kick. Each
  edge is a jump ``v_after = gain * v_before + offset`` followed by SN's larger
  capacitance.
- Tap 1 and tap 2 at the delay chain's measured times, not at a chosen split.
- The restore PMOS pair from tap 2, with its source at VDD through the rail
  switch.
- Unequal bitlines (trim units on one side) and the coupling capacitance
  between them.
- A tail current that falls as ``I tanh(V_SN / knee)`` when a leg leaves
  saturation, with its own knee for each leg.

The sense time runs from SE's 50 % rise to a split of 0.9 VDD, and the droop is
the high side's fall before RSTB, against VDD/2, as in the sense bench.

Parameters
----------

The model bench (``benches/model_bench.py``, bench ``model``) runs three decks
at each corner through the run's header and netlist, so the sense core is the
extracted one wherever the configuration lists its layout.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Parameter
     - Deck
     - How
   * - C_BL, C_BLB, coupling
     - ``benches/model_column.sp``
     - 1 fC into each bitline at the read's state before SE, against a run
       without it; the capacitance matrix from the four responses
   * - trim unit
     - ``benches/model_column.sp``
     - the same with one unit in place of four on the trimmed side
   * - common mode, SN at SE, tap 1, tap 2
     - ``benches/model_column.sp``
     - a read in the read's own phase order with the cell at VDD/2
   * - bitline noise
     - ``benches/model_column.sp``
     - ``.noise`` during precharge, integrated from 1 kHz to 1 THz, checked
       against kT/C of both bitlines (``ktc_ratio``, 0.81 to 0.90 in the
       sign-off run at bde4c1d; the bench requires 0.5 to 2)
   * - I1, I2
     - ``benches/model_blocks.sp``
     - the drawn core with both bitlines at VDD, so the legs stay saturated
       and the bitline source carries their current
   * - leg knees
     - ``benches/model_blocks.sp``
     - each leg's schematic swept with SN on a source
   * - latch I_S, V_T0, n
     - ``benches/model_blocks.sp``
     - one latch side's source swept at four gate and drain settings around
       the read's common mode, fitted on log current above 10 nA
   * - restore I_S, V_T0, n
     - ``benches/model_blocks.sp``
     - the high side's PMOS with its rail switch, three gate levels
   * - SN jumps and capacitance
     - ``benches/model_blocks.sp``
     - the drawn core with both bitlines at 0 V, SN, D1 and D2 set by
       ``.ic``, NBIAS at 0 V, SE and then SE2 raised, from two starting
       levels; SN's capacitance from its fall at I1 once the bias is on
   * - latch noise
     - ``benches/model_blocks.sp``
     - ``.noise`` of the latch balanced on its I1 leg, side A's drain current
       through a noiseless 1 ohm resistor, input at side A's gate, read at
       100 MHz

The same bench runs ``benches/sense.sp`` at 50 mV and compares the worst of
its four cases (data 1 and 0, trim units on either bitline with the offset
they cancel) with the model's worst of the same four.

Error rate
----------

ngspice's devices are silent in transient, so the decision noise is an
estimate from ``.noise``. It adds the bitline noise frozen when EQ falls, the
latch's input noise density integrated over 1/(4 tau) with tau = C_BL/gm of one
side, and kT/C of the cell and the dummy shared onto the bitlines. The last
calibration decision sees the same noise, and the two add.

The offset that remains after calibration is taken at the bound of the
``offset_after_cal`` row (10 mV, printed as ``residual_offset_mv``) and placed
against the signal. A read is wrong when the noise exceeds the signal less
that offset. The residual is not taken as uniform over one trim step, because
the transistors' calibration in the cal bench's mismatch run can leave more
than a step. The cal bench fails any part beyond the bound, and the model bench
cannot read the cal bench's results, which makes the bound the tightest value
known to cover every passing part.

``model.error_rate_30mv`` is the error probability at 30 mV and
``error_rate_30mv_log10`` its logarithm, which stays finite where the rate
underflows. ``signal_1e6_mv`` and ``signal_1e9_mv`` are the signals that give
1e-6 and 1e-9, that is the offset plus 4.75 and 6.00 sigma of noise.

Failures and fixes
------------------

- **SN jumps with the bias ramped off.** The first jump deck held NBIAS at its
  level and then ramped it to 0.25 V before SE, to stop the legs from
  discharging SN between the edges. The mirrors' gate coupling pulled D1 and D2
  to -0.22 V and -0.25 V at ss, which gave an offset of -87 mV at SE. The deck
  now sets D1 and D2 to 0 V by ``.ic`` with NBIAS at 0 V from the start.
- **SN jumps read from a high level.** Starting SN near VDD and extrapolating
  SN's fall back to the edge caught the charge sharing half way, because the
  switch has little gate drive at that level. The jumps are now read from
  starting levels of 0.5 V and 0.75 V, where the sharing settles within the
  edge, with no leg current.
- **Leg currents at a fixed SN.** I2 measured on the leg's schematic at
  SN = 0.3 V came to 106 uA at ss, against 135 uA once saturated, because the I2
  switch is narrow. The currents now come from the drawn core with SN high, and
  each leg has its own knee (172 mV and 296 mV at ss, sign-off run at
  bde4c1d).
- **A late tap voided the transistor deck.** The planted fault with the tap 1
  ramp drawn 1.42 um long put tap 1 at about 2.2 ns, after the end of the sense
  bench's 30.2 ns offset probes, so the bench quit without a figure. The probes
  now run to 31.6 ns.

Agreement
---------

With the bitline coupling and the two knees, the model's sense time at 50 mV
came within 9 % to 15 % of the transistors at every corner in
``signoff sim signoff/brasense.toml model`` at commit a578a91 (3.29 ns against
3.68 ns at ss). Before those two additions it read 3.22 ns at ss (12.4 %). The
model is faster at every corner, because the rail switch and SP's own
capacitance are left out of the restore, and the latch's gate overlap to SN is
not modelled. The droop agrees within 2 points at 50 mV, but at 200 mV the
model gives about half of the transistors' 12 % to 14 %, because the high
side's own conduction before it turns off and the kick of the falling low side
through the latch's overlap are only partly in the coupling capacitance. The
sign-off run at bde4c1d gives the same agreement (9.1 % at fs to 14.5 % at
ff). Under the planted tap 1 fault the model follows the transistors
(4.19 ns against 4.63 ns at ss).

Sweep
-----

``make model-sweep`` at commit bde4c1d (``doc/model_sweep.txt``) ran the model
bench at every corner and then the model from 20 mV to 200 mV. Every signal
decided at every corner. Two results miss what the specification asks for,
and we record them here:

- The model's droop passes 20 % below 30 mV at ff (21.9 % at 20 mV), sf
  (22.4 %) and tt (19.8 %). The droop row is judged from 50 mV, where the
  model gives at most 14.6 %.
- The trim's offset yield over 10 000 samples, counting a part as trimmed
  when its residual is within half a step, is 96.4 % at ff with the budget's
  3.9 mV of pre-trim sigma and 79.4 % with the 6.5 mV that the cal bench's
  mismatch run gives. The range is 7.9 mV at ff and 12.4 mV at ss (15 steps).
