# Linearity at 60 GHz

Made by `make linearity` (varsel/linearity.py) on 2026-12-24, at tt, with varsel_trsw, varsel_lna1, varsel_bias extracted (capacitance), the rest schematic (varsel_lna2, varsel_gainmode, varsel_coil).
The transistor arm ran through a full power sweep (`signoff sim sweeps/varsel_sweeps.toml linearity --corner tt --samples 0 --out build/signoff/linearity_tt`), and the model bench ran
once (`signoff sim signoff/varsel.toml model --corner tt --samples 0 --out build/signoff/linearity_model_tt`), as CI runs it. The model's P1dB is read from its own power sweep, and
its tanh knee was set from the few transistor levels that the model bench simulates.

| Mode | Transistors, full sweep | Transistors, model bench levels | Model | Model less full sweep | Stage 1's compression at the full sweep's P1dB |
|---|---|---|---|---|---|
| high gain | -20.86 dBm | -20.92 dBm | -20.91 dBm | -0.05 dB | -0.06 dB |
| low gain | -12.44 dBm | -12.41 dBm | -12.40 dBm | +0.03 dB | 0.07 dB |

The model's input P1dB is within 1 dB of the full sweep's in both modes.

## Full sweep

Gain is output less input power. Compression is taken from the lowest level's gain.

| Mode | Input (dBm) | Output (dBm) | Gain (dB) | Compression (dB) |
|---|---|---|---|---|
| high gain | -40 | -19.12 | 20.88 | 0.00 |
| high gain | -35 | -14.14 | 20.86 | 0.02 |
| high gain | -30 | -9.22 | 20.78 | 0.10 |
| high gain | -29 | -8.25 | 20.75 | 0.13 |
| high gain | -28 | -7.29 | 20.71 | 0.17 |
| high gain | -27 | -6.34 | 20.66 | 0.22 |
| high gain | -26 | -5.40 | 20.60 | 0.28 |
| high gain | -25 | -4.49 | 20.51 | 0.37 |
| high gain | -24 | -3.60 | 20.40 | 0.49 |
| high gain | -23 | -2.76 | 20.24 | 0.64 |
| high gain | -22 | -1.93 | 20.07 | 0.81 |
| high gain | -21 | -1.09 | 19.91 | 0.98 |
| high gain | -20 | -0.29 | 19.71 | 1.17 |
| high gain | -19 | 0.46 | 19.46 | 1.42 |
| high gain | -18 | 1.06 | 19.06 | 1.82 |
| high gain | -17 | 1.48 | 18.48 | 2.40 |
| high gain | -16 | 1.83 | 17.83 | 3.05 |
| high gain | -15 | 2.14 | 17.14 | 3.74 |
| high gain | -14 | 2.43 | 16.43 | 4.45 |
| high gain | -13 | 2.71 | 15.71 | 5.17 |
| high gain | -12 | 2.96 | 14.96 | 5.93 |
| high gain | -11 | 3.16 | 14.16 | 6.72 |
| high gain | -10 | 3.31 | 13.31 | 7.57 |
| low gain | -40 | -31.15 | 8.85 | 0.00 |
| low gain | -35 | -26.15 | 8.85 | 0.00 |
| low gain | -30 | -21.16 | 8.84 | 0.01 |
| low gain | -25 | -16.18 | 8.82 | 0.04 |
| low gain | -22 | -13.22 | 8.78 | 0.08 |
| low gain | -21 | -12.24 | 8.76 | 0.10 |
| low gain | -20 | -11.27 | 8.73 | 0.12 |
| low gain | -19 | -10.30 | 8.70 | 0.16 |
| low gain | -18 | -9.35 | 8.65 | 0.20 |
| low gain | -17 | -8.41 | 8.59 | 0.26 |
| low gain | -16 | -7.49 | 8.51 | 0.35 |
| low gain | -15 | -6.61 | 8.39 | 0.46 |
| low gain | -14 | -5.76 | 8.24 | 0.62 |
| low gain | -13 | -4.99 | 8.01 | 0.84 |
| low gain | -12 | -4.29 | 7.71 | 1.15 |
| low gain | -11 | -3.68 | 7.32 | 1.53 |
| low gain | -10 | -3.09 | 6.91 | 1.95 |
| low gain | -9 | -2.46 | 6.54 | 2.32 |
| low gain | -8 | -1.84 | 6.16 | 2.70 |
| low gain | -7 | -1.23 | 5.77 | 3.08 |
| low gain | -6 | -0.61 | 5.39 | 3.47 |
| low gain | -5 | -0.11 | 4.89 | 3.97 |
| low gain | -4 | 0.28 | 4.28 | 4.58 |
| low gain | -3 | 0.63 | 3.63 | 5.22 |
| low gain | -2 | 1.00 | 3.00 | 5.86 |
| low gain | -1 | 1.41 | 2.41 | 6.44 |
| low gain | 0 | 1.81 | 1.81 | 7.05 |
