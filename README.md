# brasense

brasense is a one-column 1T1C eDRAM read path on SKY130: 16 MIM cells behind thick-oxide access devices, a level-shifting wordline driver, a half-charged dummy reference, precharge and equalize, an NMOS latch with PMOS restore, a two-level constant-current drive and a 5-bit MIM offset trim set by a SystemVerilog SAR at start-up.

## Status

No block is signed off yet. Every row of the specification stands in `signoff/pending` with its reason, and no figure has been measured on a committed bench.

## Use

The project needs `signoff`, the sign-off command, on the PATH. Only a run whose last line is SIGNOFF PASS is signed off.

```
make test       # the project's own tests
make signoff    # signoff run signoff/brasense.toml
```
