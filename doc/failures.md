# Design failures

Each entry is a failure met while building the schematic, with its cause and the fix that the
design now carries. Figures are from schematic runs of the named bench.

## OTA

**DC gain of 52 dB against the 60 dB row** (`ota_ac`, tt). The kit's NMOS loads and drivers reach
an intrinsic gain of only about 24 at L = 1 um and 0.3 V across them, and 36 at 4 um. A small
cross-coupled NMOS pair now cancels about 0.7 of the first stage's output conductance (0.55 at
ff_hot, 0.83 at ss_cold), and the NMOS family moved to L = 1.5 um and the PMOS family to 2 um. Gain
is now 60.4 to 72 dB over the corners. The pair must stay well below full cancellation, or the first
stage latches, so it is scaled with the loads.

**Output common mode 47 to 72 mV off** (`ota_ac`). The second-stage driver at 0.55 V carried 11 to
24% more than its mirror ratio from the loads at 0.31 V, and the CMFB level diode had a narrower
finger than the CMFB devices. Finger widths now match within each group, and the level generator
scales with k.

**OTA2 output common mode 40 mV off while OTA1 was fine** (`ota_ac`). At k = 0.25 the fixed-size
level diode no longer matched the scaled devices. It is now scaled with k at the same finger width.

**Cross-coupled pair near latching in OTA2** (`ota_ac`, ratio 0.94). At k = 0.25 its narrow device
ran at a higher current density than the loads. It is now L = 4 um, so it stays 0.5 um wide.

**No operating point at ss_cold** ('timestep too small'). The AC benches now set `.nodeset` on the
outputs, summing nodes, first-stage outputs, tail, CMFB control and bias nodes.

**First stage latched during reset** (`modulator`, tt). While reset holds the summing nodes at
vcmx, the OTA runs open loop, and its offset times the gain tipped the cross-coupled pair into a
latch. One second-stage driver then pulled both shorted outputs to 0.1 V, 448 mV under vocm at
release. An NMOS across the first-stage outputs, on while rsti is high, now holds the stage
balanced in reset (outputs within 13 mV of vocm at release).

**OTA2's output common mode 38 mV low in reset** (`modulator`, tt). Its CMFB capacitors were scaled
to a quarter with the OTA, while the refresh switches were not, so their charge injection moved the
loop's balance point. The CMFB capacitors now scale with k but no lower than half of OTA1's.

**First summing node 0.15 V below ground** (`settle`, second run, tt and ff_hot). With a -6 dBFS
peak against the opposite decision, the DAC moved Cs1's left plate by 0.45 V in 3 ns. OTA1 cannot
follow that fast, so the step divided onto the summing node through the capacitors alone (0.35 V),
and the off NMOS switches to vcmx saw a positive gate-source voltage near a hot, fast threshold.
In scratch variants of `settle`, slowing the DAC gate drive (pull-up length up to 4 um) only
reached -0.107 V at tt, because the switch still turns fully on within a few ns. A 2.5 kOhm rppd in
series with each DAC output raised the floor to +47 mV at tt and +84 mV at ff_hot (second run only,
reltol 1e-3), but left -1 mV at ss_cold and took the settling error to 0.103 % at ss_hot, since the
resistor's RC then set the settling tail. The fix is a
2.1 kOhm resistor together with a second stage of 1.5 times the current (180 uA a side), which
pulls the output up as fast as the resistor lets charge in. In the sign-off run of `settle` the
floor is now +32 mV (ss_cold) to +86 mV (ff_hot), and the settling error 0.015 % (tt) to 0.039 %
(ff_hot). Power at tt (`modulator`) rose from 483 uW in the earlier sign-off run to 661 uW.

**Gain lost at the output swing** (`ota_ac`, ss_hot). With INT1 holding 0.64 V differential (its
-6 dBFS swing) at 1.08 V, the high output leaves 0.20 V across the second-stage PMOS, whose
saturation voltage there is 0.20 V, and its output conductance rose 18 times. OTA1's gain fell
from 62.5 dB at balance to 57.7 dB, and 49.7 dB at 0.76 V. A variant with half the PMOS current
density (bias diode and tail twice as wide, second-stage NMOS half as wide, so 90 uA in the
second stage) read 59.4 dB at 0.64 V, but its phase margin fell from 93 to 70 degrees and its
crossing from 33 to 26 MHz at ss_hot, and ff_hot kept 58.9 dB. It was not kept. The input pair at
60/1 um a device, drawn for flicker noise (section Model below), raised the first stage's output
resistance, and the gain at 0.64 V now reads 60.8 dB at ss_hot and 61.4 dB at ff_hot (scratch
`ota_ac` runs with OTA1 extracted), so `ota1_gain_swing` is met.

**Output common mode 8 to 10 mV off at the outer corners** (`ota_ac`: 9.8 mV ss_cold, 8.1 mV
ss_hot, 8.6 mV ff_hot, 1.5 mV tt; `psrr` with mismatch up to 16.6 mV at ff_hot). The SC CMFB
sets out_cm - vocm equal to the CMFB gate's distance from the level diode vb, and the CMFB devices
carry only a fifth of the second-stage current. At ff_hot the drivers at 0.54 V carry 12.5% more
than their mirror ratio from the loads at 0.25 V, so a 2% error in the current balance moves the
output common mode by 8 mV, and device mismatch adds about 3 mV rms. The refresh switches were
shortened (below), which did not move it. The rows `psrr_op_outcm` and `psrr_op_sumcm` stay on
the pending list.

A second attempt added a slow common-mode servo beside the SC CMFB: a 0.25 uA PMOS pair (20/1 um,
weak inversion) compared cmg with vb and drove trim devices of a third of the CMFB width beside
xmn6c and xmn7c, with 0.3 pF on its output. On the schematic it held out_cm within 2.8 mV over the
mismatch samples, but drawn and run in the modulator it raised OTA1's out_cm step between the
phases from 14.3 to 20.9 mV at tt (limit 20), because the servo moved its trim within each clock and
the CMFB devices had lost width, and the CM phase margin fell from 110 to 73 deg.

