# S11 at both ends of the Cds remainder

Made by `make cds-bounds` (varsel/cds_bounds.py) on 2026-12-24: extracted switch, schematic rest, no mismatch samples.
Each end's estimates are written by `layout/estimates.py --cds low` or `--cds high` into build/cds_bounds/, and the sp bench runs with them through a copy of signoff/varsel.toml whose sp deck includes them. The low and high ends move the Cds estimate down and up by its own top-face fringe term, since the method leaves out a bottom-face fringe of about the same size and may overstate the top one.

- Cds estimate 21.99 fF (127 strip pairs 16.85 fF, buses 5.14 fF; top-face fringe 7.21 fF)
- ANT to SRC in the extraction 38.08 fF; remainder carried 0.00 fF (low 0.00 fF, high 0.00 fF)

Both ends carry the same Cds, so the two estimates differ only in their comments and each corner gives the same figures twice.

| Corner | Cds end | hg_s11_db | lg_s11_db |
|---|---|---|---|
| tt | low | -10.898 | -10.635 |
| tt | high | -10.898 | -10.635 |
| ss_hot | low | -11.143 | -10.856 |
| ss_hot | high | -11.143 | -10.856 |
| ss_cold | low | -11.891 | -11.994 |
| ss_cold | high | -11.891 | -11.994 |
| ff_cold | low | -9.815 | -9.380 |
| ff_cold | high | -9.815 | -9.380 |

Commands:

- `signoff sim build/cds_bounds/varsel_cds_low.toml sp --corner tt --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_high.toml sp --corner tt --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_low.toml sp --corner ss_hot --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_high.toml sp --corner ss_hot --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_low.toml sp --corner ss_cold --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_high.toml sp --corner ss_cold --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_low.toml sp --corner ff_cold --samples 0`
- `signoff sim build/cds_bounds/varsel_cds_high.toml sp --corner ff_cold --samples 0`
