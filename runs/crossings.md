# Crossings

Made by `make crossings` (varsel/crossings.py) on 2026-12-24, with the drawn leaves
extracted (varsel_trsw, varsel_lna1, varsel_bias), the rest schematic, the parasitic estimates, and no
mismatch samples. Each block's shortest bench runs once at each crossing. Rows are judged against
the specification's limits as if the crossing were a corner. Vce below the 0.8 V headroom rule
of the design is listed too, although no row bounds it.

## ff_hot_low

ff transistors, hbt bcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 18.037
  - row tx_isolation, met on the schematic: 18.0366 dB (at least 15) at ff_hot_low
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 18.179, hg_s11_db = -10.082, hg_k_min = 12.709, hg_delta_max = 0.9541, lg_gain_db = 5.368, lg_s11_db = -10.159, lg_k_min = 15.128, lg_delta_max = 0.9541, gain_step_db = 12.811
  - row hg_gain, met on the schematic: 18.1791 dB (at least 12) at ff_hot_low
  - row hg_s11, met on the schematic: -10.0822 dB (at most -8) at ff_hot_low
  - row lg_s11, met on the schematic: -10.1586 dB (at most -8) at ff_hot_low
  - row gain_step, met on the schematic: 12.8112 dB (at least 8, at most 14) at ff_hot_low
  - row hg_k, met on the schematic: 12.709 (at least 1) at ff_hot_low
  - row hg_delta, met on the schematic: 0.9541 (at most 1) at ff_hot_low
  - row lg_k, met on the schematic: 15.1277 (at least 1) at ff_hot_low
  - row lg_delta, met on the schematic: 0.9541 (at most 1) at ff_hot_low
