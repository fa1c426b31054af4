# Error budget of the model

Written by `make budget` (model/budget.py) from the clean-clone run of make test on commit 214b970; do not edit by hand.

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

| Term (V^2 in 8 kHz) | tt seed 7 | ss_cold seed 2 | ss_hot seed 2 | ff_hot seed 7 | ff_low_hot seed 7 |
|---|---|---|---|---|---|
| SNDR (dB) | 83.27 | 83.86 | 82.46 | 82.75 | 82.50 |
| Quantization (ideal loop) | 8.09e-11 | 8.28e-11 | 8.28e-11 | 8.09e-11 | 8.09e-11 |
| kT/C, both phases, Cs1 | 1.54e-11 | 1.12e-11 | 1.81e-11 | 2.17e-11 | 2.17e-11 |
| OTA1 white, sampled through Cs1's charge | 1.05e-11 | 7.87e-12 | 1.13e-11 | 1.37e-11 | 1.37e-11 |
| OTA1 flicker, 10 Hz to 8 kHz | 1.03e-10 | 7.84e-11 | 1.33e-10 | 1.23e-10 | 1.22e-10 |
| Distortion and finite gain (charge transfer, A(out_d), OTA2, parasitics, swing) | (-9.49e-12) | (-9.49e-12) | (-3.14e-12) | (-8.13e-12) | (7.22e-12) |
| Settling and slew (both integrators) | (4.45e-18) | (8.72e-15) | (-3.55e-19) | (0.00e+00) | (0.00e+00) |
| Comparator offset and hysteresis | (-1.12e-11) | (-1.68e-12) | (-6.80e-12) | (-6.23e-12) | (-4.51e-12) |
| Supply ripple, 20 mV at 1 kHz (a spur, with the tone at 2.5 kHz) | 1.79e-13 | 2.51e-13 | 8.17e-14 | 2.66e-14 | 1.46e-14 |
| Sum: quantization and every term but the ripple | 1.89e-10 | 1.69e-10 | 2.35e-10 | 2.25e-10 | 2.41e-10 |
| Whole model, as its SNDR reads it | 2.13e-10 | 1.86e-10 | 2.56e-10 | 2.40e-10 | 2.54e-10 |
| Standard error of a term that is not scaled | 7.27e-12 | 7.61e-12 | 7.61e-12 | 7.27e-12 | 7.27e-12 |

A value in brackets is not separated from the quantization floor. The sum and the
whole model differ by the terms' own spread and the flicker draws' (the model's
figure is the mean of eight draws).

| Corner | Finished seeds (SNDR dB) | Failed seeds |
|---|---|---|
| tt | 1 (83.56), 2 (83.39), 3 (83.50), 4 (83.73), 5 (83.56), 6 (83.51), 7 (83.27), 8 (83.62) | none |
| ss_cold | 1 (84.32), 2 (83.86), 4 (84.23), 5 (84.12), 6 (84.09), 7 (84.02), 8 (84.13) | 3 |
| ss_hot | 1 (82.73), 2 (82.46), 3 (82.70), 4 (83.06), 5 (82.76), 6 (82.60), 7 (82.49), 8 (82.82) | none |
| ff_hot | 1 (82.97), 2 (82.82), 3 (82.80), 4 (83.09), 5 (82.90), 6 (82.88), 7 (82.75), 8 (83.04) | none |
| ff_low_hot | 1 (82.98), 2 (82.55), 3 (82.74), 4 (83.00), 5 (82.70), 6 (82.84), 7 (82.50), 8 (82.83) | none |
