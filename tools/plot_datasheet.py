#!/usr/bin/env python3
"""The datasheet's plots from one signoff run: python3 tools/plot_datasheet.py SPEC_FOLDER DOC_FOLDER.

SPEC_FOLDER is build/signoff/sugdsm/spec of a `signoff run`. The model's spectrum and its SNDR
against input level use the block figures of the model bench's first tt sample; supply rejection
is every psrr sample at tt."""
import json
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, measure, params  # noqa: E402

FCLK = 2.048e6
CLOCKS = 2 ** 18
LEVELS = np.arange(-100.0, 0.1, 5.0)


def corner_model(folder, temperature):
    blocks = json.loads((folder / "blocks.json").read_text())
    charge = json.loads((folder / "charge.json").read_text())
    return params.build(blocks, charge, temperature, FCLK, 0.6)


def spectrum_plot(folder, target):
    bits = np.load(folder / "bitstream.npy")
    power = measure.spectrum(measure.bipolar(bits))
    frequency = np.fft.rfftfreq(len(bits), 1 / FCLK)
    sndr, _ = measure.sndr(measure.bipolar(bits), FCLK, 8e3, 1e3)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axes.axvline(8e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(10, FCLK / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model at tt, -6 dBFS 1 kHz, 2^18 clocks: SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def level_plot(folder, target):
    model = corner_model(folder, 27.0)
    ideal = replace(loop.ideal(), resonator=model.resonator)
    rows = []
    for level in LEVELS:
        u = loop.sine(CLOCKS, level, 1e3)
        corner_bits, _, _ = loop.run(model, u, seed=1)
        ideal_bits, _, _ = loop.run(ideal, u)
        rows.append((level, measure.sndr(measure.bipolar(corner_bits), FCLK, 8e3, 1e3)[0],
                     measure.sndr(measure.bipolar(ideal_bits), FCLK, 8e3, 1e3)[0]))
    rows = np.array(rows)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(rows[:, 0], rows[:, 1], "o-", markersize=3, label="model, tt block figures")
    axes.plot(rows[:, 0], rows[:, 2], "--", linewidth=0.8, label="ideal loop, same resonator")
    axes.axhline(80, color="grey", linewidth=0.8)
    axes.set_xlabel("Input (dBFS)")
    axes.set_ylabel("SNDR in 8 kHz (dB)")
    axes.set_title("SNDR against input level, 1 kHz, model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    return rows


def psrr_plot(folders, target):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for folder in folders:
        data = np.loadtxt(folder / "psrr_curve.txt", skiprows=1)
        axes.semilogx(data[:, 0], data[:, 1], linewidth=0.6, color="tab:blue", alpha=0.6)
    axes.axhline(55, color="grey", linewidth=0.8)
    axes.set_xlabel("Supply frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.set_title(f"First integrator, vdd to differential output, extracted OTA1, tt, "
                   f"{len(folders)} mismatch samples", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, doc = Path(sys.argv[1]), Path(sys.argv[2])
    model_folder = spec / "model" / "tt_sample_1"
    psrr_folders = sorted((spec / "psrr").glob("tt_sample_*"))
    if not model_folder.is_dir() or not psrr_folders:
        print(f"no model or psrr runs at tt under {spec}", file=sys.stderr)
        return 1
    spectrum_plot(model_folder, doc / "model_spectrum.png")
    rows = level_plot(model_folder, doc / "model_sndr_level.png")
    psrr_plot(psrr_folders, doc / "psrr_tt.png")
    for level, sndr, ideal in rows:
        print(f"level {level:6.1f} dBFS: model {sndr:6.1f} dB, ideal {ideal:6.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
