# Linearity at 60 GHz

Made by `make linearity` (varsel/linearity.py) on 2026-12-24, at tt, with varsel_trsw, varsel_lna1, varsel_bias extracted (capacitance), the rest schematic (varsel_lna2, varsel_gainmode, varsel_coil).
The transistor arm ran through a full power sweep (`signoff sim sweeps/varsel_sweeps.toml linearity --corner tt --samples 0 --out build/signoff/linearity_tt`), and the model bench ran
once (`signoff sim signoff/varsel.toml model --corner tt --samples 0 --out build/signoff/linearity_model_tt`), as CI runs it. The model's P1dB is read from its own power sweep, and
its tanh knee was set from the few transistor levels that the model bench simulates.

| Mode | Transistors, full sweep | Transistors, model bench levels | Model | Model less full sweep | Stage 1's compression at the full sweep's P1dB |
|---|---|---|---|---|---|
| high gain | -25.35 dBm | -25.45 dBm | -25.43 dBm | -0.08 dB | 0.34 dB |
| low gain | -16.88 dBm | -16.89 dBm | -16.89 dBm | -0.00 dB | 0.19 dB |

The model's input P1dB is within 1 dB of the full sweep's in both modes.

## Stage 1 at the knee

Q2's least Vce is read over the DFT window at the sweep level nearest each knee. The interstage is the tone amplitude at stage 1's collector with -12 dBm into the arm. The slow corners ran as `signoff sim sweeps/varsel_sweeps.toml linearity --corner ss_hot --samples 0 --out build/signoff/linearity_ss_hot` and the same at ss_cold.

| Corner | Mode | Input P1dB, transistors | Q2's least Vce at the knee | Interstage at -12 dBm |
|---|---|---|---|---|
| tt | high gain | -25.35 dBm | 0.734 V | 0.415 V peak |
| tt | low gain | -16.88 dBm | 0.508 V | 0.605 V peak |
| ss_hot | high gain | -21.66 dBm | 0.811 V | 0.296 V peak |
| ss_hot | low gain | -13.36 dBm | 0.575 V | 0.392 V peak |
| ss_cold | high gain | -24.63 dBm | 0.807 V | 0.371 V peak |
| ss_cold | low gain | -15.32 dBm | 0.561 V | 0.500 V peak |

## Full sweep

Gain is output less input power. Compression is taken from the lowest level's gain.

| Mode | Input (dBm) | Output (dBm) | Gain (dB) | Compression (dB) |
|---|---|---|---|---|
| high gain | -40 | -16.57 | 23.43 | 0.00 |
| high gain | -35 | -11.63 | 23.37 | 0.06 |
| high gain | -30 | -6.82 | 23.18 | 0.25 |
| high gain | -29 | -5.89 | 23.11 | 0.32 |
| high gain | -28 | -5.00 | 23.00 | 0.43 |
| high gain | -27 | -4.14 | 22.86 | 0.57 |
| high gain | -26 | -3.37 | 22.63 | 0.80 |
| high gain | -25 | -2.70 | 22.30 | 1.13 |
| high gain | -24 | -2.13 | 21.87 | 1.56 |
| high gain | -23 | -1.65 | 21.35 | 2.08 |
| high gain | -22 | -1.25 | 20.75 | 2.68 |
| high gain | -21 | -0.91 | 20.09 | 3.34 |
| high gain | -20 | -0.60 | 19.40 | 4.03 |
| high gain | -19 | -0.31 | 18.69 | 4.74 |
| high gain | -18 | -0.03 | 17.97 | 5.46 |
| high gain | -17 | 0.25 | 17.25 | 6.18 |
| high gain | -16 | 0.52 | 16.52 | 6.91 |
| high gain | -15 | 0.76 | 15.76 | 7.67 |
| high gain | -14 | 0.97 | 14.97 | 8.46 |
| high gain | -13 | 1.15 | 14.15 | 9.28 |
| high gain | -12 | 1.27 | 13.27 | 10.16 |
| high gain | -11 | 1.35 | 12.35 | 11.08 |
| high gain | -10 | 1.42 | 11.41 | 12.02 |
| low gain | -40 | -27.73 | 12.27 | 0.00 |
| low gain | -35 | -22.74 | 12.26 | 0.01 |
| low gain | -30 | -17.77 | 12.23 | 0.03 |
| low gain | -25 | -12.85 | 12.15 | 0.12 |
| low gain | -22 | -9.98 | 12.02 | 0.25 |
| low gain | -21 | -9.06 | 11.94 | 0.32 |
| low gain | -20 | -8.15 | 11.85 | 0.42 |
| low gain | -19 | -7.28 | 11.72 | 0.55 |
| low gain | -18 | -6.46 | 11.54 | 0.73 |
| low gain | -17 | -5.70 | 11.30 | 0.97 |
| low gain | -16 | -5.02 | 10.98 | 1.29 |
| low gain | -15 | -4.45 | 10.55 | 1.71 |
| low gain | -14 | -3.96 | 10.04 | 2.23 |
| low gain | -13 | -3.57 | 9.43 | 2.84 |
| low gain | -12 | -3.26 | 8.74 | 3.52 |
| low gain | -11 | -3.00 | 8.00 | 4.26 |
| low gain | -10 | -2.79 | 7.21 | 5.05 |
| low gain | -9 | -2.53 | 6.47 | 5.80 |
| low gain | -8 | -2.17 | 5.83 | 6.44 |
| low gain | -7 | -1.76 | 5.24 | 7.02 |
| low gain | -6 | -1.35 | 4.65 | 7.61 |
| low gain | -5 | -0.97 | 4.03 | 8.23 |
| low gain | -4 | -0.63 | 3.37 | 8.89 |
| low gain | -3 | -0.30 | 2.70 | 9.57 |
| low gain | -2 | 0.01 | 2.01 | 10.25 |
| low gain | -1 | 0.33 | 1.33 | 10.94 |
| low gain | 0 | 0.64 | 0.64 | 11.63 |