The design now carries a third version. The same pair and NMOS mirror form a unity-gain follower
of cmg that drives vb, the refresh level of the SC CMFB, in place of the level diode. vb is then the
slow average of cmg, which pulls out_cm onto vocm, and the fast CM path is untouched. With OTA1
drawn and extracted (scratch runs of each bench at the four corners), psrr's out_cm came within
2.81 mV of vocm over 20 samples at every corner (was 18.3 mV at ss_hot), ota_ac's within 0.74 mV,
dc_gain at ff_hot rose from 60.4 to 60.8 dB, the CM margin stayed at about 110 deg, and the
modulator's out_cm step was 14.9 mV at tt and 19.2 mV at ff_hot (was 14.3 and 18.2).

**CMFB refresh charge on the control node** (design review D3). The 0.5/5 um refresh switches on
cmc each held 21 to 29 fC. They are now 0.5/0.5 um, a tenth of the channel charge, and OTA2's sense
and refresh capacitors are OTA1's size at every k.

**First stage 5% from latching** (design review D7, `ota_ac`). The 2/4 um cross-coupled pair
cancelled 0.94 of the first stage's output conductance at ss_cold, so a pair current 5% high would
latch the stage, and neither the corners (pair and loads move together) nor 20 mismatch samples
showed it. Each side of the pair is now a series string of the loads' own 5/1.5 um fingers (eight
in OTA1, seven in OTA2), which carries a fixed 1/32 (OTA1) or 1/28 (OTA2) of the load current at
every corner. Single narrow fingers (0.6 um) were tried first: the narrow-width effect moved their
VGS 29 mV from the 5 um fingers of xmn6 at ss, and out_cm came out 338 mV off. With the pair 10%
wider the cancellation is now at most 0.709 (OTA1) and 0.735 (OTA2), at ss_cold.

**Latch read as a small gain step** (`ota_ac`, ss_cold, the old pair 10% wider). The balanced DC
solution survives a latched first stage with a negative conductance, and the gain in dB read only
4 dB higher. The bench now forms the signed ratio of the gains with and without a bench-only
string of the pair's own fingers beside each side (10% of the pair), so a sign flip reads as
latched. The bench string sits at m = 1e-6 while it is off, because m = 0 made the matrix singular.

**Gain at the swing lost to the latch margin** (`ota_ac`, ss_hot and ff_low_hot). Holding the
cancellation under 0.8 at ss_cold leaves 0.49 to 0.53 at the hot corners, about 3.8 dB of
first-stage gain less than before. The second stage's driver took 10 uA more of its branch from
the CMFB devices (xmn6 90 to 100 um, xmn6c 18 to 10 um), and OTA2's input pair went to 1 um. At
110 um the driver took the whole CMFB share, out_cm moved 25 mV and the CM loop lost its crossing.
NMOS at L = 3 um gave 2 dB at ff_low_hot but about 50 deg of margin and no operating point at
ss_cold, and 2 um gave 0.4 dB. `ota1_gain_swing` reads 57.95 dB at ss_hot and 57.08 dB at
ff_low_hot and `ota2_dc_gain` 59.78 dB at ff_low_hot (scratch `ota_ac` runs, OTA1 extracted); both
rows are on the pending list.

**A second operating point at the held swing** (`ota_ac`, ss_cold, OTA1 extracted). With the new
pair the sparse solver found no operating point at one sign of the 0.64 V held level, and the
transient fallback settled into a second solution with the input pair off (tail at vdd) that
printed 50 dB. The fallback is off, so a level without an operating point prints no figure, and
the bench solves with KLU, which finds both signs of 0.64 V.

**The n-well junction as a diode** (design review D10). Sign-off takes no diode element in an
extracted netlist, so the merge step writes the input pair's n-well junction as a capacitor of the
kit's ddnwpsub zero-bias value from the drawn well (578.5 um^2, 117.6 um: 101.6 fF to vss).
`psrr` at ss_cold sample 19, its worst 1 MHz sample, read 73.63 dB with it and 73.67 dB without.

**OTA1's flicker chopped rather than double-sampled** (design review D12, `model`). The corrected
budget had OTA1's flicker at 0.8 to 1.3e-10 V^2 in band against the 1e-11 budget line, and its
sampled white noise at about 1.4e-11 V^2. Correlated double sampling would remove the flicker too,
but it samples the white noise twice, roughly doubling that term, and puts another capacitor on each
summing node, which lowers beta in p2. This comparison is an estimate from the budget figures and was
not simulated. Chopping at fs/2 keeps the white noise, apart from the input switches' own noise. With
the chopper, scratch runs of `model` (seed 1, eight samples and the nominal a corner, OTA1 extracted)
read the in-band flicker at 0.7 to 3.7e-13 V^2 at every corner and the worst SNDR at 85.39 to 86.53
dB (83.40 dB at tt before). The pair stays at 60/1 um, because at 30/1 um the gain at 0.64 V fell
1.35 dB at ss_hot.

**Input chopper above its resistance need** (`switches`, ss_cold). 8/0.13 um switches read 0.317
kOhm at 0.3 V against the 0.3 kOhm that the noise allows. 10 um in two fingers read 0.243 kOhm, but
the four 2.5 um fingers that the layout rows need raised it to 0.278 kOhm. 12 um in four fingers
reads 0.224 kOhm (margin 1.34).

**Gate contacts outside 0.13 um fingers** (DRC of `signoff/ota1.toml`: Cnt.g, Cnt.h, M1.c, M1.c1).
The layout script drew the gate bar only as wide as the fingers, and a 0.16 um contact on a 0.13 um
finger stuck out at both ends. Bars of devices shorter than 0.3 um now extend 0.1 um past the end
fingers.

