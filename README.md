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
  brasense_ctrl (SystemVerilog): SAR trim at start-up, row and dummy decode, data polarity
```

## Results

Figures from the schematic (every block as transistors, the controller in Icarus through `d_cosim`), run by `signoff run signoff/brasense.toml`. Each names its bench and corner; the limits are the specification's.

@RESULTS@

Rows not met yet, and parts not built yet, stand in `signoff/pending` with their reasons and best figures.

## Use

The project needs `signoff`, the sign-off command, on the PATH, with ngspice 45 (with `d_cosim`), Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and Python 3 with numpy and scipy. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

```
make            # builds the co-simulation images and runs the read bench at typical
make test       # the project's own tests (controller testbench, co-simulation smoke, missing .vvp, measurement scripts)
.ci/run         # installs what it needs, runs make test, then signoff run on each configuration
```

`make read`, `make sense` and `make cal` run one bench at `CORNER` (default tt) through `signoff sim`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDWL, VDDSA, VDDTC, VDDIO | supply | 1.62 V to 1.98 V | wordline drivers, sense core, delay chain, column IO |
| VPP | supply | 3.0 V to 3.6 V | wordline high level |
| VSS | supply | 0 V | ground |
| VBLP_T, VBLP_C | supply | VDD/2 | precharge level of BL and BLB |
| IREF | input | 10 uA into the pin | mirror reference of the current drive and the delay chain |
| PRE, EQ | input | VDD logic | precharge and equalize, high from 18 ns to 3 ns of the next cycle |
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
@BENCHES@

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits |
| `rtl/` | the controller and its `d_cosim` wrapper |
| `tb/` | controller testbench, bench tops for the read and calibration decks, co-simulation tests |
| `benches/` | ngspice decks, bench parts and measurement scripts |
| `tests/` | tests of the measurement scripts, their cases and the planted faults |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, controller, design notes |
