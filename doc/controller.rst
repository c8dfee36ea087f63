Controller
==========

The controller (``rtl/brasense_ctrl.sv``) is a small synchronous block that
trims the sense amplifier offset after reset, opens the wordline and dummy
wordline selects for the addressed cell and corrects the data polarity of the
folded bitline. In the column benches it runs under Icarus through the ngspice
``d_cosim`` model. The same source is synthesised with yosys.

Ports
-----

All registers are reset asynchronously by ``rst_n`` and clocked on the rising
edge of ``clk``.

=============== === ==============================================================
Port            Dir Function
=============== === ==============================================================
clk             in  controller clock, one rising edge per cycle
rst_n           in  asynchronous reset, active low, starts a calibration
addr[3:0]       in  cell address (0 to 7 on BL, 8 to 15 on BLB)
din             in  logical write data
force_en        in  trim follows ``force_code`` instead of the stored code
force_code[4:0] in  offset-binary trim code for production test and offset benches
sa_out          in  latch decision, BL-referred (1 when BL is high)
row[15:0]       out wordline selects, one-hot, low until ``cal_done``
dsel_t          out dummy wordline select on BL, high until ``cal_done``
dsel_c          out dummy wordline select on BLB, high until ``cal_done``
trim[4:0]       out sign and magnitude to the trim array (TRIM4 to TRIM0)
din_phys        out write data as a bitline level
dout            out logical read data, registered
cal_done        out calibration finished, code held
=============== === ==============================================================

Offset calibration
------------------

After reset the stored code is 16 (``1_0000``), which is the trial value of
the MSB. Each calibration cycle fires the latch once with the trial code on
``trim``, and the next rising clock takes the decision:

- ``sa_out = 0`` (BLB won) keeps the trial bit.
- ``sa_out = 1`` (BL won) clears it.
- The next lower bit is then set as the new trial.

The code is decided MSB first with one clock per bit. After bit 0 is decided
``cal_done`` is asserted and the code holds until the next reset. This takes
five rising clocks after reset release. The limit for verification is 40
cycles.

A BL win means the trial code puts too much trim on BL, so the code must go
down. The result is the highest code at which BLB still wins, or 0 when BL wins
at every code.

Output timing
-------------

``row``, ``dsel_t``, ``dsel_c``, ``trim`` and ``din_phys`` change just after the
rising clock edge, at 17 ns of the 20 ns cycle, while the dummy wordline of the
current read stays open until 2 ns of the next cycle. They reach the column
through ``rtl/brasense_select_latch.sv``, which takes them at the falling clock
edge. That edge must come after DWLE falls and before WLE rises. The read bench
clocks the controller high from 17 ns to 2 ns of the next cycle, which the flow's
constraints also use (``flow/brasense_logic.sdc``): the latch's set flops need up
to 1.8 ns from the falling edge to the column at the slow corner, so an edge at
3 ns would leave too little time before WLE rises at 4 ns. The edge comes with
DWLE's fall, and the latch's clock-to-output delay holds the old selects past it.
The cal bench clocks from 19.5 ns, and its selects do not change during
calibration. The latch resets to the calibration selects (both dummies,
trim ``1_0000``, no row), and its own testbench
(``tb/brasense_select_latch_tb.sv``) runs with the controller's in
``tb/run_logic.sh``.

Trim mapping
------------

The 5-bit code is offset binary. It is sent to the trim array as sign and
magnitude, with ``trim[4] = 1`` connecting the magnitude units to BL. Extra
capacitance on BL slows its fall, and a larger code therefore favours BL.

============== ============ ==========================
Code           trim[4]      trim[3:0]
============== ============ ==========================
16 to 31       1            code[3:0]
0 to 15        0            ~code[3:0]
============== ============ ==========================

The end points and the two zero codes are:

====== ========== ====================
Code   trim       Load
====== ========== ====================
0      0_1111     15 units on BLB
15     0_0000     none
16     1_0000     none
31     1_1111     15 units on BL
====== ========== ====================

With ``force_en`` asserted, ``trim`` is driven from ``force_code`` through the
same mapping. The calibration registers are not touched by ``force_en``, and
the stored code returns on ``trim`` when it is released. Note that a code
forced during calibration steers the latch decisions. The stored code is then
of no use, but ``cal_done`` still rises after five clocks and forced-code tests
can open rows.

