Design review
=============

The plan was reviewed before any circuit existed, against the requirements alone, by working
concrete cases through it at the worst corner. A second reading of the plan added the cases S1 to
S3, A1 reviews the cross-coupled pair that the circuit added to the plan's OTA, D1 to D6 come
from a review of the first whole schematic and its benches, D7 to D12 from a review of the
drawn OTA1, the model and the decimator, and D13 from the gain benches. Each row names
the failing case, how much it mattered, the fix that the design carries, and the bench or run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive SC CMFB on OTA1's first-stage NMOS loads closes a positive loop through two
       inversions, and the outputs latch at a rail.
     - blocks every row
     - The CMFB drives NMOS devices beside the second-stage drivers (one inversion). The first
       stage holds its own common mode at its load gates. PMOS tail and loads are referred to VDD.
     - ``ota_ac``: ``cm_loop_negative`` of both OTAs (own row ``cm_loop_sign``) and ``cm_pm_deg``
       at every corner. The planted fault ``cmfb_sense_reversed`` puts OTA2's CMFB devices on the
       first-stage outputs, the plan's positive loop, and must fail ``cm_loop_sign``.
   * - R2
     - After the supply ramp the summing nodes sit near vocm, above the PMOS pair's range, and a
       reset that leaves y1 above 0.5 V costs two counts. A first decision on a balanced input is
       left to numerical noise.
     - blocks function and agreement
     - While reset, NMOS ties the summing nodes to vcmx and two bootstrapped switches short the
       outputs. Reset is retimed to clk, and the comparator latch is released one clock after the
       integrators, so the first decision that the DACs use is taken after one integration with
       the preset bit.
     - ``modulator``: ``rel_sumcm*_mv``, ``rel_outcm*_mv``, ``rel_y*_mv`` at reset release, bound at
       20 mV at every corner.
   * - R3
     - At ss, -40 C and 1.08 V a transmission gate at 0.55 V is two decades under threshold current.
     - breaks a requirement
     - Bootstrapped NMOS where a switch passes the input or an output, NMOS at vcmx, PMOS for refp,
       NMOS for refn, long-channel devices for static CMFB levels.
     - ``switches`` at ss_cold: every switch's worst on-resistance against its settling need
       (``margin_min`` at least 1).
   * - R4
     - In AC benches an off switch's leakage sets the operating point of capacitor-only nodes.
     - blocks the AC rows
     - Each such node gets a bench-only 1e9 H inductor in series with its steady-state voltage.
     - ``ota_ac`` and ``psrr`` print ``op_outcm_mv``, ``op_outd_mv`` and ``op_sumcm_mv``, bound at
       10 mV.
   * - R5
     - Eight long modulator runs would overrun the 30-minute CI aim.
     - misses the CI aim
     - Only the nodes that a figure needs are saved, and the step between edges is capped.
     - ``make cputime`` prints each bench's run time after ``signoff run``.
   * - R6
     - Sampled white OTA noise folds over beta times GBW, about 20 times an 8 kHz ``.noise``
       integral, and kT/C grows with the corner's capacitance.
     - model would be optimistic
     - The model takes the variance of the charge that Cs1 carries in the integrating phase from
       a ``.noise`` run of that network integrated to 10 GHz (D8), kT/C from each corner's Cs1,
       and the flicker from the same run.
     - ``model``: ``sndr_db`` at every corner and seed; unit tests of the R6 known answer
       (tests/test_model.py); ``make noise-check``, an INT1 transient with a seeded noise source
       against the model's variance at ff_hot (doc/noise_check.md).
   * - R7
     - At 60 degrees of phase margin 0.1% takes 8.35 time constants, so the first integrator needs
       14 MHz at ss.
     - can block settling
     - OTA1 is sized for 14 MHz and 60 degrees in both phases at ss_hot and ss_cold.
     - ``ota_ac`` prints each phase's margin and unity-gain frequency; ``settle`` at every corner.
   * - R8
     - The stretch route with a resonator did not close at the plan's figures.
     - stretch only
     - Cs1 is 8 pF, and the model decides the resonator. On the ideal loop the best gain is 6e-4
       of Ci1 (88.4 dB against 84.4 dB). The resonator is built with that gain (D12).
     - ``make resonator`` (doc/resonator.md); ``model_ideal`` prints ``sqnr_resonator_db``;
       ``model_sndr_stretch`` printed at every corner.
   * - R9
     - The start-up rows pass with no start-up circuit, because a fast supply ramp starts the
       beta multiplier by itself.
     - no failing check
     - ``startup`` also starts from the zero-current state with the supply up.
     - ``startup``: ``time_us`` and ``iref_ua`` printed for both starts at every corner. The planted
       fault ``startup_gate_miswired`` (the kick device's gate on the wrong node) must fail
       ``startup_time``.
   * - S1
     - At ff_hot with a -6 dBFS peak input and the opposite decision, the first integrator's
       summing node dips below ground during the transfer, and off switches there leak a
       signal-dependent charge.
     - costs SNDR
     - A 2.1 kOhm rppd in series with each DAC output limits the first current of the step, and
       OTA1's second stage carries 1.5 times its first current (180 uA a side) to pull the output
       up at that rate.
     - ``settle``: ``sum_min_v`` at least 0 V at every corner (own row ``summing_node_floor``),
       and ``error_pct`` for the settling the resistor costs. ``charge_transfer`` measures the
       charge per transfer against input level for both decisions at every corner (own row
       ``transfer_linearity``), and the model takes it into INT1's step.
   * - S2
     - A bootstrapped reset short clocked by rst alone never charges during a static reset, and
       leaks off during a long one.
     - costs two counts
     - The reset short is two bootstrapped switches clocked by reset AND p1 and reset AND p2, so
       each recharges every cycle.
     - ``modulator``: ``rel_y1_mv`` at reset release, after a 12 us reset from power-on with
       nominal devices. A one-off variant of ``settle`` with 2 mV in series with OTA1's input and
       a 40 us reset read 0.32 mV (tt) and 0.46 mV (ff_hot) at release; it is not kept in CI.
   * - S3
     - The first stage's local common-mode loop has little phase margin and no bench breaks it.
     - can ring or oscillate
     - Each sense resistor is bridged by a capacitor larger than the load's gate capacitance.
     - ``ota_ac``: ``local_pm_deg`` at least 45 degrees at every corner.
   * - A1
     - The plan's first stage, NMOS loads of intrinsic gain 25 to 35 under a two-stage gain
       budget, gives OTA1 about 55 dB at ff_hot. A cross-coupled NMOS pair across the loads
       cancels part of their conductance, and open loop in reset the offset latches it.
     - blocks dc_gain, then function
     - The pair cancels about 0.55 (ff_hot) to 0.83 (ss_cold) of the load conductance and scales
       with the loads. An NMOS across the first-stage outputs holds them balanced while rsti is
       high.
     - ``ota_ac``: ``dc_gain_db`` and ``local_pm_deg`` at every corner. ``modulator``:
       ``rel_outcm1_mv`` and ``rel_y1_mv`` at reset release.
   * - D1
     - ota_ac and psrr judged a retyped copy of the integrator: no slope resistors in its DAC, a
       smaller reset switch, boosted gates from a B source, and ideal vocm and vcmx in psrr.
     - the AC rows judged another circuit
     - Both benches instantiate the product cells at static phases (``benches/held_loop.spice``),
       with the comparator as OTA2's load and, in psrr, the real bias and reference ladder. Only the
       1e9 H holds are bench-only, one of them on each conducting bootstrap's gate. psrr's failed
       operating points came from spurious rppd solutions of the ladder and from the comparator's
       balanced latch; the ladder is back in.
     - ``ota_ac`` and ``psrr`` at every corner, psrr with 20 mismatch samples a corner. The copy and
       the cells side by side at tt are in doc/failures.md.
   * - D2
     - OTA1's gain was read only at balance. At the -6 dBFS swing (0.64 V differential) and 1.08 V
       the second-stage PMOS sits at its saturation voltage at ss_hot.
     - costs SNDR
     - The input pair at 60/1 um a device raised the first stage's output resistance, which lifts
       the gain at the swing (doc/failures.md has the attempts that were not kept). The model
       takes OTA1's gain against output level from its block runs.
     - ``ota_ac`` prints ``gain_0_db``, ``gain_064_db`` and ``gain_076_db`` at every corner; own
       row ``ota1_gain_swing`` (60 dB), and ``dc_gain2_db`` has its own row ``ota2_dc_gain``.
   * - D3
     - Each 0.5/5 um CMFB refresh switch dumped 21 to 29 fC onto cmc at every p2 fall, so OTA2's
       output common mode stepped about 100 mV between the phases.
     - costs CM headroom
     - The refresh switches are 0.5/0.5 um, and OTA2's sense and refresh capacitors are OTA1's
       size at every k.
     - ``modulator``: ``outcm_step1_mv`` and ``outcm_step2_mv`` (own rows, at most 20 mV) and
       ``rel_outcm2_mv`` at reset release.
   * - D4
     - The switch bench left out the CMFB switches and the first-stage reset clamp.
     - a switch could fail unseen
     - The bench holds the output refresh TG over 0.17 to 0.93 V, the refresh switches at vb, cmc
       and vocm, and the clamp. The TG conducts at ss_cold, so no bootstrap was needed; the clamp
       was widened from 1 to 3 um.
     - ``switches`` at every corner (``margin_min``).
   * - D5
     - One modulator run cost 27 CPU-minutes, and reltol 1e-3 stopped at refp at the hot corners.
     - blocks landing on a 2-core machine
     - The modulator and settle benches start from an all-zero state with every source ramping
       after vdd, and settle's reset is 6 us. The step control watches the fF clock and logic
       nodes (chgtol 0.1 fC), so the modulator runs trapezoidal at reltol 1e-3 through every
       corner, in about half the CPU time of the sign-off tolerance (doc/failures.md). The clockgen
       bench lets the solver take 0.5 ns steps between edges. ``make cputime`` samples each
       process's own CPU time.
     - ``make cputime`` after ``make test``; the two tolerances side by side at tt in
       doc/failures.md.
   * - D6
     - The DAC's reference switches were single devices.
     - departs from the requirements
     - Each reference switch is a transmission gate; the complementary half takes the other enable
       that the DAC's gating already makes.
     - ``switches`` (DAC rows at both codes) and ``settle`` at every corner.
   * - D7
     - OTA1's cross-coupled pair (2/4 um) cancelled 0.95 of the first stage's output conductance at
       ss_cold, so a pair current 5% high would latch the stage. Corners move pair and loads
       together and 20 mismatch samples spread the cancellation by about 0.012 a sigma, so no row
       saw it.
     - can latch in silicon
     - Each side of the pair is a series string of the loads' own 5/1.5 um fingers (eight in
       OTA1, seven in OTA2), so the ratio tracks at every corner. The cancellation with the pair
       10% wider is at most 0.71 (OTA1) and 0.74 (OTA2), at ss_cold. It costs first-stage gain at
       the hot corners. OTA2 won it back with cascoded second-stage drivers, while
       ``ota1_gain_swing`` still misses at ss_hot and ff_low_hot (signoff/pending).
     - ``ota_ac`` at every corner: ``cancel1_wide`` and ``cancel2_wide`` (own rows
       ``pair_cancellation`` and ``pair_cancellation2``, at most 0.8) from the signed gain ratio
       with a bench string of 10% of the pair beside it, and the gain step (``pair_no_latch``,
       ``pair_no_latch2``, within 6 dB).
   * - D8
     - The model's sampled white noise multiplied by (1 + Cp/Cs)^2, which charge conservation in
       the delaying integrator does not give, and took the lowest density times pi/2 times the
       crossing, while the density had not rolled off at 100 MHz. One flicker draw a seed spread
       the SNDR by 0.2 to 0.35 dB.
     - the one missed row could not be judged
     - The white noise is the variance of Cs1's charge over Cs1 in the integrating phase, with the
       switched right plate's parasitic weighted and the held summing node's not, integrated to
       10 GHz (the run fails if the top decade holds more than 1%). The flicker is drawn eight
       times a seed and the SNDR read from their mean noise.
     - Unit tests of the charge equation and of the integration (tests/test_model.py,
       tests/test_blocks.py); ``make noise-check``: an INT1 transient at ff_hot with a seeded PWL
       noise source read 1.50e-9 V^2 against the model's 1.43e-9 (doc/noise_check.md).
   * - D9
     - ff devices at 1.08 V and 105 C, inside the stated operating range, were never a corner, and
       the crossings missed OTA2's gain and OTA1's gain at the swing there.
     - the stated range was not what was shown
     - ff_low_hot (ff, 1.08 V, 105 C, bcs passives) is a sign-off corner of every row, the
       project's own rows that list corners included; the crossings drop it.
     - Every bench at ff_low_hot in ``make test``; ``make crossings`` on the other three crossings.
   * - D10
     - Magic extracts no well junction, so the input pair's n-well on the tail node had no
       capacitance to the substrate in the extracted netlist.
     - the named parasitic was missing
     - The merge step measures the well under the pair from the GDS (578.5 um^2, 117.6 um) and
       adds its junction to vss as the zero-bias capacitance of the kit's ddnwpsub diode
       (101.6 fF), since sign-off takes no diode element in an extraction; the merged netlist's
       header says so.
     - tests/test_merge_extracted.py; ``psrr`` at ss_cold sample 19, the worst 1 MHz sample, read
       73.63 dB with the junction and 73.67 dB without.
   * - D11
     - Three of the 32 model runs gave no figure: ss_cold seed 3 in ``model_gain`` and ss_hot
       seeds 5 and 6 in ``charge_transfer``, which stopped at refp.
     - a missing run hid its figure
     - The ss_cold seed 3 gain run failed one held level with the old pair and solves every level
       with the pair strings (D7) and the nodesets on their inner nodes. ``charge_transfer``
       solves with KLU, which ran every sample that the sparse solver stopped at refp, and the
       retry with another integration method is gone, so a run that stops fails. The held decks
       ``model_loop`` and ``model_gain`` solve a failed operating point again on KLU, since each
       solver has found operating points that the other missed, and keep both logs. The decoupling
       drawn as routed (pieces behind their straps) stopped the modulator transient and is not in
       the design (signoff/pending).
     - ``model`` at every corner: 8 seeds a corner, 40 runs, each must give a figure.
   * - D12
     - The route to the SNDR row: at ff_hot flicker, white noise and quantization each took about a
       third of the noise, and the 86 dB stretch needs less quantization noise than the one-bit
       loop gives.
     - decides the missed row and the stretch
     - With D8 the white noise fell tenfold. The resonator (INT2's output into INT1 through 12 fF,
       -6e-4 of Ci1) is built on transistors and in the model with the same coefficient. OTA1 is
       chopped at fs/2 (input chopper ahead of the pair, output chopper ahead of the second stage,
       swapped by a divide-by-two of p1 in the clock generator), and the model carries the
       chopped flicker, the chopper's offset and the step that each swap leaves on Ci1
       (``benches/model_chop.sp``). The input chopper's gates on vdd cost supply rejection
       (signoff/pending).
     - Every ``model`` run prints its error budget (``budget_*_v2``); ``make budget`` writes
       doc/budget.md with each corner's worst seed. ``clockgen`` holds the chopper's swap inside
       the gap before p2 (own row ``chopper_timing``), and ``switches`` holds every chopper switch.
   * - D13
     - Gain benches used ideal bias sinks; hot and fast, the bias cell gave OTA1 1.8 times its tt
       current, and 59.8 dB gain.
     - breaks a requirement
     - Bias resistor 70% rsil; benches take the bias cell.
     - ``ota_ac``, ``ota1_gain``, ``ota_swing``
