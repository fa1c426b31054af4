# Resonator gain

Written by `make resonator` (model/resonator.py); do not edit by hand. The ideal loop of
the model, -6 dBFS at 1 kHz, 262144 clocks, Blackman-Harris window, 8 kHz band. g is
the charge that INT2's output puts into INT1 each clock, as a fraction of Ci1.

| g | in-band SQNR (dB) | INT1 peak (V) |
|---|---|---|
| 0.0e+00 | 84.4 | 0.633 |
| 1.0e-04 | 84.4 | 0.635 |
| 2.0e-04 | 86.0 | 0.637 |
| 3.0e-04 | 85.8 | 0.634 |
| 4.0e-04 | 86.7 | 0.632 |
| 5.0e-04 | 87.6 | 0.633 |
| 6.0e-04 | 88.4 | 0.635 |
| 7.0e-04 | 87.5 | 0.632 |
| 8.0e-04 | 88.1 | 0.634 |
| 9.0e-04 | 87.4 | 0.634 |
| 1.0e-03 | 87.8 | 0.631 |
| 1.1e-03 | 87.3 | 0.638 |
| 1.2e-03 | 87.8 | 0.638 |

Best: g = 6.0e-04, 88.4 dB, against 84.4 dB without the resonator.
