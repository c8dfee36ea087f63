Array notes
===========

Each bit is stored on a 1.8 um x 1.8 um MIM capacitor (about 8.8 fF; 1.64 um in the runs below, raised once the sense core was extracted) behind a minimum thick-oxide access device (``nfet_g5v0d10v5``, w = 0.42 um, l = 0.5 um). The dummy is an exact copy of the cell. Its wordline stays open into the precharge, so its node is set to VDD/2 from the equalized bitline through its own access device and then takes the same closing kick as a cell when DWL falls at 19.5 ns. There is no reset device.

A dummy is therefore set only in the window from 18 ns to 19.5 ns while its own DWL is open. DSEL changes at 17 ns, so the dummy for the next read is selected before the precharge and is set in that window, and the dummy that is deselected at 17 ns closes on a restored rail level. That dummy is set again in the cycle before its next use, so the controller must never open a dummy for a read unless it was also selected at the previous 17 ns edge.

The wordline driver decodes SEL and WLE at VDD and drives WL from a cross-coupled thick-oxide pair whose output is WL itself. Column IO connects the bitlines to a precharged data line pair through the CSL pass devices, reads them through matched inverters and writes by pulling one data line low while driving the other high.

Ports
-----

============  ======================================================
Block         Ports
============  ======================================================
cell          ``BL WL VSS``
dummy_cell    ``BL DWL VSS``
wl_driver     ``SEL WLE WL VDD VPP VSS``
col_io        ``BL BLB CSL WE DIN DOUT PRE VDD VSS``
============  ======================================================

SEL, WLE, CSL, WE, DIN and PRE are at VDD levels and WL swings from 0 to VPP. DOUT is 1 when BL is high.

Cell size
---------

Cs is sized on the bitline with the trim at full scale. An AC run on a copy of the signal testbench at ss (current into BL at 100 MHz, BL biased at VDD/2 through 1 Mohm, BLB held at VDD/2, precharge off) gives 76.9 fF on BL with 15 Cu connected and 41.5 fF at code zero. Cs is therefore Cbl/12 of the full-scale bitline in the schematic, and it moves toward Cbl/13 once the sense core is extracted.

Wordline driver
---------------

WLE enters the driver only through the pass pair XM3 and XM4, which SEL opens. In the selected row the decoded phase ACT is therefore WLE itself, and in every other row XM5 holds ACT low, so a deselected driver loads WLE with two drain junctions and no gate. ACT drives a level shifter whose output X is the gate of the output inverter (XM9 and XM10), and the inverter swings WL from 0 to VPP.

The shifter has no feedback from WL and no contention. XM8 pulls X down, and XM7 pulls it up from XRAIL, which the diode-connected XM6 holds about a threshold below VPP. While ACT is high, XM7 has VDD on its gate, and XRAIL settles where the currents of XM6 and XM7 match (2.66 V at tt). Both are then just below threshold, and about 80 nA flows into XM8 during the pulse. When ACT falls, XM7 charges X from XRAIL. The diode is 2.1 um wide so that XRAIL does not collapse when it shares its charge with X. X and WL are the only nodes above VDD, and X carries two thick gates.

X does not reach VPP at once. After a pulse it rises to about a threshold below VPP and creeps up as XM6 charges it, so XM9 leaks into XM10 for a few nanoseconds. XM9 is made longer than the diode (0.6 um), so it leaks less than the diode supplies and fights XM10 less while X rises. A driver that stays deselected settles with X about 0.45 V below VPP, where the leak is negligible.

XM10 takes its gate from X, so WL is held low as soon as VPP has lifted X above the NMOS threshold, whether or not VDD is present. While VDD is still off, ACT floats and is coupled up to about 0.5 V through XM7 and XM8. That is below the thick NMOS threshold and far from any stress limit on the thin devices.

======  =================  =================  ====================================
Device  Type               W / L (um)         Role
======  =================  =================  ====================================
XM1-2   pfet/nfet_01v8     0.42 / 0.15        SEL inverter, SELB
XM3-4   nfet/pfet_01v8     0.42 / 0.15        pass pair from WLE to ACT
XM5     nfet_01v8          0.42 / 0.15        holds ACT low when deselected
XM6     pfet_g5v0d10v5     2.1 / 0.5          diode from VPP to XRAIL
XM7     pfet_g5v0d10v5     0.42 / 0.5         X pullup from XRAIL, gate ACT
XM8     nfet_g5v0d10v5     0.42 / 0.5         X pulldown, gate ACT
XM9     pfet_g5v0d10v5     0.42 / 0.6         WL pullup, gate X
XM10    nfet_g5v0d10v5     0.42 / 0.5         WL pulldown and power-up hold, gate X
======  =================  =================  ====================================

