# R6 check: sampled white noise on transistors

Written by `make noise-check` (model/noise_check.py, benches/noise_check.sp); do not edit by
hand. Outside CI; run once.

INT1 with the drawn OTA1 (extracted), clocked by bench phases at 2.048 MHz, input 0, the decision
toggling every clock, with a seeded noise source in series with OTA1's + input where the model's
.noise run puts its input. The figure is the variance of Cs1's charge over Cs1 (differential,
right plate's parasitic weighted as in the .noise deck) 1 ns before each p2 falls, about each
decision's own straight line in time.

| | |
|---|---|
| Corner | ff_hot, nominal (no mismatch) |
| Run | build/noise_check/sim/spec/model/ff_hot, commit 1cd9a31, 2026-12-26 |
| Source | numpy default_rng(6), PWL corners every 0.8 ns, 269.0 uV each, on in the last 150 ns of every p2 |
| Source density | 1.158e-16 V^2/Hz one-sided (OTA1's input-referred white floor from the .noise run), times sinc^4(f dt) |
| Right-plate weights | 0.00570, 0.00570 of Cs1 |
| Clocks measured | 320 (314 degrees of freedom, standard error 8.0%) |
| **Transient, measured** | **1.5017e-09 V^2** |
| **Model, for this source** | **1.4294e-09 V^2** (density times the .noise transfer to Cs1's charge, integrated) |
| Measured over model | 1.051 +- 0.084 |
| Transient's own floor (source at zero, 24 clocks) | 4.14e-13 V^2 |
| Old estimate (density x pi/2 x crossing x (1 + Cp/Cs)^2) | 1.5375e-08 V^2 |

The transient lies 0.6 standard errors from the model's
integration for the same source; the old estimate is 10.2 times what
the transient measures.
