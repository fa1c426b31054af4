# sugdsm datasheet

sugdsm is the sensor ADC modulator of a microcontroller on IHP SG13G2 (sg13_lv devices). It is a
fully differential second-order switched-capacitor delta-sigma modulator with a one-bit quantizer,
clocked at 2.048 MHz, followed by a sinc3 decimator that gives 22-bit words at 16 kHz. The signal
band is 8 kHz (OSR 128). Because the whole signal path is differential, a disturbance that reaches
both halves alike cancels, which is what lets it sit beside a switching CPU core on the same supply.

```
                       ┌─── RES: Cr 12f, -6e-4 y2 ◀────┐
                       ▼                               │
 vinp,vinn ─▶ BOOT ─▶ INT1 ──────────▶ BOOT ─▶ INT2 ───┴─────▶ COMP ─▶ dout ─▶ SINC3 ─▶ dout[21:0], valid
               Cs1 8p, Ci1 20p,           Cs2 0.5p, Ci2 2p,    StrongARM          (logic, 16 kHz)
               OTA1, SC CMFB              OTA2, SC CMFB        + SR latch
                  ▲ DAC1                     ▲ DAC2              │
                  └──── refp/refn, gated by dout and p2d ◀───────┘
 clk, rst ─▶ CLOCKGEN: p1, p1d, p2, p2d, retimed resets     BIAS: beta multiplier CMREF: vcmx, vocm
```

## Figures

Every figure below comes from {{run}}. The typical value is the tt corner (1.2 V, 27 C); min and
max run over the corners tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_hot (1.32 V,
105 C) and ff_low_hot (ff devices, 1.08 V, 105 C) and over the mismatch samples where the conditions
name them. The source column says what
was simulated. *extracted OTA1* means OTA1 as drawn, extracted with wiring capacitance, with every
other block as its schematic with estimated wire loads. *model* is the Python model of the loop run
on block figures that the same bench simulated at that corner and seed. Rows that miss their limit
are listed with their reasons in `signoff/pending`.

{{figures}}

The model's main figures at each corner (worst of the mismatch seeds):

{{by_corner}}

The model's noise is an estimate. ngspice has no periodic noise analysis, so the model takes
OTA1's sampled white noise from a `.noise` run of the integrating phase: the variance of the charge
that Cs1 carries into Ci1, integrated over its whole density, which the DAC resistor and OTA1's loop
roll off near 10 MHz. A transistor transient of INT1 with a seeded noise source at OTA1's input
measured 1.50e-9 V^2 a sample against the model's 1.43e-9 for the same source at ff_hot
(doc/noise_check.md). OTA1's flicker is its input-referred 10 Hz to 8 kHz integral, drawn eight
times a seed. OTA1 is chopped at fs/2, so the first stage's part of it reaches the loop turned over
every clock, together with the offset and the charge that each swap leaves. kT/C of both phases
comes from the corner's own Cs1. The error budget at each corner's worst seed, every term switched
on alone against the ideal loop, is in doc/budget.md.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock clk | 2.048 MHz, 50% duty |
| Reference refp, refn | 0.85 V and 0.25 V (0.6 V differential is full scale), from an external reference through 100 Ohm or less; 15 pF on chip on each |
| Input vinp, vinn | 0.55 V common mode, driven through 1 kOhm or less a side |
| Stable input range | up to -3 dBFS peak (0.42 V differential); the SNDR of the ideal loop falls from 86 dB at -3 dBFS to 79 dB at -1 dBFS |
| Reset rst | high to reset, released at least 20 clocks after the supply is up |

Power-up order: bring up vdd first, then the reference and the input. A reference above vdd
forward-biases the DAC's PMOS sources into their n-well, so the benches ramp vdd in 1 us and the
reference and input over the next microsecond. While rst is high the integrators hold zero and
dout is low; the integrators leave reset at the first rising clock edge after rst falls, and dout
carries the first decision one clock later.

Each DAC phase draws up to 5 pC from refp or refn, and the first integrator samples the input on
8 pF a side. The source impedances above keep the reference droop and the input's settling inside
the 0.1% that the first integrator settles to.

## Decimator

| Port | Direction | Description |
|---|---|---|
| clk | input | the modulator clock inverted, so din is sampled in the middle of the p2 phase in which dout is valid |
| rst_n | input | low to reset; asserted at once, released through two flip-flops |
| din | input | dout of the modulator, 1 is +1 and 0 is -1 |
| dout[21:0] | output | two's complement, full scale +-2^21; the one word +2^21 saturates to 2^21 - 1 |
| valid | output | one clock high with each new word, 16 kHz |

The integrators take din from the third rising edge after rst_n rises, and the first three words
after reset are the filter filling up. In the stock flow at 2.048 MHz with a 5% derate, the setup
slack is {{sinc3_flow.slack_slow_setup_ns}} ns (slow) and {{sinc3_flow.slack_fast_setup_ns}} ns
(fast), and the hold slack {{sinc3_flow.slack_slow_hold_ns}} ns (slow) and
{{sinc3_flow.slack_fast_hold_ns}} ns (fast); the slack rows above are the worse of the two, which is
hold. Through the kit's stock flow it takes
{{sinc3_flow.cells}} cells and {{sinc3_flow.cell_area_um2}} um^2 of cell area.

## Area

OTA1 with its CMFB is drawn and takes {{ota1.area_um2}} um^2. The rest is not drawn, and its area is an
estimate from the capacitors, which cover most of it (cap_cmim at 1.5 fF/um^2, with the devices
under them):

| Part | Capacitance | Area (um^2), estimated |
|---|---|---|
| INT1: Cs1 and Ci1, both sides | 56 pF | 37,300 |
| Reference decoupling, refp and refn | 30 pF | 20,000 |
| CMREF decoupling of vcmx and vocm | 18 pF | 12,700 |
| INT2 and OTA2 with its CMFB | 10 pF | 6,700 |
| Bias, bootstraps, clock generator | 3 pF | 2,400 |
| Devices outside the capacitors and wiring, 15% | | 11,900 |
| OTA1, drawn | | {{ota1.area_um2}} |
| Modulator in all, estimated | | about 0.1 mm^2 |

## Plots

![Model output spectrum at -6 dBFS](model_spectrum.png)

The model's output spectrum at tt with the block figures of the model bench's first tt seed,
-6 dBFS at 1 kHz, 2^18 clocks, 4-term Blackman-Harris window (the window of every SNDR figure here).
The dashed line is the 8 kHz band edge.

![SNDR against input level](model_sndr_level.png)

SNDR against input level on the same model, with the ideal loop for comparison.

![Supply rejection against frequency](psrr_tt.png)

Rejection from vdd to the first integrator's differential output in its hold phase, with OTA1
extracted, for the 20 mismatch samples of the psrr bench at tt.

![OTA1 layout](ota1_layout.png)

## Stretch rows

The 86 dB SNDR stretch row is not met; see the SNDR rows above. The resonator (INT2's output fed
back into INT1 through 12 fF, -6e-4 of Ci1) is built and moves the noise-transfer zeros into the
band. On the ideal loop it gives {{model_ideal.sqnr_resonator_db}} dB of SQNR against
{{model_ideal.sqnr_db}} dB without it. What is left between the SNDR and 86 dB is itemized in
doc/budget.md. The supply-ripple spur row is printed above with its figure.

The plots are drawn by `make plots` (tools/plot_datasheet.py) and this table by `make datasheet`
(tools/datasheet.py from doc/datasheet.template.md), both from the run named at the top.