**Supply rejection lost through the input chopper's gates** (`psrr`, `model` ripple spur). The
conducting input switches have their gates on vdd, and their gate current into the held summing
nodes follows the supply. At ff_low_hot sample 10003 `model_loop` read 46.0 dB of held-output
rejection at 1 kHz with ch on vdd and 74.4 dB with ch on a fixed source, and at ff_hot the schematic
read 37.9 dB at W = 12 um against 47.4 dB at 4 um, so the effect goes with gate area. psrr_10k reads
59.9 dB at ff_hot (90.5 dB before). Not fixed yet; a quiet level for the chopper drivers and smaller
input switches are the candidates.

**OTA2 DC gain 59.8 dB at ff_low_hot** (`ota_ac`). With the first stage held by the pair's
cancellation limit, the second stage gave only about 26, because the 1.5 um NMOS driver at 0.54 V
carried 13.4 of the output's 16.8 uS. The kit's NMOS reaches an intrinsic gain of only 35 at
L = 1.5 um and 44 at 3 um (ff, 105 C). The drivers now have 0.5 um cascodes whose gate is a
diode-connected cascode finger stacked on the CMFB level diode, on the diode's own current. OTA2
reads 71.0 dB at ff_low_hot and 76.7 dB at tt (scratch runs of `ota_ac`).

**Cascode level from a resistor** (`ota_ac`, ss_cold and ff_hot). A 0.2 MOhm rppd from vb to the
cascode gate left the drivers' drains at 0.25 to 0.28 V at every corner, while the loads' VGS runs
from 0.26 to 0.41 V. At ss_cold the driver carried 5% under its mirror ratio and out_cm sat 32 mV
high, and at ff_hot the deck found no operating point. The gate level is now vb plus one cascode
VGS, so the drains follow the loads' VGS.

**Driver in triode with a full-width level copy** (`ota_ac`, ff_low_hot). A stacked copy of the
whole cascode, at 1/29 of its density, put the drivers' drains 104 mV under the loads', 0.158 V at
ff_low_hot, and out_cm moved 47 mV. At a sixth of the density (k*20 um) the drains sit 50 to 60 mV
under.

**Phase margin lost to the cascodes** (`ota_ac`, ss_cold). With 2 kOhm/k and 2.2 pF*k, OTA2's hold
margin fell from 70.7 to 56.2 deg at ss_cold. The cascodes raised the mid-band loop gain by 7% and
added about 7 deg of lag at 40 MHz. Halving the cascode width changed neither, and Rz at 2.4 kOhm/k
gave 38.7 deg. Rz at 1.75 kOhm/k with Cc at 2.4 pF*k gives 69.9 deg at ss_cold and 63.2 deg at
ff_hot. The CM margin fell from 93 to 78 deg (limit 45).

## Bias and comparator

**Bias current moved by 50 %/V of supply** (scratch supply sweep). Only 80 mV sits across the
resistor, so the K device's threshold shift with its drain voltage, which followed vdd, dominated.
The K device and both output sinks are now cascoded from a vcas branch (7 to 11 %/V remain).

**Sinks in triode at ss_hot**. The first vcas diode gave 0.96 V hot and left the cascode 36 mV. The
diode was shortened to 0.5/3 um, which gives vcas 0.51 to 0.66 V over corners.

**OTA1's gain at 59.8 dB on its own bias** (`ota_ac`, `ota1_gain`, `ota_swing`, ff_low_hot). With
rppd alone the beta multiplier's current goes as 1/(mu R^2), so it sank 17.4 uA from OTA1 at
ff_low_hot and 17.75 uA at ff_hot, against 9.8 uA at tt and 5.5 uA at ss_cold. OTA1's gain falls
with its current, mostly because the input pair has only 0.24 V across it there: at ff_low_hot the
open loop gave 61.24 dB at 10 uA and 59.78 dB at 17.4 uA (schematic). The gain benches fed ideal
sinks (see Benches), so only the model saw it. Seventy percent of the resistor is now rsil, whose
+3100 ppm/K offsets the mobility, and OTA1's bias stays between 6.5 and 14.3 uA. In the clean-clone
run of commit a2f4687 (OTA1 extracted) dc_gain reads 60.55 dB at ff_low_hot and 60.90 dB at ff_hot,
and ota1_gain_swing rose by 1.1 to 2.5 dB at the hot corners. Two other fixes were tried in scratch
copies and not kept. A 2 um input pair held the gain against the current (60.62 dB at ff_low_hot on
the bias cell, schematic) but cost a quarter of the loop crossing at every corner and a few degrees
of margin. A beta multiplier in weak inversion (core devices 10 to 40 times wider) would give a
current nearer PTAT over R, but its gate sat at 30 to 40 mV at ff_hot and its currents came out two
to ten times too high. The likely cause is the start-up sense device, sized for the old gate level,
which no longer holds its pull-up off; this was not pursued.

**A third resistor piece moved every mismatch sample** (`psrr`, ff_hot). The first form of the fix
added rsil as a third piece after the two rppd pieces. Every later device then drew other
mismatch values from the seed, and the worst of the 20 psrr_10k samples read 56.6 dB against 59.9
dB, with the samples reshuffled. With the resistor as one rppd and one rsil piece, in the old
pieces' places, each sample reads within 0.2 dB of its old figure.

**Comparator wrong on both +1 mV decisions at tt** (`comparator`). The StrongARM nodes drove the
SR latch directly, so their load changed with the latch state and gave a few mV of offset. One
identical small inverter now buffers each side.

## Switches and clocks

**Summing-node reset too weak at ss_cold** (`switches`). At W = 1 um it reached 3.4 kOhm at 0.3 V.
It is now 2 um wide (1.45 kOhm, margin 3.4).

