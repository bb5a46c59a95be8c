# Crossings

Made by `make crossings` (varsel/crossings.py) on 2026-12-23, schematic netlists
with the parasitic estimates, no mismatch samples. Each block's shortest bench runs once at each
crossing. Rows are judged against the specification's limits as if the crossing were a corner.

## ff_hot_low

ff transistors, hbt bcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 18.037
  - row tx_isolation, met on the schematic: 18.0366 dB (at least 15) at ff_hot_low
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 18.246, hg_s11_db = -10.076, hg_k_min = 12.719, hg_delta_max = 0.9541, lg_gain_db = 5.6847, lg_s11_db = -10.151, lg_k_min = 14.919, lg_delta_max = 0.9541, gain_step_db = 12.561
  - row hg_gain, met on the schematic: 18.2459 dB (at least 12) at ff_hot_low
  - row hg_s11, met on the schematic: -10.0756 dB (at most -8) at ff_hot_low
  - row lg_s11, met on the schematic: -10.1513 dB (at most -8) at ff_hot_low
  - row gain_step, met on the schematic: 12.5612 dB (at least 8, at most 14) at ff_hot_low
  - row hg_k, met on the schematic: 12.7186 (at least 1) at ff_hot_low
  - row hg_delta, met on the schematic: 0.9541 (at most 1) at ff_hot_low
  - row lg_k, met on the schematic: 14.9194 (at least 1) at ff_hot_low
  - row lg_delta, met on the schematic: 0.9541 (at most 1) at ff_hot_low
