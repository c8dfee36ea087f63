Calibration bench
=================

The cal bench (``benches/cal.sp``) runs the start-up calibration of the sense
core on transistors, then measures the latch trip point twice: once with the
calibrated trim and once with the trim forced to zero. All of the logic is one
Icarus top, ``tb/cal_top.sv``, which holds ``brasense_ctrl`` and the bench-side
bisection.

Column loads
------------

The core is loaded as in the column, so the trimmed offset is the one that a
read sees:

- eight ``cell`` instances on each bitline with their wordlines held low,
- the two ``dummy_cell`` instances, each with its own ``wl_driver`` on VPP,
- ``col_io`` with WE and DIN low (its DOUT is the latch decision),
- 10 fF of wire on each bitline, besides the core's own estimate.

Every phase input comes from a PULSE source through 200 ohm and a
``bench_buffer`` on VDD, with the read cycle's timing and a 20 ns period:

===== ============ ============
Phase High from    Low from
===== ============ ============
PRST  18 ns        2.5 ns
EQ    18 ns        2.75 ns
PRE   18 ns        3 ns
DWLE  4 ns         2 ns
SE    8 ns         17 ns
CSL   12 ns        15 ns
===== ============ ============

The controller's trim and dummy selects reach the core
and the wordline drivers through ``bench_buffer`` gates, and DOUT reaches the
controller through one more.

Sequence
--------

VDD, VPP, the VDD/2 rail and the 5 uA reference ramp from zero over the first
2 ns, and cycle 0 starts at 2 ns. Reset is released at 42 ns, after two cycles,
because the mirror bias needs about 40 ns to settle (see
``cal_startup_bias.rst``).

=========== ============================================================
Cycles      Step
=========== ============================================================
0 to 1      start-up, controller in reset, both dummies selected
2 to 6      SAR calibration, one decision a clock, ``cal_done`` at cycle 6
7 to 14     trip search with the calibrated trim, 8 decisions
15 to 16    bracket check of that result
17 to 24    trip search with ``force_en`` and code 16 (no unit connected)
25 to 26    bracket check of that result
=========== ============================================================

Both dummy wordlines open in every cycle of both searches, as they do during
calibration, so each bitline carries one access device and one cell
capacitor. The controller clock rises at 17.5 ns of each cycle (see
``cosim_time_reversal.rst``) and falls 2 ns into the next, before the plate resets end, where
``brasense_select_latch`` passes the trim and the dummy selects to the column.
The run ends at 541 ns.

Input split
-----------

The search code (8 bits, 128 is zero) sets the step of two bench plates, one
coupled to each bitline through 1 fF. The plates step in opposite directions
by ``plate_lsb`` (12 mV, about 0.6 mV of split a code on the lean schematic bitline) a code at 3.75 ns, after EQ has fallen and before the
dummy wordlines rise, and return at 16.5 ns while the latch holds the
bitlines. The two 1 fF capacitors add under 2% to a bitline.

The split per code is measured in the run, because the bitline capacitance
moves with the corner and the trim. The second cycle of each search steps the
plates by 64 codes, and the bitline split just before and just after that
step gives the scale (``lsb_trimmed_mv``, ``lsb_untrimmed_mv``). It is about
0.6 mV a code on the schematic, so the search covers about +-75 mV.

The bisection keeps the highest code at which BLB still wins, so the trip
point is taken half a code above it. A result of 0 or 255 is a clipped search,
and the deck then prints no figures.

A bisection assumes that each decision depends on the present input alone. A
latch that tends to repeat its previous decision follows its own history
instead, and the bisection then ends close to wherever its first decision
fell. Each search is therefore followed by two check cycles, at two codes
above the result (BL must win) and two codes below it (BLB must win). The
result is printed as ``offset_mv`` or ``offset_before_mv`` only when its check
passes, and otherwise as ``trip_trimmed_mv`` or ``trip_untrimmed_mv``.

Logic outputs
-------------

The Icarus shim handles each port as one 32-bit word, so the top has a 3-bit
input and a 31-bit output (see ``cosim_port_width.rst``). The first node listed
in the ``d_cosim`` instance is the MSB.

====== ================================================================
Bits   Output
====== ================================================================
30     done, set after the second bracket check
29, 28 dummy selects (T, C), controller OR search
27:23  trim[4:0] from the controller
22:15  search code
14:7   trimmed trip code, then the untrimmed one after the last edge
6      bracket check of the code in bits 14:7
5:0    clock cycles from reset release to ``cal_done``
====== ================================================================

The input vector is ``{clk, rst_n, sa_out}``. The calibration code is read
back from the trim outputs during the first search.

Figures
-------

==================== ==========================================================
Figure               Meaning
==================== ==========================================================
cycles               clock cycles from reset release to ``cal_done``
cal_code             5-bit offset-binary code found by the controller
offset_mv            trip point with the calibrated trim, as bitline split (BL - BLB)
offset_before_mv     trip point with the trim forced to code 16
lsb_trimmed_mv       split per search code in the first search
lsb_untrimmed_mv     split per search code in the second search
bracket_trimmed      1 when the trimmed result passed its bracket check
bracket_untrimmed    1 when the untrimmed result passed its bracket check
cosim_ran            1 when the Verilog finished its sequence
==================== ==========================================================

The deck quits with an error and prints none of the figures above when the
done bit is low (logic missing or stopped), when no clock cycle was counted,
when a plate step is missing or when a search is clipped. ``cosim_ran = 0`` is
printed in the first case. ``tb/run_missing_vvp.sh`` runs a copy of the deck
whose .vvp does not exist and passes only when the deck prints
``cosim_ran = 0`` and exits with an error.

Results
-------

Schematic, cal bench, ten mismatch samples at each corner. A value in the
offset columns counts only runs whose bracket check passed. The calibration
does not yet null the offset (see ``cal_decision_memory.rst``), so the
``offset_after_cal`` row is missed.

====== ====== ======== =================== ===================== ============
Corner cycles cal_code offset_mv            offset_before_mv      mV per code
====== ====== ======== =================== ===================== ============
tt     5      14 to 16 -7.12 to 10.56 (7)  -11.01 to 10.57 (10)  0.41 to 0.42
ss     5      14 to 16 -6.13 to 0.60 (5)   -11.16 to 10.67 (10)  0.39 to 0.41
ff     5      12 to 16 -4.45 to 10.34 (7)  -11.20 to 10.35 (10)  0.40 to 0.43
sf     5      14 to 16 -6.89 to 10.43 (6)  -11.30 to 10.44 (10)  0.42 to 0.43
fs     5      14 to 16 none (0)            0.21 to 10.02 (2)     0.40 to 0.43
====== ====== ======== =================== ===================== ============

The number of runs with a value is in parentheses. At fs every trimmed search
and eight of the ten untrimmed ones failed the bracket check. One run takes
about 25 s of CPU at tt.