**INT2's input bootstrap starved** (`switches`, ss_cold). With w = 1 um and an 8 um boost capacitor,
the fixed helper devices loaded the capacitor and the switch reached 17 kOhm. It is now w = 2 um
with a 10 um capacitor (2.4 kOhm).

**No operating point in one mismatch sample of `psrr`** (ss_cold, sample 10, after the second stage
grew). Gmin and source stepping failed in the bias cell's cascoded sinks. The deck now also sets
`.nodeset` on the bias nodes, and the sample converges.

**No operating point for the clock generator at ss_cold**. With a DC supply and the clock from an
inverter, the transient operating point went to NaN. Every bench that holds the clock generator
starts from a supply ramp.

**Non-overlap too close to the delayed-phase lag** (`clockgen`, ff_hot, 3.4 ns). The feedback now
passes two L = 1 um inverters, which adds about 1 ns.

**Clock generator nodes beyond the rails** (`clockgen` and `modulator`, ff_hot). The delay inverters
with 2 um channels coupled the fast edge at their input onto their own output through the
conducting device's channel charge. The output, loaded only by the next gate, swung from -0.41 to
+1.67 V at 1.32 V, so the next PMOS saw 1.73 V across its gate. The 1 um feedback inverters and the
0.5 um flip-flop keepers did the same by 0.2 to 0.25 V. Each delay is now a current-limited
inverter (`clockgen_slow`): minimum-length switches drive a cap_cmim, and always-on long devices at
the rails set the current. The feedback stage has a 6 um capacitor, because the NOR's output edges
couple back through its 2 um PMOS gate. The keepers are at minimum length, and the NAND's rail-side
device is at half width. `clockgen` now prints `overshoot_mv` over all its nodes, 53 to 64 mV over
the corners (415 mV before). Without the kick the delay follows the device current, so the
non-overlap now runs from 4.2 ns (ff_hot) to 10.1 ns (ss_hot), against 4.4 to 7.5 ns before. The
DAC's stack midpoints reach 0.18 V beyond the rails and were left as they are. At 0.2 V and 105 C
such a drain conducts 2 pA (NMOS) to 0.1 nA (PMOS), and no gate sees more than 1.5 V. The clockgen
bench now lets the solver take 0.5 ns steps between edges and puts the edge signals on a 10 ps grid
with `linearize`, which took a corner from 165 s to 40 s with the figures within 10 ps.

**First-stage reset clamp above its resistance need** (`switches`, ss_cold 9.9 kOhm against
5 kOhm). The clamp was 1 um wide and had never been in the switch bench. It is now 3 um, and the
bench holds it with the CMFB switches.

## Benches

**Gain benches on ideal bias sinks** (`ota_ac`, `ota_swing`, `ota1_gain`). The three benches fed
each OTA's bias diode from an ideal 10 uA or 2.5 uA sink and took vcmx and vocm from ideal sources,
while the modulator biases the OTAs from the bias cell and the reference ladder. At the hot fast
corners the cell, then on rppd alone, gave OTA1 1.8 times the sink's current, and the benches read
61.2 dB where OTA1 on its own bias had 59.78 dB (ota1_gain_swing 57.05 dB against 51.97 dB at
ff_low_hot). The benches now instantiate the bias cell and the ladder, as psrr and the model's block
runs do. ota_ac then needs 500 Newton steps for the wide-pair operating point at ss_cold.

**No operating point for one model sample** (`charge_transfer`, ss_cold). With the new bias
resistor, mismatch sample 2 at ss_cold left Newton after its default 100 steps and gmin and
source stepping then failed, so the model had no block figures for it. The bench now gives Newton
500 steps (itl1), and all eight ss_cold samples give figures.

**Reset applied upside down** (`modulator`, first run). The bench drives rst through an inverter,
and its source had the sense of the pin, so the modulator ran during the supply ramp and stayed in
reset afterwards. The source now has the opposite sense.

**'Timestep too small' at refp** (`modulator`, tt, 51.8 us). With `trtol=20` added to the loose
reltol, the step control lost the DAC's charge burst into the reference decoupling. The long run
keeps the default trtol.

**'Timestep too small' at refp, again** (`modulator`, ss_hot and ff_hot, 87 to 137 us). The run's
own reltol of 1e-3 failed at the hot corners during a DAC burst, on the earlier design too, and
moving the DAC's slope-limit resistors to the reference side did not help. The modulator now runs
at the sign-off tolerance (reltol 1e-4), which gets through every corner at about twice the CPU
time.

**Post script refused the data** ("time does not increase"). With `numdgt=7`, neighbouring time
points printed equal. The deck keeps the start-up file's 10 digits, and the script drops repeated
time points but still fails on time running backwards.

**Release read during the supply ramp** (`modulator`, ff_hot: mean error 0.125, bias "99.6 %"
off). The retiming flip-flops toggled rsti once while vdd ramped, and the post script took that
first fall as the release, so it counted 23 reset clocks as bits. It now takes the last fall of
rsti and fails if rsti rises after it. The same record then reads a mean error of 0.

**Stray figures.** `meas` inside `.control` prints its own "name = value" line, which sign-off reads
as a figure. Benches send those lines to /dev/null or use vector arithmetic.

**Flip-flop power-up counted as a reset error** (`clockgen`, `rst_ok` read 0). The level checks now
start after the first clock edges.

**Modulator run past its 60 minutes** (`modulator`, ff_hot). On a machine shared with ten other
simulations the run at ff_hot had not finished after 60 minutes. In the CI run of `make test`, with
a core each, the four corners took about 26 CPU-minutes apiece, as before. The bench now has 100
minutes.

**'Timestep too small' at refp at reset release** (`modulator`, tt, with the servo in OTA1, at
12.0 us). The trapezoidal rule rang on the bench's rst and p1 nodes with steps of up to 10 ns. The
step is now capped at 5 ns, and all four corners run (932 CPU-seconds at tt in a scratch run).

