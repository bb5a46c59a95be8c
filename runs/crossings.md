# Crossings

Made by `make crossings` (varsel/crossings.py) on 2026-12-25, with the drawn leaves
extracted (varsel_trsw, varsel_lna1, varsel_lna2, varsel_bias, varsel_gainmode), the rest schematic, the parasitic estimates, and no
mismatch samples. Each block's shortest bench runs once at each crossing. Rows are judged against
the specification's limits as if the crossing were a corner. Vce below the 0.8 V headroom rule
of the design is listed too, although no row bounds it.

## ff_hot_low

ff transistors, hbt bcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 18.037
  - row tx_isolation, met on the schematic: 18.0366 dB (at least 15) at ff_hot_low
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 21.638, hg_s11_db = -9.5112, hg_k_min = 55.098, hg_delta_max = 0.9535, lg_gain_db = 9.3567, lg_s11_db = -9.2407, lg_k_min = 161.3, lg_delta_max = 0.9535, gain_step_db = 12.281, hg_band_min_db = 20.105, hg_band_max_db = 21.962, hg_band_spread_db = 1.8564, hg_peak_ghz = 62, step_band_min_db = 11.839, step_band_max_db = 13.376, hg_s22_db = -11.678, lg_s22_db = -12.658
  - row hg_gain, met on the schematic: 21.638 dB (at least 12) at ff_hot_low
  - row hg_s11, met on the schematic: -9.5112 dB (at most -8) at ff_hot_low
  - row lg_s11, met on the schematic: -9.2407 dB (at most -8) at ff_hot_low
  - row gain_step, met on the schematic: 12.2813 dB (at least 8, at most 14) at ff_hot_low
  - row hg_k, met on the schematic: 55.0978 (at least 1) at ff_hot_low
  - row hg_delta, met on the schematic: 0.9535 (at most 1) at ff_hot_low
  - row lg_k, met on the schematic: 161.2977 (at least 1) at ff_hot_low
  - row lg_delta, met on the schematic: 0.9535 (at most 1) at ff_hot_low
  - row hg_band_gain, met on the schematic: 20.1055 dB (at least 15) at ff_hot_low (beyond the specification)
  - row hg_band_spread, met on the schematic: 1.8564 dB (at most 3) at ff_hot_low (beyond the specification)
  - row hg_band_peak, met on the schematic: 62 GHz (at least 57, at most 64) at ff_hot_low (beyond the specification)
  - row step_band_least, met on the schematic: 11.8386 dB (at least 8) at ff_hot_low (beyond the specification)
  - row step_band_greatest, met on the schematic: 13.3764 dB (at most 14) at ff_hot_low (beyond the specification)
  - row hg_s22, met on the schematic: -11.6783 dB (at most -10) at ff_hot_low (beyond the specification)
  - row lg_s22, met on the schematic: -12.6577 dB (at most -10) at ff_hot_low (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 4.6889, lg_nf_db = 7.1032, hg_nf_band_db = 4.9915, hg_noise1_pct = 12.78, hg_noise2_pct = 12.48, hg_noise3_pct = 12.48, hg_noise4_pct = 9.06, hg_noise5_pct = 7.62
  - row hg_nf, met on the schematic: 4.6889 dB (at most 7.5) at ff_hot_low
  - row hg_nf_typical, met on the schematic: 4.6889 dB (at most 6) at ff_hot_low (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 4.9915 dB (at most 7.5) at ff_hot_low (beyond the specification)
  - row hg_nf_kept, met on the schematic: 4.6889 dB (at most 6.4) at ff_hot_low (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 20.439, hg_stage1_ma = 5.1302, hg_stage2_ma = 3.0455, hg_bias_ma = 2.5428, hg_vce_min_v = 0.7582, hg_vce_q1_v = 1.0765, hg_vce_q2_v = 0.7582, hg_vce_q3h_v = 1.081, hg_vce_q4_v = 0.774, hg_le2_ma = 3.0523, hg_bleed_ma = 0, lg_power_mw = 22.005, lg_stage1_ma = 5.1294, lg_stage2_ma = 3.8667, lg_bias_ma = 2.5462, lg_vce_min_v = 0.7581, lg_vce_q1_v = 1.0761, lg_vce_q2_v = 0.7581, lg_vce_q3l_v = 0.9629, lg_vce_q4_v = 0.7789, lg_vce_qbl_v = 0.946, lg_le2_ma = 2.0968, lg_bleed_ma = 1.7767, rise_stage2_settle_ns = 1.9449, rise_le2_settle_ns = 1.9516, rise_bleed_off_ns = 0.2115, rise_vb3h_settle_ns = 0.8135, rise_vb3l_settle_ns = 1.2503
  - row hg_power, met on the schematic: 20.4395 mW (at most 26) at ff_hot_low (not bound here: stretch or typical only)

## ss_passive_bcs

ss transistors, hbt wcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 17.489
  - row tx_isolation, met on the schematic: 17.489 dB (at least 15) at ss_passive_bcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 16.199, hg_s11_db = -11.054, hg_k_min = 91.641, hg_delta_max = 0.9535, lg_gain_db = 5.0757, lg_s11_db = -10.665, lg_k_min = 242.3, lg_delta_max = 0.9535, gain_step_db = 11.124, hg_band_min_db = 14.601, hg_band_max_db = 16.353, hg_band_spread_db = 1.752, hg_peak_ghz = 58.5, step_band_min_db = 11.108, step_band_max_db = 11.808, hg_s22_db = -13.153, lg_s22_db = -13.653
  - row hg_gain, met on the schematic: 16.1993 dB (at least 12) at ss_passive_bcs
  - row hg_s11, met on the schematic: -11.0543 dB (at most -8) at ss_passive_bcs
  - row lg_s11, met on the schematic: -10.6647 dB (at most -8) at ss_passive_bcs
  - row gain_step, met on the schematic: 11.1236 dB (at least 8, at most 14) at ss_passive_bcs
  - row hg_k, met on the schematic: 91.6409 (at least 1) at ss_passive_bcs
  - row hg_delta, met on the schematic: 0.9535 (at most 1) at ss_passive_bcs
  - row lg_k, met on the schematic: 242.3023 (at least 1) at ss_passive_bcs
  - row lg_delta, met on the schematic: 0.9535 (at most 1) at ss_passive_bcs
  - row hg_band_gain, missed on the schematic: 14.6009 dB (at least 15) at ss_passive_bcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 1.752 dB (at most 3) at ss_passive_bcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 58.5 GHz (at least 57, at most 64) at ss_passive_bcs (beyond the specification)
  - row step_band_least, met on the schematic: 11.1079 dB (at least 8) at ss_passive_bcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 11.8084 dB (at most 14) at ss_passive_bcs (beyond the specification)
  - row hg_s22, met on the schematic: -13.1531 dB (at most -10) at ss_passive_bcs (beyond the specification)
  - row lg_s22, met on the schematic: -13.6529 dB (at most -10) at ss_passive_bcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 6.4035, lg_nf_db = 9.7878, hg_nf_band_db = 7.0286, hg_noise1_pct = 16.48, hg_noise2_pct = 16.48, hg_noise3_pct = 8.45, hg_noise4_pct = 7.38, hg_noise5_pct = 7.26
  - row hg_nf, met on the schematic: 6.4035 dB (at most 7.5) at ss_passive_bcs
  - row hg_nf_typical, missed on the schematic: 6.4035 dB (at most 6) at ss_passive_bcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 7.0286 dB (at most 7.5) at ss_passive_bcs (beyond the specification)
  - row hg_nf_kept, missed on the schematic: 6.4035 dB (at most 6.4) at ss_passive_bcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 19.819, hg_stage1_ma = 4.9065, hg_stage2_ma = 2.9396, hg_bias_ma = 2.5449, hg_vce_min_v = 0.8185, hg_vce_q1_v = 0.9615, hg_vce_q2_v = 0.8759, hg_vce_q3h_v = 1.038, hg_vce_q4_v = 0.8185, hg_le2_ma = 2.961, hg_bleed_ma = 0, lg_power_mw = 21.242, lg_stage1_ma = 4.9057, lg_stage2_ma = 3.6837, lg_bias_ma = 2.5508, lg_vce_min_v = 0.8315, lg_vce_q1_v = 0.9613, lg_vce_q2_v = 0.8757, lg_vce_q3l_v = 0.9179, lg_vce_q4_v = 0.8315, lg_vce_qbl_v = 0.9001, lg_le2_ma = 1.9941, lg_bleed_ma = 1.711, rise_stage2_settle_ns = 1.6729, rise_le2_settle_ns = 1.6827, rise_bleed_off_ns = 0.3349, rise_vb3h_settle_ns = 0.8756, rise_vb3l_settle_ns = 1.8367
  - row hg_power, met on the schematic: 19.8188 mW (at most 26) at ss_passive_bcs (not bound here: stretch or typical only)

## ff_passive_wcs

ff transistors, hbt bcs, res wcs, cap wcs, 2.1 V, -20 C, vlogic 1.26 V

- iso (varsel_trsw): isolation_db = 20.326
  - row tx_isolation, met on the schematic: 20.3256 dB (at least 15) at ff_passive_wcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 25.948, hg_s11_db = -9.4621, hg_k_min = 26.388, hg_delta_max = 0.9521, lg_gain_db = 13.47, lg_s11_db = -9.1413, lg_k_min = 99.781, lg_delta_max = 0.9521, gain_step_db = 12.478, hg_band_min_db = 24.414, hg_band_max_db = 26.527, hg_band_spread_db = 2.1128, hg_peak_ghz = 63, step_band_min_db = 12.478, step_band_max_db = 13.437, hg_s22_db = -7.5728, lg_s22_db = -9.2112
  - row hg_gain, met on the schematic: 25.9477 dB (at least 12) at ff_passive_wcs
  - row hg_s11, met on the schematic: -9.4621 dB (at most -8) at ff_passive_wcs
  - row lg_s11, met on the schematic: -9.1413 dB (at most -8) at ff_passive_wcs
  - row gain_step, met on the schematic: 12.478 dB (at least 8, at most 14) at ff_passive_wcs
  - row hg_k, met on the schematic: 26.3881 (at least 1) at ff_passive_wcs
  - row hg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row lg_k, met on the schematic: 99.7813 (at least 1) at ff_passive_wcs
  - row lg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row hg_band_gain, met on the schematic: 24.4139 dB (at least 15) at ff_passive_wcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.1128 dB (at most 3) at ff_passive_wcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 63 GHz (at least 57, at most 64) at ff_passive_wcs (beyond the specification)
  - row step_band_least, met on the schematic: 12.478 dB (at least 8) at ff_passive_wcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 13.4371 dB (at most 14) at ff_passive_wcs (beyond the specification)
  - row hg_s22, missed on the schematic: -7.5728 dB (at most -10) at ff_passive_wcs (beyond the specification)
  - row lg_s22, missed on the schematic: -9.2112 dB (at most -10) at ff_passive_wcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 3.1676, lg_nf_db = 4.4637, hg_nf_band_db = 3.4375, hg_noise1_pct = 15.5, hg_noise2_pct = 11.56, hg_noise3_pct = 10.75, hg_noise4_pct = 10.75, hg_noise5_pct = 7.96
  - row hg_nf, met on the schematic: 3.1676 dB (at most 7.5) at ff_passive_wcs
  - row hg_nf_typical, met on the schematic: 3.1676 dB (at most 6) at ff_passive_wcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 3.4375 dB (at most 7.5) at ff_passive_wcs (beyond the specification)
  - row hg_nf_kept, met on the schematic: 3.1676 dB (at most 6.4) at ff_passive_wcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 23.247, hg_stage1_ma = 5.357, hg_stage2_ma = 3.1319, hg_bias_ma = 2.5386, hg_vce_min_v = 0.8233, hg_vce_q1_v = 1.2003, hg_vce_q2_v = 0.8233, hg_vce_q3h_v = 1.1978, hg_vce_q4_v = 0.8526, hg_le2_ma = 3.1352, hg_bleed_ma = 0, lg_power_mw = 24.885, lg_stage1_ma = 5.3563, lg_stage2_ma = 3.9099, lg_bias_ma = 2.5417, lg_vce_min_v = 0.8232, lg_vce_q1_v = 1.2, lg_vce_q2_v = 0.8232, lg_vce_q3l_v = 1.0659, lg_vce_q4_v = 0.8528, lg_vce_qbl_v = 1.0443, lg_le2_ma = 2.1094, lg_bleed_ma = 1.8037, rise_stage2_settle_ns = 2.6756, rise_le2_settle_ns = 2.6788, rise_bleed_off_ns = 0.1626, rise_vb3h_settle_ns = 0.9594, rise_vb3l_settle_ns = 1.0985
  - row hg_power, met on the schematic: 23.2465 mW (at most 26) at ff_passive_wcs (not bound here: stretch or typical only)

## Misses

None.

## Misses of the rows beyond the specification

- ss_passive_bcs hg_band_gain
- ss_passive_bcs hg_nf_kept
- ff_passive_wcs hg_s22
- ff_passive_wcs lg_s22

## Below the headroom rule

- ff_hot_low hg_vce_q2_v = 0.7582 V
- ff_hot_low hg_vce_q4_v = 0.774 V
- ff_hot_low lg_vce_q2_v = 0.7581 V
- ff_hot_low lg_vce_q4_v = 0.7789 V
