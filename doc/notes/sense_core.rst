Sense core
==========

Design
------

The sense core is a cross-coupled NMOS latch on the bitlines, drawn from its common source SN by a two-level
constant current. The first level (I1, 10 uA) starts with SE. The delay chain raises SE2 at tap 1, which adds
the second level (I2, 60 uA), and lowers RSTB at tap 2, which switches SP to VDD and lets the PMOS pair restore
the high bitline. Both currents are mirrored from the NMOS diode on IREF, which the testbench feeds with 10 uA.
The delay chain ramps use the same mirror into MIM loads, so the taps follow C/I.

.. list-table:: Device sizes
   :header-rows: 1

   * - block
     - device
     - size
   * - sa_latch
     - nfet_01v8_lvt, each side
     - 5 x 2 um / 0.5 um
   * - sa_restore
     - pfet_01v8 pair, SP switch
     - 2 um / 0.15 um, 4 um / 0.15 um
   * - sa_drive
     - mirror legs (I1, I2)
     - 1 and 6 x 4 um / 1 um
   * - preq
     - nfet_01v8_lvt precharge and equalize
     - 2 um / 0.15 um (1 um on SN, SP)
   * - trim_array
     - unit Cu
     - four 2 um x 2 um MIM in series, about 2.3 fF

The testbench loads each bitline with 65 fF of plain capacitance for the cells, the dummy, col_io and the
column wire. With the core's own 4 fF wire estimate and device loading, each bitline is about 80 fF.

Results
-------

First cut, schematic, from the sense testbench.

.. list-table::
   :header-rows: 1

   * - corner
     - sense time at 50 mV (ns)
     - droop at 50 mV (%)
     - low bitline peak at 50 mV (mV)
   * - tt
     - 3.91
     - 13.0
     - 620
   * - ss
     - 4.63
     - 13.0
     - 561
   * - ff
     - 3.56
     - 13.1
     - 693
   * - sf
     - 4.14
     - 14.9
     - 522
   * - fs
     - 4.04
     - 9.6
     - 630

Design failures
---------------

* No regeneration during I1. The split at tap 1 is no larger than the input signal (51 mV at 50 mV, tt),
  and it even shrinks by about 5 mV in the first nanosecond while SN falls from VDD/2. Most of the I1 phase
  is spent discharging SN itself, and the latch only conducts for the last nanosecond before tap 1. The cause
  is not yet settled. Candidates are the precharge of SN to the higher rail (VBLP_T) and drain-induced
  barrier lowering in the 0.5 um devices, which favours the side with the larger drain voltage. A fix to try
  is a shorter tap 1 with more I1, or a lower SN precharge so the latch turns on as soon as SE rises.
* Restore race. The low bitline peaks at 0.44 to 0.69 V after RSTB falls, against a limit of 0.3 V. Tap 2
  comes 0.4 ns after tap 1, before I2 has taken the low bitline down, so the PMOS on the low side still
  conducts when SP rises. The fix is a later tap 2 (a second MIM unit on the tap 2 ramp) once tap 1 lands on
  a real 150 mV split.
* Sense time at ss is 4.63 ns against 4 ns, because nearly all of the split is made by I2 and the restore.
  This should follow from fixing the first item.
