"""The model's error budget: the in-band power of each term switched on alone against the ideal
loop, printed by every model bench run, and doc/budget.md from a run's model logs.

    python3 -m model.budget SPEC OUTPUT [RUN]

SPEC is the spec folder of a sign-off run (build/signoff/sugdsm/spec after `make test`, or the
spec folder of a `signoff sim ... model --out DIR`), OUTPUT the markdown file to write and RUN the
words that name the run in it.

How a term is read. Every budget run is the ideal loop (the corner's clock, reference and
resonator) with one term of the corner's model switched on, driven like the SNDR run (-6 dBFS,
1 kHz, 2^18 clocks, 8 kHz band), and its in-band noise power is turned into V^2 at the input.
The ideal loop's in-band quantization noise is deterministic for a given input and moves by about
a quarter with the tone's phase (idle patterns), and by about 6% (1e-11 V^2) between runs that
differ only by a dither far below it. So every budget run carries a white dither of DITHER V^2 a
sample (8e-17 V^2 in band, six decades under the floor), the quantization floor is the mean of
RUNS dithered ideal runs, and each term is the mean of RUNS runs with the same dither seeds less
that floor. Small terms are separated from the floor in two ways:

- noise terms (kT/C, OTA1 white, OTA1 flicker, chopped or not) are switched on at NOISE_SCALE times their variance
  and the excess is divided by NOISE_SCALE. The loop passes small input-referred noise linearly
  (32 runs of OTA1's ff_hot white read 1.84 +- 0.28, 1.03 +- 0.04 and 1.000 +- 0.012 of its
  expected in-band power at 1, 10 and 100 times), so this reads the same power with a hundredth
  of the floor's spread under it;
- the other terms (distortion and finite gain, settling and slew, comparator, the chopper's offset
  and charge at fs/2) cannot be scaled.
  Their standard error is budget_resolution_v2, the spread of a difference of two means of RUNS
  floor runs (128 runs: 5.9% a run, 8-run means spread 2.8e-12 V^2 as expected). But the floor
  itself moves with the loop's coefficients: at ff_hot seed 5, Cs/Ci of the corner (0.06% off
  0.4 and 0.25) alone moved it by -1.7e-11 V^2, and the charge transfer's slope, which differs
  between the two decisions, by +2.7e-11. The distortion and finite-gain term switches those on
  with the rest, so it reads that movement as well as distortion, and may be negative. A term
  within FLOOR_MOVE or twice its standard error of zero is not separated from the floor.
- supply ripple (20 mV at 1 kHz on vdd, through the corner's measured transfer) is a spur: the run
  moves the tone to 2.5 kHz, as the ripple row does, and the term is the power of the 1 kHz lobe
  less the same lobe of the ideal loop. The SNDR run has no ripple, so budget_sum_v2 leaves it out.

budget_model_v2 is the in-band noise of the whole model as the SNDR figure reads it (the mean of
its flicker draws), and budget_sum_v2 the floor plus every term but the ripple, as a check that
the terms account for it.
"""
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import loop, measure
from .spice import SpiceError, figures

FCLK = 2.048e6
BAND = 8e3
CLOCKS = 2 ** 18
TONE = 1e3
LEVEL = -6.0
RIPPLE = 0.02
RIPPLE_TONE = 2.5e3

RUNS = 8
DITHER = 1e-14
NOISE_SCALE = 100.0
# how far the ideal loop's floor moves with small changes of its coefficients, V^2
FLOOR_MOVE = 2e-11

# printed name (budget_NAME_v2) and the words for it, in the budget's order
TERMS = [
    ("quantization", "Quantization (ideal loop)"),
    ("ktc", "kT/C, both phases, Cs1"),
    ("ota1_white", "OTA1 white, sampled through Cs1's charge"),
    ("ota1_flicker", "OTA1 flicker, chopped at fs/2, in 10 Hz to 8 kHz"),
    ("chopper", "OTA1 chopper: offset and swap charge at fs/2"),
    ("gain", "Distortion and finite gain (charge transfer, A(out_d), OTA2, parasitics, swing)"),
    ("settling", "Settling and slew (both integrators)"),
    ("comparator", "Comparator offset and hysteresis"),
    ("ripple", "Supply ripple, 20 mV at 1 kHz (a spur, with the tone at 2.5 kHz)"),
]
EXTRA = [
    ("sum", "Sum: quantization and every term but the ripple"),
    ("model", "Whole model, as its SNDR reads it"),
    ("resolution", "Standard error of a term that is not scaled"),
]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_low_hot")


