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

Every figure below comes from the clean-clone run of make test on commit a2f4687. The typical value is the tt corner (1.2 V, 27 C); min and
max run over the corners tt, ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_hot (1.32 V,
105 C) and ff_low_hot (ff devices, 1.08 V, 105 C) and over the mismatch samples where the conditions
name them. The source column says what
was simulated. *extracted OTA1* means OTA1 as drawn, extracted with wiring capacitance, with every
other block as its schematic with estimated wire loads. *model* is the Python model of the loop run
on block figures that the same bench simulated at that corner and seed. Rows that miss their limit
are listed with their reasons in `signoff/pending`.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| SNDR | -6 dBFS, 1 kHz, 8 kHz band, OSR 128, 8 mismatch seeds a corner | 85.7 | 86.4 | 87 | dB | at least 80 | model |
| SNDR, stretch goal 86 dB | as above | 85.7 | 86.4 | 87 | dB | at least 86 (stretch) | model |
| Spur from supply ripple, stretch goal | 20 mV at 1 kHz on vdd, 8 seeds a corner | -121 | -95.6 | -71.6 | dBFS | at most -80 (stretch) | model |
| Noise shaping slope, ideal loop | 20 to 200 kHz | 40.4 | 40.4 | 40.4 | dB/dec | 37 to 43 | model (ideal) |
| INT1 loop crossing taken by the model | integrating phase, tt | 26.7 | 26.7 | 26.7 | MHz | at least 14 | model |
| Bitstream mean error | +0.25 FS DC, 256 clocks from reset | 0 | 0.0078 | 0.0078 |  | at most 0.01 | extracted OTA1 |
| Model against transistors, bitstream mean | same input and clocks | 0 | 0.0078 | 0.0078 |  | at most 0.01 | extracted OTA1 |
| Supply power, clock generator included | tt, 2.048 MHz | 634 | 634 | 634 | uW | at most 900 | extracted OTA1 |
| Supply rejection, first integrator | 10 kHz, worst of 20 mismatch samples | 59.9 | 87.3 | 111 | dB | at least 55 | extracted OTA1 |
| Supply rejection, first integrator | 1 MHz, worst of 20 mismatch samples | 76.2 | 83.9 | 100 | dB | at least 35 | extracted OTA1 |
| OTA1 DC gain | with its CMFB and the integrator's load | 60.6 | 65.3 | 68.3 | dB | at least 60 | extracted OTA1, schematic OTA2 |
| OTA2 DC gain | with its CMFB, comparator as load | 70.5 | 76.7 | 78.9 | dB | at least 60 | schematic |
| OTA1 gain at the -6 dBFS swing | 0.64 V differential held | 54.5 | 63.9 | 66.7 | dB | at least 60 | extracted OTA1 |
| Differential loop phase margin | worse of both phases, both OTAs | 66.5 | 75 | 79.9 | deg | at least 45 | extracted OTA1, schematic OTA2 |
| Common-mode loop phase margin | CMFB in hold, both OTAs | 77.7 | 112 | 114 | deg | at least 45 | extracted OTA1, schematic OTA2 |
| First-stage local common-mode margin | both phases, both OTAs | 65.5 | 94.3 | 98.2 | deg | at least 45 | extracted OTA1, schematic OTA2 |
| First integrator settling error | full-reference step, 200 ns into the phase | 0.0068 | 0.0068 | 0.027 | % | at most 0.1 | extracted OTA1 |
| Lowest first summing node | -3 dBFS peak against the opposite decision | 0.059 | 0.065 | 0.071 | V | at least 0 | extracted OTA1 |
| INT1 transferred charge, deviation from a line | -0.3 to +0.3 V, each decision | 1.03 | 1.03 | 6.37 | ppm | at most 20 | extracted OTA1 |
| Bias start-up time | from the supply ramp and from zero current | 0.25 | 0.76 | 0.95 | us | at most 10 | schematic |
| Bias current after start-up |  | 1.63 | 2.36 | 3.56 | uA | at least 1 | schematic |
| INT1 output at reset release | differential | 0.00061 | 0.0053 | 0.25 | mV | at most 20 | extracted OTA1 |
| INT1 output common mode at reset release | from vocm | 3.94 | 7.73 | 9.18 | mV | at most 20 | extracted OTA1 |
| INT1 output common-mode step | end of p1 to end of p2 | 12.3 | 17.8 | 23.7 | mV | at most 20 | extracted OTA1 |
| Comparator decision time | 1 mV to 0.2 V inputs | 2.46 | 2.73 | 3.18 | ns | at most 60 | schematic |
| Clock non-overlap, smaller gap | at vdd/2 | 4.16 | 5.51 | 10.1 | ns | at least 3 | schematic |
| Clock non-overlap, larger gap | at vdd/2 | 4.17 | 5.52 | 10.1 | ns | at most 15 | schematic |
| Switch settling margin | worst switch over its node's range | 1.22 | 1.36 | 1.5 |  | at least 1 | schematic |
| Output common mode of the rejection bench | 20 mismatch samples | 0.0074 | 0.74 | 2.42 | mV | at most 10 | extracted OTA1 |
| Decimator: mismatched words | model bitstreams against numpy | 0 | 0 | 0 |  | at most 0 | RTL |
| Decimator: unknown output bits after reset | Icarus | 0 | 0 | 0 |  | at most 0 | RTL |
| Decimator: violations after routing | stock flow | 0 | 0 | 0 |  | at most 0 | stock flow |
| Decimator: worse of setup and hold slack, slow corner | 2.048 MHz, 5% derate | 0.29 | 0.29 | 0.29 | ns | at least 0 | stock flow |
| Decimator: worse of setup and hold slack, fast corner | 2.048 MHz, 5% derate | 0.12 | 0.12 | 0.12 | ns | at least 0 | stock flow |
| Input offset, untrimmed | 20 mismatch samples at tt | | 3 sigma 2.25 | worst sample 1.7 | mV | reported, not bound | extracted OTA1 |

The model's main figures at each corner (worst of the mismatch seeds):

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_low_hot |
|---|---|---|---|---|---|
| SNDR, worst seed (dB) | 86.3 | 86.7 | 86 | 85.8 | 85.7 |
| Ripple spur, worst seed (dBFS) | -92.9 | -110 | -108 | -71.6 | -82.8 |
| Model against transistors | 0.0078 | 0 | 0.0078 | 0 | 0 |
| Bitstream mean error | 0.0078 | 0 | 0.0078 | 0 | 0 |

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
slack is 230 ns (slow) and 233 ns
(fast), and the hold slack 0.29 ns (slow) and
0.12 ns (fast); the slack rows above are the worse of the two, which is
hold. Through the kit's stock flow it takes
1,688 cells and 24,148 um^2 of cell area.

## Area

OTA1 with its CMFB is drawn and takes 12,647 um^2. The rest is not drawn, and its area is an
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
| OTA1, drawn | | 12,647 |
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
band. On the ideal loop it gives 88.4 dB of SQNR against
84.4 dB without it. What is left between the SNDR and 86 dB is itemized in
doc/budget.md. The supply-ripple spur row is printed above with its figure.

The plots are drawn by `make plots` (tools/plot_datasheet.py) and this table by `make datasheet`
(tools/datasheet.py from doc/datasheet.template.md), both from the run named at the top.