**reltol 1e-3 stops at refp** (`modulator`, ff_hot at 86.7 us and ss_hot at 136.7 us, scratch runs
of the bench deck). refp is only the first undriven node in the matrix: with the reference and
input sources swapped in the deck the stop names vinp at the same instant. In every stop looked at,
the last accepted step (0.8 to 1.5 ns) held a whole p1d or p2d edge, and the next Newton iterate
turned to NaN, after which every smaller step failed too. The clock and logic nodes carry a few fF,
and the default chgtol of 10 fC is a full volt on 10 fF, so the step control never looks at them.
Replayed from the last good point, trtol 1 or 3, a tighter reltol, or 0.5 Ohm instead of the
cap_cmim's 55 mOhm on the reference decoupling went on, while vntol, itl4, gmin, rshunt and 1 to 10
Ohm did not. chgtol 1e-15 at reltol 3e-3 passed 40 us at both hot corners, and at reltol 1e-3 it
gave the same 16 bits as 1e-4 over 12 to 20 us at tt, at 462 accepted points a clock against 601.

**Modulator at 26 CPU-minutes a run** (design review D5). Almost every time point of a clock sits
in the 15 ns after each clock edge (about 250 of them, in four bursts of about 60 for the bench
clock, p1 or p2, the delayed phase and the other phase), and the 10 ns cap gives the rest. So the
cost is the step control on the edges. A 32 us slice (reset and 41 clocks) at tt, drawn OTA1, one
thread, CPU seconds from `time` (scratch runs in /work/runs/d5):

| options | accepted points | CPU | first 38 bits |
|---|---|---|---|
| gear, reltol 1e-4 (sign-off) | 40,685 | 369 s | reference |
| gear, reltol 1e-4, trtol 14 | 32,194 | 310 s | same |
| trapezoidal, reltol 1e-4 | 29,641 | 294 s | same |
| gear, reltol 1e-3, chgtol 1e-15 | 31,144 | 299 s | same |
| gear, reltol 1e-3 | 16,796 | 199 s | differ from bit 5 |
| trapezoidal, reltol 1e-3, chgtol 1e-15 | 16,813 | 168 s | same |

Trapezoidal at reltol 1e-3 with chgtol 1e-15 then ran full length through all four corners on the
earlier clock generator, in 10.5 to 12.5 CPU-minutes on a loaded machine, with every figure within
a few tenths of a mV of the sign-off tolerance's. Both at tt, full length (scratch runs of the
bench in /work/runs/d5v):

| figure | gear, reltol 1e-4 | trapezoidal, reltol 1e-3, chgtol 1e-15 |
|---|---|---|
| CPU | 25.8 min | 11.4 min |
| bits that differ of 256 | reference | 0 |
| mean_error | 0 | 0 |
| power_uw | 661.14 | 661.28 |
| rel_outcm1_mv / rel_outcm2_mv | 3.87 / 3.98 | 3.83 / 3.96 |
| outcm_step1_mv / outcm_step2_mv | 13.53 / 3.74 | 13.52 / 3.75 |

The clock generator's current-limited delay stages (see Switches and clocks) add nodes of 1 to 2 fF between their
devices, and with them that setting stopped at refp again (ff_hot at 5.4 us, and tt, ss_cold and
ss_hot with xmu 0.4), as did gear at reltol 1e-3 (tt at 12.5 us, ss_cold at 14.9 us). An ideal
capacitor or MOS gate capacitors in place of the delay stages' cap_cmim stopped too. With chgtol
0.1 fC trapezoidal went through every corner, at 14.3 CPU-minutes (tt), 16.6 (ss_cold), 14.6
(ss_hot) and 12.6 (ff_hot) with eight runs sharing eight cores, and that is what the bench runs.
Against the sign-off tolerance on the same cells at tt (scratch runs in /work/runs/d5g):

| figure | gear, reltol 1e-4 | trapezoidal, reltol 1e-3, chgtol 1e-16 |
|---|---|---|
| CPU | 26.6 min | 14.3 min |
| bits that differ of 256 | reference | 10 |
| mean_error | 0 | 0 |
| power_uw | 661.41 | 661.61 |
| rel_outcm1_mv / rel_outcm2_mv | 3.79 / 4.04 | 3.77 / 4.07 |
| outcm_step1_mv / outcm_step2_mv | 14.32 / 3.83 | 14.33 / 3.81 |

The bits that differ fall one clock apart in the limit cycle of the DC input, and the mean is the
same 0.25. At the other corners 8 to 20 bits differ from the CI run at reltol 1e-4 on the earlier clock
generator, always after clock 50. A reset of 6 us, as in settle, left OTA1's output common mode 23 mV off at
release (3.9 mV after 12 us), so the modulator keeps 12 us. A run still takes more than the 15
CPU-minutes aimed at, at ss_cold.

**Common-mode step read in the switching gap** (`modulator`, `outcm_step1_mv`). The script read the
end of p1 1 ns before p2 rose, which at tt is 0.4 ns after p1d falls, in the middle of the input
switches' charge kick. There the figure moved with the tolerance (5.6 mV at reltol 1e-4, 13.8 mV at
1e-3). The bench now saves p1 and reads each phase 1 ns before it falls. OTA1's step is then 13.5 mV
at tt at either tolerance on the earlier clock generator, and in the CI run of this revision
14.3 mV at tt and 18.2 mV at ff_hot, the worst corner.

**Gain loop from the wrong start** (`ota_ac` with the drawn OTA1). After `alterparam` set a held
output of 0.64 V, the operating point started from the balanced nodesets, failed every stepping
method and fell back to a transient, and the bench took 10 minutes. The output nodesets now follow
the held output.

