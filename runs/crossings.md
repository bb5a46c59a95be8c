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
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 23.209, hg_s11_db = -10.063, hg_k_min = 65.607, hg_delta_max = 0.9536, lg_gain_db = 12.063, lg_s11_db = -9.7489, lg_k_min = 147.36, lg_delta_max = 0.9536, gain_step_db = 11.147, hg_band_min_db = 21.409, hg_band_max_db = 23.464, hg_band_spread_db = 2.0558, hg_peak_ghz = 61.5, step_band_min_db = 11.077, step_band_max_db = 11.859, hg_s22_db = -12.909, lg_s22_db = -13.078
  - row hg_gain, met on the schematic: 23.2093 dB (at least 12) at ff_hot_low
  - row hg_s11, met on the schematic: -10.0631 dB (at most -8) at ff_hot_low
  - row lg_s11, met on the schematic: -9.7489 dB (at most -8) at ff_hot_low
  - row gain_step, met on the schematic: 11.1466 dB (at least 8, at most 14) at ff_hot_low
  - row hg_k, met on the schematic: 65.607 (at least 1) at ff_hot_low
  - row hg_delta, met on the schematic: 0.9536 (at most 1) at ff_hot_low
  - row lg_k, met on the schematic: 147.3644 (at least 1) at ff_hot_low
  - row lg_delta, met on the schematic: 0.9536 (at most 1) at ff_hot_low
  - row hg_band_gain, met on the schematic: 21.4085 dB (at least 15) at ff_hot_low (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.0558 dB (at most 3) at ff_hot_low (beyond the specification)
  - row hg_band_peak, met on the schematic: 61.5 GHz (at least 57, at most 64) at ff_hot_low (beyond the specification)
  - row step_band_least, met on the schematic: 11.0774 dB (at least 8) at ff_hot_low (beyond the specification)
  - row step_band_greatest, met on the schematic: 11.8588 dB (at most 14) at ff_hot_low (beyond the specification)
  - row hg_s22, met on the schematic: -12.9088 dB (at most -10) at ff_hot_low (beyond the specification)
  - row lg_s22, met on the schematic: -13.078 dB (at most -10) at ff_hot_low (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 4.626, lg_nf_db = 5.4602, hg_nf_band_db = 4.9967, hg_noise1_pct = 13.2, hg_noise2_pct = 13.2, hg_noise3_pct = 13.07, hg_noise4_pct = 9.77, hg_noise5_pct = 7.73
  - row hg_nf, met on the schematic: 4.626 dB (at most 7.5) at ff_hot_low
  - row hg_nf_typical, met on the schematic: 4.626 dB (at most 6) at ff_hot_low (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 4.9967 dB (at most 7.5) at ff_hot_low (beyond the specification)
  - row hg_nf_kept, met on the schematic: 4.626 dB (at most 6.4) at ff_hot_low (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 20.456, hg_stage1_ma = 5.1302, hg_stage2_ma = 3.0541, hg_bias_ma = 2.5428, hg_vce_min_v = 0.7573, hg_vce_q1_v = 1.0765, hg_vce_q2_v = 0.7573, hg_vce_q3h_v = 1.0805, hg_vce_q4_v = 0.7743, lg_power_mw = 19.634, lg_stage1_ma = 5.1296, lg_stage2_ma = 2.6207, lg_bias_ma = 2.5443, lg_vce_min_v = 0.7573, lg_vce_q1_v = 1.0767, lg_vce_q2_v = 0.7573, lg_vce_q3l_v = 0.9596, lg_vce_q4_v = 0.7709
  - row hg_power, met on the schematic: 20.4556 mW (at most 26) at ff_hot_low (not bound here: stretch or typical only)

## ss_passive_bcs

ss transistors, hbt wcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 17.489
  - row tx_isolation, met on the schematic: 17.489 dB (at least 15) at ss_passive_bcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 17.689, hg_s11_db = -11.998, hg_k_min = 102.66, hg_delta_max = 0.9536, lg_gain_db = 7.0811, lg_s11_db = -11.776, lg_k_min = 220.91, lg_delta_max = 0.9536, gain_step_db = 10.608, hg_band_min_db = 15.774, hg_band_max_db = 17.929, hg_band_spread_db = 2.1552, hg_peak_ghz = 58.5, step_band_min_db = 10.608, step_band_max_db = 10.915, hg_s22_db = -16.474, lg_s22_db = -16.437
  - row hg_gain, met on the schematic: 17.6889 dB (at least 12) at ss_passive_bcs
  - row hg_s11, met on the schematic: -11.9984 dB (at most -8) at ss_passive_bcs
  - row lg_s11, met on the schematic: -11.7758 dB (at most -8) at ss_passive_bcs
  - row gain_step, met on the schematic: 10.6078 dB (at least 8, at most 14) at ss_passive_bcs
  - row hg_k, met on the schematic: 102.6554 (at least 1) at ss_passive_bcs
  - row hg_delta, met on the schematic: 0.9536 (at most 1) at ss_passive_bcs
  - row lg_k, met on the schematic: 220.9067 (at least 1) at ss_passive_bcs
  - row lg_delta, met on the schematic: 0.9536 (at most 1) at ss_passive_bcs
  - row hg_band_gain, met on the schematic: 15.7738 dB (at least 15) at ss_passive_bcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.1552 dB (at most 3) at ss_passive_bcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 58.5 GHz (at least 57, at most 64) at ss_passive_bcs (beyond the specification)
  - row step_band_least, met on the schematic: 10.6078 dB (at least 8) at ss_passive_bcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 10.9148 dB (at most 14) at ss_passive_bcs (beyond the specification)
  - row hg_s22, met on the schematic: -16.4743 dB (at most -10) at ss_passive_bcs (beyond the specification)
  - row lg_s22, met on the schematic: -16.4373 dB (at most -10) at ss_passive_bcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 6.2743, lg_nf_db = 7.7889, hg_nf_band_db = 6.9761, hg_noise1_pct = 17.76, hg_noise2_pct = 17.76, hg_noise3_pct = 7.67, hg_noise4_pct = 7.59, hg_noise5_pct = 7.59
  - row hg_nf, met on the schematic: 6.2743 dB (at most 7.5) at ss_passive_bcs
  - row hg_nf_typical, missed on the schematic: 6.2743 dB (at most 6) at ss_passive_bcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 6.9761 dB (at most 7.5) at ss_passive_bcs (beyond the specification)
  - row hg_nf_kept, met on the schematic: 6.2743 dB (at most 6.4) at ss_passive_bcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 19.83, hg_stage1_ma = 4.9065, hg_stage2_ma = 2.9457, hg_bias_ma = 2.5449, hg_vce_min_v = 0.8187, hg_vce_q1_v = 0.9615, hg_vce_q2_v = 0.8751, hg_vce_q3h_v = 1.0376, hg_vce_q4_v = 0.8187, lg_power_mw = 18.978, lg_stage1_ma = 4.9059, lg_stage2_ma = 2.4977, lg_bias_ma = 2.5451, lg_vce_min_v = 0.8103, lg_vce_q1_v = 0.9619, lg_vce_q2_v = 0.8749, lg_vce_q3l_v = 0.9275, lg_vce_q4_v = 0.8103
  - row hg_power, met on the schematic: 19.8303 mW (at most 26) at ss_passive_bcs (not bound here: stretch or typical only)

## ff_passive_wcs

ff transistors, hbt bcs, res wcs, cap wcs, 2.1 V, -20 C, vlogic 1.26 V

- iso (varsel_trsw): isolation_db = 20.326
  - row tx_isolation, met on the schematic: 20.3256 dB (at least 15) at ff_passive_wcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 27.398, hg_s11_db = -10.062, hg_k_min = 30.088, hg_delta_max = 0.9521, lg_gain_db = 16.279, lg_s11_db = -9.6482, lg_k_min = 79.42, lg_delta_max = 0.9521, gain_step_db = 11.118, hg_band_min_db = 25.799, hg_band_max_db = 27.95, hg_band_spread_db = 2.1513, hg_peak_ghz = 63, step_band_min_db = 11.001, step_band_max_db = 12.761, hg_s22_db = -7.8472, lg_s22_db = -9.1294
  - row hg_gain, met on the schematic: 27.3977 dB (at least 12) at ff_passive_wcs
  - row hg_s11, met on the schematic: -10.0622 dB (at most -8) at ff_passive_wcs
  - row lg_s11, met on the schematic: -9.6482 dB (at most -8) at ff_passive_wcs
  - row gain_step, met on the schematic: 11.1185 dB (at least 8, at most 14) at ff_passive_wcs
  - row hg_k, met on the schematic: 30.0882 (at least 1) at ff_passive_wcs
  - row hg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row lg_k, met on the schematic: 79.4197 (at least 1) at ff_passive_wcs
  - row lg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row hg_band_gain, met on the schematic: 25.7989 dB (at least 15) at ff_passive_wcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.1513 dB (at most 3) at ff_passive_wcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 63 GHz (at least 57, at most 64) at ff_passive_wcs (beyond the specification)
  - row step_band_least, met on the schematic: 11.0013 dB (at least 8) at ff_passive_wcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 12.761 dB (at most 14) at ff_passive_wcs (beyond the specification)
  - row hg_s22, missed on the schematic: -7.8472 dB (at most -10) at ff_passive_wcs (beyond the specification)
  - row lg_s22, missed on the schematic: -9.1294 dB (at most -10) at ff_passive_wcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 3.1476, lg_nf_db = 3.5445, hg_nf_band_db = 3.4636, hg_noise1_pct = 15.64, hg_noise2_pct = 12.31, hg_noise3_pct = 11.31, hg_noise4_pct = 11.31, hg_noise5_pct = 7.94
  - row hg_nf, met on the schematic: 3.1476 dB (at most 7.5) at ff_passive_wcs
  - row hg_nf_typical, met on the schematic: 3.1476 dB (at most 6) at ff_passive_wcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 3.4636 dB (at most 7.5) at ff_passive_wcs (beyond the specification)
  - row hg_nf_kept, met on the schematic: 3.1476 dB (at most 6.4) at ff_passive_wcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 23.271, hg_stage1_ma = 5.357, hg_stage2_ma = 3.1437, hg_bias_ma = 2.5386, hg_vce_min_v = 0.8224, hg_vce_q1_v = 1.2003, hg_vce_q2_v = 0.8224, hg_vce_q3h_v = 1.1973, hg_vce_q4_v = 0.8528, lg_power_mw = 22.236, lg_stage1_ma = 5.3568, lg_stage2_ma = 2.649, lg_bias_ma = 2.5408, lg_vce_min_v = 0.8224, lg_vce_q1_v = 1.2006, lg_vce_q2_v = 0.8224, lg_vce_q3l_v = 1.0517, lg_vce_q4_v = 0.852
  - row hg_power, met on the schematic: 23.2713 mW (at most 26) at ff_passive_wcs (not bound here: stretch or typical only)

## Misses

None.

## Misses of the rows beyond the specification

- ff_passive_wcs hg_s22
- ff_passive_wcs lg_s22

## Below the headroom rule

- ff_hot_low hg_vce_q2_v = 0.7573 V
- ff_hot_low hg_vce_q4_v = 0.7743 V
- ff_hot_low lg_vce_q2_v = 0.7573 V
- ff_hot_low lg_vce_q4_v = 0.7709 V
