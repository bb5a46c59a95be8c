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
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 22.057, hg_s11_db = -10.08, hg_k_min = 87.322, hg_delta_max = 0.9536, lg_gain_db = 10.976, lg_s11_db = -9.7526, lg_k_min = 193.53, lg_delta_max = 0.9536, gain_step_db = 11.081, hg_band_min_db = 20.305, hg_band_max_db = 22.333, hg_band_spread_db = 2.028, hg_peak_ghz = 62, step_band_min_db = 11.011, step_band_max_db = 11.817, hg_s22_db = -16.355, lg_s22_db = -15.412
  - row hg_gain, met on the schematic: 22.0567 dB (at least 12) at ff_hot_low
  - row hg_s11, met on the schematic: -10.0798 dB (at most -8) at ff_hot_low
  - row lg_s11, met on the schematic: -9.7526 dB (at most -8) at ff_hot_low
  - row gain_step, met on the schematic: 11.0805 dB (at least 8, at most 14) at ff_hot_low
  - row hg_k, met on the schematic: 87.3216 (at least 1) at ff_hot_low
  - row hg_delta, met on the schematic: 0.9536 (at most 1) at ff_hot_low
  - row lg_k, met on the schematic: 193.5336 (at least 1) at ff_hot_low
  - row lg_delta, met on the schematic: 0.9536 (at most 1) at ff_hot_low
  - row hg_band_gain, met on the schematic: 20.3046 dB (at least 15) at ff_hot_low (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.028 dB (at most 3) at ff_hot_low (beyond the specification)
  - row hg_band_peak, met on the schematic: 62 GHz (at least 57, at most 64) at ff_hot_low (beyond the specification)
  - row step_band_least, met on the schematic: 11.011 dB (at least 8) at ff_hot_low (beyond the specification)
  - row step_band_greatest, met on the schematic: 11.817 dB (at most 14) at ff_hot_low (beyond the specification)
  - row hg_s22, met on the schematic: -16.3548 dB (at most -10) at ff_hot_low (beyond the specification)
  - row lg_s22, met on the schematic: -15.412 dB (at most -10) at ff_hot_low (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 4.6289, lg_nf_db = 5.4883, hg_nf_band_db = 4.9993, hg_noise1_pct = 13.19, hg_noise2_pct = 13.19, hg_noise3_pct = 13.06, hg_noise4_pct = 9.76, hg_noise5_pct = 7.73
  - row hg_nf, met on the schematic: 4.6289 dB (at most 7.5) at ff_hot_low
  - row hg_nf_typical, met on the schematic: 4.6289 dB (at most 6) at ff_hot_low (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 4.9993 dB (at most 7.5) at ff_hot_low (beyond the specification)
  - row hg_nf_kept, met on the schematic: 4.6289 dB (at most 6.4) at ff_hot_low (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 20.456, hg_stage1_ma = 5.1302, hg_stage2_ma = 3.0541, hg_bias_ma = 2.5428, hg_vce_min_v = 0.7573, hg_vce_q1_v = 1.0765, hg_vce_q2_v = 0.7573, hg_vce_q3h_v = 1.0805, hg_vce_q4_v = 0.7743, lg_power_mw = 19.634, lg_stage1_ma = 5.1296, lg_stage2_ma = 2.6207, lg_bias_ma = 2.5443, lg_vce_min_v = 0.7573, lg_vce_q1_v = 1.0767, lg_vce_q2_v = 0.7573, lg_vce_q3l_v = 0.9596, lg_vce_q4_v = 0.7709
  - row hg_power, met on the schematic: 20.4556 mW (at most 26) at ff_hot_low (not bound here: stretch or typical only)

## ss_passive_bcs

ss transistors, hbt wcs, res bcs, cap bcs, 1.9 V, 85 C, vlogic 1.14 V

- iso (varsel_trsw): isolation_db = 17.489
  - row tx_isolation, met on the schematic: 17.489 dB (at least 15) at ss_passive_bcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 16.602, hg_s11_db = -11.989, hg_k_min = 132.63, hg_delta_max = 0.9536, lg_gain_db = 6.0052, lg_s11_db = -11.764, lg_k_min = 284.19, lg_delta_max = 0.9536, gain_step_db = 10.597, hg_band_min_db = 14.792, hg_band_max_db = 16.78, hg_band_spread_db = 1.9881, hg_peak_ghz = 58.5, step_band_min_db = 10.597, step_band_max_db = 10.873, hg_s22_db = -16.113, lg_s22_db = -15.649
  - row hg_gain, met on the schematic: 16.6024 dB (at least 12) at ss_passive_bcs
  - row hg_s11, met on the schematic: -11.9889 dB (at most -8) at ss_passive_bcs
  - row lg_s11, met on the schematic: -11.7636 dB (at most -8) at ss_passive_bcs
  - row gain_step, met on the schematic: 10.5972 dB (at least 8, at most 14) at ss_passive_bcs
  - row hg_k, met on the schematic: 132.6289 (at least 1) at ss_passive_bcs
  - row hg_delta, met on the schematic: 0.9536 (at most 1) at ss_passive_bcs
  - row lg_k, met on the schematic: 284.189 (at least 1) at ss_passive_bcs
  - row lg_delta, met on the schematic: 0.9536 (at most 1) at ss_passive_bcs
  - row hg_band_gain, missed on the schematic: 14.7923 dB (at least 15) at ss_passive_bcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 1.9881 dB (at most 3) at ss_passive_bcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 58.5 GHz (at least 57, at most 64) at ss_passive_bcs (beyond the specification)
  - row step_band_least, met on the schematic: 10.5972 dB (at least 8) at ss_passive_bcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 10.8733 dB (at most 14) at ss_passive_bcs (beyond the specification)
  - row hg_s22, met on the schematic: -16.1132 dB (at most -10) at ss_passive_bcs (beyond the specification)
  - row lg_s22, met on the schematic: -15.6486 dB (at most -10) at ss_passive_bcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 6.2806, lg_nf_db = 7.8387, hg_nf_band_db = 6.9836, hg_noise1_pct = 17.72, hg_noise2_pct = 17.72, hg_noise3_pct = 7.65, hg_noise4_pct = 7.58, hg_noise5_pct = 7.58
  - row hg_nf, met on the schematic: 6.2806 dB (at most 7.5) at ss_passive_bcs
  - row hg_nf_typical, missed on the schematic: 6.2806 dB (at most 6) at ss_passive_bcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 6.9836 dB (at most 7.5) at ss_passive_bcs (beyond the specification)
  - row hg_nf_kept, met on the schematic: 6.2806 dB (at most 6.4) at ss_passive_bcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 19.83, hg_stage1_ma = 4.9065, hg_stage2_ma = 2.9457, hg_bias_ma = 2.5449, hg_vce_min_v = 0.8187, hg_vce_q1_v = 0.9615, hg_vce_q2_v = 0.8751, hg_vce_q3h_v = 1.0376, hg_vce_q4_v = 0.8187, lg_power_mw = 18.978, lg_stage1_ma = 4.9059, lg_stage2_ma = 2.4977, lg_bias_ma = 2.5451, lg_vce_min_v = 0.8103, lg_vce_q1_v = 0.9619, lg_vce_q2_v = 0.8749, lg_vce_q3l_v = 0.9275, lg_vce_q4_v = 0.8103
  - row hg_power, met on the schematic: 19.8303 mW (at most 26) at ss_passive_bcs (not bound here: stretch or typical only)

## ff_passive_wcs

ff transistors, hbt bcs, res wcs, cap wcs, 2.1 V, -20 C, vlogic 1.26 V

- iso (varsel_trsw): isolation_db = 20.326
  - row tx_isolation, met on the schematic: 20.3256 dB (at least 15) at ff_passive_wcs
- sp (varsel_lna1, varsel_lna2, varsel_gainmode): hg_gain_db = 26.427, hg_s11_db = -10.078, hg_k_min = 39.523, hg_delta_max = 0.9521, lg_gain_db = 15.38, lg_s11_db = -9.6524, lg_k_min = 103.14, lg_delta_max = 0.9521, gain_step_db = 11.046, hg_band_min_db = 24.902, hg_band_max_db = 26.944, hg_band_spread_db = 2.0427, hg_peak_ghz = 62.5, step_band_min_db = 10.943, step_band_max_db = 12.697, hg_s22_db = -10.364, lg_s22_db = -11.478
  - row hg_gain, met on the schematic: 26.4265 dB (at least 12) at ff_passive_wcs
  - row hg_s11, met on the schematic: -10.078 dB (at most -8) at ff_passive_wcs
  - row lg_s11, met on the schematic: -9.6524 dB (at most -8) at ff_passive_wcs
  - row gain_step, met on the schematic: 11.0464 dB (at least 8, at most 14) at ff_passive_wcs
  - row hg_k, met on the schematic: 39.5235 (at least 1) at ff_passive_wcs
  - row hg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row lg_k, met on the schematic: 103.1356 (at least 1) at ff_passive_wcs
  - row lg_delta, met on the schematic: 0.9521 (at most 1) at ff_passive_wcs
  - row hg_band_gain, met on the schematic: 24.9017 dB (at least 15) at ff_passive_wcs (beyond the specification)
  - row hg_band_spread, met on the schematic: 2.0427 dB (at most 3) at ff_passive_wcs (beyond the specification)
  - row hg_band_peak, met on the schematic: 62.5 GHz (at least 57, at most 64) at ff_passive_wcs (beyond the specification)
  - row step_band_least, met on the schematic: 10.9427 dB (at least 8) at ff_passive_wcs (beyond the specification)
  - row step_band_greatest, met on the schematic: 12.6969 dB (at most 14) at ff_passive_wcs (beyond the specification)
  - row hg_s22, met on the schematic: -10.3637 dB (at most -10) at ff_passive_wcs (beyond the specification)
  - row lg_s22, met on the schematic: -11.4779 dB (at most -10) at ff_passive_wcs (beyond the specification)
- nf (the whole arm in high gain): hg_nf_db = 3.1485, lg_nf_db = 3.5549, hg_nf_band_db = 3.4644, hg_noise1_pct = 15.63, hg_noise2_pct = 12.3, hg_noise3_pct = 11.3, hg_noise4_pct = 11.3, hg_noise5_pct = 7.94
  - row hg_nf, met on the schematic: 3.1485 dB (at most 7.5) at ff_passive_wcs
  - row hg_nf_typical, met on the schematic: 3.1485 dB (at most 6) at ff_passive_wcs (not bound here: stretch or typical only)
  - row hg_nf_band, met on the schematic: 3.4644 dB (at most 7.5) at ff_passive_wcs (beyond the specification)
  - row hg_nf_kept, met on the schematic: 3.1485 dB (at most 6.4) at ff_passive_wcs (beyond the specification)
- bias (varsel_bias, varsel_gainmode): hg_power_mw = 23.271, hg_stage1_ma = 5.357, hg_stage2_ma = 3.1437, hg_bias_ma = 2.5386, hg_vce_min_v = 0.8224, hg_vce_q1_v = 1.2003, hg_vce_q2_v = 0.8224, hg_vce_q3h_v = 1.1973, hg_vce_q4_v = 0.8528, lg_power_mw = 22.236, lg_stage1_ma = 5.3568, lg_stage2_ma = 2.649, lg_bias_ma = 2.5408, lg_vce_min_v = 0.8224, lg_vce_q1_v = 1.2006, lg_vce_q2_v = 0.8224, lg_vce_q3l_v = 1.0517, lg_vce_q4_v = 0.852
  - row hg_power, met on the schematic: 23.2713 mW (at most 26) at ff_passive_wcs (not bound here: stretch or typical only)

## Misses

None.

## Misses of the rows beyond the specification

- ss_passive_bcs hg_band_gain

## Below the headroom rule

- ff_hot_low hg_vce_q2_v = 0.7573 V
- ff_hot_low hg_vce_q4_v = 0.7743 V
- ff_hot_low lg_vce_q2_v = 0.7573 V
- ff_hot_low lg_vce_q4_v = 0.7709 V
