"""R6 check, outside CI: INT1 clocked on transistors with a seeded noise source at OTA1's input,
against the model's per-sample variance for the same source.

    python3 -m model.noise_check RUN WORK DOC [CLOCKS]

RUN is the folder of one model bench run (`signoff sim signoff/sugdsm.toml model --corner ff_hot
--samples 0`): its header, cells, block figures and .noise raw file. WORK takes the transient
runs, DOC is the markdown record to write (doc/noise_check.md), CLOCKS the measured clocks.

The source is a PWL from numpy's generator seeded with SEED, in series with OTA1's + input where
the .noise run puts its input. Its density is OTA1's own input-referred white floor from the
.noise run, and its corner spacing dt is a tenth of the period at which the transfer from that
input to Cs1's charge has fallen 30 dB, so the source is white over all of the charge's
bandwidth. Linear interpolation of independent points of variance s^2 at spacing dt has the
one-sided density 2 s^2 dt sinc^4(f dt). The model's variance for that source is this density
times |H(f)|^2, the .noise run's transfer from OTA1's input to Cs1's charge over Cs1, integrated
over the sweep. The transient reads the same charge (voltage across Cs1 plus the right plate's
weighted voltage, the weights of the same .noise run) 1 ns before each p2 falls; its variance about
each decision's own level (a straight line in time, for the slow drift of the common mode) is the
measured figure. The source is on only in the last WINDOW of each p2: the charge forgets its
source within a few of Cs1's 15 ns with the DAC resistor, so the variance is that of a source that
is always on, at half the run's time points. A short run with the source at zero gives the
transient's own floor.
"""
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise_check.sp"

SEED = 6
CLOCKS = 320
QUIET_CLOCKS = 24
# clocks after reset that are left out while INT1 leaves its reset level
SKIP = 2
RESET_CLOCKS = 8
WINDOW = 150e-9
# the transfer's fall that sets the source's bandwidth, and the share of that period a corner takes
FALL = 1e-3
SPACING = 0.1
# sample the charge this long before p2 starts to fall
EARLY = 1e-9


def sinc4(frequency, dt):
    return np.sinc(frequency * dt) ** 4


def transfer(raw):
    """Frequency and |H|^2 from OTA1's input to Cs1's charge over Cs1, from the .noise raw file."""
    names, data = blocks.read_raw(raw)
    columns = {name: index for index, name in enumerate(names)}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise spice.SpiceError(f"{raw}: no {name}")
    freq = data[:, columns["frequency"]]
    gain = (data[:, columns["onoise_spectrum"]] / data[:, columns["inoise_spectrum"]]) ** 2
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise spice.SpiceError(f"{raw}: transfer that is not finite or not positive")
    return freq, gain


def spacing(freq, gain):
    """The source's corner spacing: SPACING of the period at which |H|^2 has fallen by FALL from
    its level at 1 kHz, on a 0.1 ns grid."""
    level = np.interp(3.0, np.log10(freq), gain)
    fallen = np.flatnonzero((freq > 1e3) & (gain < FALL * level))
    if not len(fallen):
        raise ValueError("the transfer to Cs1's charge never falls 30 dB inside the sweep")
    dt = math.floor(SPACING / freq[fallen[0]] / 1e-10) * 1e-10
    return max(dt, 1e-10)


def model_variance(freq, gain, density, dt, points_per_decade=400):
    """Per-sample variance of the charge for the PWL source: density sinc^4(f dt) |H(f)|^2
    integrated over the sweep on a fine grid (|H|^2 interpolated on log scales)."""
    grid = np.logspace(math.log10(freq[0]), math.log10(freq[-1]),
                       int(points_per_decade * math.log10(freq[-1] / freq[0])) + 1)
    shaped = np.exp(np.interp(np.log(grid), np.log(freq), np.log(gain)))
    values = density * sinc4(grid, dt) * shaped
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def source_points(clocks, sigma, dt, tclk, seed=SEED):
    """PWL corners: zero outside the window before each measured p2 end, independent Gaussian
    points of standard deviation sigma at spacing dt inside it."""
    rng = np.random.default_rng(seed)
    count = int(round(WINDOW / dt))
    times, values = [0.0], [0.0]
    for clock in range(RESET_CLOCKS, RESET_CLOCKS + clocks):
        end = (clock + 1) * tclk
        corners = end - (count - np.arange(count + 1)) * dt
        draw = sigma * rng.standard_normal(count + 1)
        draw[0] = draw[-1] = 0.0
        times.extend(corners)
        values.extend(draw)
    return np.array(times), np.array(values)