- nf (the whole arm in high gain): hg_nf_db = 4.727, lg_nf_db = 6.8903, hg_noise1_pct = 12.75, hg_noise2_pct = 12.75, hg_noise3_pct = 12.62, hg_noise4_pct = 9.44, hg_noise5_pct = 7.47
  - row hg_nf, met on the schematic: 4.727 dB (at most 7.5) at ff_hot_low
  - row hg_nf_typical, met on the schematic: 4.727 dB (at most 6) at ff_hot_low (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 20.458, hg_stage1_ma = 5.1311, hg_stage2_ma = 3.0544, hg_bias_ma = 2.5428, hg_vce_min_v = 0.7572, hg_vce_q1_v = 1.0765, hg_vce_q2_v = 0.7572, hg_vce_q3h_v = 1.0805, hg_vce_q4_v = 0.7725, lg_power_mw = 19.692, lg_stage1_ma = 5.1318, lg_stage2_ma = 2.6483, lg_bias_ma = 2.545, lg_vce_min_v = 0.7572, lg_vce_q1_v = 1.0766, lg_vce_q2_v = 0.7572, lg_vce_q3l_v = 0.9576, lg_vce_q4_v = 0.7696
  - row hg_power, met on the schematic: 20.458 mW (at most 26) at ff_hot_low (not bound here: stretch or typical only)

## ss_passive_bcs

ss transistors, hbt wcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 17.489
  - row tx_isolation, met on the schematic: 17.489 dB (at least 15) at ss_passive_bcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 16.727, hg_s11_db = -11.054, hg_k_min = 27.71, hg_delta_max = 0.9542, lg_gain_db = 6.0721, lg_s11_db = -11.019, lg_k_min = 40.544, lg_delta_max = 0.9542, gain_step_db = 10.655
  - row hg_gain, met on the schematic: 16.7269 dB (at least 12) at ss_passive_bcs
  - row hg_s11, met on the schematic: -11.0539 dB (at most -8) at ss_passive_bcs
  - row lg_s11, met on the schematic: -11.0186 dB (at most -8) at ss_passive_bcs
  - row gain_step, met on the schematic: 10.6547 dB (at least 8, at most 14) at ss_passive_bcs
  - row hg_k, met on the schematic: 27.7103 (at least 1) at ss_passive_bcs
  - row hg_delta, met on the schematic: 0.9542 (at most 1) at ss_passive_bcs
  - row lg_k, met on the schematic: 40.5436 (at least 1) at ss_passive_bcs
  - row lg_delta, met on the schematic: 0.9542 (at most 1) at ss_passive_bcs
- nf (the whole arm in high gain): hg_nf_db = 6.3302, lg_nf_db = 8.2451, hg_noise1_pct = 17.46, hg_noise2_pct = 17.46, hg_noise3_pct = 7.54, hg_noise4_pct = 7.47, hg_noise5_pct = 7.47
  - row hg_nf, met on the schematic: 6.3302 dB (at most 7.5) at ss_passive_bcs
  - row hg_nf_typical, missed on the schematic: 6.3302 dB (at most 6) at ss_passive_bcs (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 19.832, hg_stage1_ma = 4.9071, hg_stage2_ma = 2.9459, hg_bias_ma = 2.5449, hg_vce_min_v = 0.817, hg_vce_q1_v = 0.9615, hg_vce_q2_v = 0.875, hg_vce_q3h_v = 1.0376, hg_vce_q4_v = 0.817, lg_power_mw = 19.133, lg_stage1_ma = 4.9076, lg_stage2_ma = 2.5764, lg_bias_ma = 2.546, lg_vce_min_v = 0.8103, lg_vce_q1_v = 0.9616, lg_vce_q2_v = 0.875, lg_vce_q3l_v = 0.9209, lg_vce_q4_v = 0.8103
  - row hg_power, met on the schematic: 19.832 mW (at most 26) at ss_passive_bcs (not bound here: stretch or typical only)

## ff_passive_wcs

ff transistors, hbt bcs, res wcs, cap wcs, 2.1 V, -20 C, vlogic 1.26 V

- iso (varsel_trsw): isolation_db = 20.326
  - row tx_isolation, met on the schematic: 20.3256 dB (at least 15) at ff_passive_wcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 23.389, hg_s11_db = -10.115, hg_k_min = 5.5098, hg_delta_max = 0.9526, lg_gain_db = 10.481, lg_s11_db = -9.5095, lg_k_min = 5.4549, lg_delta_max = 0.9526, gain_step_db = 12.908
  - row hg_gain, met on the schematic: 23.3885 dB (at least 12) at ff_passive_wcs
  - row hg_s11, met on the schematic: -10.115 dB (at most -8) at ff_passive_wcs
  - row lg_s11, met on the schematic: -9.5095 dB (at most -8) at ff_passive_wcs
  - row gain_step, met on the schematic: 12.9076 dB (at least 8, at most 14) at ff_passive_wcs
  - row hg_k, met on the schematic: 5.5098 (at least 1) at ff_passive_wcs
  - row hg_delta, met on the schematic: 0.9526 (at most 1) at ff_passive_wcs
  - row lg_k, met on the schematic: 5.4549 (at least 1) at ff_passive_wcs
  - row lg_delta, met on the schematic: 0.9526 (at most 1) at ff_passive_wcs
- nf (the whole arm in high gain): hg_nf_db = 3.1887, lg_nf_db = 4.2452, hg_noise1_pct = 15.35, hg_noise2_pct = 12.09, hg_noise3_pct = 11.1, hg_noise4_pct = 11.1, hg_noise5_pct = 7.8
  - row hg_nf, met on the schematic: 3.1887 dB (at most 7.5) at ff_passive_wcs
  - row hg_nf_typical, met on the schematic: 3.1887 dB (at most 6) at ff_passive_wcs (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 23.267, hg_stage1_ma = 5.3554, hg_stage2_ma = 3.1431, hg_bias_ma = 2.5386, hg_vce_min_v = 0.8223, hg_vce_q1_v = 1.2003, hg_vce_q2_v = 0.8223, hg_vce_q3h_v = 1.1973, hg_vce_q4_v = 0.8495, lg_power_mw = 22.265, lg_stage1_ma = 5.3557, lg_stage2_ma = 2.6633, lg_bias_ma = 2.5412, lg_vce_min_v = 0.8223, lg_vce_q1_v = 1.2006, lg_vce_q2_v = 0.8223, lg_vce_q3l_v = 1.0507, lg_vce_q4_v = 0.8493
  - row hg_power, met on the schematic: 23.2665 mW (at most 26) at ff_passive_wcs (not bound here: stretch or typical only)

## Misses

None.
