# brasense

brasense is a one-column 1T1C eDRAM read path on SKY130. Sixteen MIM cells behind thick-oxide access devices hang on a folded bitline pair, eight on each side. A level-shifting wordline driver takes the selected wordline to VPP, so a full VDD is stored and restored. A dummy cell on the opposite bitline is set to VDD/2 and gives the reference. The bitlines are precharged and equalized to VDD/2, an NMOS latch with a PMOS restore senses them, and a two-level constant-current drive on the latch's common source sets the pace: a small current I1 alone until the split is about 150 mV, then a larger I2, then restore. A 5-bit MIM trim on the latch nodes cancels the latch offset, and a SystemVerilog SAR sets it at start-up.

```
              VPP                                        VDD/2 (VBLP)
               |                                              |
  ROW[15:0] -> wl_driver x16 --WL--> cell x8 on BL  ----+     preq (precharge, equalize)
  DSEL_T/C  -> wl_driver x2 --DWL--> dummy on BL, BLB   |      |
                                     cell x8 on BLB ----+-- BL/BLB --+-- sa_latch (NMOS) -- SN -- sa_drive (I1, I2)
                                                        |            +-- sa_restore (PMOS) -- SP/RSTB
                                          trim_array ---+            |                    ^
                                          (TRIM4..0)                 col_io (CSL, WE, DIN, DOUT)
                                                                     delay_chain: SE -> SE2 (I2), RSTB (restore)
  IREF 5 uA -> bias (one a macro)  -- NBIAS -> sa_drive, delay_chain
  brasense_ctrl (SystemVerilog): SAR trim at start-up, row and dummy decode, data polarity
  brasense_select_latch: holds rows, dummy selects, trim and data from the clock's falling edge
```

## Results

The sense core has been redrawn lean, with a five-unit trim chain, plate resets on their own phase PRST, EQ falling before PRE, no kick pairs on the bitlines, a contention-free wordline driver and a 5 uA bias. The core is 70.8 um by 56.0 um (3 967 um2). The trim's step on the extracted core is far smaller than on the schematic, because the units that are off still hang the inner plates of their chains on the bitlines (`offset_after_cal` in `signoff/pending`). The lean core's figures so far are in the table below. Once the core is extracted the sense time at ss misses its 4 ns limit, and that row stands in `signoff/pending` with the others that the lean core has not met yet.

| Figure | Value | View | Run |
|---|---|---|---|
| bitline at code zero, ss (`c_bl_ff`) | 41.7 fF | schematic | model bench at ss, b8fda07 |
| largest read, tt | 0.555 pJ | schematic | read bench at tt, 9478031 |
| largest read, tt | 0.707 pJ | extracted | `.ci/run` on a clean clone at 35bd8b3 |
| sense time at ss, 50 mV, over the sense bench's eight cases (4 and 15 trim units on either side, both data) | 2.89 ns to 3.54 ns | schematic | sense bench at ss, b8fda07 |
| the same | 4.00 ns to 4.38 ns | extracted | sense bench at ss, b8fda07, and `.ci/run` at 35bd8b3 |
| offset after calibration, ten mismatch samples a corner | within 4.1 mV (4.06 mV at sf) at ss, ff, sf and fs | schematic | cal bench at each corner, b8fda07 |
| the same, at every corner | 47 of 50 samples within 6.8 mV, 3 fs samples fail their bracket check | extracted | `.ci/run` on a clean clone at 35bd8b3 |
| model's sense time at ss, 50 mV | 3.02 ns, 14.9 % under the transistors' 3.54 ns | model on the schematic | model bench at ss, b8fda07 |
| signal for an error rate of 1e-6 at ss | 15.9 mV | model on the schematic | model bench at ss, b8fda07 |

The next table is the sign-off of the first drawn core, kept until the lean core has its own.

