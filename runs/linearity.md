# Linearity at 60 GHz

Made by `make linearity` (varsel/linearity.py) on 2026-12-24, at tt, with varsel_trsw, varsel_lna1, varsel_bias extracted (capacitance), the rest schematic (varsel_lna2, varsel_gainmode, varsel_coil).
The transistor arm ran through a full power sweep (`signoff sim sweeps/varsel_sweeps.toml linearity --corner tt --samples 0 --out build/signoff/linearity_tt`), and the model bench ran
once (`signoff sim signoff/varsel.toml model --corner tt --samples 0 --out build/signoff/linearity_model_tt`), as CI runs it. The model's P1dB is read from its own power sweep. It is
the composition of the block models, each block's knee fitted from its own tone run with the rest
of the arm after its cut as its load; no knee is read from the transistor arm.

| Mode | Transistors, full sweep | Transistors, model bench levels | Model | Model less full sweep | Stage 1's compression at the full sweep's P1dB |
|---|---|---|---|---|---|
| high gain | -24.74 dBm | -24.79 dBm | -25.36 dBm | -0.62 dB | 0.27 dB |
| low gain | -16.76 dBm | -16.76 dBm | -16.38 dBm | +0.38 dB | 0.19 dB |

The model's input P1dB is within 1 dB of the full sweep's in both modes.

## Stage 1 at the knee

Q2's least Vce is read over the DFT window at the sweep level nearest each knee. The interstage is the tone amplitude at stage 1's collector with -12 dBm into the arm. The other corners ran as `signoff sim sweeps/varsel_sweeps.toml linearity --corner ss_hot --samples 0 --out build/signoff/linearity_ss_hot` and the same at ss_cold and ff_cold.

| Corner | Mode | Input P1dB, transistors | Q2's least Vce at the knee | Interstage at -12 dBm |
|---|---|---|---|---|
| tt | high gain | -24.74 dBm | 0.733 V | 0.419 V peak |
| tt | low gain | -16.76 dBm | 0.507 V | 0.607 V peak |
| ss_hot | high gain | -21.22 dBm | 0.800 V | 0.300 V peak |
| ss_hot | low gain | -13.23 dBm | 0.574 V | 0.394 V peak |
| ss_cold | high gain | -24.25 dBm | 0.797 V | 0.375 V peak |
| ss_cold | low gain | -15.21 dBm | 0.559 V | 0.502 V peak |
| ff_cold | high gain | -26.17 dBm | 0.707 V | 0.512 V peak |
| ff_cold | low gain | -19.33 dBm | 0.456 V | 0.797 V peak |

## Full sweep

Gain is output less input power. Compression is taken from the lowest level's gain.

| Mode | Input (dBm) | Output (dBm) | Gain (dB) | Compression (dB) |
|---|---|---|---|---|
| high gain | -40 | -17.61 | 22.39 | 0.00 |
| high gain | -35 | -12.66 | 22.34 | 0.05 |
| high gain | -30 | -7.83 | 22.17 | 0.23 |
| high gain | -29 | -6.90 | 22.10 | 0.30 |
| high gain | -28 | -6.00 | 22.00 | 0.39 |
| high gain | -27 | -5.12 | 21.88 | 0.51 |
| high gain | -26 | -4.28 | 21.72 | 0.68 |
| high gain | -25 | -3.53 | 21.47 | 0.92 |
| high gain | -24 | -2.87 | 21.13 | 1.26 |
| high gain | -23 | -2.30 | 20.70 | 1.70 |
| high gain | -22 | -1.83 | 20.17 | 2.22 |
| high gain | -21 | -1.43 | 19.57 | 2.83 |
| high gain | -20 | -1.08 | 18.92 | 3.48 |
| high gain | -19 | -0.77 | 18.23 | 4.16 |
| high gain | -18 | -0.47 | 17.53 | 4.86 |
| high gain | -17 | -0.17 | 16.83 | 5.56 |
| high gain | -16 | 0.11 | 16.11 | 6.28 |
| high gain | -15 | 0.37 | 15.37 | 7.02 |
| high gain | -14 | 0.60 | 14.60 | 7.79 |
| high gain | -13 | 0.79 | 13.79 | 8.60 |
| high gain | -12 | 0.93 | 12.93 | 9.46 |
| high gain | -11 | 1.01 | 12.01 | 10.38 |
| high gain | -10 | 1.08 | 11.08 | 11.31 |
| low gain | -40 | -28.71 | 11.29 | 0.00 |
| low gain | -35 | -23.72 | 11.28 | 0.01 |
| low gain | -30 | -18.75 | 11.25 | 0.03 |
| low gain | -25 | -13.83 | 11.17 | 0.12 |
| low gain | -22 | -10.96 | 11.04 | 0.24 |
| low gain | -21 | -10.03 | 10.97 | 0.31 |
| low gain | -20 | -9.12 | 10.88 | 0.41 |
| low gain | -19 | -8.25 | 10.75 | 0.53 |
| low gain | -18 | -7.42 | 10.59 | 0.70 |
| low gain | -17 | -6.65 | 10.35 | 0.93 |
| low gain | -16 | -5.96 | 10.04 | 1.24 |
| low gain | -15 | -5.36 | 9.64 | 1.65 |
| low gain | -14 | -4.86 | 9.14 | 2.15 |
| low gain | -13 | -4.44 | 8.56 | 2.73 |
| low gain | -12 | -4.10 | 7.90 | 3.38 |
| low gain | -11 | -3.81 | 7.19 | 4.10 |
| low gain | -10 | -3.57 | 6.43 | 4.86 |
| low gain | -9 | -3.28 | 5.72 | 5.57 |
| low gain | -8 | -2.88 | 5.12 | 6.17 |
| low gain | -7 | -2.42 | 4.58 | 6.71 |
| low gain | -6 | -1.97 | 4.03 | 7.25 |
| low gain | -5 | -1.54 | 3.46 | 7.83 |
| low gain | -4 | -1.17 | 2.83 | 8.45 |
| low gain | -3 | -0.82 | 2.18 | 9.11 |
| low gain | -2 | -0.49 | 1.51 | 9.77 |
| low gain | -1 | -0.14 | 0.86 | 10.43 |
| low gain | 0 | 0.19 | 0.19 | 11.10 |