def figure_name(term):
    return f"budget_{term}_v2"


def ideal_of(model):
    """The ideal loop at the model's clock and reference, with its resonator."""
    return loop.Loop(fclk=model.fclk, vref=model.vref, resonator=model.resonator)


def variants(model, noise):
    """Each term of the corner's model alone on the ideal loop, with its power scale."""
    ideal = ideal_of(model)
    scaled = NOISE_SCALE
    return {
        "ktc": (replace(ideal, white_variance=scaled * noise["ktc"]), scaled),
        "ota1_white": (replace(ideal, white_variance=scaled * noise["ota1_white"]), scaled),
        "ota1_flicker": (replace(ideal, flicker_k=scaled * noise["flicker_k"],
                                 chopped_flicker_k=scaled * noise["chopped_flicker_k"]), scaled),
        "chopper": (replace(ideal, chop_offset=model.chop_offset, chop_residual=model.chop_residual,
                            chop_kick=model.chop_kick,
                            chop_kick_alternate=model.chop_kick_alternate), 1.0),
        "gain": (replace(ideal, a1=model.a1, a2=model.a2, cp1=model.cp1, cp2=model.cp2,
                         gain1_out=model.gain1_out, gain1=model.gain1, gain2=model.gain2,
                         step_up=model.step_up, step_down=model.step_down,
                         swing1=model.swing1, swing2=model.swing2), 1.0),
        "settling": (replace(ideal, fc1=model.fc1, pm1=model.pm1, slew1=model.slew1,
                             fc2=model.fc2, pm2=model.pm2, slew2=model.slew2,
                             settle_time=model.settle_time), 1.0),
        "comparator": (replace(ideal, offset=model.offset, hysteresis=model.hysteresis), 1.0),
    }


def dithered(model):
    return replace(model, white_variance=model.white_variance + DITHER)


def noise_v2(model, u, seed):
    """In-band noise of one run, V^2 at the input."""
    bits, _, _ = loop.run(dithered(model), u, seed=seed)
    _, power = measure.in_band(measure.bipolar(bits), model.fclk, BAND, TONE)
    return measure.volts_squared(power, model.vref)


def lobe_v2(model, u, seed, ripple):
    bits, _, _ = loop.run(dithered(model), u, seed=seed, ripple=ripple, ripple_hz=TONE)
    level = measure.tone_dbfs(measure.bipolar(bits), model.fclk, TONE)
    return measure.volts_squared(10 ** (level / 10), model.vref)


def terms(model, noise, seed, runs=RUNS):
    """Every budget figure but budget_model_v2, in V^2. seed is the bench's seed; run r of every
    term uses the dither seed [seed, 1000 + r]."""
    u = loop.sine(CLOCKS, LEVEL, TONE, model.fclk, model.vref)
    seeds = [[seed, 1000 + run] for run in range(runs)]
    ideal = ideal_of(model)
    floor = np.array([noise_v2(ideal, u, each) for each in seeds])
    found = {"quantization": floor.mean()}
    for name, (variant, scale) in variants(model, noise).items():
        powers = np.array([noise_v2(variant, u, each) for each in seeds])
        found[name] = (powers.mean() - floor.mean()) / scale

    shifted = loop.sine(CLOCKS, LEVEL, RIPPLE_TONE, model.fclk, model.vref)
    with_ripple = replace(ideal, supply_gain=model.supply_gain)
    found["ripple"] = (lobe_v2(with_ripple, shifted, seeds[0], RIPPLE)
                       - lobe_v2(ideal, shifted, seeds[0], 0.0))
    found["sum"] = sum(value for name, value in found.items() if name != "ripple")
    found["resolution"] = math.sqrt(2.0 / runs) * floor.std(ddof=1)
    return {figure_name(name): float(value) for name, value in found.items()}


# doc/budget.md from a run's logs

SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<seed>\d+)$")
NAMES = [figure_name(name) for name, _ in TERMS + EXTRA]


