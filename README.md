# sugdsm

sugdsm is the sensor ADC modulator of a microcontroller on IHP SG13G2 (sg13_lv devices, 1.2 V,
1.08 to 1.32 V, -40 to 105 C). It is a fully differential second-order switched-capacitor
delta-sigma modulator with a one-bit quantizer, clocked at 2.048 MHz. With OSR 128 its signal band
is 8 kHz, and it must hold 80 dB SNDR there while a CPU core switches beside it on the same supply.
The whole signal path is differential from the input switches to the comparator, so disturbances
that reach both halves alike cancel. Full scale is the differential reference, refp - refn = 0.6 V.

```
 vinp,vinn ─▶ BOOT ─▶ INT1 ──────────▶ BOOT ─▶ INT2 ─────────▶ COMP ─▶ dout
               Cs1 8p, Ci1 20p,           Cs2 0.5p, Ci2 2p,    StrongARM
               OTA1, SC CMFB              OTA2, SC CMFB        + SR latch
                  ▲ DAC1                     ▲ DAC2              │
                  └──── refp/refn, gated by dout and p2d ◀───────┘
 clk, rst ─▶ CLOCKGEN: p1, p1d, p2, p2d, retimed resets     BIAS: constant-gm     CMREF: vcmx, vocm
```

Both integrators are delaying, sample in p1 and integrate in p2, with coefficients
Cs1/Ci1 = 0.4 and Cs2/Ci2 = 0.25. Each integrator samples its input and its DAC level on the same
capacitor, so the loop gain rests on no capacitor ratio. The OTAs are two-stage Miller amplifiers
with a PMOS input pair at vcmx = 0.2 V and outputs at vocm = 0.55 V, the common mode of the input
and of the reference.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | input | 0.55 V common mode, at most 0.6 V differential; drive through 1 kOhm or less |
| refp, refn | input | 0.85 V and 0.25 V; external reference through 100 Ohm or less (15 pF on chip each) |
| clk | input | 2.048 MHz, 50% duty |
| rst | input | high to reset; released at least 20 clocks after power-up |
| dout | output | bitstream, valid in p2 (clk low), 1 when the input is positive |

While rst is high, the integrators hold zero and dout is low. The integrators leave reset at the
first rising clock edge after rst falls, and dout carries the first decision one clock later.

## Results

Every figure below is from a schematic simulation (no drawn layout yet), named by its bench in
`signoff/sugdsm.toml`, at the typical corner (tt, 1.2 V, 27 C) unless stated.

RESULTS_TABLE

Rows that are not met yet, and parts not built yet, are listed with their figures in
`signoff/pending`, which `make test` prints.

## Getting started

Two commands set everything up on a fresh machine of this kind (ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed):

```
make sim     # the modulator at tt: bitstream mean, power and build/modulator_tt.png
make test    # unit tests, then signoff run on every configuration, then signoff/pending
```

`make sim` takes about 16 CPU-minutes, since the whole modulator is simulated on transistors.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. `make test` runs `signoff run` whole on each configuration in `signoff/`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and their post-processing scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the project's own measurements, planted faults in tests/faults/ |
| doc/ | design review, design failures, plots |

The Python packages are listed in `requirements.txt` and installed into `.venv` by the Makefile.