def write_source(folder, times, values):
    lines = ["* written by model/noise_check.py", "Vnz i1p s1n pwl("]
    lines += [f"+ {time:.12e} {value:.9e}" for time, value in zip(times, values)]
    lines.append("+ )")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_source.spice").write_text("\n".join(lines) + "\n")


def run_deck(folder, clocks, header, netlist):
    body = spice.deck_body(DECK)
    if ".param clocks=16" not in body:
        raise spice.SpiceError(f"{DECK} has no '.param clocks=16' to set")
    body = body.replace(".param clocks=16", f".param clocks={clocks}")
    spice.run("noise_check", body, header, netlist, folder)
    return blocks.read_raw(folder / "noise_check.raw")


def charge_samples(names, data, weights, clocks, tclk):
    """Cs1's charge over Cs1, differential, 1 ns before each measured p2 falls."""
    columns = {name.lower(): index for index, name in enumerate(names)}
    need = ["time", "v(xint1.sp_r)", "v(xint1.lp)", "v(xint1.sn_r)", "v(xint1.ln)"]
    missing = [name for name in need if name not in columns]
    if missing:
        raise spice.SpiceError(f"noise_check: the raw file has no {', '.join(missing)}")
    time = data[:, columns["time"]]
    plate = {name: data[:, columns[f"v(xint1.{name})"]] for name in ("sp_r", "lp", "sn_r", "ln")}
    charge = ((1 + weights[0]) * plate["sp_r"] - plate["lp"]
              - (1 + weights[1]) * plate["sn_r"] + plate["ln"])
    when = (np.arange(RESET_CLOCKS, RESET_CLOCKS + clocks) + 1) * tclk - EARLY
    if when[-1] > time[-1]:
        raise spice.SpiceError("noise_check: the run ended before its last p2")
    return np.interp(when, time, charge)


def spread(samples):
    """Variance about each decision's own straight line in time, pooled over both decisions."""
    squares, freedom = 0.0, 0
    for phase in (0, 1):
        chosen = samples[SKIP + phase::2]
        clock = np.arange(len(chosen), dtype=float)
        fit = np.polyfit(clock, chosen, 1)
        squares += float(np.sum((chosen - np.polyval(fit, clock)) ** 2))
        freedom += len(chosen) - 2
    return squares / freedom, freedom


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def check(run, work, clocks=CLOCKS):
    run, work = Path(run), Path(work)
    started = commit()
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist, run / "blocks.json", run / "blocks" / "model_noise.log"):
        if not path.exists():
            raise spice.SpiceError(f"{path} is missing")
    found = json.loads((run / "blocks.json").read_text())
    ota1, caps, info = found["ota1"], found["capacitance"], found["run"]
    printed = spice.figures((run / "blocks" / "model_noise.log").read_text(errors="replace"),
                            "model_noise.log")
    weights = spice.need(printed, ["right_plate_p_w", "right_plate_n_w"], "model_noise.log")
    freq, gain = transfer(run / "blocks" / "model_noise.raw")

    density = ota1["noise_white_v2_hz"]
    dt = spacing(freq, gain)
    sigma = math.sqrt(density / (2 * dt))
    tclk = 1 / 2.048e6
    predicted = model_variance(freq, gain, density, dt)
    old = density * math.pi / 2 * ota1["fc_p2_hz"] * (1 + caps["cp1"] / caps["cs1"]) ** 2

    times, values = source_points(clocks, sigma, dt, tclk)
    write_source(work / "noisy", times, values)
    names, data = run_deck(work / "noisy", clocks, header, netlist)
    measured, freedom = spread(charge_samples(names, data, weights, clocks, tclk))

    write_source(work / "quiet", times, np.zeros(len(values)))
    names, data = run_deck(work / "quiet", QUIET_CLOCKS, header, netlist)
    floor, _ = spread(charge_samples(names, data, weights, QUIET_CLOCKS, tclk))

    return {
        "corner": info.get("corner"), "seed": info.get("seed"), "source_seed": SEED,
        "clocks": clocks, "freedom": freedom, "density_v2_hz": density, "dt_s": dt,
        "sigma_v": sigma, "window_s": WINDOW, "weights": list(weights),
        "measured_v2": measured, "model_v2": predicted, "old_v2": old, "floor_v2": floor,
        "ratio": measured / predicted, "ratio_error": math.sqrt(2 / freedom),
        "commit": started, "date": datetime.date.today().isoformat(), "run": str(run),
    }