Every row is judged with the sense core extracted from its layout (capacitance only) and every other block as its schematic, the controller in Icarus through `d_cosim`. The extracted column is the first drawn core's sign-off run, `signoff run` on both configurations at commit bde4c1d. The model rows come from the same run, with the model's parameters taken from decks on the extracted core at each corner. The schematic column is the design with every block as its schematic, from `signoff sim signoff/brasense.toml BENCH --schematic` at commit 7e4f017. The limits are the specification's. The datasheet, `doc/datasheet.rst`, gives that core's figures by corner and its main curves.

| Row | Limit | Schematic | Extracted | Where (extracted) | Bench | State |
|---|---|---|---|---|---|---|
| checkerboard (16 words written, read twice) | 32 of 32 | 32 | 32 | every corner | read | met |
| checkerboard on the block schematics | 32 of 32 | 32 | | tt | read_schematic | met |
| cell signal at SE, toward the stored data | at least 50 mV | 106.7 mV (fs) | 58.4 mV | fs | read | met |
| offset after calibration, 10 samples | within 10 mV | 4.99 mV (fs sample 5) | -4.18 mV | ss sample 6 | cal | met |
| calibration cycles | at most 40 | 5 | 5 | every corner | cal | met |
| offset before trim (sigma, stretch) | reported | 6.09 to 6.47 mV | 6.09 to 6.64 mV | over the corners | cal | reported |
| sense time, 50 mV | at most 4 ns | 2.58 ns | 3.68 ns | ss | sense | met |
| sense time in the sense core's own configuration | at most 4 ns | | 3.68 ns | ss | sense | met |
| droop, 50 to 200 mV | at most 20 % | 20.4 % (sf, 200 mV) | 16.3 % | sf, 50 mV | sense | met |
| read energy, largest read | at most 0.4 pJ | 0.759 pJ | 1.19 pJ | tt | read | pending |
| model's sense time against the transistors, 50 mV | within 20 % | | 9.1 % to 14.5 % | ff (14.5 %) | model | met |
| model's own sense time, 50 mV | at most 4 ns | | 3.29 ns | ss | model | met |
| read error rate at 30 mV (stretch, model) | at most 1e-6 | | 1.7e-215 | sf | model | met |
| split at tap 1, 50 mV | at least 150 mV | 148.5 mV | 95.6 mV | ss | sense | pending |
| low bitline peak after restore | at most 300 mV | 345 mV | 492 mV | fs, 50 mV | sense | pending |
| bitlines within 10 mV of VDD/2, EQ falling to WL rising | at most 10 mV | 47.0 mV (ff) | 16.4 mV | ff | read | pending |
| signal with the trim at either full-scale end | at least 50 mV | 69.7 mV (fs) | 50.2 mV | fs | signal | met |
| write overturns a restored latch, both ways | 1 | 1 | 1 | every corner | write | met |
| stored "1" at slow NMOS, 0 C | at least 1500 mV | 1557 mV | 1557 mV | fs | cell | met |
| wordline energy, one pulse | at most 70 fJ | 98.8 fJ | 98.8 fJ | tt | cell | pending |
| restore released before the next precharge | 0 ns | 0 ns | 0 ns | every corner | read | met |
| logic bench failures, unknown outputs after reset | 0 | | 0 | | logic | met |
| controller flow: route violations, worst setup and hold slack with a 5 % derate | 0, at least 0 ns | | 0, 0.183 ns, 0.288 ns | slow (setup), fast (hold) | flow | met |
| sense core DRC (KLayout, Magic), LVS | clean, match | | clean, match | | sense_core | met |

The sense rows run at the read's own phase order, with the input set by a cell's stored level so that the split at SE is the stated signal (within 2.5 % in every extracted run), for both data and with the trim forced to 4 units on either side together with the offset that code cancels (`doc/notes/sense_bench.rst`). Each row takes the worst of those four cases. Extraction adds 29 fF of wiring to each bitline and costs about 1.1 ns of sense time at ss; the rework it forced is in `doc/notes/sense_core_layout.rst`. The kick cancellation and the mirror currents are sized for the extracted core, so on the schematic the precharge drop overshoots to 47 mV at ff and the droop at sf with 200 mV misses by 0.4 %; the rows judge only the extracted core.

