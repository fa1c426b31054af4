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
| startup | startup_time | 0.756665 us (at most 10) | 0.671253 us (at most 10) | 0.84719 us (at most 10) |
| startup | startup_current | 1.99007 uA (at least 1) | 2.94075 uA (at least 1) | 1.96986 uA (at least 1) |
| ota_ac | dc_gain | 67.8104 dB (at least 60) | 65.0107 dB (at least 60) | 65.5487 dB (at least 60) |
| ota_ac | dm_stability | 75.0458 deg (at least 45) | 69.0427 deg (at least 45) | 74.1701 deg (at least 45) |
| ota_ac | cm_stability | 77.0368 deg (at least 45) | 76.2333 deg (at least 45) | 79.9808 deg (at least 45) |
| ota_ac | ota2_dc_gain | 78.5471 dB (at least 60) | 76.3277 dB (at least 60) | 76.9681 dB (at least 60) |
| ota_ac | pair_cancellation | 0.710425 (at most 0.8) | 0.648885 (at most 0.8) | 0.647423 (at most 0.8) |
| ota_ac | pair_cancellation2 | 0.699235 (at most 0.8) | 0.645121 (at most 0.8) | 0.644275 (at most 0.8) |
| ota_ac | pair_no_latch | 1.74874 dB (at least -6, | 1.3489 dB (at least -6, | 1.34091 dB (at least -6, |
| ota_ac | pair_no_latch2 | 1.6654 dB (at least -6, | 1.32846 dB (at least -6, | 1.32392 dB (at least -6, |
| ota_ac | cm_loop_sign | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| ota_ac | local_cm_stability | 67.1641 deg (at least 45) | 65.4417 deg (at least 45) | 71.2648 deg (at least 45) |
| ota_ac | ac_op_outcm | 0.394526 mV (at most 10) | 0.558844 mV (at most 10) | 0.149468 mV (at most 10) |
| ota_ac | ac_op_outd | 3.38765e-07 mV (at most 10) | 3.47554e-08 mV (at most 10) | 1.8652e-06 mV (at most 10) |
| ota_ac | ac_op_sumcm | 0.397153 mV (at most 10) | 0.564263 mV (at most 10) | 0.085796 mV (at most 10) |
| psrr | offset_mv | -6.1296e-07 | 8.0324e-08 | -1.5408e-06 |
| psrr | op_outcm_mv | 0.39437 | 0.55919 | 0.14947 |
| psrr | op_sumcm_mv | 0.397 | 0.56461 | 0.085795 |
| psrr | psrr_10k_db | 103.86 | 103.16 | 107.47 |
| psrr | psrr_1m_db | 82.796 | 83.003 | 81.955 |
| settle | settling | 0.00745963 % (at most 0.1) | 0.00445542 % (at most 0.1) | 0.0211381 % (at most 0.1) |
| settle | summing_node_floor | 0.055547 V (at least 0) | 0.0568176 V (at least 0) | 0.0770038 V (at least 0) |

Every row was met.
