#!/usr/bin/env python3
"""Plot both integrator outputs and the bitstream of one modulator run."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import modulator_post as post  # noqa: E402


def main(folder, output, vdd=1.2):
    table = post.load(os.path.join(folder, "modulator.txt"))
    result, bits = post.figures(table, vdd)
    start = post.release_time(table, vdd)
    time = table["time"]
    shown = (time > start - 2e-6) & (time < start + 40e-6)
    micro = (time[shown] - start) * 1e6

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True,
                                gridspec_kw={"height_ratios": [3, 3, 1]})
    for axis, stage in zip(axes[:2], (1, 2)):
        differential = table[f"v(xdut.y{stage}p)"] - table[f"v(xdut.y{stage}n)"]
        axis.plot(micro, differential[shown], linewidth=0.8)
        axis.set_ylabel(f"y{stage} (V, diff.)")
        axis.grid(True, alpha=0.3)
    axes[2].plot(micro, table["v(dout)"][shown], linewidth=0.8, color="black")
    axes[2].set_ylabel("dout (V)")
    axes[2].set_xlabel("time from reset release (us)")
    axes[0].set_title(f"sugdsm, OTA1 extracted, tt, +0.25 FS DC: bitstream mean "
                      f"{result['bitstream_mean']:.4f} over {len(bits)} clocks, "
                      f"{result['power_uw']:.0f} uW", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    for name in ("bitstream_mean", "mean_error", "power_uw"):
        print(f"{name} = {result[name]:.6g}")
    print(f"plot: {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
