# sugdsm

sugdsm is the sensor ADC modulator of a microcontroller on IHP SG13G2 (sg13_lv devices, 1.2 V,
1.08 to 1.32 V, -40 to 105 C). It is a fully differential second-order switched-capacitor
delta-sigma modulator with a one-bit quantizer, clocked at 2.048 MHz. With OSR 128 its signal band
is 8 kHz, and it must hold 80 dB SNDR there while a CPU core switches beside it on the same supply.
The whole signal path is differential from the input switches to the comparator, so disturbances
that reach both halves alike cancel. Full scale is the differential reference, refp - refn = 0.6 V.
A sinc3 decimator in SystemVerilog turns the bitstream into 22-bit words at 16 kHz, and a Python
model of the loop, fed by block simulations at each corner, gives the SNDR that a transistor
transient of a whole record could not.

```
 vinp,vinn ─▶ BOOT ─▶ INT1 ──────────▶ BOOT ─▶ INT2 ─────────▶ COMP ─▶ dout ─▶ SINC3 ─▶ dout[21:0], valid
               Cs1 8p, Ci1 20p,           Cs2 0.5p, Ci2 2p,    StrongARM          (rtl/sinc3.sv)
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
| vinp, vinn | input | 0.55 V common mode, stable up to 0.42 V differential peak (-3 dBFS); drive through 1 kOhm or less |
| refp, refn | input | 0.85 V and 0.25 V; external reference through 100 Ohm or less (15 pF on chip each) |
| clk | input | 2.048 MHz, 50% duty |
| rst | input | high to reset; released at least 20 clocks after power-up |
| dout | output | bitstream, valid in p2 (clk low), 1 when the input is positive |

While rst is high, the integrators hold zero and dout is low. The integrators leave reset at the
first rising clock edge after rst falls, and dout carries the first decision one clock later.
Bring up vdd before the reference and the input. The decimator's ports, the operating conditions
and every figure are in the [datasheet](doc/datasheet.md).

## Model

`model/` holds a clock-by-clock model of the loop (numba) that reads like its equations: two
delaying integrators of 0.4 and 0.25, OTA1's gain against its output level, settling from the
loop crossing, phase margin and slew rate of each integrating phase, output swing, kT/C of both
phases from the corner's own Cs1, OTA1's white noise folded over the loop bandwidth and its
flicker, comparator offset and hysteresis, supply ripple through the measured rejection, and the
measured charge step of INT1 against input level for each decision. Every one of these comes from
block runs (`benches/model_*.sp`, `benches/charge_transfer.sp`) that the bench makes at its own
corner and mismatch seed on the same netlists as the other benches, OTA1 extracted. The noise is an
estimate from `.noise`, since ngspice has no periodic noise analysis.

| Bench | What it runs |
|---|---|
| `model` | block runs, then a 2^18-clock record at -6 dBFS and 1 kHz (SNDR) and one with 20 mV of 1 kHz ripple on vdd (spur); 8 seeds at each corner |
| `model_ideal` | the ideal loop: noise-shaping slope and SQNR |
| `modulator` | the whole modulator on transistors, then the model on the same corner's block runs for the same input and 256 clocks (`agreement_diff`) |
| `charge_transfer` | INT1's charge per transfer against input level for both decisions, own row `transfer_linearity` |
| `sinc3_sim`, `sinc3_flow` | the decimator in Icarus against a numpy reference, with a reset test, and through the stock OpenROAD flow at the slow and fast corners |

`make resonator` sweeps a resonator path on the ideal loop (doc/resonator.md).

## Results

Every figure below comes from one `signoff run signoff/sugdsm.toml` of this revision (the CI run of
`make test`) and is named by its bench. OTA1 is simulated from its drawn layout, extracted with
wiring capacitance (marked *extracted*); every other block is its schematic. The tt column is the
typical corner (1.2 V, 27 C); the worst corner is the worst of tt, ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 105 C) and ff_hot (1.32 V, 105 C).

| Figure | Bench | tt | Worst corner | Limit |
|---|---|---|---|---|
| Bitstream mean error, +0.25 FS DC, 256 clocks (extracted) | `modulator` | 0 (mean 0.25) | 0 at every corner | at most 0.01 |
| Power, clock generator included (extracted) | `modulator` | 661 uW | | at most 900 uW (tt) |
| Output common mode at reset release, OTA2 (extracted) | `modulator` | 4.1 mV | 18.7 mV (ss_hot) | at most 20 mV (own row) |
| Output common-mode step from the end of p1 to the end of p2, OTA1 / OTA2 (extracted) | `modulator` | 14.3 / 3.8 mV | 18.2 / 6.1 mV (ff_hot) | at most 20 mV (own rows) |
| OTA1 DC gain (extracted) | `ota_ac` | 65.9 dB | 60.4 dB (ff_hot) | at least 60 dB |
| OTA1 gain holding 0.64 V differential (extracted) | `ota_ac` | 65.1 dB | 57.7 dB (ss_hot), pending | at least 60 dB (own row) |
| OTA1 phase margin, sampling phase (p1) (extracted) | `ota_ac` | 91.6 deg, 49.7 MHz | 82.3 deg (ss_cold) | at least 45 deg |
| OTA1 phase margin, integrating phase (p2) (extracted) | `ota_ac` | 99.9 deg, 30.8 MHz | 89.5 deg (ff_hot) | at least 45 deg |
| OTA1 common-mode loop phase margin (extracted) | `ota_ac` | 110.1 deg | 109.7 deg (ff_hot) | at least 45 deg |
| OTA2 DC gain, phase margin | `ota_ac` | 66.0 dB, 79.6 deg | 60.3 dB, 70.3 deg (ff_hot) | 60 dB, 45 deg |
| First-stage local common-mode loop margin | `ota_ac` | 77 deg | 73.0 deg (ff_hot) | at least 45 deg (own row) |
| Settling error 200 ns into the phase (extracted) | `settle` | 0.0090 % | 0.036 % (ss_hot) | at most 0.1 % |
| Lowest first summing node, -3 dBFS peak (extracted) | `settle` | 71 mV | 35 mV (ss_cold) | at least 0 V (own row) |
| Supply rejection at 10 kHz, worst of 20 mismatch samples (extracted) | `psrr` | 96.7 dB | 90.2 dB (ss_hot) | at least 55 dB |
| Supply rejection at 1 MHz, worst of 20 mismatch samples (extracted) | `psrr` | 80.0 dB | 75.5 dB (ss_cold) | at least 35 dB |
| Output common mode, worst of 20 mismatch samples (extracted) | `psrr` | 4.4 mV | 18.3 mV (ss_hot), pending | at most 10 mV (own row) |
| Bias start-up time, slowest of two starts | `startup` | 0.75 us | 0.94 us (ss_cold) | at most 10 us |
| Bias current after start-up | `startup` | 2.45 uA | 1.37 uA (ss_cold) | at least 1 uA |
| Comparator decision time | `comparator` | 2.7 ns | 3.2 ns (ss_hot) | at most 60 ns (own row) |
| Clock non-overlap | `clockgen` | 5.5 ns | 4.2 (ff_hot) to 10.1 ns (ss_hot) | 3 to 15 ns (own rows) |
| Clock generator nodes beyond the rails | `clockgen` | 64 mV | 64 mV (tt) | at most 100 mV (own row) |
| Switch margin over settling need | `switches` | 1.36 | 1.22 (ss_hot) | at least 1 (own row) |

Own rows are the project's additions to the specification's rows, and their limits are ours. The
DAC's slope-limit resistor is part of the switch path that `switches` measures, so its margin is
smaller than the transistors' own.

![Both integrator outputs and dout at tt](doc/modulator_tt.png)

The plot shows the first 40 us after reset of the same run at tt (OTA1 extracted), drawn by
`benches/plot_modulator.py` from the `modulator` record.

Rows that are not met yet, and parts not built yet, are listed with their figures in
`signoff/pending`, which `make test` prints.

## OTA1 layout

OTA1 with its CMFB is drawn by `layout/ota1.py` from the kit's PCells and takes 11,274 um^2
(`ota1.area_um2` from `signoff run signoff/ota1.toml`, which also passes the kit's DRC deck, LVS,
its own DC gain row and our own LU.b and wide-metal spacing checks). The input pair sits in one row
(dummy, 1a, 2a, 2b, 1b, dummy) in its own n-well, with 60/1 um devices for low flicker noise. The
loads and the cross-coupled pair share the row below it, the tail is split on both sides of a short
tail strap, the common-mode servo sits beside the bias devices, and the capacitors sit over the
devices and resistors.

![OTA1 layout](doc/ota1_layout.png)

Every bench that holds OTA1 (ota_ac, psrr, settle, charge_transfer, modulator and the model's
block runs) simulates its layout, extracted
by Magic with wiring capacitance only. `make layout` draws it and writes that netlist with each
transistor's fingers and each resistor's pieces merged into one device, which keeps the long
benches at their schematic's speed; the merge keeps the capacitance between device nets exactly.

## Getting started

Two commands set everything up on a fresh machine of this kind (ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed):

```
make sim     # the modulator at tt: bitstream mean, power and build/modulator_tt.png
make test    # unit tests, then signoff run on every configuration, then signoff/pending
```

Both need KLayout and the Magic and netgen that `signoff` uses, since OTA1 is drawn and extracted
first, and Icarus Verilog and OpenROAD-flow-scripts (`$FLOW_HOME`) for the decimator. `make sim`
takes about 16 CPU-minutes, since the whole modulator is simulated on transistors before the model
runs on the same corner's block figures. Most of the time goes into the clock edges, where every
switch and both OTAs move at once, so the modulator runs trapezoidal at reltol 1e-3 (with a charge
tolerance that watches the fF clock nodes), which gives the same bitstream mean and reset figures
as the sign-off tolerance in about half the time (doc/failures.md). `make cputime` prints each
bench's CPU minutes after `make test`.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at four crossings of the corner ranges, into doc/corners.md |
| `make resonator` | the resonator gain swept on the ideal loop, into doc/resonator.md |
| `make flow` | the decimator through the stock flow, in build/flow |
| `make cases` | the decimator's test bitstreams from the model, into tests/cases/ |
| `make plots`, `make datasheet` | the datasheet's plots and figure table from the last `make test` |

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this
repository. `make test` runs `signoff run` whole on each configuration in `signoff/`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, the model's block-run decks, post-processing and plot scripts |
| model/ | the loop model, its measurements, block-run readers and command benches |
| rtl/, tb/, flow/ | the sinc3 decimator, its Icarus testbench and its stock-flow script |
| layout/ | OTA1's layout script, the extracted-netlist merge, our own LU.b and wide-metal checks |
| signoff/ | the sign-off configurations (sugdsm and ota1), the locked limits and the pending list |
| corners/ | the crossing corners and their script |
| tests/ | unit tests of the project's own scripts and measurements, decimator cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, crossings, resonator sweep, plots |

The Python packages (numpy, scipy, numba, matplotlib, pytest and the `klayout` module) are listed
in `requirements.txt` and installed into `.venv` by the Makefile.