The figures below are from the cell testbench, schematic, one ``signoff sim`` run per corner on the working tree at 7066732 with this driver. ``wle_load_ff`` is the charge that WLE delivers into the unselected driver on one rising edge, divided by VDD. The previous driver gave 0.96 fF at tt, because WLE drove a thin PMOS and a thin NMOS gate in every driver.

WL is slightly slower to close than before. In hand runs it crosses VPP/2 0.37 ns after WLE falls at tt (0.31 ns with the previous driver) and 0.57 ns after at ss.

======  ======  =======  ========  =======  ========
Corner  Driver  WL+DWL   WLE load  WL rise  Power-up
        (fJ)    (fJ)     (fF)      (ns)     WL (mV)
======  ======  =======  ========  =======  ========
tt      61.1    117.8    0.566     0.33     288
ss      49.1    94.4     0.626     0.49     297
ff      76.4    148.1    0.511     0.25     274
sf      50.9    98.5     0.551     0.40     227
fs      49.1    94.4     0.599     0.39     315
======  ======  =======  ========  =======  ========

At tt the driver takes 18.5 fC from VPP per cycle and almost nothing from VDD. In a hand run of a copy of the cell testbench with the VPP current integrated by phase, 9.0 fC charged WL, 7.7 fC went into X and through XM9 and XM10 while both conducted at the fall, 0.7 fC crossed XM6 and XM7 during the pulse and 1.1 fC leaked through XM9 after it. The driver energy does not include the charge that WLE delivers into the selected driver's ACT, which is 6.4 fC per rising edge against 1.9 fC into the NAND of the previous driver. With 18 drivers on WLE and one of them selected, the line carries 23.7 fC per pulse instead of 31.5 fC.

The read testbench at tt (``signoff sim ... read --corner tt``) still reads all 32 bits with this driver. Its wordline energy is 137 fJ and its read energy 1.066 pJ, against 192 fJ and 1.124 pJ when the same deck was rerun by hand with the previous driver. The precharge drop moved from 20.3 mV to 22.2 mV in the same pair of runs, and both miss the 10 mV row.

Every attempt on the energy below was run at tt on the schematic. The first line comes from the cell testbench, and the others from hand runs of a copy of it with the driver replaced.

* The cross-coupled pair with a limiter on each pullup, as the previous driver and six variants of it, took 95 fJ to 117 fJ (99 fJ as kept).
* A half latch behind the pass pair, with limiters gated by ACT and NB and a power-up hold on X, took 97 fJ. X still carried two thick gates, and both edges were fought through a limiter.
* The same without the hold took 86 fJ, but WL rose to 787 mV when VPP came first, mostly through the gate of the X keeper.
* X pulled up from a diode rail through a 0.42 um diode, with the WL pulldown and the hold merged on X, took 76 fJ. X then rose slowly at the fall and XM9 fought XM10.
* The diode at 0.84, 2.1 and 4.2 um gave 68.8, 64.3 and 61.3 fJ.
* XM9 at l = 0.6 um with the 2.1 um diode gave 61.1 fJ and was kept. At l = 0.8 um it gave 60.1 fJ, but the rise slowed from 0.33 ns to 0.40 ns.
* XM7 at l = 0.8 um gave 66.4 fJ, because X rose more slowly, and XM10 at w = 0.84 um gave 77.5 fJ.

Column IO
---------

=======  ==============  ===========  ==========================================
Device   Type            W / L (um)   Role
=======  ==============  ===========  ==========================================
XM1-2    nfet_01v8       2 / 0.15     CSL pass pair, BL to DL and BLB to DLB
XM3-6    pfet/nfet_01v8  0.42 / 0.15  PRE inverter and DL/DLB precharge to VDD
XM7-20   pfet/nfet_01v8  0.42-0.84    write decode (l = 0.15 um), ONE = WE.DIN, ZERO = WE.!DIN
XM21-22  nfet_01v8       2 / 0.15     write pulldowns (ONE on DLB, ZERO on DL)
XM23-24  pfet_01v8       1 / 0.15     write pullups (ONE on DL, ZERO on DLB)
XM25-28  pfet/nfet_01v8  0.42 / 0.15  matched read inverters on DL and DLB
XM29-30  pfet/nfet_01v8  0.84, 0.42    DOUT buffer (l = 0.15 um)
=======  ==============  ===========  ==========================================

