# Gain step budget

Made by `make step-budget` (varsel/step_budget.py) on 2026-12-24, with varsel_trsw, varsel_lna1 and varsel_bias extracted (capacitance) and the rest schematic. It ran `signoff sim sweeps/varsel_sweeps.toml step_budget --corner ss_hot,ff_cold --out build/signoff/step_budget` on a scratch copy of the project whose stage 2 has a 0 V sense source in Q3h's and Q3l's base leads, the only change. Each corner has its nominal run and 20 bias-mismatch samples.

The base-current ratio is Q3h's AC base current in high gain over Q3l's in low gain, with the arm driven from a 50 ohm source, so stage 1's tank is the source and both branches and their feeds load it. The S21 step is the same run's output in high gain over low gain.

| Corner | Frequency | Base-current ratio, nominal | Least of the samples | S21 step, nominal | Least of the samples | Greatest of the samples |
|---|---|---|---|---|---|---|
| ss_hot | 57 GHz | 11.41 dB | 10.58 dB | 10.84 dB | 10.48 dB | 11.40 dB |
| ss_hot | 60 GHz | 11.67 dB | 10.71 dB | 10.83 dB | 10.18 dB | 11.39 dB |
| ss_hot | 64 GHz | 12.31 dB | 11.27 dB | 11.13 dB | 10.37 dB | 11.70 dB |
| ff_cold | 57 GHz | 9.92 dB | 9.09 dB | 11.63 dB | 11.37 dB | 12.17 dB |
| ff_cold | 60 GHz | 9.47 dB | 8.51 dB | 10.89 dB | 10.61 dB | 11.73 dB |
| ff_cold | 64 GHz | 10.74 dB | 9.00 dB | 11.82 dB | 10.30 dB | 13.15 dB |