**The AC benches judged a retyped copy** (design review D1). ota_ac and psrr held their own copy of
the integrator, without the DAC's slope resistors, with a 1 um reset switch and boosted gates
from a B source. Both now instantiate the product cells with static phases, and only the 1e9 H
holds are bench-only. The two versions at tt, schematic, same OTA:

| figure | copy | product cells |
|---|---|---|
| OTA1 DC gain | 65.87 dB | 65.87 dB |
| OTA1 phase margin, p1 / p2 | 94.4 / 78.9 deg | 93.8 / 101.3 deg |
| OTA1 crossing, p1 / p2 | 50.5 / 22.4 MHz | 50.0 / 31.1 MHz |
| OTA1 CM / local phase margin | 109.7 / 96.0 deg | 109.8 / 96.4 deg |
| OTA2 DC gain | 65.96 dB | 65.96 dB |
| OTA2 phase margin, worse phase | 81.6 deg | 84.3 deg |
| OTA2 CM / local phase margin | 97.2 / 75.9 deg | 97.1 / 76.1 deg |
| out_cm - vocm | 1.49 mV | 1.49 mV |

In p2 the real Cs branch carries 2.1 kOhm in series, so the feedback factor is higher and the
crossing 39% higher than the copy showed.

**No operating point with the reference ladder** (`psrr` with mismatch). The bench now holds the
real ladder, and its operating point is the hardest one in the project. Three causes were found.
With p1 held high the comparator evaluates two equal inputs, and Newton stalled on its balanced
latch; it now starts decided. Source stepping scaled vdd to zero inside a hold written as
v(p1d)/v(vdd), which gave NaN; the bootstrap holds take the phase as a parameter. Far outside its
range the rppd model has spurious solutions: with gmin stepping first (`noopiter`) 4 of 20 samples
at tt ended with vcmx at -0.77 V and a rejection of 50 dB. Nodesets on every ladder tap keep Newton
away from those, and a stricter pivot threshold (`pivrel=1e-2`) lets it start. Then tt and ss_cold
converge in all 20 samples, and ss_hot and ff_hot fail in 2 of 20 each (ss_hot samples 7 and 13,
ff_hot 3 and 14). These four converge with `itl1=1000`, but that made other hot samples run for
more than 10 minutes; source stepping alone, `klu`, `rshunt=1e12` and a supply sweep before the
operating point each failed or found a spurious solution in some sample. The rows of the bench
stay on the pending list for those samples.

**Second operating point with vcmx below ground, and none at ss_hot** (`psrr` with mismatch, drawn
OTA1, ss_hot samples 2, 4, 12, 14 and 19). The entry above blamed the rppd model, but the ladder
resistors read their linear value in the bad solution. The summing-node holds follow vcmx, so once
vcmx is below ground the summing-node switches conduct and the holds sink the ladder's current (up
to 0.3 mA). That is a real DC solution of the bench, with vcmx between -0.5 and -0.9 V, and gmin
stepping from zero found it in 12 of 80 samples. Each summing-node hold now has 100 kOhm in series,
which cannot carry that current. At the real operating point the holds carry under 0.1 nA, which
moves a summing node by at most 11 uV. The bias nodesets held the ss_cold levels, so at ss_hot the
resistor, cascode and sink nodes started at half their level and Newton failed. Only the beta
multiplier's two gates keep nodesets now. The stricter pivot threshold is gone, and the transient
fallback for the operating point is off, because it cannot settle the 1e9 H holds and can report
summing nodes at 0.5 V as converged. All 20 samples now converge at every corner, 75 of 80 by plain
Newton and five at ss_cold by gmin stepping, and the worst figures of the samples that converged
before are unchanged to within 0.001 dB and 6 uV (scratch runs of `psrr` with 20 samples at each
corner, before and after).

**Two planted faults ended in errors** (CI run of the design with the pair strings). Sign-off
counts a fault as caught only where a row that passes without it fails on a figure. With the bias
resistor four times too long, the model's held loop sat 68.8 mV off its common-mode level, and the
model stopped before it printed anything, so model_crossover had no figure. The model now prints the
held loops' crossing and the offset (own row model_operating_point, at most 50 mV) before it stops,
and the fault reads 4.31 MHz against 14 and 68.8 mV against 50 (scratch run of `model` at tt with
the patch). With the second OTA's CMFB reversed, ota_ac found no operating point at ss_cold, by
Newton, gmin or source stepping, while the four other corners printed the wrong loop sign. A
transient operating point as a fallback stopped on a later operating point of the same deck with a
timestep too small, so the deck stays without it and the fault is on the pending list.

**No operating point in held decks after the chopper** (`model`: `model_loop` at tt sample 10007,
`model_gain` at ss_cold sample 10008 at -0.76 V, seed 1). The new internal nodes had no nodesets,
and the added devices shift every later mismatch draw, so the samples are new draws. Nodesets on
gp, gn and x2 did not help. KLU found both, with the outputs within 1.2 mV of vocm and a gain curve
even about zero (66.08 and 66.05 dB at -0.76 and +0.76 V). The held decks now solve a failed
operating point again on KLU and keep the sparse log. Rerun, the two samples read 86.33 and 86.56 dB.

**No operating point in model_loop after the cascodes** (`model`, ss_hot sample 10003). The model
decks set a nodeset on every OTA2 node but the three new ones, and one mismatch sample failed.
Nodesets on the cascode level and the driver drains fixed it, and that sample gave 82.68 dB.

## Model and its block runs

