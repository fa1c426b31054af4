"""Sweep of the resonator gain g (INT2's output into INT1, as a fraction of Ci1) on the ideal
loop, -6 dBFS at 1 kHz, 8 kHz band. Writes doc/resonator.md."""
import sys
from pathlib import Path

import numpy as np

from . import loop, measure

CLOCKS = 2 ** 18
GAINS = np.round(np.arange(0.0, 1.21e-3, 1e-4), 6)


def sweep():
    rows = []
    for gain in GAINS:
        model = loop.ideal()
        model.resonator = float(gain)
        bits, y1, _ = loop.run(model, loop.sine(CLOCKS, -6, 1e3))
        sqnr, _ = measure.sndr(measure.bipolar(bits), model.fclk, 8e3, 1e3)
        rows.append((gain, sqnr, np.max(np.abs(y1))))
    return rows


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc/resonator.md")
    rows = sweep()
    best = max(rows, key=lambda row: row[1])
    lines = [
        "# Resonator gain",
        "",
        "Written by `make resonator` (model/resonator.py); do not edit by hand. The ideal loop of",
        f"the model, -6 dBFS at 1 kHz, {CLOCKS} clocks, Blackman-Harris window, 8 kHz band. g is",
        "the charge that INT2's output puts into INT1 each clock, as a fraction of Ci1.",
        "",
        "| g | in-band SQNR (dB) | INT1 peak (V) |",
        "|---|---|---|",
    ]
    lines += [f"| {gain:.1e} | {sqnr:.1f} | {peak:.3f} |" for gain, sqnr, peak in rows]
    lines += ["", f"Best: g = {best[0]:.1e}, {best[1]:.1f} dB, against {rows[0][1]:.1f} dB without"
              " the resonator.", ""]
    target.write_text("\n".join(lines))
    print(f"best_g = {best[0]:.6g}")
    print(f"best_sqnr_db = {best[1]:.6g}")


if __name__ == "__main__":
    main()
