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
| clockgen | clock_nonoverlap_min | 5.61394 ns (at least 3) | 5.58443 ns (at least 3) | 5.25501 ns (at least 3) | 4.30921 ns (at least 3) |
| clockgen | clock_nonoverlap_max | 5.66347 ns (at most 15) | 5.61634 ns (at most 15) | 5.26328 ns (at most 15) | 4.38201 ns (at most 15) |
| clockgen | clock_lag | 3.56532 ns (at least 2) | 3.87866 ns (at least 2) | 3.46447 ns (at least 2) | 2.94515 ns (at least 2) |
| clockgen | reset_retiming | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| startup | startup_time | 0.832922 us (at most 10) | 0.793 us (at most 10) | 0.679138 us (at most 10) | 0.82317 us (at most 10) |
| startup | startup_current | 1.60455 uA (at least 1) | 4.34083 uA (at least 1) | 2.89099 uA (at least 1) | 2.12307 uA (at least 1) |
| ota_ac | dc_gain | 71.8238 dB (at least 60) | 60.0603 dB (at least 60) | 66.9279 dB (at least 60) | 64.9156 dB (at least 60) |
| ota_ac | dm_stability | 78.5514 deg (at least 45) | 70.9453 deg (at least 45) | 75.4027 deg (at least 45) | 83.5799 deg (at least 45) |
| ota_ac | cm_stability | 100.472 deg (at least 45) | 95.5049 deg (at least 45) | 97.3371 deg (at least 45) | 100.262 deg (at least 45) |
| ota_ac | ota2_dc_gain | 70.3612 dB (at least 60) | 59.898 dB (at least 60) (missed) | 65.3626 dB (at least 60) | 66.4397 dB (at least 60) |
| ota_ac | ota1_gain_swing | 69.9528 dB (at least 60) | 56.0977 dB (at least 60) (missed) | 66.0877 dB (at least 60) | 63.8366 dB (at least 60) |
| ota_ac | cm_loop_sign | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) | 1 (at least 1) |
| ota_ac | local_cm_stability | 78.4731 deg (at least 45) | 72.1484 deg (at least 45) | 73.984 deg (at least 45) | 80.3486 deg (at least 45) |
| ota_ac | ac_op_outcm | 9.75463 mV (at most 10) | 9.21454 mV (at most 10) | 9.11065 mV (at most 10) | 6.03084 mV (at most 10) |
| ota_ac | ac_op_outd | 1.3668e-09 mV (at most 10) | 6.03095e-05 mV (at most 10) | 9.59943e-09 mV (at most 10) | 1.4472e-06 mV (at most 10) |
| ota_ac | ac_op_sumcm | 9.75463 mV (at most 10) | 9.21454 mV (at most 10) | 9.11065 mV (at most 10) | 6.03084 mV (at most 10) |
| psrr | offset_mv | 8.8596e-11 | -4.9484e-05 |  | -1.5048e-06 |
| psrr | op_outcm_mv | 2.6757 | 9.4539 |  | 9.6497 |
| psrr | op_sumcm_mv | 2.6757 | 9.4539 |  | 9.6497 |
| psrr | psrr_10k_db | 118.81 | 112.22 |  | 118.18 |
| psrr | psrr_1m_db | 84.849 | 88.379 |  | 85.117 |
| psrr | psrr |  |  | Not a sign-off. Schematic of bias, cmref, ota, comparator, bootstrap and 1 more; runs in build/crossings/psrr_ss_mos_bcs/spec (did not run) |  |
| settle | settling | 0.00787006 % (at most 0.1) | 0.0113829 % (at most 0.1) | 0.00570672 % (at most 0.1) | 0.0247032 % (at most 0.1) |
| settle | summing_node_floor | 0.0314827 V (at least 0) | 0.07422 V (at least 0) | 0.0588637 V (at least 0) | 0.0852658 V (at least 0) |

3 rows were missed or not measured.