The first cut wrote through pulldowns alone (CSL 0.84 um over two 1 um devices in series). A write of 1 over a restored 0 left BLB at 1.09 V against BL at 0 V, because the pulldown stack was weaker than the restore PMOS holding the old data. The write now has a single driver under each pass device, and the opposite data line is driven high, so the rising bitline turns off the restore PMOS that holds the old data. With the restore pair and its rail switch at twice their widths the write testbench still flips at fs in 0.41 ns, and at four times in 0.51 ns (hand runs of modified copies).

Testbenches
-----------

Every testbench uses the read cycle (PRE and EQ from 18 ns to 3 ns, WLE 4 to 16 ns, DWLE 4 to 19.5 ns, SE 8 to 17 ns, CSL and WE 12 to 15 ns) with 200 ohm sources and 100 ps edges.

``benches/cell.sp``
    A cell on one bitline and the dummy on the other, each opened by its own ``wl_driver``. Two 200 ohm bitline sources stand in for the latch. The cell is written 1 and then 0 while the dummy sees the reverse, and the levels are taken after the wordlines close. Four spare drivers see VPP first, VDD first, both together and a 2 ns step of both with SEL and WLE low. The driver energy is printed only after a full WL pulse.

``benches/write.sp``
    The sense core and the delay chain with a column's loads (eight cells and a dummy per bitline, col_io, 10 fF of wire). A read of a 0 restores the latch and a write of 1 in the same cycle overturns it, then the reverse. ``write_ok`` is 1 only if both latches were restored before CSL, both flip within 3 ns and the cell ends on the written side.

``benches/signal.sp``
    The same column with the trim forced to 11111 (15 Cu on BL) and then 01111 (15 Cu on BLB). A 0 and a 1 are written and read with each loading, and the split at SE rise (8 ns) is taken signed toward the stored data. ``read_ok`` checks DOUT and the restored cell for both data.

Results
-------

Schematic, one run per corner, from the last runs of each testbench.

Cell testbench:

======  ======  ======  ======  =========  ======  =======  =======  =======  ========
Corner  Stored  Stored  Dummy   Ref error  WL      WL rise  Driver   WL+DWL   Power-up
        1 (mV)  0 (mV)  (mV)    (mV)       high    (ns)     (fJ)     (fJ)     WL (mV)
                                           (V)
======  ======  ======  ======  =========  ======  =======  =======  =======  ========
tt      1711    -81     804     -11.4      3.30    0.69     99       195      452
ss      1557    -62     737     -10.3      3.00    1.09     83       164      443
ff      1853    -105    863     -10.9      3.60    0.50     120      237      438
sf      1534    -78     717     -10.7      3.00    0.82     76       150      375
fs      1546    -65     727     -13.1      3.00    0.91     91       180      469
======  ======  ======  ======  =========  ======  =======  =======  =======  ========

Write testbench:

======  ==============  ==============  =========
Corner  1 over 0 (ns)   0 over 1 (ns)   write_ok
======  ==============  ==============  =========
tt      0.30            0.30            1
ss      0.44            0.44            1
ff      0.22            0.22            1
sf      0.34            0.34            1
fs      0.36            0.36            1
======  ==============  ==============  =========

Signal testbench, split at SE in mV signed toward the data:

======  ===========  ============  ===========  ============  =====  =======
Corner  1, BL full   1, BLB full   0, BL full   0, BLB full   Worst  read_ok
======  ===========  ============  ===========  ============  =====  =======
tt      106          140           60           148           60     1
ss      85           142           58           158           58     1
ff      122          134           61           156           61     1
sf      107          127           49.8         152           49.8   1
fs      75           122           56           151           56     1
======  ===========  ============  ===========  ============  =====  =======

The specification's limit is 50 mV. The worst read is always a 0 on the bitline that carries the full trim.

Crossing case
    VDD 1.98 V with VPP 3.0 V at 0 C (hand runs of modified copies of the fs and ss decks). The stored 1 is 1716 mV at fs and 1784 mV at ss, because VPP less the access threshold is below VDD there. The dummy then sits 82 mV (fs) and 59 mV (ss) above the midpoint of the stored levels. The worst signal is still 65.1 mV (fs) and 71.9 mV (ss).

Design failures
---------------

