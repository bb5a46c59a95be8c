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

The figures below come from `make test` (`signoff run signoff/varsel.toml`)
on 2026-12-23. They are schematic figures: every block is transistors with
estimated wire loads and the parasitic estimates of the planned geometry
(`layout/estimates.py`). Nothing is drawn or extracted yet, and the
Verilog-A model is not built. Worst is the worst value over the corners tt,
ss_hot, ss_cold and ff_cold, or over 20 fixed-seed mismatch samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 18.76 dB | ss_hot |
| High-gain NF at 60 GHz, switch included | at most 7.5 dB | 7.35 dB | ss_hot |
| High-gain S11, 57 to 64 GHz | at most -8 dB | -9.86 dB | ff_cold |
| Low-gain S11, 57 to 64 GHz | at most -8 dB | -10.00 dB | ff_cold |
| Transmit isolation at 60 GHz | at least 15 dB | 17.63 dB | ss_hot (own check, see below) |
| Gain step at 60 GHz | 8 to 14 dB | 8.95 to 12.72 dB | ss_hot, ff_cold |
| Rollett K, 1 to 110 GHz, high gain and low gain | above 1 | 3.67, 3.07 | ff_cold |
| abs(Delta), 1 to 110 GHz, both modes | below 1 | 0.941 | every corner |
| Whole arm, tone gain in the time domain, high gain | at least 12 dB | 18.80 dB (21.49 at tt) | ss_hot |
| Supply power, high gain, tt | at most 26 mW | 17.52 mW | tt |
| Power, gain and NF over bias mismatch | 26 mW, 12 dB, 7.5 dB | 22.21 mW, 19.01 dB, 5.69 dB | tt samples |
| NF at tt (stretch) | at most 6 dB | 5.28 dB | tt |

The model rows (agreement within 1 dB, low-gain P1dB) are not measured,
because the model is not built. signoff/pending lists every row and part
that is still open, with its reason.

## Drawn core

The T/R switch is drawn and clean in DRC and LVS, and the isolation bench
runs on its extracted netlist in both configurations. With the estimates
read from its drawing, its transmit isolation is 17.52 dB at ss_hot, the
worst corner. The drawn-core note gives
the drawn return path, the extracted couplings and the results at every
corner. The first cascode stage and the bias mirror are drawn too, and
the arm simulates their extracted netlists.

## Commands

| Command | What it does |
|---|---|
| `make test` | pytest, the isolation check, stage currents at every corner, then `signoff run signoff/varsel.toml` |
| `make sim` | the main benches at tt, with their figures |
| `make tables` | the sizing tables of sg13_lv_nmos and npn13G2 (doc/tables.rst, doc/plots/) |
| `make estimates` | draws and extracts the switch, then regenerates cells/varsel_estimates.sp from its drawing, its extracted coupling and layout/geometry.toml |
| `make cds-bounds` | runs the sp bench at every corner with the Cds remainder at both ends of its uncertainty (runs/cds_bounds.md) |
| `make layout` | draws the core's leaves into build/gds (varsel_trsw, varsel_lna1, varsel_bias) from the kit's PCells |
| `make kit-rules` | measures LU.b and the wide-line spacing rules on every drawn leaf |
| `make layout-plot` | doc/plots/varsel_trsw_layout.png, varsel_lna1_layout.png and varsel_bias_layout.png |

`make test` is the test command, and `.ci/run` calls it on a clean clone.

## Tools

- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`).
- Python 3.11 with the packages of requirements.txt, installed into `.venv`
  by `make venv`.
- KLayout 0.30 for the kit's PCells, and the EDA python (`$PYTHON_EXE`,
  default /opt/eda/bin/python3) with its klayout module for `make kit-rules`.
- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
  that failed is on signoff/pending.

The tx_isolation row cannot be judged by signoff as it stands. Its corners
set a supply, and the isolation bench holds the switch and its return alone,
so signoff stops before it simulates. `python -m varsel.isolation` runs the
same bench at every corner of the locked limits and holds it to the same
limit. The row stays on signoff/pending with a reason that starts with
'tool:'.