**Model SNDR 78 to 79 dB at the hot corners** (`model`, 8 mismatch seeds a corner, scratch run
with OTA1 extracted: 78.2 to 79.4 dB ss_hot, 78.4 to 79.2 dB ff_hot, 80.2 to 81.1 dB ss_cold). The
block runs read OTA1's input-referred flicker in 10 Hz to 8 kHz as 2.4 to 4.3e-10 V^2, against the
1e-11 V^2 of the noise budget, and at ss_hot the four 30/0.5 um PMOS of the input pair give 3.6e-10
of the 4.3e-10 (the NMOS loads 0.8e-10). The quantization noise of the loop is 1.6e-10 V^2 and the
80 dB row allows 4.5e-10 V^2 in all. Attempts so far, on the schematic with the model bench at the
nominal corner (`--schematic --samples 0`, OTA1 as its schematic):

1. Input pair at 60/1 um a device (four times the gate area, same W/L): 80.6 dB at ss_hot and at
   ff_hot, 81.0 dB tt, 81.8 dB ss_cold, against 78.6 dB and 78.7 dB before. The pair's flicker fell
   to 0.9e-10 V^2, and the loads' 0.8e-10 is now as large. The pair's gate capacitance raised the
   summing node's parasitic from 0.05 to 0.17 of Ci1, and with it the sampled white noise from 0.7
   to 1.1e-10 V^2. The loop crossing stays at 28 MHz.
2. Input pair at 30/2 um (four times the area at a quarter of W/L): 79.3 dB at ss_hot. The pair
   left weak inversion, its gm fell, the loads' flicker referred to the input grew 2.7 times, and
   the crossing fell from 28 to 15 MHz.
3. Attempt 1 with both Miller capacitors doubled: 81.1 dB at ss_hot and 80.5 dB at ff_hot. Half
   the crossing halves the sampled white noise, but the flicker is unchanged, and the crossing at
   ss_cold would fall under the 14 MHz that the settling row needs at 60 degrees.
4. Attempt 1 with the loads at 20/3 um: no operating point within 50 mV of vocm at ss_hot and
   ff_hot, because the loads no longer mirror the 1.5 um second-stage drivers.

Attempt 1 is drawn and is in the design. With OTA1 extracted, the model at the nominal corners read
81.0 dB tt, 81.6 dB ss_cold, 80.7 dB ss_hot and 79.95 dB ff_hot (scratch runs of `model --samples
0`, before the common-mode servo was merged). The larger pair also lowers the first stage's output
conductance, so the cross-coupled pair now cancels 0.95 of it at ss_cold (0.83 before; above 1 the
stage latches); no mismatch sample of `psrr` or `ota_ac` latched. The model shows that a resonator
(doc/resonator.md) on top of attempt 1 would add about 1 dB; it is not built. The loads' flicker
is the next term to cut. The row `model_sndr` stays on the pending list with its figures.

**Whole held loop counted in the noise** (`model` block run `model_noise`, ff_hot). The held
integrator integrates any current into its summing node, the second stage's gate current and switch
leakage among them, without bound, so the whole circuit's input-referred noise read about 1e-9 V^2
in band. The block run now sums only OTA1's own devices, from each device's noise vector in the raw
file.

**Slewing run stopped at its first time point** (`model` block run `model_slew`, about 30% of
mismatch samples). The 1e9 H holds of the AC benches carry the operating point's leakage (up to
14 nA at ff_hot), and the transient could not start from them. The slew deck wires the same cells
with holds that let go within the first nanosecond.

**Model settling figure read a zero crossing** (`model`, bias resistor fault at tt). With OTA1's
crossing cut to 4.4 MHz and 71 degrees of margin, the step response rings, and the first time the
error fell inside 0.1% was a zero crossing (107 ns). The figure is now the time after which the
error stays inside the band (188 ns). Because even that passes the 200 ns of the settling row, the
planted bias fault aims at the model's loop crossing (own row `model_crossover`, 14 MHz) instead.

**Nonlinearity that was drift** (`charge_transfer`, ss_cold). Started from a supply ramp, vcmx and
the CMFB were still settling for about 15 us with the clocks running, which read as 30 ppm of
nonlinearity. The bench starts from its operating point, with a 1e9 H hold on the CMFB sense node.
Gear at reltol 1e-4 left an error of 8 to 13 uV that grew with the input (a slope error), and pure
trapezoidal stopped at refp, so the bench runs trapezoidal with `xmu=0.49` at reltol 1e-4, within
0.8 uV of a run at 1e-5.

**A loop without a unity crossing stopped `ota_ac`** (`ota_ac` with the CMFB fault applied, every
corner). The crossing measures of OTA2's loops found nothing, and every figure behind them was
lost with the run. Each crossing is now measured first, and a loop without one prints a margin of
-180 degrees, so its rows fail and the others are still printed.

**Loop phase read in the leak** (`model` block run `model_loop`, ss_cold, every seed, first CI run
with the larger input pair). With OTA1's gain at 82 dB, the held summing node's leak below 1 kHz
turned the loop's phase round at the gain's peak (141 Hz, 180 deg), and the crossing reader refused
the loop as positive feedback. The reader now takes its reference point from the band above 10 kHz,
where the feedback factor is read too, and the same samples give 21 MHz and 94 deg.

**Sampled white noise ten times too high** (design review D8, `model`). The model multiplied the
sampled white variance by (1 + Cp/Cs)^2 and took the lowest output density times pi/2 times the
loop crossing. By charge conservation in the delaying integrator, the parasitic on the held summing
node keeps its charge from clock to clock and adds only a difference term that the loop shapes out
of the band, and the DAC's 2.1 kOhm resistor limits the bandwidth of Cs1's charge to about 10 MHz.
The block run now integrates the density of Cs1's charge over Cs1 to 10 GHz, with only the switched
right plate's parasitic weighted (41 fF, 0.0057 of Cs1), and fails if the top decade holds more
than 1% of it. At ff_hot OTA1's part is 1.87e-9 V^2 a sample against 1.66e-8 before. An INT1
transient with a seeded noise source at OTA1's input measured 1.50e-9 V^2 against the model's
1.43e-9 for the same source (doc/noise_check.md). Its first runs stopped at refp at the start with
10 GOhm node shunts, and ran without them.