- nf (the whole arm in high gain): hg_nf_db = 4.7301, lg_nf_db = 7.039, hg_noise1_pct = 12.73, hg_noise2_pct = 12.73, hg_noise3_pct = 12.6, hg_noise4_pct = 9.43, hg_noise5_pct = 7.46
  - row hg_nf, met on the schematic: 4.7301 dB (at most 7.5) at ff_hot_low
  - row hg_nf_typical, met on the schematic: 4.7301 dB (at most 6) at ff_hot_low (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 20.456, hg_stage1_ma = 5.1302, hg_stage2_ma = 3.0541, hg_bias_ma = 2.5428, hg_vce_min_v = 0.7572, hg_vce_q1_v = 1.0765, hg_vce_q2_v = 0.7572, hg_vce_q3h_v = 1.0805, hg_vce_q4_v = 0.7725, lg_power_mw = 19.685, lg_stage1_ma = 5.1296, lg_stage2_ma = 2.6473, lg_bias_ma = 2.5444, lg_vce_min_v = 0.7572, lg_vce_q1_v = 1.0767, lg_vce_q2_v = 0.7572, lg_vce_q3l_v = 0.9577, lg_vce_q4_v = 0.7696
  - row hg_power, met on the schematic: 20.4556 mW (at most 26) at ff_hot_low (not bound here: stretch or typical only)

## ss_passive_bcs

ss transistors, hbt wcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 17.489
  - row tx_isolation, met on the schematic: 17.489 dB (at least 15) at ss_passive_bcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 16.683, hg_s11_db = -11.057, hg_k_min = 27.749, hg_delta_max = 0.9542, lg_gain_db = 5.7617, lg_s11_db = -11.028, lg_k_min = 41.312, lg_delta_max = 0.9542, gain_step_db = 10.921
  - row hg_gain, met on the schematic: 16.6831 dB (at least 12) at ss_passive_bcs
  - row hg_s11, met on the schematic: -11.0568 dB (at most -8) at ss_passive_bcs
  - row lg_s11, met on the schematic: -11.0281 dB (at most -8) at ss_passive_bcs
  - row gain_step, met on the schematic: 10.9214 dB (at least 8, at most 14) at ss_passive_bcs
  - row hg_k, met on the schematic: 27.7488 (at least 1) at ss_passive_bcs
  - row hg_delta, met on the schematic: 0.9542 (at most 1) at ss_passive_bcs
  - row lg_k, met on the schematic: 41.3115 (at least 1) at ss_passive_bcs
  - row lg_delta, met on the schematic: 0.9542 (at most 1) at ss_passive_bcs
- nf (the whole arm in high gain): hg_nf_db = 6.3322, lg_nf_db = 8.3664, hg_noise1_pct = 17.45, hg_noise2_pct = 17.45, hg_noise3_pct = 7.54, hg_noise4_pct = 7.46, hg_noise5_pct = 7.46
  - row hg_nf, met on the schematic: 6.3322 dB (at most 7.5) at ss_passive_bcs
  - row hg_nf_typical, missed on the schematic: 6.3322 dB (at most 6) at ss_passive_bcs (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 19.83, hg_stage1_ma = 4.9065, hg_stage2_ma = 2.9457, hg_bias_ma = 2.5449, hg_vce_min_v = 0.817, hg_vce_q1_v = 0.9615, hg_vce_q2_v = 0.8749, hg_vce_q3h_v = 1.0376, hg_vce_q4_v = 0.817, lg_power_mw = 19.127, lg_stage1_ma = 4.9059, lg_stage2_ma = 2.5754, lg_bias_ma = 2.5454, lg_vce_min_v = 0.8103, lg_vce_q1_v = 0.9619, lg_vce_q2_v = 0.8748, lg_vce_q3l_v = 0.921, lg_vce_q4_v = 0.8103
  - row hg_power, met on the schematic: 19.8303 mW (at most 26) at ss_passive_bcs (not bound here: stretch or typical only)

## ff_passive_wcs

ff transistors, hbt bcs, res wcs, cap wcs, 2.1 V, -20 C, vlogic 1.26 V

- iso (varsel_trsw): isolation_db = 20.326
  - row tx_isolation, met on the schematic: 20.3256 dB (at least 15) at ff_passive_wcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 23.335, hg_s11_db = -10.12, hg_k_min = 5.4327, hg_delta_max = 0.9526, lg_gain_db = 10.192, lg_s11_db = -9.4745, lg_k_min = 5.4945, lg_delta_max = 0.9526, gain_step_db = 13.143
  - row hg_gain, met on the schematic: 23.335 dB (at least 12) at ff_passive_wcs
  - row hg_s11, met on the schematic: -10.1205 dB (at most -8) at ff_passive_wcs
  - row lg_s11, met on the schematic: -9.4745 dB (at most -8) at ff_passive_wcs
  - row gain_step, met on the schematic: 13.1432 dB (at least 8, at most 14) at ff_passive_wcs
  - row hg_k, met on the schematic: 5.4327 (at least 1) at ff_passive_wcs
  - row hg_delta, met on the schematic: 0.9526 (at most 1) at ff_passive_wcs
  - row lg_k, met on the schematic: 5.4945 (at least 1) at ff_passive_wcs
  - row lg_delta, met on the schematic: 0.9526 (at most 1) at ff_passive_wcs
- nf (the whole arm in high gain): hg_nf_db = 3.1892, lg_nf_db = 4.3205, hg_noise1_pct = 15.35, hg_noise2_pct = 12.08, hg_noise3_pct = 11.1, hg_noise4_pct = 11.1, hg_noise5_pct = 7.8
  - row hg_nf, met on the schematic: 3.1892 dB (at most 7.5) at ff_passive_wcs
  - row hg_nf_typical, met on the schematic: 3.1892 dB (at most 6) at ff_passive_wcs (not bound here: stretch or typical only)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 23.271, hg_stage1_ma = 5.357, hg_stage2_ma = 3.1437, hg_bias_ma = 2.5386, hg_vce_min_v = 0.8223, hg_vce_q1_v = 1.2003, hg_vce_q2_v = 0.8223, hg_vce_q3h_v = 1.1973, hg_vce_q4_v = 0.8495, lg_power_mw = 22.266, lg_stage1_ma = 5.3568, lg_stage2_ma = 2.6631, lg_bias_ma = 2.5408, lg_vce_min_v = 0.8223, lg_vce_q1_v = 1.2006, lg_vce_q2_v = 0.8223, lg_vce_q3l_v = 1.0507, lg_vce_q4_v = 0.8493
  - row hg_power, met on the schematic: 23.2712 mW (at most 26) at ff_passive_wcs (not bound here: stretch or typical only)

## Misses

None.

## Below the headroom rule

- ff_hot_low hg_vce_q2_v = 0.7572 V
- ff_hot_low hg_vce_q4_v = 0.7725 V
- ff_hot_low lg_vce_q2_v = 0.7572 V
- ff_hot_low lg_vce_q4_v = 0.7696 V
