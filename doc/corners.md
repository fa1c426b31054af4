# Crossings of the corner ranges

Written by `corners/crossings.py` (`make crossings`) from one run of each block's shortest bench at four crossings of the ranges, outside CI. OTA1 is its extracted layout, the other blocks are schematics, and psrr runs without mismatch, so it prints its figures without a verdict. The sign-off corners are tt, ss_cold, ss_hot and ff_hot; these add:

- ss_cold_typ: ss MOS, 1.08 V, -40 C, typical passives
- ff_low_hot: ff MOS, 1.08 V, 105 C, bcs passives
- ss_mos_bcs: ss MOS, 1.2 V, 27 C, bcs resistors and capacitors
- ff_mos_wcs: ff MOS, 1.2 V, 27 C, wcs resistors and capacitors

| bench | row | ss_cold_typ | ff_low_hot | ss_mos_bcs | ff_mos_wcs |
|---|---|---|---|---|---|
| switches | switch_margin | 1.35798 (at least 1) | 1.50168 (at least 1) | 1.47718 (at least 1) | 1.25591 (at least 1) |
| comparator | comparator_time | 3.15448 ns (at most 60) | 2.6991 ns (at most 60) | 2.7981 ns (at most 60) | 2.60954 ns (at most 60) |
| comparator | comparator_errors | 0 (at most 0) | 0 (at most 0) | 0 (at most 0) | 0 (at most 0) |
| comparator | comparator_reset | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| clockgen | clock_nonoverlap_min | 8.06063 ns (at least 3) | 5.58063 ns (at least 3) | 6.20063 ns (at least 3) | 4.95063 ns (at least 3) |
| clockgen | clock_nonoverlap_max | 8.07063 ns (at most 15) | 5.58063 ns (at most 15) | 6.21063 ns (at most 15) | 4.95063 ns (at most 15) |
| clockgen | clock_lag | 5.4 ns (at least 2) | 3.95 ns (at least 2) | 4.27 ns (at least 2) | 3.52 ns (at least 2) |
| clockgen | reset_retiming | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| clockgen | clock_overshoot | 66.3956 mV (at most 100) | 54.0945 mV (at most 100) | 69.9954 mV (at most 100) | 57.9745 mV (at most 100) |
| startup | startup_time | 0.832922 us (at most 10) | 0.793 us (at most 10) | 0.679138 us (at most 10) | 0.82317 us (at most 10) |
| startup | startup_current | 1.60455 uA (at least 1) | 4.34083 uA (at least 1) | 2.89099 uA (at least 1) | 2.12307 uA (at least 1) |
| ota_ac | dc_gain | 71.8238 dB (at least 60) | 60.0607 dB (at least 60) | 66.9279 dB (at least 60) | 64.9158 dB (at least 60) |
| ota_ac | dm_stability | 78.5514 deg (at least 45) | 70.9452 deg (at least 45) | 75.4027 deg (at least 45) | 83.5799 deg (at least 45) |
| ota_ac | cm_stability | 100.472 deg (at least 45) | 95.5049 deg (at least 45) | 97.3371 deg (at least 45) | 100.262 deg (at least 45) |
| ota_ac | ota2_dc_gain | 70.3612 dB (at least 60) | 59.8981 dB (at least 60) (missed) | 65.3626 dB (at least 60) | 66.4398 dB (at least 60) |
| ota_ac | ota1_gain_swing | 69.9529 dB (at least 60) | 56.098 dB (at least 60) (missed) | 66.0877 dB (at least 60) | 63.8368 dB (at least 60) |
| ota_ac | cm_loop_sign | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| ota_ac | local_cm_stability | 78.4731 deg (at least 45) | 72.1484 deg (at least 45) | 73.984 deg (at least 45) | 80.3485 deg (at least 45) |
| ota_ac | ac_op_outcm | 9.75464 mV (at most 10) | 9.21439 mV (at most 10) | 9.11066 mV (at most 10) | 6.03079 mV (at most 10) |
| ota_ac | ac_op_outd | 1.20903e-09 mV (at most 10) | 6.03588e-05 mV (at most 10) | 8.1708e-09 mV (at most 10) | 1.36023e-06 mV (at most 10) |
| ota_ac | ac_op_sumcm | 9.75529 mV (at most 10) | 9.20309 mV (at most 10) | 9.11142 mV (at most 10) | 6.02562 mV (at most 10) |
| psrr | offset_mv | 9.0112e-08 | -4.9548e-05 | -9.6935e-08 | -1.5076e-06 |
| psrr | op_outcm_mv | 2.6757 | 9.454 | 12.557 | 9.6496 |
| psrr | op_sumcm_mv | 2.6763 | 9.4583 | 12.558 | 9.6448 |
| psrr | psrr_10k_db | 118.81 | 112.22 | 117.34 | 118.18 |
| psrr | psrr_1m_db | 84.849 | 88.379 | 87.161 | 85.118 |
| settle | settling | 0.00837017 % (at most 0.1) | 0.011383 % (at most 0.1) | 0.00570673 % (at most 0.1) | 0.0256632 % (at most 0.1) |
| settle | summing_node_floor | 0.0315376 V (at least 0) | 0.0741362 V (at least 0) | 0.058729 V (at least 0) | 0.0853136 V (at least 0) |

2 rows were missed or not measured.