Decode and polarity
-------------------

Row and dummy selects are combinational from ``addr`` and ``cal_done``. After
calibration a read opens the addressed cell and the dummy on the other
bitline. Before ``cal_done`` no cell wordline opens and both dummy selects are
high, so each bitline carries one access device and one cell capacitor, as it
does in a read, while the latch is trimmed.

- ``row[addr] = cal_done``, all other rows low.
- ``dsel_c = ~cal_done | ~addr[3]``, because a cell on BL is read against the dummy on BLB.
- ``dsel_t = ~cal_done | addr[3]``.

Cells on BLB store a logical 1 as a high level on BLB, which is a low level
referred to BL. The controller therefore inverts data for addresses 8 to 15:

- ``din_phys = din ^ addr[3]`` (combinational).
- ``dout <= sa_out ^ addr[3]`` at the rising clock.

Cosimulation wrapper
--------------------

``rtl/brasense_ctrl_cosim.sv`` wraps the controller with one input vector and
one output vector for ``d_cosim`` (``simulation="ivlng"``). The first port
listed in the XSPICE instance is the MSB of the vector. The input vector has 14
bits and the output vector has 26 bits.

==== ===============
Bit  Input
==== ===============
13   clk
12   rst_n
11   force_en
10:6 force_code[4:0]
5:2  addr[3:0]
1    din
0    sa_out
==== ===============

===== =========
Bit   Output
===== =========
25:10 row[15:0]
9     dsel_t
8     dsel_c
7:3   trim[4:0]
2     din_phys
1     dout
0     cal_done
===== =========

An instance therefore lists its nodes in this order::

    Actrl [clk rst_n force_en fc4 fc3 fc2 fc1 fc0 a3 a2 a1 a0 din sa_out]
    + [row15 ... row0 dsel_t dsel_c trim4 trim3 trim2 trim1 trim0 din_phys dout cal_done] null ctrl
    .model ctrl d_cosim simulation="ivlng" sim_args=["brasense_ctrl_cosim.vvp"] delay=10p

The bridges need two settings:

- ``adc_bridge`` must use a single threshold (``in_low = in_high = 0.9``).
  With a band between the two, the bridge passes X during each ramp and
  Icarus counts both 0 to X and X to 1 as rising edges. The SAR then takes
  two steps per clock.
- The XSPICE bridges default to 1 ns delays, which is long against the
  100 ps edges of the benches. We set ``rise_delay = fall_delay = 10p`` on ``adc_bridge`` and ``delay = 10p``
  on ``d_cosim``.

Verification
------------

``tb/run_logic.sh`` runs the Icarus testbench ``tb/brasense_ctrl_tb.sv``. It
uses a behavioural latch with ``sa_out = (offset + 2 mV * signed trim) > 0``
and calibrates at ten offsets from -45 mV to +45 mV, including both clipped
ends. For each offset it checks the cycle count, that the final code brackets
the offset, the hold after ``cal_done``, the mapping at codes 0, 15, 16 and 31
and over the full range with ``force_en``, the decode for all addresses before
and after ``cal_done``, and ``din_phys`` and ``dout`` for both halves. A reset
in the middle of a calibration and a calibration with ``force_en`` held are
also covered. Outputs are sampled every cycle from the first reset onwards and
any X or Z is counted in ``unknown_outputs``.

The calibration bench runs the controller on transistors through its own
top, ``tb/cal_top.sv``, which instantiates ``brasense_ctrl`` directly beside
the trip search (see ``notes/calibration_bench.rst``).

``tb/run_cosim_smoke.sh`` builds the wrapper and runs ``tb/cosim_smoke.cir``
in ngspice. The deck calibrates once with ``sa_out`` held low (code 31, trim
``1_1111``) and once with ``sa_out`` held high (code 0, trim ``0_1111``).
``cal_done`` must cross 0.9 V within 1 ns after the fifth rising clock
(48.5 ns and 148.5 ns), and both dummy selects must be high during the second
reset.

=============================== ==================
Check                           Result
=============================== ==================
failures                        0
unknown_outputs                 0
cal_done delay after reset      5 cycles
cosim_smoke                     pass
cal_done crossings in the deck  48.625 ns, 148.625 ns
yosys generic synth cells       73 (12 flip-flops)
=============================== ==================