Driver energy over budget
    The budget is 70 fJ for one wordline pulse and 140 fJ for WL and DWL together. The driver takes 99 fJ at tt (VPP 25.0 fC, VDD 9.2 fC), of which the cell gate and 1 fF of wire take only 24 fJ. Metering the supply branches at tt, while the X limiter still took ACT, showed X recharging with 7.6 fC and the driver's own WL junctions and gates taking 6.4 fC of VPP, and NB taking 11.6 fC of VDD because it also charges X through the pass device. Every thick gate costs about 0.9 fF, and the pair needs seven thick devices. Attempts, all in the cell testbench at tt, schematic:

    * X pulled down by a thick NMOS from a decoded phase (ACT, one inverter after NB): 111 fJ.
    * X pulled down through a pass device from NB: 105 fJ.
    * The same without the power-up pulldown XM7: 95 fJ, but WL floats to 1.07 V when VPP comes first.
    * X limiter at l = 1 um: 104 fJ, power-up WL 628 mV.
    * WL pulldown from NB at l = 1.5 um to slow the fall: 117 fJ, because the fight with the WL limiter lasts longer.
    * X limiter on SEL instead of ACT, inverter removed (kept): 99 fJ. SEL then carries one more thick gate per driver, which costs about 1.6 fC only when the row changes.
    * WL limiter on SEL as well: 105 fJ, and WL rises in 1.55 ns instead of 0.69 ns.

    The figure has not moved below 95 fJ with this pair. Meeting 70 fJ needs a driver with fewer switched thick gates.

Minimum pair does not flip
    A cross-coupled pair of minimum thick PMOS with minimum pulldowns left WL high after WLE fell (2.06 pJ per pulse, stored levels stuck at 74 mV) in the cell testbench at tt. The PMOS has VPP on its gate while the pulldown has only VDD. The limiters XM8 and XM10 fixed it.

Wordline floats when VPP comes first
    Without XM7, WL rose to 1.07 V at tt when VPP ramped with VDD off. WL is then held low only by XM6, whose gate is on the VDD side, and the gate of XM9 and the junction of XM11 couple WL up to about a third of VPP. XM7 holds WL from X, which the pair resolves high because WL is the heavier node. The worst power-up peak is now below 470 mV at every corner, for a 2 ns step of both supplies.

Dummy below the midpoint
    The dummy settles 10 to 13 mV below the midpoint of the stored levels at every corner (cell testbench). The closing kick is not linear in the node voltage, since a node at VDD/2 keeps more channel charge at turn-off than a 1 and gets a larger share of it than a 0. Slowing the wordline fall moved the error to +9 mV at tt but cost 12 fJ, so the fast fall was kept. On the bitline the error is worth about 1.5 mV.

Trim change upsets the next read
    In the first signal testbench the trim changed at 17 ns before a measured read. The bank that had just been disconnected holds charge from the restored level, and the split before the wordline opened was -10 mV instead of the steady +23 mV (ss, schematic). The testbench now changes the trim once, before a cycle that is not measured, as the controller does after calibration.

Offset from the precharge release
    With the trim at full scale on BL, both bitlines drop when PRE and EQ fall at 3 ns, by 32 mV on BL and 55 mV on BLB at ss, because the same charge from the precharge and equalize devices lands on unequal loads. The loaded side starts about 23 mV high, which helps a 1 and takes the same from a 0 on that side. This is why the 0 with BL at full scale is the worst read (49.8 mV at sf, 56 mV at fs, schematic), below the specification's 50 mV at sf. Cs cannot grow past Cbl/12, so the margin has to come from the precharge release. In a hand run of a modified copy at sf with EQ released 0.5 ns after PRE, the equalizer shares the precharge devices' charge before it opens, and the worst read rose from 49.8 mV to 66.7 mV. The read cycle releases both at 3 ns, so the testbench keeps that timing.

Loaded bitline slow to equalize
    When the bitline that carries the full trim was restored high, it was still at 1.15 V when DWL fell at 19.5 ns (signal testbench, fs, schematic), so the dummy on it kept 1.03 V instead of about 0.73 V. Equalizing unequal loads leaves both lines near 1.05 V, and the precharge devices, with their sources at VBLP and body effect at 0 C, pull the excess down in about 2 ns. Only reads whose reference is on the loaded side are affected, and those carry more than 120 mV of signal, so the testbench does not cover this sequence. A stronger precharge or an earlier equalize would remove it.
