Design review
=============

The plan was read against the specification before design work, and the first
cut was read again with its measured figures. Each fault below was shown with a
concrete case. The table keeps the case, how severe it is, the fix taken and the
bench or run that covers it, with its state in the last sign-off run
(``.ci/run`` on a clean clone at commit 7e4f017, the sense core extracted). Rows that are still open
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In this kit sf is fast NMOS with slow PMOS and fs the reverse, so the
       stored "1", the restore race and SN headroom had been checked at the
       easy corner.
     - high
     - Worst cases taken from the kit's parameter shifts; the corners hold sf
       at 85 C and fs at 0 C.
     - read and sense benches at sf (85 C) and fs (0 C); row ``stored_one_cold`` (cell bench at fs, 1557 mV): met
   * - 2
     - A complementary trim with 2 um units hung 70 fF or more on each latch
       node, doubling the restore energy and costing up to 20 mV of signal
       at an off-centre code.
     - high
     - Sign-and-magnitude banks, only the connected units load one side; Cs
       sized with the trim at full scale.
     - row ``signal_full_trim`` (signal bench, trim forced to both ends, ss, fs, ff, worst 50.2 mV at fs): met; read energy per rail at tt: pending
   * - 3
     - The wordline's closing edge pulls about 0.3 fC out of every cell, and a
       dummy reset after its wordline closed missed that shift.
     - high
     - The dummy node is set to VDD/2 through its own access device while its
       wordline stays open into the precharge, so it carries the same kick.
     - cell bench prints the stored levels and the dummy after the wordlines fall; ``cell_signal`` (read bench, every corner, worst 58.0 mV at fs): met
   * - 4
     - A 4 um by 0.5 um latch pair on a 110 fF bitline made the I1 phase 2.3 ns
       to 2.9 ns and the sense time at ss 5.4 ns to 5.9 ns.
     - high
     - Larger lvt latch sized from the ss load; bitline near 70 fF with the
       sign-and-magnitude trim.
     - row ``sense_time`` (sense bench at ss, 3.68 ns): met. The latch is 4 um, not 8 um, because a wider pair coupled SN's fall into the high bitline (doc/notes/sense_gate_coupling.rst)
   * - 5
     - An inverter delay chain runs twice as fast at ff while SN follows C/I1,
       so tap 1 came at a 70 mV to 80 mV split.
     - high
     - Current-starved chain fed from the drive's mirror, so the taps follow
       C/I at every corner.
     - rows ``split_at_tap1`` (95.6 mV at ss): pending, and ``droop`` (sense bench, every corner, 50, 100 and 200 mV, 16.3 % at sf): met
   * - 6
     - SE2 and RSTB released through the chain delay after SE fell, so restore
       and I2 fought the next precharge.
     - medium
     - Every tap is gated by SE and releases within one gate delay of SE
       falling.
     - row ``restore_before_precharge`` (read bench, every corner, 0 ns): met; the sense bench prints ``release_ps``
   * - 7
     - Gate-switched mirror legs took 25 fC to 30 fC from the bias node at
       each switch and restarted near 45 % of their current.
     - medium
     - Mirror gates stay on the bias; each leg is switched by a wide short
       NMOS in series with its drain.
     - sense bench prints ``bias_dip_mv`` (16.1 mV at ff, 50 mV, extracted, ``signoff sim signoff/brasense.toml sense --corner ff`` at cf19c55); ``cal_cycles`` and ``offset_after_cal`` from a supply ramp (cal bench, 10 samples at every corner): met
   * - 8
     - At VDD 1.98 V with VPP 3.0 V the access device stops the stored "1"
       near 1.69 V to 1.77 V and the signal falls to about 49 mV.
     - medium
     - The stored "1" is budgeted at fs 0 C from the lower of VDD and VPP
       less the access threshold; the crossing is a recorded case.
     - recorded case: cell bench copy at VDD 1.98 V, VPP 3.0 V, 0 C (stored one 1716 mV at fs, worst signal 65 mV), doc/notes/array.rst
   * - 9
     - Fifty calibration runs on the whole column would take about
       167 CPU minutes and push CI past two hours on two cores.
     - high
     - The cal bench holds the sense core with the real cell, dummy and
       col_io loads and the controller, at most one CPU minute a run.
     - cal bench at most one CPU minute a run (about 25 s); the whole sign-off run's CPU per bench is in the README
   * - 10
     - Two wordline drivers switching 9 fF each at 3.3 V took about 190 fJ
       before contention.
     - high
     - Contention-free shifters with minimum thick devices, restore budget
       set on a 70 fF bitline, energy printed per rail.
     - rows ``read_energy`` and ``wordline_pulse_energy``: pending (1.19 pJ and 99 fJ at tt)
   * - 11
     - SN started at VBLP and spent the whole I1 phase falling, so the split
       at tap 1 equalled the input and I2 did the sensing (4.63 ns at ss).
     - high
     - SN held near the latch's conduction point until SE rises; tap 1 where
       the split reaches about 150 mV at ss.
     - row ``sense_time``: met; ``split_at_tap1``: pending (95.6 mV at ss); the SN diode and the D1 charge sharing stay in the drawn drive
   * - 12
     - Tap 2 fired at a split near 200 mV and the low bitline climbed back to
       0.52 V to 0.69 V.
     - high
     - Tap 2 waits until the low bitline is under 0.3 V at every corner.
     - row ``restore_low_peak`` (sense bench, every corner): pending, 492 mV at fs
   * - 13
     - The pulldown-only write path was weaker than the restore PMOS, so a
       write of 1 over a restored 0 failed (16 of 32 reads at tt).
     - high
     - A write path that drives one data line high and the other low through
       a wider column select.
     - rows ``write_flips_restored_latch`` (write bench, every corner) and ``checkerboard`` (read bench, every corner): met; planted fault ``write_data_swapped`` fails ``checkerboard_typical``
   * - 14
     - MIM tap ramps move with the MIM corner while the bitline and SN do
       not, so tap 1 came near 127 mV at sf and tap 2 early at ff.
     - medium
     - Ramp capacitance that tracks the latch's load, or tap 2 taken from the
       low bitline; both taps checked at sf, fs and ff.
     - rows ``split_at_tap1`` and ``restore_low_peak`` at sf, fs and ff: pending on the extracted core (doc/notes/sense_core_layout.rst)
   * - 15
     - The first cut's read took 0.98 pJ, with a floor near 0.48 pJ before
       the phase inputs were metered.
     - high
     - Node-by-node budget; contention-free shifters, current-fed ramps,
       narrower switches, fewer gates on WLE; the read bench prints each
       block's share.
     - row ``read_energy`` with per-block shares: pending, 1.19 pJ at tt
   * - 16
     - Calibration fired SE 1 ns after PRE fell with no wordline, a read
       5 ns after with both wordlines up, so each trim unit was worth more in
       a read and about 9 mV went unseen.
     - medium
     - Calibration uses the read's own PRE-to-SE timing, with both dummies
       open and EQ toggled as in a read.
     - cal bench with the read's PRE-to-SE timing and both dummies open; ``offset_after_cal`` at every corner: met after the trim plates were reset each precharge and the dummy wordline held into the next cycle (doc/notes/cal_decision_memory.rst)
   * - 17
     - The dummy's reset device stayed on after its wordline fell, so the
       node lost the closing kick and a "1" lost about 11 mV.
     - medium
     - The dummy has no reset device; its node is set from the equalized
       bitline through its own access device before DWL falls.
     - cell bench ``dummy_after_mv`` and ``ref_error_mv`` (about -11 mV at tt); ``cell_signal`` at fs: met
   * - 18
     - Cs sized on the bitline at code zero gave 37 mV to 43 mV with the trim
       forced to full scale.
     - high
     - Cs stays sized on the bitline with the trim at full scale, between
       Cbl/15 and Cbl/12.
     - row ``signal_full_trim`` at ss, fs and ff: met
   * - 19
     - A second Icarus instance in one deck cannot load, and ngspice only
       warns, so a bench could run without its logic.
     - high
     - One SystemVerilog top per bench; every bench prints a figure that
       fails when the co-simulation did not run.
     - row ``cal_logic_ran``; cal and read benches print ``cosim_ran``; ``make test`` runs the cal deck without its .vvp and expects no figures: met
   * - E1
     - The read energy summed only VDD, VPP and the VBLP rails, while the
       phase inputs were charged by unmetered bench sources (about 40 fJ of
       gates in the plan), so a read of 430 fJ could pass the 400 fJ limit.
     - high
     - Every phase input (PRE, EQ, WLE, DWLE, SE, CSL, WE) is driven by an
       inverter on the metered phase rail, and its energy is part of
       ``energy_pj`` (``energy_phase_fj``).
     - read bench ``energy_phase_fj`` (416 fJ at tt) inside ``energy_pj``; ``read_energy``: pending
   * - 20
     - The sense rows ran at a common mode that no read has: EQ opened 2 ns
       before PRE fell and the input came from split precharge rails, so the
       bitlines sat 16 mV under VDD/2 at SE against 53 mV to 72 mV in a read.
       At the read's level the split at tap 1 and the low-side peak failed at
       fs and ss.
     - high
     - The sense bench takes the read's phase order (PRE, EQ 0.5 ns later, WL
       and DWL, SE) and a cell's stored level chosen so that the split at SE is
       the stated signal, for both data (doc/notes/sense_bench.rst).
     - sense rows on the new bench at every corner, ``split_se_mv`` within 3 %
       of the stated signal; ``sense_time`` and ``droop``: met;
       ``split_at_tap1`` and ``restore_low_peak``: pending with their attempts
   * - 21
     - ``precharge_settled`` was read at 3 ns, before the kick, while the
       bitlines sat 74 mV to 107 mV under VDD/2 when WL rose.
     - high
     - The figure is the worst deviation of either bitline from VDD/2 between
       EQ falling and WL rising (test case ``read_kick.txt``); PRE- and
       EQ-phase cancellation pairs in preq (doc/notes/precharge_kick.rst).
     - ``precharge_settled`` on the read bench: 8.7 mV on the schematic,
       16.2 mV at ff extracted, pending with three attempts
   * - 22
     - Sense time and droop were judged at trim code zero without mismatch,
       while calibrated parts run at codes up to 4 units, near 3.9 ns at ss.
     - high
     - The sense bench forces 4 units on either side and steps two bench
       plates after SE by the offset that the code cancels.
     - ``sense_time`` (3.68 ns at ss extracted, worst of four cases) and
       ``droop`` (16.3 % at sf): met
   * - 23
     - The mirror diode and its decoupling sat in the column and drew 360 fJ a
       cycle, and the select inputs were charged by unmetered buffers.
     - medium
     - A ``bias`` block shared by a macro's 16 columns; the read counts a
       sixteenth of it and the select buffers' rail; ``bias_static_ua`` is
       printed.
     - read bench ``energy_bias_share_fj`` (22.5 fJ), ``energy_select_fj`` and
       ``bias_static_ua`` (10 uA); ``read_energy``: pending
   * - E2
     - ``make`` ran the read at tt and ended in ``make: *** [read] Error 1``,
       because ``signoff sim`` exits non-zero on the pending energy row.
     - low
     - ``benches/run_bench.sh`` runs the bench, prints each missed row as
       pending or not, and exits 0 when every missed row is pending.
     - ``make`` on a fresh clone
   * - E3
     - On the extracted core the bitline carries 29 fF of wiring (4 fF
       estimated), and the sense time at ss came to 4.93 ns.
     - high
     - SP switch 2 um, mirror currents doubled at the bias diode, cell MIM
       1.8 um (doc/notes/sense_core_layout.rst).
     - ``sense_time`` in both configurations at ss extracted: met
   * - 24
     - The trim's step is 0.52 mV at ff and 0.83 mV at ss (model bench; the
       sense bench's 4 units cancel 2.2 mV to 2.7 mV at ff), so 15 units reach
       8 mV to 10 mV at ff, against the 20 mV that the offset budget asks for
       at the weakest corner. The cal bench's pre-trim sigma is 6.1 mV to
       6.6 mV, not the 3.9 mV of the budget.
     - medium
     - None yet. ``offset_after_cal`` holds over the 10 samples at every
       corner; the yield over many samples is a model record.
     - ``make model-sweep`` (``doc/model_sweep.txt``); ``trim_range`` in
       ``signoff/pending``
   * - 25
     - The select latch's set flops reach ``trim[4]`` and the dummy selects
       1.4 ns to 1.8 ns after the falling clock edge at the slow corner, so a
       falling edge at 3 ns misses WLE's rise at 4 ns (-0.49 ns of setup
       slack).
     - high
     - The falling edge is at 2 ns in the read bench and in the flow's SDC;
       the latch's clock-to-output delay holds the old selects past DWLE's
       fall (doc/notes/controller_flow.rst).
     - bench ``flow``: ``logic_setup_slack`` and ``logic_hold_slack``;
       ``checkerboard`` on the read bench with the new clock
   * - 26
     - A model whose parameters come from a deck can hide a slip that moves
       both the model and the transistors, so agreement alone catches
       nothing.
     - medium
     - The model's own sense time at ss is held to the 4 ns of the sense time
       row (``model_sense_time``), and a tap 1 ramp drawn 1.42 um long is
       planted against it.
     - ``model_sense_time`` and the planted fault ``tap1_ramp_long``

