# Linearity at 60 GHz

Made by `make linearity` (varsel/linearity.py) on 2026-12-25, at tt, with varsel_trsw, varsel_lna1, varsel_lna2, varsel_bias, varsel_gainmode extracted (capacitance), the rest schematic (varsel_coil).
The transistor arm ran through a full power sweep (`signoff sim sweeps/varsel_sweeps.toml linearity --corner tt --samples 0 --out build/signoff/linearity_tt`), and the model bench ran
once (`signoff sim signoff/varsel.toml model --corner tt --samples 0 --out build/signoff/linearity_model_tt`), as CI runs it. The model's P1dB is read from its own power sweep. It is
the composition of the block models, each block's knee fitted from its own tone run with the rest
of the arm after its cut as its load; no knee is read from the transistor arm.

| Mode | Transistors, full sweep | Transistors, model bench levels | Model | Model less full sweep | Stage 1's compression at the full sweep's P1dB |
|---|---|---|---|---|---|
| high gain | -24.69 dBm | -24.78 dBm | -24.90 dBm | -0.21 dB | 0.32 dB |
| low gain | -13.52 dBm | -13.55 dBm | -13.73 dBm | -0.21 dB | 0.06 dB |

The model's input P1dB is within 1 dB of the full sweep's in both modes.

## Stage 1 at the knee

Q2's least Vce is read over the DFT window at the sweep level nearest each knee. The interstage is the tone amplitude at stage 1's collector with -12 dBm into the arm. The other corners ran as `signoff sim sweeps/varsel_sweeps.toml linearity --corner ss_hot --samples 0 --out build/signoff/linearity_ss_hot` and the same at ss_cold and ff_cold.

| Corner | Mode | Input P1dB, transistors | Q2's least Vce at the knee | Interstage at -12 dBm |
|---|---|---|---|---|
| tt | high gain | -24.69 dBm | 0.742 V | 0.414 V peak |
| tt | low gain | -13.52 dBm | 0.372 V | 0.630 V peak |
| ss_hot | high gain | -21.02 dBm | 0.806 V | 0.306 V peak |
| ss_hot | low gain | -11.04 dBm | 0.458 V | 0.428 V peak |
| ss_cold | high gain | -24.09 dBm | 0.805 V | 0.382 V peak |
| ss_cold | low gain | -12.28 dBm | 0.396 V | 0.535 V peak |
| ff_cold | high gain | -25.98 dBm | 0.719 V | 0.499 V peak |
| ff_cold | low gain | -14.98 dBm | 0.294 V | 0.790 V peak |

## Full sweep

Gain is output less input power. Compression is taken from the lowest level's gain.

| Mode | Input (dBm) | Output (dBm) | Gain (dB) | Compression (dB) |
|---|---|---|---|---|
| high gain | -40 | -18.07 | 21.93 | 0.00 |
| high gain | -35 | -13.13 | 21.87 | 0.06 |
| high gain | -30 | -8.32 | 21.68 | 0.25 |
| high gain | -29 | -7.40 | 21.60 | 0.33 |
| high gain | -28 | -6.50 | 21.50 | 0.43 |
| high gain | -27 | -5.62 | 21.38 | 0.55 |
| high gain | -26 | -4.78 | 21.22 | 0.71 |
| high gain | -25 | -3.99 | 21.01 | 0.92 |
| high gain | -24 | -3.27 | 20.73 | 1.21 |
| high gain | -23 | -2.66 | 20.34 | 1.59 |
| high gain | -22 | -2.13 | 19.87 | 2.06 |
| high gain | -21 | -1.67 | 19.33 | 2.60 |
| high gain | -20 | -1.25 | 18.75 | 3.19 |
| high gain | -19 | -0.87 | 18.13 | 3.80 |
| high gain | -18 | -0.52 | 17.48 | 4.45 |
| high gain | -17 | -0.19 | 16.81 | 5.12 |
| high gain | -16 | 0.11 | 16.11 | 5.82 |
| high gain | -15 | 0.38 | 15.38 | 6.55 |
| high gain | -14 | 0.61 | 14.61 | 7.32 |
| high gain | -13 | 0.79 | 13.79 | 8.14 |
| high gain | -12 | 0.93 | 12.93 | 9.00 |
| high gain | -11 | 1.01 | 12.01 | 9.92 |
| high gain | -10 | 1.05 | 11.05 | 10.88 |
| low gain | -40 | -29.96 | 10.04 | 0.00 |
| low gain | -35 | -24.97 | 10.03 | 0.00 |
| low gain | -30 | -19.98 | 10.02 | 0.02 |
| low gain | -25 | -15.03 | 9.97 | 0.07 |
| low gain | -22 | -12.09 | 9.91 | 0.13 |
| low gain | -21 | -11.13 | 9.87 | 0.17 |
| low gain | -20 | -10.17 | 9.83 | 0.21 |
| low gain | -19 | -9.23 | 9.77 | 0.27 |
| low gain | -18 | -8.30 | 9.70 | 0.34 |
| low gain | -17 | -7.39 | 9.61 | 0.43 |
| low gain | -16 | -6.51 | 9.49 | 0.54 |
| low gain | -15 | -5.66 | 9.34 | 0.69 |
| low gain | -14 | -4.85 | 9.15 | 0.89 |
| low gain | -13 | -4.10 | 8.90 | 1.14 |
| low gain | -12 | -3.44 | 8.56 | 1.48 |
| low gain | -11 | -2.90 | 8.10 | 1.93 |
| low gain | -10 | -2.49 | 7.51 | 2.53 |
| low gain | -9 | -2.14 | 6.86 | 3.17 |
| low gain | -8 | -1.77 | 6.23 | 3.81 |
| low gain | -7 | -1.42 | 5.58 | 4.46 |
| low gain | -6 | -1.09 | 4.91 | 5.13 |
| low gain | -5 | -0.80 | 4.20 | 5.83 |
| low gain | -4 | -0.53 | 3.47 | 6.57 |
| low gain | -3 | -0.28 | 2.72 | 7.32 |
| low gain | -2 | -0.04 | 1.96 | 8.08 |
| low gain | -1 | 0.17 | 1.17 | 8.86 |
| low gain | 0 | 0.37 | 0.37 | 9.67 |
