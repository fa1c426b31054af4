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
                       ┌─── RES: Cr 12f, -6e-4 y2 ◀────┐
                       ▼                               │
 vinp,vinn ─▶ BOOT ─▶ INT1 ──────────▶ BOOT ─▶ INT2 ───┴─────▶ COMP ─▶ dout ─▶ SINC3 ─▶ dout[21:0], valid
               Cs1 8p, Ci1 20p,           Cs2 0.5p, Ci2 2p,    StrongARM          (rtl/sinc3.sv)
               OTA1, SC CMFB              OTA2, SC CMFB        + SR latch
                  ▲ DAC1                     ▲ DAC2              │
                  └──── refp/refn, gated by dout and p2d ◀───────┘
 clk, rst ─▶ CLOCKGEN: p1, p1d, p2, p2d, retimed resets     BIAS: beta multiplier CMREF: vcmx, vocm
```

Both integrators are delaying, sample in p1 and integrate in p2, with coefficients
Cs1/Ci1 = 0.4 and Cs2/Ci2 = 0.25. Each integrator samples its input and its DAC level on the same
capacitor, so the loop gain rests on no capacitor ratio. A resonator (cells/resonator.spice) samples
INT2's held output in p1 on 12 fF a side, crossed, and gives that charge to INT1 in p2, so INT1
integrates -6e-4 y2 each clock. This moves the noise-transfer zeros from DC into the band and lowers
the in-band quantization noise by about 3 dB. The OTAs are two-stage Miller amplifiers
with a PMOS input pair at vcmx = 0.2 V and outputs at vocm = 0.55 V, the common mode of the input
and of the reference.

OTA1 is chopped at fs/2 to take its flicker noise out of the band. An input chopper sits between
the summing nodes and the pair's gates, and an output chopper between the first stage's outputs
and the second stage's gates, so the pair, its loads, the cross-coupled pair and the tail are all
inside it. The clock generator divides p1 by two (ch, chb), and both choppers swap about 0.3 to
1 ns after p1 falls, in the gap before p2. A whole integrating phase and the sampling phase after
it then see one chopper state, and OTA1's offset and first-stage flicker reach INT1 as an
alternating error at 1.024 MHz, where the loop's signal band is far away. The Miller capacitors
close around the second stage alone, since a Miller path through the chopper would change sign
with it.

The OTAs take their currents from a beta-multiplier reference (`cells/bias.spice`), which gives OTA1
9.5 uA at tt. Its current goes as 1/(mu R^2), and with a resistor of rppd alone it would rise to
1.8 times that at the hot fast corners, where OTA1's gain falls with its current. Seventy percent of
the resistor is rsil, whose rise with temperature offsets the fall of the mobility, so OTA1's bias
stays between 6.5 uA (ss_cold) and 14.3 uA (ff_hot) in a run of the bias cell alone into a copy of
each diode that it feeds (schematic).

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
loop crossing, phase margin and slew rate of each integrating phase, output swing, the resonator,
kT/C of both phases from the corner's own Cs1, OTA1's sampled white noise and its flicker,
comparator offset and hysteresis, supply ripple through the measured rejection, and the measured
charge step of INT1 against input level for each decision. OTA1's chopper enters as what it
leaves: the first stage's flicker and offset turned over every clock at the summing node, and the
step of y1 that each swap leaves on Ci1 (its channel charge and the pair's gate charge moved
across), from a short transient of INT1 holding while the chopper swaps (`benches/model_chop.sp`). Every one of these comes from
block runs (`benches/model_*.sp`, `benches/charge_transfer.sp`) that the bench makes at its own
corner and mismatch seed on the same netlists as the other benches, OTA1 extracted. The noise is an
estimate from `.noise`, since ngspice has no periodic noise analysis. OTA1's sampled white noise is
the variance of the charge that Cs1 carries into Ci1 in p2, integrated over the whole density of
that network (Cs1, its switches, the DAC resistor and OTA1 in its loop). Parasitic capacitance on
the held summing node keeps its charge from clock to clock, so it adds only a difference term that
the loop shapes out of the band and is not weighted. A transistor transient of INT1 with a seeded
noise source at OTA1's input checks this estimate (`make noise-check`, doc/noise_check.md). The
flicker is drawn eight times a seed and the SNDR is read from the mean noise of the draws. Each
model run also prints its error budget, every term switched on alone against the ideal loop, and
`make budget` collects the worst seed of each corner into doc/budget.md.

| Bench | What it runs |
|---|---|
| `model` | block runs, then a 2^18-clock record at -6 dBFS and 1 kHz (SNDR) and one with 20 mV of 1 kHz ripple on vdd (spur); 8 seeds at each corner |
| `model_ideal` | the ideal loop: noise-shaping slope and SQNR, and the SQNR with the resonator |
| `modulator` | the whole modulator on transistors, then the model on the same corner's block runs for the same input and 256 clocks (`agreement_diff`) |
| `charge_transfer` | INT1's charge per transfer against input level for both decisions, own row `transfer_linearity` |
| `sinc3_sim`, `sinc3_flow` | the decimator in Icarus against a numpy reference, with a reset test, and through the stock OpenROAD flow at the slow and fast corners |

`make resonator` sweeps the resonator's coefficient on the ideal loop (doc/resonator.md).

## Results

The figures below come from one clean-clone run of `make test` on this machine (commit a2f4687,
`signoff run` of each configuration, 82 minutes on 8 cores). The commits after it change only the
pending list's wording, the documents, one comment in the bias cell and the context lines of the
planted fault that patches it. OTA1 is simulated from its drawn layout, extracted with
wiring capacitance, and every other block is its schematic; every OTA bench takes its bias from the
bias cell and its common-mode levels from the reference ladder. The worst corner is the worst of tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_hot (1.32 V, 105 C) and
ff_low_hot (ff devices, 1.08 V, 105 C), and of the mismatch samples where a row has them. The
[datasheet](doc/datasheet.md) has every row with its minimum, typical and maximum.

| Figure | Bench | Source | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| SNDR, -6 dBFS, 1 kHz, 8 kHz band, worst of 8 seeds | `model` | model | 86.3 dB | 85.7 dB (ff_low_hot; all 40 runs gave a figure) | at least 80 dB |
| Spur from 20 mV of 1 kHz supply ripple, worst of 8 seeds | `model` | model | -92.9 dBFS | -71.6 dBFS (ff_hot): missed | at most -80 dBFS (stretch) |
| Noise-shaping slope and SQNR, ideal loop | `model_ideal` | model | 40.4 dB/decade, 84.4 dB (88.4 dB with the resonator) | | 37 to 43 dB/decade |
| Bitstream mean error, +0.25 FS DC, 256 clocks | `modulator` | extracted | 0.0078 | 0.0078 (tt and ss_hot; all five runs ran through) | at most 0.01 |
| Model against transistors, same input and clocks | `modulator` | extracted, model | 0.0078 | 0.0078 (tt and ss_hot) | at most 0.01 |
| Power, clock generator included | `modulator` | extracted | 634 uW | | at most 900 uW (tt) |
| INT1 output common-mode step between the phases | `modulator` | extracted | 17.8 mV | 23.7 mV (ff_hot): missed | at most 20 mV (own row) |
| Supply rejection at 10 kHz / 1 MHz, worst of 20 samples | `psrr` | extracted | 80.6 / 77.8 dB | 59.9 dB (ff_hot) / 76.2 dB (ss_cold) | at least 55 / 35 dB |
| OTA1 DC gain | `ota_ac` | extracted | 65.3 dB | 60.6 dB (ff_low_hot), 60.9 dB (ff_hot) | at least 60 dB |
| OTA1 gain at 0.64 V differential | `ota_swing` | extracted | 63.9 dB | 54.5 dB (ff_low_hot), 58.6 dB (ss_hot), 59.0 dB (ff_hot): missed | at least 60 dB (own row) |
| OTA2 DC gain | `ota_ac` | schematic | 76.7 dB | 70.5 dB (ff_low_hot) | at least 60 dB (own row) |
| Cross-coupled pair's cancellation with its current 10% high, OTA1 / OTA2 | `ota_ac` | extracted / schematic | 0.65 / 0.64 | 0.72 / 0.70 (ss_cold) | at most 0.8 (own row) |
| Differential / common-mode phase margin | `ota_ac` | extracted | 75.0 / 78.3 deg | 66.5 deg (ff_hot) / 77.7 deg (ff_low_hot) | at least 45 deg |
| Chopper swap after p1 falls, ahead of p2 | `clockgen` | schematic | | 0.31 ns (ff_hot) | at least 0.2 ns (own row) |
| Settling error 200 ns into the phase | `settle` | extracted | 0.0068 % | 0.027 % (ss_cold) | at most 0.1 % |
| INT1 charge step, deviation from a line | `charge_transfer` | extracted | 1.0 ppm | 6.4 ppm (ff_low_hot) | at most 20 ppm (own row) |
| Decimator: mismatched words, unknown bits after reset | `sinc3_sim` | RTL | 0, 0 | | 0 |
| Decimator: routing violations, hold slack slow / fast | `sinc3_flow` | stock flow | 0, 0.29 / 0.12 ns (setup 230 / 233 ns) | | 0, at least 0 ns |

The model's error budget at each corner's worst seed is in doc/budget.md. With OTA1 chopped, its
in-band flicker is 3.4e-14 to 1.8e-13 V^2, and quantization (7.5e-11 to 8.8e-11 V^2 with the
resonator) is the largest term at every corner, followed by kT/C (1.2e-11 to 2.2e-11 V^2) and
OTA1's white noise (8.6e-12 to 1.7e-11 V^2). The chopper cost supply rejection: the gates of the conducting
input-chopper switches sit on vdd and put a supply-dependent current into the held summing nodes.
`psrr` at 10 kHz fell from at least 90.5 dB before the chopper to 59.9 dB at ff_hot, and the model's
ripple spur, which takes the held-output supply transfer, misses the stretch row at ff_hot. The held
benches weigh a summing-node current about 42 dB more heavily at 1 kHz than the clocked integrator
does, so both figures are pessimistic, but this is not fixed yet.

Rows that are not met yet, and parts not built yet, are listed with their figures in
`signoff/pending`, which `make test` prints. Own rows are the project's additions to the
specification's rows, and their limits are ours.

![Both integrator outputs and dout at tt](doc/modulator_tt.png)

The plot shows the first 40 us after reset of the `modulator` run at tt in the clean-clone run above
(OTA1 extracted), drawn by `benches/plot_modulator.py` from its record.

## OTA1 layout

OTA1 with its CMFB is drawn by `layout/ota1.py` from the kit's PCells and takes 12,647 um^2
(`ota1.area_um2` from `signoff run signoff/ota1.toml`, which also passes the kit's DRC deck, LVS,
its own DC gain row and our own LU.b and wide-metal spacing checks). The input pair sits in one row
(dummy, 1a, 2a, 2b, 1b, dummy) in its own n-well, with 60/1 um devices, whose gm/Id the gain at
the swing needs. The two choppers sit in two rows between the pair and its loads, each in the
order a, c, d, b, so that the devices that conduct on ch and those that conduct on chb share one
centroid, with their ch and chb lines facing each other and substrate ties at both ends. The
loads share the row below it with the cross-coupled pair, whose two sides are series strings of
eight of the loads' own 5/1.5 um fingers, split among the loads so that both strings share the
loads' centroid. Because the pair is made of load fingers, the share of the load current that it
carries (1/32) holds at every corner, and it cancels at most 0.72 of the first stage's output
conductance even with its current 10% high. The tail is split on both sides of a short tail strap,
the common-mode servo sits beside the bias devices, and the capacitors sit over the devices and
resistors.

![OTA1 layout](doc/ota1_layout.png)

Every bench that holds OTA1 (ota_ac, psrr, settle, charge_transfer, modulator and the model's
block runs) simulates its layout, extracted
by Magic with wiring capacitance only. `make layout` draws it and writes that netlist with each
transistor's fingers and each resistor's pieces merged into one device, which keeps the long
benches at their schematic's speed; the merge keeps the capacitance between device nets exactly.
Magic extracts no well junction, so the merge step also adds the input pair's n-well junction to
vss on the tail node, from the well's drawn area and perimeter and the kit's ddnwpsub parameters
(101.6 fF at zero bias), and the merged netlist's header says so.

## Getting started

Two commands set everything up on a fresh machine of this kind (ngspice, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command installed):

```
make sim     # the modulator at tt: bitstream mean, power and build/modulator_tt.png
make test    # unit tests, then signoff run on every configuration, then signoff/pending
```

Both need KLayout and the Magic and netgen that `signoff` uses, since OTA1 is drawn and extracted
first, and Icarus Verilog and OpenROAD-flow-scripts (`$FLOW_HOME`) for the decimator. `make sim`
takes about 40 to 46 CPU-minutes, since the whole modulator is simulated on transistors before the
model runs on the same corner's block figures. Most of the time goes into the clock edges, where
every switch and both OTAs move at once, so the modulator runs trapezoidal at reltol 1e-3, with a
charge tolerance that watches the fF clock nodes and trtol 4 so that a step which holds a whole
clock edge is redone. Over a 24 us slice at tt this gives the same decisions as gear at reltol 1e-4
(doc/failures.md). A whole `make test` took 442 CPU-minutes in the run above, 220 of them in the
five modulator runs, which is over the budget that the plan sets (signoff/pending). `make cputime` prints each
bench's CPU minutes after `make test`.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at three crossings of the corner ranges, into doc/corners.md |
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
