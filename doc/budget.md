# Error budget of the model

Written by `make budget` (model/budget.py) from the clean-clone run of make test on commit a2f4687; do not edit by hand.

Each corner's worst seed (lowest `model.sndr_db` of its mismatch seeds). Every term is
the in-band power (V^2 at the input, 8 kHz band, -6 dBFS 1 kHz tone, 2^18 clocks) of the
ideal loop with that term alone switched on, less the quantization floor; how small
terms are separated from the floor is in model/budget.py. The noise terms are switched
on at a hundred times their variance and scaled back. The others are not separated from
the floor within twice their standard error (last row) or 2e-11 V^2, which is
how far the floor itself moves with a change of the loop's coefficients as small as the
corners' Cs/Ci: the distortion and finite-gain term switches on the corner's coefficients
with its charge transfer and gain, so it can read negative. The ripple term is a spur
read with the tone at 2.5 kHz and is not in the sum.

| Term (V^2 in 8 kHz) | tt seed 2 | ss_cold seed 4 | ss_hot seed 2 | ff_hot seed 6 | ff_low_hot seed 3 |
|---|---|---|---|---|---|
| SNDR (dB) | 86.29 | 86.66 | 86.00 | 85.83 | 85.69 |
| Quantization (ideal loop) | 8.28e-11 | 7.46e-11 | 8.28e-11 | 8.33e-11 | 8.80e-11 |
| kT/C, both phases, Cs1 | 1.57e-11 | 1.17e-11 | 1.78e-11 | 2.23e-11 | 2.19e-11 |
| OTA1 white, sampled through Cs1's charge | 1.14e-11 | 8.56e-12 | 1.45e-11 | 1.74e-11 | 1.74e-11 |
| OTA1 flicker, chopped at fs/2, in 10 Hz to 8 kHz | 7.61e-14 | 1.84e-13 | 1.21e-13 | 1.47e-13 | 3.41e-14 |
| OTA1 chopper: offset and swap charge at fs/2 | -7.79e-12 | 3.04e-12 | -9.31e-12 | -7.96e-12 | -1.63e-11 |
| Distortion and finite gain (charge transfer, A(out_d), OTA2, parasitics, swing) | (-6.13e-12) | (5.36e-12) | (-5.78e-12) | (-1.22e-11) | (-6.80e-12) |
| Settling and slew (both integrators) | (-3.55e-19) | (-5.38e-17) | (9.18e-14) | (0.00e+00) | (0.00e+00) |
| Comparator offset and hysteresis | (-1.11e-11) | (1.99e-12) | (-6.80e-12) | (-6.62e-12) | (-1.07e-11) |
| Supply ripple, 20 mV at 1 kHz (a spur, with the tone at 2.5 kHz) | 3.27e-11 | 8.05e-13 | 4.13e-13 | 1.00e-08 | 9.23e-10 |
| Sum: quantization and every term but the ripple | 8.50e-11 | 1.05e-10 | 9.35e-11 | 9.62e-11 | 9.35e-11 |
| Whole model, as its SNDR reads it | 1.06e-10 | 9.74e-11 | 1.13e-10 | 1.18e-10 | 1.22e-10 |
| Standard error of a term that is not scaled | 7.61e-12 | 4.22e-12 | 7.61e-12 | 8.80e-12 | 6.19e-12 |

A value in brackets is not separated from the quantization floor. The sum and the
whole model differ by the terms' own spread and the flicker draws' (the model's
figure is the mean of eight draws).

| Corner | Finished seeds (SNDR dB) | Failed seeds |
|---|---|---|
| tt | 1 (86.35), 2 (86.29), 3 (86.32), 4 (86.38), 5 (86.45), 6 (86.58), 7 (86.33), 8 (86.38) | none |
| ss_cold | 1 (86.67), 2 (86.92), 3 (86.84), 4 (86.66), 5 (87.02), 6 (86.72), 7 (86.70), 8 (86.89) | none |
| ss_hot | 1 (86.22), 2 (86.00), 3 (86.34), 4 (86.09), 5 (86.06), 6 (86.14), 7 (86.01), 8 (86.03) | none |
| ff_hot | 1 (86.01), 2 (85.97), 3 (85.84), 4 (85.99), 5 (85.97), 6 (85.83), 7 (85.90), 8 (85.88) | none |
| ff_low_hot | 1 (85.96), 2 (85.84), 3 (85.69), 4 (85.70), 5 (85.83), 6 (85.75), 7 (85.71), 8 (85.84) | none |
