"""Command benches of the model: model, model_ideal and the modulator with its agreement."""
import json
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import blocks, budget, loop, measure, params, spice
# The SNDR and ripple runs are the budget's record. The ripple run moves the input to 2.5 kHz, so
# that the 1 kHz spur stands alone.
from .budget import BAND, CLOCKS, FCLK, LEVEL, RIPPLE, RIPPLE_TONE, TONE

ROOT = Path(__file__).resolve().parent.parent
AGREEMENT_CLOCKS = 256
AGREEMENT_INPUT = 0.25
# One flicker draw moves the in-band noise by tens of percent (loop.flicker_noise), so the SNDR
# figure is the signal over the mean noise power of this many draws, each with its own white
# noise and flicker from the seed [bench seed, draw].
DRAWS = 8


def corner():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    fclk = float(os.environ.get("SIGNOFF_FCLK", FCLK))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return vdd, temp, vref, fclk, seed


def block_figures(folder):
    """Both block runs of this corner and seed, kept in the run folder for the plots."""
    from . import charge
    header, netlist, _ = spice.environment()
    found = blocks.measure(header, netlist, folder / "blocks")
    transfer = charge.measure(header, netlist, folder / "charge")
    (folder / "blocks.json").write_text(json.dumps(found, indent=1, default=float))
    (folder / "charge.json").write_text(json.dumps(transfer, indent=1, default=float))
    return found, transfer


def largest_step(model):
    """INT1's largest step: a -3 dBFS peak against the opposite decision."""
    return model.a1 * (model.vref * 10 ** (-3 / 20) + model.vref)


def settle_time(model, error=1e-3):
    """Time after which INT1 stays within error of its largest step, slewing included."""
    step = largest_step(model)
    times = np.linspace(0.0, 0.5 / model.fclk, 4097)
    outside = np.flatnonzero([abs(loop.settled(0.0, step, model.fc1, model.pm1, model.slew1, time)
                                  - step) > error * step for time in times])
    if len(outside) and outside[-1] == len(times) - 1:
        return np.inf
    return times[outside[-1] + 1] if len(outside) else times[0]


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def draws(model, u, seed, count=DRAWS):
    """SNDR of the mean noise power of count noise draws, the single draws' SNDR, the signal
    level, the mean in-band noise (V^2) and the first draw's run."""
    signal, noise, single = [], [], []
    first = None
    for draw in range(count):
        run = loop.run(model, u, seed=[seed, draw])
        if first is None:
            first = run
        power, floor = measure.in_band(measure.bipolar(run[0]), model.fclk, BAND, TONE)
        signal.append(power)
        noise.append(floor)
        single.append(10 * np.log10(power / floor))
    sndr = 10 * np.log10(np.mean(signal) / np.mean(noise))
    level = 10 * np.log10(np.mean(signal))
    return sndr, np.array(single), level, measure.volts_squared(np.mean(noise), model.vref), first


def model_bench():
    _, _, folder = spice.environment()
    vdd, temp, vref, fclk, seed = corner()
    try:
        found, transfer = block_figures(folder)
    except blocks.OperatingPointError as error:
        # the loop is not run on an operating point that is off, but the figures of the held
        # loops are printed, so that their rows fail on them and the others have no figure
        print(f"model: {error}; the loop is not run", file=sys.stderr)
        print_figures({"op_offset_mv": error.ota1["op_offset_v"] * 1e3,
                       "fc1_mhz": error.ota1["fc_p2_hz"] / 1e6})
        return
    model = params.build(found, transfer, temp, fclk, vref)

    u = loop.sine(CLOCKS, LEVEL, TONE, fclk, vref)
    sndr, single, level, noise_v2, (bits, y1, y2) = draws(model, u, seed)
    np.save(folder / "bitstream.npy", bits)

    # without noise, so that the 1 kHz bin holds the spur over the quantization floor only
    quiet = model.noiseless()
    u = loop.sine(CLOCKS, LEVEL, RIPPLE_TONE, fclk, vref)
    ripple_bits, _, _ = loop.run(quiet, u, seed=seed, ripple=RIPPLE, ripple_hz=TONE)
    spur = measure.tone_dbfs(measure.bipolar(ripple_bits), fclk, TONE)

    terms = budget.terms(model, params.noise_parts(found, temp), seed)
    terms[budget.figure_name("model")] = noise_v2
    print_figures({
        "sndr_db": sndr,
        "sndr_draw_min_db": single.min(),
        "sndr_draw_max_db": single.max(),
        "signal_dbfs": level,
        "ripple_spur_dbfs": spur,
        "supply_rejection_db": measure.rejection_db(model.supply_gain),
        "y1_peak_v": np.max(np.abs(y1)),
        "y2_peak_v": np.max(np.abs(y2)),
        "settle_time_ns": settle_time(model) * 1e9,
        "fc1_mhz": model.fc1 / 1e6,
        "op_offset_mv": found["ota1"]["op_offset_v"] * 1e3,
        **terms,
    })


def ideal_bench():
    model = loop.ideal()
    u = loop.sine(CLOCKS, LEVEL, TONE, model.fclk, model.vref)
    bits, _, _ = loop.run(model, u)
    signal = measure.bipolar(bits)
    sqnr, _ = measure.sndr(signal, model.fclk, BAND, TONE)
    # the slope is read well above the tone and below the loop's own peaking
    slope = measure.shaping_slope(signal, model.fclk, 20e3, 200e3)
    # the same ideal loop with the resonator as drawn
    resonated, _, _ = loop.run(replace(model, resonator=params.RESONATOR), u)
    sqnr_resonator, _ = measure.sndr(measure.bipolar(resonated), model.fclk, BAND, TONE)
    print_figures({"slope_db_per_decade": slope, "sqnr_db": sqnr,
                   "sqnr_resonator_db": sqnr_resonator})


def modulator_bench():
    header, netlist, folder = spice.environment()
    vdd, temp, vref, fclk, seed = corner()

    # transistors first: the deck as it stands, then its post-processing
    body = spice.deck_body(ROOT / "benches/modulator.sp")
    spice.run("modulator", body, header, netlist, folder)
    sys.path.insert(0, str(ROOT / "benches"))
    import modulator_post
    table = modulator_post.load(folder / "modulator.txt")
    found, bits = modulator_post.figures(table, vdd)
    (folder / "bitstream.txt").write_text("".join(str(bit) for bit in bits) + "\n")

    # the model on this corner's block figures, same input and clocks from a true reset,
    # without noise because the transient has none
    figures_found, transfer = block_figures(folder)
    model = params.build(figures_found, transfer, temp, fclk, vref).noiseless()
    u = np.full(AGREEMENT_CLOCKS, AGREEMENT_INPUT * vref)
    model_bits, _, _ = loop.run(model, u, seed=seed)
    model_mean = measure.bipolar(model_bits).mean()

    found["model_mean"] = model_mean
    found["agreement_diff"] = abs(model_mean - found["bitstream_mean"])
    print_figures(found)


BENCHES = {"model": model_bench, "model_ideal": ideal_bench, "modulator": modulator_bench}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m model.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[sys.argv[1]]()
    except (spice.SpiceError, KeyError, ValueError, OSError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
