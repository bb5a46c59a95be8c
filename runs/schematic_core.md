# Schematic core before drawing

This record gives the arm with the core as schematics, for comparison with the
extracted figures of the signoff runs. It was run once, on 2026-12-23, in a
separate checkout of main in which the switch, stage 1, the top cell and the
estimates were taken back to commit 8b8bb3c (before the core was drawn):
schematic varsel_trsw and varsel_lna1 with their wire loads, Lsh 74.7 pH and
Lin 106 pH as tuned for the schematic, and the estimates of the planned
geometry (Cds 38.6 fF, two cas1 plates). The bias block, the gain-mode cell
and stage 2 are those of main at the time, with the averaged bias.

Commands, from that checkout:

- `signoff sim signoff/varsel.toml sp nf iso --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 0 -j 4`
- `signoff sim signoff/varsel.toml nf sp --corner tt,ss_hot,ss_cold,ff_cold --schematic --samples 20 -j 4`

Figures as printed:

```
sp tt: hg_gain_db=19.853, hg_s11_db=-10.427, hg_k_min=18.246, hg_delta_max=0.9416, lg_gain_db=7.9928, lg_s11_db=-10.316, lg_k_min=26.217, lg_delta_max=0.9416, gain_step_db=11.86
sp ss_hot: hg_gain_db=18.168, hg_s11_db=-11.973, hg_k_min=32.77, hg_delta_max=0.9414, lg_gain_db=7.9555, lg_s11_db=-11.699, lg_k_min=47.104, lg_delta_max=0.9414, gain_step_db=10.213
sp ss_cold: hg_gain_db=21.122, hg_s11_db=-11.008, hg_k_min=19.577, hg_delta_max=0.9412, lg_gain_db=10.245, lg_s11_db=-10.748, lg_k_min=28.965, lg_delta_max=0.9412, gain_step_db=10.878
sp ff_cold: hg_gain_db=19.931, hg_s11_db=-9.5338, hg_k_min=10.958, hg_delta_max=0.9411, lg_gain_db=6.9634, lg_s11_db=-9.4628, lg_k_min=15.79, lg_delta_max=0.9411, gain_step_db=12.968
nf tt: hg_nf_db=4.1223, lg_nf_db=5.8742, hg_noise1_pct=12.65, hg_noise2_pct=12.65, hg_noise3_pct=9.34, hg_noise4_pct=8.81, hg_noise5_pct=8.81
nf ss_hot: hg_nf_db=5.7891, lg_nf_db=7.5783, hg_noise1_pct=15.99, hg_noise2_pct=15.99, hg_noise3_pct=8.19, hg_noise4_pct=8.19, hg_noise5_pct=8.19
nf ss_cold: hg_nf_db=4.0552, lg_nf_db=5.3144, hg_noise1_pct=14.42, hg_noise2_pct=14.42, hg_noise3_pct=8.96, hg_noise4_pct=8.96, hg_noise5_pct=8.96
nf ff_cold: hg_nf_db=2.9792, lg_nf_db=4.826, hg_noise1_pct=12.94, hg_noise2_pct=10.91, hg_noise3_pct=9.51, hg_noise4_pct=9.51, hg_noise5_pct=8.6
iso tt: isolation_db=19.348
iso ss_hot: isolation_db=17.625
iso ss_cold: isolation_db=18.866
iso ff_cold: isolation_db=20.398
row hg_gain_mismatch, met on the schematic: 16.8571 dB (at least 12) at ss_hot sample 16; 80 values from 16.857 to 21.916
row hg_nf_mismatch, met on the schematic: 5.9625 dB (at most 7.5) at ss_hot sample 14; 80 values from 2.9096 to 5.9625
row gain_step_mismatch, met on the schematic: 13.3658 dB (at least 8, at most 14) at ff_cold sample 14; 80 values from 9.4642 to 13.366
```