def read_runs(spec):
    """{corner: {"finished": [(seed, figures)], "failed": [seed]}} from spec/model/CORNER_sample_N.

    A run whose log printed no figure at all failed (its log holds the error) and is listed as
    such. A missing folder, a corner without a finished run, a figure that is not a number, or a
    finished run without every budget figure is an error."""
    folder = Path(spec) / "model"
    if not folder.is_dir():
        raise ValueError(f"{folder} is missing: no model runs in {spec}")
    runs = {corner: {"finished": [], "failed": []} for corner in CORNERS}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.match(path.name)
        if not match or match["corner"] not in runs:
            continue
        log = path / "command.log"
        if not log.exists():
            raise ValueError(f"{log} is missing")
        try:
            found = figures(log.read_text(errors="replace"), str(log))
        except SpiceError as error:
            raise ValueError(str(error)) from None
        seed = int(match["seed"])
        if not found:
            runs[match["corner"]]["failed"].append(seed)
            continue
        missing = [name for name in ["sndr_db"] + NAMES if name not in found]
        if missing:
            raise ValueError(f"{log}: a finished run without {', '.join(missing)}")
        bad = [name for name in ["sndr_db"] + NAMES if not math.isfinite(found[name])]
        if bad:
            raise ValueError(f"{log}: {', '.join(bad)} not finite")
        runs[match["corner"]]["finished"].append((seed, found))
    empty = [corner for corner, found in runs.items() if not found["finished"]]
    if empty:
        raise ValueError(f"{folder}: no finished model run at {', '.join(empty)}")
    return runs


def number(value):
    return f"{value:.2e}"


def write(runs, run_name):
    """The budget as markdown: each corner's worst seed (lowest SNDR)."""
    worst = {corner: min(found["finished"], key=lambda item: item[1]["sndr_db"])
             for corner, found in runs.items()}
    header = "| Term (V^2 in 8 kHz) | " + " | ".join(
        f"{corner} seed {seed}" for corner, (seed, _) in worst.items()) + " |"
    lines = [
        "# Error budget of the model",
        "",
        f"Written by `make budget` (model/budget.py) from {run_name}; do not edit by hand.",
        "",
        "Each corner's worst seed (lowest `model.sndr_db` of its mismatch seeds). Every term is",
        "the in-band power (V^2 at the input, 8 kHz band, -6 dBFS 1 kHz tone, 2^18 clocks) of the",
        "ideal loop with that term alone switched on, less the quantization floor; how small",
        "terms are separated from the floor is in model/budget.py. The noise terms are switched",
        "on at a hundred times their variance and scaled back. The others are not separated from",
        f"the floor within twice their standard error (last row) or {FLOOR_MOVE:.0e} V^2, which is",
        "how far the floor itself moves with a change of the loop's coefficients as small as the",
        "corners' Cs/Ci: the distortion and finite-gain term switches on the corner's coefficients",
        "with its charge transfer and gain, so it can read negative. The ripple term is a spur",
        "read with the tone at 2.5 kHz and is not in the sum.",
        "",
        header,
        "|---|" + "---|" * len(worst),
    ]
    lines.append("| SNDR (dB) | " + " | ".join(f"{found['sndr_db']:.2f}"
                                               for _, found in worst.values()) + " |")
    for name, title in TERMS + EXTRA:
        cells = []
        for _, found in worst.values():
            value = found[figure_name(name)]
            unresolved = name in ("gain", "settling", "comparator") and \
                abs(value) < max(2 * found[figure_name("resolution")], FLOOR_MOVE)
            cells.append(f"({number(value)})" if unresolved else number(value))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    lines += ["", "A value in brackets is not separated from the quantization floor. The sum and the",
              "whole model differ by the terms' own spread and the flicker draws' (the model's",
              "figure is the mean of eight draws).", "",
              "| Corner | Finished seeds (SNDR dB) | Failed seeds |", "|---|---|---|"]
    for corner, found in runs.items():
        finished = ", ".join(f"{seed} ({values['sndr_db']:.2f})"
                             for seed, values in sorted(found["finished"]))
        failed = ", ".join(str(seed) for seed in sorted(found["failed"])) or "none"
        lines.append(f"| {corner} | {finished} | {failed} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (3, 4):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    spec, output = sys.argv[1], sys.argv[2]
    run_name = sys.argv[3] if len(sys.argv) == 4 else f"the runs in {spec}"
    try:
        text = write(read_runs(spec), run_name)
    except (ValueError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