On the first drawn core (read bench at tt, extracted, signoff run at bde4c1d) the read energy split into phase drivers 416 fJ, sense core 281 fJ, wordline drivers 197 fJ (VPP 162 fJ of it), delay chain 164 fJ, select inputs 78 fJ, column IO 40 fJ and a sixteenth of the shared bias block, 22.5 fJ, and that core's bias block drew 10 uA (`bias_static_ua`) for a whole macro. The lean core's bias block is fed with 5 uA (see Ports), and its read energy by block and phase window is in `doc/notes/read_energy.rst`.

The model (`model/`, `doc/notes/sense_model.rst`) solves the latch's node equations through the two current levels with an EKV law, and adds SN's charge sharing at each edge, the chain's taps, the restore and the bitline coupling. Its error rate at 30 mV combines the noise from `.noise` runs (an estimate, since ngspice's devices are silent in transient) with the offset row's 10 mV bound on the offset left after the trim. On the first drawn core (signoff run at bde4c1d, extracted) it read 9 % to 15 % faster than the transistors at every corner, and that core's trim step was 0.52 mV at ff and 0.83 mV at ss (model, `make model-sweep` at bde4c1d, `doc/model_sweep.txt`), so its 15 units reached 7.9 mV at ff and 12.4 mV at ss, short of the 20 mV in the offset budget. The controller and its select latch go through the stock OpenROAD flow with no violation and positive slack at both corners (`doc/notes/controller_flow.rst`).