def markdown(result):
    r = result
    sample = "nominal (no mismatch)" if r["seed"] is None else f"mismatch seed {r['seed']}"
    return f"""# R6 check: sampled white noise on transistors

Written by `make noise-check` (model/noise_check.py, benches/noise_check.sp); do not edit by
hand. Outside CI; run once.

INT1 with the drawn OTA1 (extracted), clocked by bench phases at 2.048 MHz, input 0, the decision
toggling every clock, with a seeded noise source in series with OTA1's + input where the model's
.noise run puts its input. The figure is the variance of Cs1's charge over Cs1 (differential,
right plate's parasitic weighted as in the .noise deck) 1 ns before each p2 falls, about each
decision's own straight line in time.

| | |
|---|---|
| Corner | {r['corner']}, {sample} |
| Run | {r['run']}, commit {r['commit']}, {r['date']} |
| Source | numpy default_rng({r['source_seed']}), PWL corners every {r['dt_s'] * 1e9:.1f} ns, {r['sigma_v'] * 1e6:.1f} uV each, on in the last {r['window_s'] * 1e9:.0f} ns of every p2 |
| Source density | {r['density_v2_hz']:.3e} V^2/Hz one-sided (OTA1's input-referred white floor from the .noise run), times sinc^4(f dt) |
| Right-plate weights | {r['weights'][0]:.5f}, {r['weights'][1]:.5f} of Cs1 |
| Clocks measured | {r['clocks']} ({r['freedom']} degrees of freedom, standard error {r['ratio_error']:.1%}) |
| **Transient, measured** | **{r['measured_v2']:.4e} V^2** |
| **Model, for this source** | **{r['model_v2']:.4e} V^2** (density times the .noise transfer to Cs1's charge, integrated) |
| Measured over model | {r['ratio']:.3f} +- {r['ratio_error'] * r['ratio']:.3f} |
| Transient's own floor (source at zero, {QUIET_CLOCKS} clocks) | {r['floor_v2']:.2e} V^2 |
| Old estimate (density x pi/2 x crossing x (1 + Cp/Cs)^2) | {r['old_v2']:.4e} V^2 |

The transient lies {abs(r['ratio'] - 1) / r['ratio_error']:.1f} standard errors from the model's
integration for the same source; the old estimate is {r['old_v2'] / r['measured_v2']:.1f} times what
the transient measures.
"""


def main():
    if len(sys.argv) not in (4, 5):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    run, work, doc = sys.argv[1:4]
    clocks = int(sys.argv[4]) if len(sys.argv) == 5 else CLOCKS
    try:
        result = check(run, work, clocks)
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    Path(work, "noise_check.json").write_text(json.dumps(result, indent=1) + "\n")
    Path(doc).write_text(markdown(result))
    for name in ("measured_v2", "model_v2", "old_v2", "floor_v2", "ratio", "ratio_error"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
