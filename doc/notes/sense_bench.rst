Sense bench
===========

Design
------

The sense bench runs the sense core, the delay chain, the bias block and the
column's own loads (eight cells and a dummy on each bitline, the wire estimate
and col_io) through two read cycles and measures the second. The phases come in
the read's order from inverters on a metered rail: PRST falls at 2.5 ns, EQ at
2.75 ns, PRE at 3 ns, WL and the opposite dummy's wordline rise at 4 ns, SE at
8 ns.

The input is a cell's stored level. The cell opens in the second cycle only and
holds a level set at the start of the run, and the dummy opens in both cycles, so
the reference is set through its own access device as in a read. Two short runs
give the split at SE against the stored level, which is linear, and the level is
then chosen so that the split at SE is the stated signal. Up to two more runs
correct the level where the response bends. A 0 beyond what a level above 0 V
can give is read from a BLB cell holding the mirrored level, with the dummy on
BL. Every run prints ``split_se_mv`` and ``split_error_pct``.

Trim and offset
---------------

The trim is forced to 4 units and to full scale (15 units) on either side,
since calibrated parts in the mismatch run reach both. A calibrated part carries the latch offset that its
code cancels, so the bench puts that offset back. Two short runs with 3 mV either
way at SE give the latch's output at tap 1, which is still linear, and its zero
is the offset of the code (3.3 mV to 3.6 mV at ss, extracted, in ``.ci/run`` at 7e4f017). A third run finds how far a
step of two 1 fF bench plates moves that zero, and the final runs step the plates
just after SE by the amount that cancels it. ``offset_cancelled_mv`` is printed.
At full scale the two probes are centred on the 4-unit offset of the same side
scaled by 15/4, so the latch is still linear there.

Every combination of trim code, trim side and data (eight) is a full run, and
each prints every figure, so each row is judged on the worst of the eight.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - sense_time_ns
     - SE at VDD/2 to a split of 0.9 VDD toward the data
   * - droop_pct
     - fall of the high bitline from SE to RSTB, in percent of VDD/2
   * - split_tap1_mv, sn_tap1_mv
     - split and SN when SE2 rises
   * - low_peak_mv
     - highest level of the low bitline from RSTB falling to 36.9 ns
   * - precharge_drop_mv
     - worst deviation of either bitline from VDD/2 between EQ falling and WL rising
   * - release_ps
     - SE falling to the later of SE2 and RSTB released

Failures met on the way
-----------------------

- ``let eq = v(eq)`` is rejected, because ngspice's expressions take ``eq`` as an
  operator. The read bench names the node EQUALIZE.
- Vectors made with ``let`` belong to the plot of the last run and vanish with
  the next one, so results that cross runs are kept in ``set`` variables.
- ``if $probe = minus`` compares nothing useful in ngspice's control language, so
  the probe loop runs over 0 and 1.
- The offset plates first stepped at 28.16 ns, before SE crossed VDD/2 at ss on
  the extracted core, so the split at SE already held the step and the plate
  calibration failed. They now step at 28.26 ns.
- Reading the latch's output 0.3 ns or 0.8 ns after SE gave a gain under one at
  ss extracted, where SN is still settling, so the offset is now read at tap 1.
- The waveform files for the datasheet were first named
  ``sense_wave_$trimside-$data.txt``, and ngspice read ``trimside-`` and
  ``data.txt`` as variable names, so every run voided on the error. The files are
  now ``sense_wave_$trimside$data``, with no extension.
- The planted tap 1 fault put tap 1 after the end of the 30.2 ns offset probes at
  ss, and the bench quit without a figure. The probes now run to 31.6 ns.
- The loop over the trim code was first named ``units``, which is one of
  ngspice's own option variables, so ``if $units = 4`` never held and the
  full-scale probes read undefined vectors. The loop variable is ``trimunits``.