Rows not met yet, and parts not built yet, stand in `signoff/pending` with their reasons, attempts and best figures. `signoff run signoff/brasense.toml` ends in SIGNOFF OPEN. `signoff run signoff/sense_core.toml` also ends in SIGNOFF OPEN, not PASS. Its DRC, LVS and planted layout fault pass, and its one row, the extracted sense time at ss, stands in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command, on the PATH, with ngspice 45 (with `d_cosim`), Icarus Verilog, the SKY130 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, and Python 3 with numpy, scipy and matplotlib. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make            # builds the co-simulation images and the layout, runs the read bench at typical
make test       # the project's own tests (controller testbench, co-simulation smoke, missing .vvp, measurement scripts)
.ci/run         # installs what it needs, runs make test, then signoff run on each configuration
```

`make read`, `make sense` and `make cal` run one bench at `CORNER` (default tt) through `signoff sim`, print each missed row as pending or not, and exit 0 when the bench ran and every row it missed stands in `signoff/pending`. `make model-sweep` runs the model bench at every corner and records the model's sweep over the signal and the trim's offset yield in `doc/model_sweep.txt`. `make flow` runs the controller's flow into `build/flow`, and `make datasheet-figures` redraws the datasheet's curves from the last sign-off run. `make layout` builds the sense core's GDS, which both configurations read. The project also needs Magic and the kit's Magic technology for the layout.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDWL, VDDSA, VDDTC, VDDIO | supply | 1.62 V to 1.98 V | wordline drivers, sense core, delay chain, column IO |
| VPP | supply | 3.0 V to 3.6 V | wordline high level |
| VSS | supply | 0 V | ground |
| VBLP_T, VBLP_C | supply | VDD/2 | precharge level of BL and BLB |
| NBIAS | input | gate line of the `bias` block | mirror gate of the current drive and the delay chain; one `bias` block, fed with 5 uA, serves a macro's 16 columns |
| PRE, EQ | input | VDD logic | precharge and equalize, high from 18 ns; EQ falls at 2.75 ns and PRE at 3 ns of the next cycle |
| PRST | input | VDD logic | trim plate reset, high from 18 ns to 2.5 ns of the next cycle, so it ends while PRE holds the bitlines |
| WLE | input | VDD logic | wordline enable, 4 ns to 16 ns |
| DWLE | input | VDD logic | dummy wordline enable, 4 ns to 2 ns of the next cycle |
| SE | input | VDD logic | sense enable, 8 ns to 17 ns |
| CSL | input | VDD logic | column select, 12 ns to 15 ns |
| WE | input | VDD logic | write enable inside CSL, write cycles only |
| DIN | input | VDD logic | write data as a bitline level (1 drives BL high) |
| DOUT | output | VDD logic | 1 when BL is high, valid from CSL rise to the next precharge |
| ROW0 to ROW15 | input | VDD logic | wordline selects, one-hot |
| DSEL_T, DSEL_C | input | VDD logic | dummy selects on BL and BLB |
| TRIM4 to TRIM0 | input | VDD logic | trim sign (TRIM4) and magnitude |

The cycle is 20 ns. The controller's ports are in `doc/controller.rst`.

## Benches

| Bench | What it runs | CPU per run |
|---|---|---|
| read | supply ramp, calibration, 16 writes and 32 reads of the whole column with the controller and sequencer in Icarus; energy per rail and block | 182 s |
| read_schematic | the read deck on every block's schematic, through the run's header | 139 s |
| cal | sense core with the real column loads, SAR calibration from a supply ramp, then trip-point searches with the trim found and at zero | 38 s |
| sense | reads at a set split at SE (50, 100, 200 mV), both data, trim at 4 units on either side; sense time, droop, taps, restore, precharge kick, core and chain energy | 115 s |
| signal | a read of a "1" and a "0" with the trim at either full-scale end | 24 s |
| write | a write that overturns a restored latch, both ways | 8 s |
| cell | stored levels, dummy level, wordline pulse energy, power-up in four supply orders | 9 s |
| model | parameter decks on the extracted core, the model's sense time and error rate, and the sense deck at 50 mV for comparison | 185 s |
| flow | the controller and select latch through the stock OpenROAD flow, slow and fast corners | 94 s |
| logic | controller testbench in Icarus | under 1 s |

The whole `.ci/run` on a clean clone at commit ce42994 took 18.5 minutes on 8 cores and 106 CPU minutes (user time), over the 100 CPU minutes of the simulation budget (`ci_cpu` in `signoff/pending`). At commit 982420d the runs took cal 33, sense 29, read 15 and model 15 CPU minutes, and the five planted faults (swapped write data, a tap 2 ramp capacitor drawn three times too long, a tap 1 ramp capacitor drawn 1.42 um long, an inverted SAR decision and a latch finger's source strap left off in the layout) about 9. The times per run are mean wall times of the single-threaded runs in that run's folders.

## Layout

The sense core (precharge and equalize, latch, restore, current drive and trim array) is drawn by `layout/sense_core.tcl` from the kit's device generators, with one Tcl file a block pair, and built by `make layout` into `build/layout/sense_core.gds`. It is 70.8 um by 56.0 um (3 967 um2); the first drawn core was 104 um by 147 um (15 289 um2). The trim array's MIM field covers the whole cell with the devices under it, the latch and restore pairs are common-centroid rows with dummy fingers, the mirror legs are interdigitated, the two trim banks form one MIM array with a dummy ring, and BL and BLB run mirrored on metal2 down the middle. `doc/notes/sense_core_layout.rst` describes it, with the extracted loads and the rework that the extraction forced. The picture is drawn from the GDS by `doc/figures/plot_layout.py` (run with `$PYTHON_EXE`, which has the klayout module).

![sense core layout](doc/notes/sense_core_layout.png)

The sense core is a leaf cell with its layout in both configurations, so every row simulates it extracted (capacitance only), and `signoff/sense_core.toml` adds its DRC (KLayout and Magic), LVS and the extracted sense time at ss. The array, the wordline drivers, the delay chain, column IO and the bias block stay schematic.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits |
| `rtl/` | the controller, its select latch, their top for the flow and the `d_cosim` wrapper |
| `model/` | the sense model, its parameter extraction, error rate and sweep |
| `flow/` | the controller's flow script, its configuration, constraints and report reader |
| `tb/` | controller testbench, bench tops for the read and calibration decks, co-simulation tests |
| `benches/` | ngspice decks, bench parts and measurement scripts |
| `tests/` | tests of the measurement scripts, their cases and the planted faults |
| `layout/` | Magic Tcl scripts of the sense core |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, controller, design notes, the figures and their scripts |
