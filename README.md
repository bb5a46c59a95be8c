# VARSEL

VARSEL is the receive arm of a 60 GHz time-division-duplex front end in IHP
SG13G2, built as a hard macro. A shunt T/R switch of sg13_lv NMOS with
bootstrapped gates shorts the antenna node during transmit. Its source
return is series-resonated at 60 GHz by four cap_cmim plates, so the return
inductance that extraction cannot see is cancelled rather than budgeted. A
two-stage npn13G2 cascode LNA with two gain modes follows, biased from a
100 uA reference by replicas at each stage's current density. The coils are
lumped models with Q = 15 at 60 GHz.

```
               CTL                                              MODE
                |                                                 |
ANT ---+-----[ trsw ]----- Cdc --- Lin ---[ lna1 ]--- Cic ---[ lna2: Q3h | Q3l+Rdeg, Q4 ]--- Cout --- RFOUT
       |       |   |                        |  Le1, Lc1          |  Le2, Lc2
      Lsh     SRC  GND                      +------[ bias ]------+----[ gainmode ]
       |       |                                      |
      Csh     Cres (4 plates)                        IREF
       |       |
      GND     Rret + Lret (estimate) --- GND
```

## Results

The figures below are from `signoff run signoff/varsel.toml` and
`signoff run signoff/varsel_core.toml` (both in `make test`) on 2026-12-24.
The extracted column has the drawn core (varsel_trsw, varsel_lna1,
varsel_bias) as Magic's capacitance extraction, the rest of the arm as
schematics, and the parasitic estimates read from the drawn GDS. The
schematic column is the record of the arm with the core as schematics
before drawing, tuned for them, with the estimates of the planned geometry
(runs/schematic_core.md). Worst is the worst value over the corners tt,
ss_hot, ss_cold and ff_cold, or over 20 fixed-seed bias-mismatch samples at
each corner. The Verilog-A model is not built yet.

| Row | Limit | Schematic core | Extracted core | Where (extracted) |
|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 18.17 dB | 19.08 dB | ss_hot |
| High-gain NF at 60 GHz, switch included | at most 7.5 dB | 5.79 dB | 6.23 dB | ss_hot |
| High-gain S11, 57 to 64 GHz | at most -8 dB | -9.53 dB | -9.89 dB | ff_cold |
| Low-gain S11, 57 to 64 GHz | at most -8 dB | -9.46 dB | -9.93 dB | ff_cold |
| Transmit isolation at 60 GHz | at least 15 dB | 17.63 dB | 17.52 dB | ss_hot |
| Gain step at 60 GHz | 8 to 14 dB | 10.21 to 12.97 dB | 10.09 to 13.26 dB | ss_hot, ff_cold |
| Rollett K, 1 to 110 GHz, high gain and low gain | above 1 | 10.96, 15.79 | 7.11, 8.32 | ff_cold |
| abs(Delta), 1 to 110 GHz, both modes | below 1 | 0.942 | 0.9535 | tt |
| Whole arm, tone gain in the time domain, high gain | at least 12 dB | not run | 19.17 dB (20.88 at tt) | ss_hot |
| Supply power, high gain, tt | at most 26 mW | not run | 21.50 mW | tt |
| Power over bias mismatch, tt | at most 26 mW | not run | 22.68 mW | sample 17 |
| S21 over bias mismatch | at least 12 dB | 16.86 dB | 17.36 dB | ss_hot, sample 11 |
| NF over bias mismatch | at most 7.5 dB | 5.96 dB | 6.47 dB | ss_hot, sample 11 |
| Gain step over bias mismatch | 8 to 14 dB | 9.46 to 13.37 dB | 8.38 to 13.53 dB | ss_hot, ff_cold |
| NF at tt (stretch) | at most 6 dB | 4.12 dB | 4.49 dB | tt |

The schematic core was run before Q3l's interstage capacitor was set for
the final step spread, so its step figures are of 10 fF there. The core's
own configuration judges the isolation row on the extracted switch alone and
passes DRC, LVS and extraction of the three leaves (SIGNOFF PASS). The model
rows (agreement within 1 dB, low-gain P1dB) are not measured, because the
model is not built. signoff/pending lists every row and part that is still
open, with its reason.

Each stage's current and Vce at every corner are in the note Bias and gain
mode. In the same runs, with the core extracted, stage 1 runs 4.94 to
5.28 mA and stage 2 2.96 to 3.12 mA in high gain, and the TX tone settles
within 0.5 dB 1.8 to 2.7 ns after the CTL edge.

## Drawn core

The T/R switch, the first cascode stage and the bias mirror are drawn by
layout/core.py with gdstk on the kit's PCells, and each is clean in DRC and
LVS. The switch is 104.7 um by 59.6 um, stage 1 56.6 um by 46.2 um and the
bias block 153.5 um by 64.3 um. The drawn-core note gives the drawn return
path, the extracted couplings and the estimates read from the drawing.
layout/kit_rules.py measures LU.b and the wide-line spacing rules on every
drawn leaf.

## Commands

| Command | What it does |
|---|---|
| `make test` | pytest, the kit-rule measure, stage currents at every corner, then `signoff run` on signoff/varsel_core.toml and signoff/varsel.toml |
| `make sim` | the main benches at tt, with their figures |
| `make tables` | the sizing tables of sg13_lv_nmos and npn13G2 (doc/tables.rst, doc/plots/) |
| `make layout` | draws the core's leaves into build/gds from the kit's PCells |
| `make estimates` | draws and extracts the switch, then regenerates cells/varsel_estimates.sp from the drawn switch and stage 1, the extracted coupling and layout/geometry.toml |
| `make kit-rules` | measures LU.b and the wide-line spacing rules on every drawn leaf |
| `make layout-plot` | the layout pictures in doc/plots/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (runs/crossings.md), outside CI |
| `make cds-bounds` | the sp bench at every corner with the Cds remainder at both ends of its uncertainty (runs/cds_bounds.md), outside CI |
| `make touchstone` | the sp bench at every corner, written as S2P files of both modes in build/touchstone, outside CI |
| `make datasheet-plots` | fresh runs of the sp, nf_sweep (sweeps/varsel_sweeps.toml), iso and model benches, then the datasheet's plots in doc/plots/, outside CI |

`make test` is the test command, and `.ci/run` calls it on a clean clone.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`).
- Python 3.11 with the packages of requirements.txt, installed into `.venv`
  by `make venv`.
- KLayout 0.30 for the kit's PCells, and the EDA python (`$PYTHON_EXE`,
  default /opt/eda/bin/python3) with its klayout module for `make kit-rules`.
- `signoff`, the project's sign-off command, which runs DRC, LVS and
  extraction of the drawn leaves as well as the benches. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is on signoff/pending.
