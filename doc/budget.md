# Error budget of the model

Written by `make budget` (model/budget.py) from the clean-clone run of make test on commit 27781c3; do not edit by hand.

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

| Term (V^2 in 8 kHz) | tt seed 5 | ss_cold seed 7 | ss_hot seed 4 | ff_hot seed 8 | ff_low_hot seed 2 |
|---|---|---|---|---|---|
| SNDR (dB) | 86.21 | 86.51 | 85.92 | 85.90 | 85.43 |
| Quantization (ideal loop) | 8.22e-11 | 8.09e-11 | 7.46e-11 | 7.82e-11 | 8.28e-11 |
| kT/C, both phases, Cs1 | 1.57e-11 | 1.07e-11 | 1.89e-11 | 2.27e-11 | 2.22e-11 |
| OTA1 white, sampled through Cs1's charge | 1.16e-11 | 8.27e-12 | 1.34e-11 | 1.53e-11 | 1.53e-11 |
| OTA1 flicker, chopped at fs/2, in 10 Hz to 8 kHz | 1.63e-13 | 1.47e-13 | 2.73e-13 | 1.86e-13 | 1.48e-13 |
| OTA1 chopper: offset and swap charge at fs/2 | -1.50e-12 | -3.80e-12 | 7.97e-14 | 4.58e-13 | -4.51e-12 |
| Distortion and finite gain (charge transfer, A(out_d), OTA2, parasitics, swing) | (-4.03e-12) | (-7.64e-12) | (6.43e-12) | (1.76e-12) | (1.02e-12) |
| Settling and slew (both integrators) | (-3.81e-17) | (-1.98e-14) | (-1.17e-17) | (0.00e+00) | (0.00e+00) |
| Comparator offset and hysteresis | (-4.58e-12) | (-8.01e-12) | (8.47e-13) | (-6.77e-12) | (-1.03e-11) |
| Supply ripple, 20 mV at 1 kHz (a spur, with the tone at 2.5 kHz) | 4.66e-11 | 4.91e-13 | 3.85e-12 | 1.46e-10 | 3.68e-10 |
| Sum: quantization and every term but the ripple | 9.96e-11 | 8.05e-11 | 1.14e-10 | 1.12e-10 | 1.07e-10 |
| Whole model, as its SNDR reads it | 1.08e-10 | 1.01e-10 | 1.15e-10 | 1.16e-10 | 1.29e-10 |
| Standard error of a term that is not scaled | 7.21e-12 | 7.27e-12 | 4.22e-12 | 3.42e-12 | 7.61e-12 |

A value in brackets is not separated from the quantization floor. The sum and the
whole model differ by the terms' own spread and the flicker draws' (the model's
figure is the mean of eight draws).

| Corner | Finished seeds (SNDR dB) | Failed seeds |
|---|---|---|
| tt | 1 (86.53), 2 (86.49), 3 (86.28), 4 (86.47), 5 (86.21), 6 (86.41), 7 (86.46), 8 (86.35) | none |
| ss_cold | 1 (86.70), 2 (86.70), 3 (86.86), 4 (86.63), 5 (86.96), 6 (86.63), 7 (86.51), 8 (86.87) | none |
| ss_hot | 1 (86.13), 2 (86.14), 3 (86.19), 4 (85.92), 5 (86.14), 6 (86.10), 7 (86.21), 8 (86.23) | none |
| ff_hot | 1 (86.07), 2 (85.96), 3 (86.03), 4 (86.13), 5 (86.04), 6 (86.05), 7 (86.00), 8 (85.90) | none |
| ff_low_hot | 1 (85.92), 2 (85.43), 3 (85.49), 4 (85.60), 5 (85.85), 6 (85.78), 7 (85.51), 8 (85.67) | none |