Review of the drawn core and of the lean column plan
----------------------------------------------------

The sign-off at 7066732 and the lean column plan were read with their run
folders. Findings 27 to 34 and their fixes follow; the lean core that answers
them is the one in ``layout/`` and ``spice/`` now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The drawn core's wiring sets the read energy: 1.19 pJ at tt against
       0.4 pJ, with PRE on 59 fF of extracted wiring, the restore on 96 fF of
       bitline and SE2 and RSTB on bus tracks.
     - high
     - The core redrawn compact to wiring budgets (PRE 10 fF, EQ, PRST, SE,
       SE2 and RSTB 4 fF, BL and BLB 10 fF) with a bitline of at most 50 fF.
       The read stays over 0.4 pJ (``doc/notes/read_energy.rst``).
     - read bench ``energy_pj`` and its ``window_*`` figures; model bench
       ``c_bl_ff`` at ss; ``doc/notes/sense_core_layout.rst``;
       ``read_energy`` in ``signoff/pending``
   * - 28
     - The sense rows forced 4 trim units while calibrated parts reach 7 to
       15 units.
     - high
     - The sense bench also forces 15 units on either side with the offset
       that they cancel; every sense row takes the worst of eight cases.
     - sense rows at every corner (``benches/sense.sp``)
   * - 29
     - A part with under 1 mV of offset calibrated 4 units off.
     - medium
     - The trim changed after its plate resets had ended, and an opening
       switch left its charge on the series units. The select latch's clock
       now falls before PRST ends in the cal bench
       (``doc/notes/cal_decision_memory.rst``).
     - cal bench at every corner, ``offset_mv`` against ``offset_before_mv``
   * - 30
     - The model's error rate took the post-trim offset as uniform over one
       step, under what the transistors leave.
     - medium
     - The error rate and the minimum signals take the offset row's 10 mV
       bound against the signal.
     - model bench ``error_rate_30mv``, ``signal_1e6_mv``,
       ``residual_offset_mv``; tests in ``tests/test_model.py``
   * - 31
     - The plan's delay chain and phase-input lines sat under the charge of
       the gates that they must switch.
     - high
     - Floors priced from the gate charge; the read energy is compared part
       by part with them.
     - ``doc/notes/read_energy.rst`` floor table from the read bench at tt
   * - 32
     - The trim's plate resets on PRE kicked each floating plate when PRE
       fell.
     - high
     - The resets have their own phase, PRST, which falls 0.5 ns before PRE
       while the precharge devices hold the bitlines.
     - ``precharge_drop_mv`` on the read bench at every corner
       (``precharge_settled``, still in ``signoff/pending`` for PRE's own kick)
   * - 33
     - A VDD-level thin-oxide dummy wordline would leave 12 mV to 17 mV of
       unmatched coupling against every "0" read.
     - high
     - The dummy stays a copy of the cell on its own VPP driver; the new
       driver takes 61 fJ a pulse at tt.
     - ``cell_signal`` on the read bench at every corner;
       ``wordline_pulse_energy`` on the cell bench
   * - 34
     - A 2.3 fF trim unit on a 44 fF bitline would reach too little range; a
       Cs of Cbl/15 fails with the trim at full scale.
     - medium
     - The unit is five 2 um MIMs in series (1.86 fF): on the lean bitline
       its step is under 3 mV and 15 units cancel 26 mV to 37 mV (sense bench,
       schematic). Cs stays 8.8 fF, above (Cbl + full-scale trim)/12.8.
     - sense bench ``offset_cancelled_mv``; model bench ``trim_step_mv``;
       ``signal_full_trim``; ``offset_after_cal``
   * - 35
     - The README gave the model's 2.1 mV schematic trim step as the lean
       core's, and the datasheet a 10 uA bias. The sense core configuration
       was called passing.
     - low
     - Each figure names its run and view, and the datasheet marks the first
       drawn core's tables.
     - README Results; ``doc/datasheet.rst``
