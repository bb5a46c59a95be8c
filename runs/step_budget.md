# Gain step budget

Made by `make step-budget` (varsel/step_budget.py) on 2026-12-25, with the drawn leaves but stage 2 extracted (capacitance), stage 2 from its probed schematic with no wire loads, and the coils schematic. It ran `signoff sim sweeps/varsel_sweeps.toml step_budget --corner ss_hot,ff_cold --out build/signoff/step_budget` on a scratch copy of the project whose stage 2 has a 0 V sense source in Q3h's and Q3l's base leads, the only change. Each corner has its nominal run and 20 bias-mismatch samples.

The base-current ratio is Q3h's AC base current in high gain over Q3l's in low gain, with the arm driven from a 50 ohm source, so stage 1's tank is the source and both branches and their feeds load it. The S21 step is the same run's output in high gain over low gain.

| Corner | Frequency | Base-current ratio, nominal | Least of the samples | S21 step, nominal | Least of the samples | Greatest of the samples |
|---|---|---|---|---|---|---|
| ss_hot | 57 GHz | 11.51 dB | 10.70 dB | 11.31 dB | 10.82 dB | 11.98 dB |
| ss_hot | 60 GHz | 11.23 dB | 10.38 dB | 10.81 dB | 10.41 dB | 11.26 dB |
| ss_hot | 64 GHz | 11.69 dB | 10.60 dB | 11.01 dB | 10.42 dB | 11.54 dB |
| ff_cold | 57 GHz | 10.56 dB | 9.85 dB | 12.43 dB | 11.79 dB | 13.06 dB |
| ff_cold | 60 GHz | 9.73 dB | 9.06 dB | 11.35 dB | 10.88 dB | 12.08 dB |
| ff_cold | 64 GHz | 9.01 dB | 8.12 dB | 10.33 dB | 9.97 dB | 11.35 dB |
