# Error budget of the model

Written by `make budget` (model/budget.py) from signoff sim runs of the model bench with the model code of commit eed851d (tt and ff_hot with -j 2; ss_cold, ss_hot and ff_low_hot together with -j 3; 8 mismatch seeds a corner), not a CI run; do not edit by hand.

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

| Term (V^2 in 8 kHz) | tt seed 7 | ss_cold seed 7 | ss_hot seed 7 | ff_hot seed 5 | ff_low_hot seed 7 |
|---|---|---|---|---|---|
| SNDR (dB) | 81.84 | 82.24 | 81.27 | 81.14 | 81.42 |
| Quantization (ideal loop) | 1.64e-10 | 1.64e-10 | 1.64e-10 | 1.62e-10 | 1.64e-10 |
| kT/C, both phases, Cs1 | 1.54e-11 | 1.08e-11 | 1.78e-11 | 2.21e-11 | 2.15e-11 |
| OTA1 white, sampled through Cs1's charge | 1.06e-11 | 7.69e-12 | 1.10e-11 | 1.43e-11 | 1.39e-11 |
| OTA1 flicker, 10 Hz to 8 kHz | 1.02e-10 | 8.07e-11 | 1.38e-10 | 1.19e-10 | 1.22e-10 |
| Distortion and finite gain (charge transfer, A(out_d), OTA2, parasitics, swing) | (-1.83e-12) | (-3.57e-12) | (-1.41e-11) | 3.72e-11 | (-9.34e-12) |
| Settling and slew (both integrators) | (0.00e+00) | (-1.46e-15) | (0.00e+00) | (0.00e+00) | (0.00e+00) |
| Comparator offset and hysteresis | (1.83e-12) | (6.91e-13) | (1.55e-12) | (2.92e-12) | (2.91e-12) |
| Supply ripple, 20 mV at 1 kHz (a spur, with the tone at 2.5 kHz) | 9.70e-14 | 1.01e-13 | 3.40e-13 | 4.84e-15 | 1.22e-12 |
| Sum: quantization and every term but the ripple | 2.92e-10 | 2.60e-10 | 3.18e-10 | 3.57e-10 | 3.15e-10 |
| Whole model, as its SNDR reads it | 2.96e-10 | 2.70e-10 | 3.37e-10 | 3.47e-10 | 3.26e-10 |
| Standard error of a term that is not scaled | 5.88e-12 | 5.88e-12 | 5.88e-12 | 4.88e-12 | 5.88e-12 |

A value in brackets is not separated from the quantization floor. The sum and the
whole model differ by the terms' own spread and the flicker draws' (the model's
figure is the mean of eight draws).

| Corner | Finished seeds (SNDR dB) | Failed seeds |
|---|---|---|
| tt | 1 (82.19), 2 (81.84), 3 (81.97), 4 (82.13), 5 (82.10), 6 (82.12), 7 (81.84), 8 (82.07) | none |
| ss_cold | 1 (82.38), 2 (82.35), 4 (82.62), 5 (82.53), 6 (82.46), 7 (82.24), 8 (82.38) | 3 |
| ss_hot | 1 (81.53), 2 (81.48), 3 (81.51), 4 (81.68), 7 (81.27), 8 (81.47) | 5, 6 |
| ff_hot | 1 (81.71), 2 (81.40), 3 (81.55), 4 (81.30), 5 (81.14), 6 (81.46), 7 (81.45), 8 (81.56) | none |
| ff_low_hot | 1 (81.68), 2 (81.55), 3 (81.57), 4 (81.92), 5 (81.60), 6 (81.64), 7 (81.42), 8 (81.54) | none |
