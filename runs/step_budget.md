# Gain step budget

Made by `make step-budget` (varsel/step_budget.py) on 2026-12-24, with varsel_trsw, varsel_lna1 and varsel_bias extracted (capacitance) and the rest schematic. It ran `signoff sim sweeps/varsel_sweeps.toml step_budget --corner ss_hot,ff_cold --out build/signoff/step_budget` on a scratch copy of the project whose stage 2 has a 0 V sense source in Q3h's and Q3l's base leads, the only change. Each corner has its nominal run and 20 bias-mismatch samples.

The base-current ratio is Q3h's AC base current in high gain over Q3l's in low gain, with the arm driven from a 50 ohm source, so stage 1's tank is the source and both branches and their feeds load it. The S21 step is the same run's output in high gain over low gain.

| Corner | Frequency | Base-current ratio, nominal | Least of the samples | S21 step, nominal | Least of the samples | Greatest of the samples |
|---|---|---|---|---|---|---|
| ss_hot | 57 GHz | 11.46 dB | 10.62 dB | 10.88 dB | 10.53 dB | 11.45 dB |
| ss_hot | 60 GHz | 11.68 dB | 10.74 dB | 10.83 dB | 10.21 dB | 11.41 dB |
| ss_hot | 64 GHz | 12.27 dB | 11.24 dB | 11.07 dB | 10.33 dB | 11.66 dB |
| ff_cold | 57 GHz | 9.92 dB | 9.07 dB | 11.66 dB | 11.40 dB | 12.18 dB |
| ff_cold | 60 GHz | 9.52 dB | 8.53 dB | 10.95 dB | 10.67 dB | 11.80 dB |
| ff_cold | 64 GHz | 10.82 dB | 9.08 dB | 11.88 dB | 10.37 dB | 13.18 dB |
