# Crossings of the corner ranges

Written by `corners/crossings.py` (`make crossings`) from one run of each block's shortest bench at three crossings of the ranges, outside CI. OTA1 is its extracted layout, the other blocks are schematics, and psrr runs without mismatch, so it prints its figures without a verdict. The sign-off corners are tt, ss_cold, ss_hot, ff_hot and ff_low_hot; these add:

- ss_cold_typ: ss MOS, 1.08 V, -40 C, typical passives
- ss_mos_bcs: ss MOS, 1.2 V, 27 C, bcs resistors and capacitors
- ff_mos_wcs: ff MOS, 1.2 V, 27 C, wcs resistors and capacitors

| bench | row | ss_cold_typ | ss_mos_bcs | ff_mos_wcs |
|---|---|---|---|---|
| switches | switch_margin | 1.34093 (at least 1) | 1.47718 (at least 1) | 1.25591 (at least 1) |
| comparator | comparator_time | 3.15448 ns (at most 60) | 2.7981 ns (at most 60) | 2.60954 ns (at most 60) |
| comparator | comparator_errors | 0 (at most 0) | 0 (at most 0) | 0 (at most 0) |
| comparator | comparator_reset | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| clockgen | clock_nonoverlap_min | 8.06063 ns (at least 3) | 6.21063 ns (at least 3) | 4.96063 ns (at least 3) |
| clockgen | clock_nonoverlap_max | 8.08063 ns (at most 15) | 6.21063 ns (at most 15) | 4.96063 ns (at most 15) |
| clockgen | clock_lag | 5.41 ns (at least 2) | 4.27 ns (at least 2) | 3.52 ns (at least 2) |
| clockgen | chopper_timing | 0.800625 ns (at least 0.2) | 0.570625 ns (at least 0.2) | 0.400625 ns (at least 0.2) |
| clockgen | reset_retiming | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| clockgen | clock_overshoot | 66.4069 mV (at most 100) | 69.8903 mV (at most 100) | 58.0395 mV (at most 100) |
| startup | startup_time | 0.832922 us (at most 10) | 0.679138 us (at most 10) | 0.82317 us (at most 10) |
| startup | startup_current | 1.60455 uA (at least 1) | 2.89099 uA (at least 1) | 2.12307 uA (at least 1) |
| ota_ac | dc_gain | 67.4022 dB (at least 60) | 65.2149 dB (at least 60) | 65.1036 dB (at least 60) |
| ota_ac | dm_stability | 71.0594 deg (at least 45) | 69.3424 deg (at least 45) | 76.4381 deg (at least 45) |
| ota_ac | cm_stability | 76.8686 deg (at least 45) | 76.5391 deg (at least 45) | 79.9728 deg (at least 45) |
| ota_ac | ota2_dc_gain | 78.548 dB (at least 60) | 76.3113 dB (at least 60) | 76.8923 dB (at least 60) |
| ota_ac | pair_cancellation | 0.705631 (at most 0.8) | 0.652488 (at most 0.8) | 0.638969 (at most 0.8) |
| ota_ac | pair_cancellation2 | 0.709901 (at most 0.8) | 0.637595 (at most 0.8) | 0.650857 (at most 0.8) |
| ota_ac | pair_no_latch | 1.71236 dB (at least -6, | 1.36884 dB (at least -6, | 1.29586 dB (at least -6, |
| ota_ac | pair_no_latch2 | 1.74472 dB (at least -6, | 1.28871 dB (at least -6, | 1.35977 dB (at least -6, |
| ota_ac | cm_loop_sign | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| ota_ac | local_cm_stability | 67.1315 deg (at least 45) | 65.7361 deg (at least 45) | 71.3935 deg (at least 45) |
| ota_ac | ac_op_outcm | 0.431838 mV (at most 10) | 0.519392 mV (at most 10) | 0.00289677 mV (at most 10) |
| ota_ac | ac_op_outd | 4.22444e-07 mV (at most 10) | 7.71464e-08 mV (at most 10) | 1.24284e-06 mV (at most 10) |
| ota_ac | ac_op_sumcm | 0.43474 mV (at most 10) | 0.524551 mV (at most 10) | 0.0681541 mV (at most 10) |
| psrr | offset_mv | 2.4458e-07 | 8.1677e-09 | -2.0654e-06 |
| psrr | op_outcm_mv | 0.3576 | 0.5521 | 0.097802 |
| psrr | op_sumcm_mv | 0.36001 | 0.55749 | 0.033664 |
| psrr | psrr_10k_db | 104.04 | 103.18 | 107.38 |
| psrr | psrr_1m_db | 81.794 | 82.934 | 82.324 |
| settle | settling | 0.00666856 % (at most 0.1) | 0.0044139 % (at most 0.1) | 0.0218433 % (at most 0.1) |
| settle | summing_node_floor | 0.0354434 V (at least 0) | 0.0557801 V (at least 0) | 0.0825501 V (at least 0) |

Every row was met.