**SNDR from one flicker draw** (design review D8). One flicker draw a seed spread the SNDR by about
0.35 dB (one sigma). The model draws the flicker eight times a seed and reads the SNDR from the mean
noise of the draws, which spreads about 0.1 dB, and prints the smallest and largest draw beside it.

**Model runs that stopped at refp** (design review D11, `charge_transfer` in the `model` bench,
ss_hot samples 5 and 6). The stops moved with every change on refp or in the solver: an ideal
15 pF ran those samples, four MIM pieces behind 1.6 Ohm each stopped ss_cold 2 and 4 instead, and
KLU with the single plate ran ss_hot 5 and 6 but stopped tt 2 and ff_low_hot 5 (old pair). Each
stop fell to a 1e-20 s step while refp itself was smooth, on the sub-picosecond node between the
MIM model's 55 mOhm and its plate. With the pair strings, the single plate and KLU ran the
charge-transfer deck of all 40 samples of the CI run, so the bench solves with KLU. The retry with
another integration method is gone, so a run that stops fails its rows.

**Reference decoupling as routed stopped the modulator** (`modulator`, CI run of commit 214b970).
The decoupling was drawn as four 3.75 pF pieces, each behind its own strap, with the kit's rsil
(1.6 Ohm) standing in for the strap, because sign-off refuses the kit's wire resistor
(Rparasitic) in a cell. charge_transfer and settle ran with it at every corner, but the modulator
stopped with 'timestep too small' at refp at 11.7 us (tt), 12.0 us (ff_low_hot), 39 us (ff_hot)
and 91 us (ss_hot) on KLU with a 10 ns step cap, and at 12.0 us at ff_low_hot on the sparse solver
with a 5 ns cap. The rsil model's internal nodes carry its vmax warnings at every step there. The
product is back on the single plate, and the decoupling as routed is on the pending list.

**No operating point at one held level** (`model_gain`, ss_cold sample 3). With the old pair the
sparse solver failed at 0.76 and 0.765 V while the neighbouring levels converged with a smooth gain
curve (about 84 dB), so it was not a latch, and KLU solved all 13 levels. With the pair strings
KLU failed the same sample at -0.76 V in the CI run (no figure), and the sparse solver then solved
all 13 levels of every sample that the run had written, with the same gains wherever both
converged. The deck is back on the sparse solver.

**Modulator transient stops at refp again** (`modulator`, design with the pair strings and the
resonator). The deck that ran every corner before (trapezoidal, reltol 1e-3, sparse solver, 5 ns
step cap, the single decoupling plate) now stops with 'timestep too small' at refp at ss_hot
(31.7 us) and ss_cold (54.7 us), while tt, ff_hot and ff_low_hot run through. KLU with a 10 ns cap
stopped at ff_low_hot at reset release (12.0 us), and with the decoupling in four pieces behind
rsil straps it stopped at four corners. A run also costs about twice its former CPU time (33 to 40
CPU-minutes on a loaded machine against 15 to 20). A 24-clock slice at tt with and without the
resonator differed by 4% in time points, so the pair strings' inner nodes are the next suspect.
The out_cm step of INT1 between the phases reads 24.3 mV at ff_hot (19.2 mV before). These rows are
on the pending list; the cause is not found yet.

**A step that held a whole clock edge** (`modulator`, ss_hot, reltol 1e-3, trtol 7, chgtol 0.1
fC). The run stopped at 31.75 us. Its last accepted step, 923 ps, held the whole rise of the clock
generator's f2n and of INT2's DAC gate drive. The step control takes its tolerance from reltol times
the edge's own current, so for a jump inside one step the next step comes out at sqrt(144 trtol
reltol) of this one. That is 1.0 at trtol 7, above the 0.9 that accepts a step. The trapezoidal rule
carried the edge's current into the next step, and Newton diverged. The PSP models take their
voltages from the last Newton iterate, so every retry at 1/8 the step failed too, down to 6e-21 s,
and refp is only the first node of the matrix. The deck now runs trtol 4 (ratio 0.76) with chgtol
at 1 fC. Over a 24 us slice at tt its 23 decisions equal those of gear at 1e-4, at about the old
deck's cost. Before the chopper, ss_cold and tt ran through and ss_hot stopped later, at 61.77 us,
on a Newton failure at a step that held an edge with no whole edge accepted before it. With
every rppd replaced by an ideal resistor ss_hot still stopped (51.5 us), and 0.1% on dout's 20 fF
load moved a stop of gear at 1e-3, so the stops are chaotic and one run is weak evidence. With the
chopped OTA1 both ss_hot and ss_cold run through (scratch runs of the committed deck).

**Modulator at 35 to 44 CPU-minutes** (design review D5). A 24 us slice at tt takes about 380
accepted points a clock and a third as many rejected. About 260 of them fall in the 15 ns after
each bench clock edge, where the clock generator and the DACs switch, and 80 at the 5 ns step cap.
Device evaluation takes 90% of the time. The pair strings add 1% of the points (single long devices
in a scratch copy) and failed Newton steps almost nothing (the same slice at itl4 200). The default
chgtol nearly halves the points but changed 5 to 8 of 11 decisions, and a 20 ns cap saves 5% of the
iterations. Full runs took 34.8 CPU-minutes at tt and 40.8 at ss_cold before the chopper, and 42.4 at
ss_hot and 43.5 at ss_cold with it. Not fixed yet.

**Resonator** (design review R8, D12). The resonator of doc/resonator.md is built with g = 6e-4 of
Ci1 (12 fF a side, y2 sampled crossed in p1 and given to INT1 in p2). A 24-clock slice of the
modulator at tt took 4% more time points with it (25,066 against 24,910), and the whole modulator
at tt gave mean error 0 and agreement 0 with the model carrying the same coefficient.
