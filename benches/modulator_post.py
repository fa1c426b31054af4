#!/usr/bin/env python3
"""Bitstream mean, supply power and reset-release levels of the modulator bench."""
import os
import sys

import numpy as np

CLOCKS = 256
INPUT_FS = 0.25

REQUIRED = ("v(dout)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.rsti)", "i(vdd)",
            "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)",
            "v(xdut.s1p)", "v(xdut.s1n)", "v(xdut.s2p)", "v(xdut.s2n)",
            "v(xdut.vcmx)", "v(xdut.vocm)", "ibias")


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: time runs backwards")
    data = data[np.concatenate([step > 0, [True]])]
    table = {name: data[:, column] for column, name in enumerate(header)}
    missing = [name for name in REQUIRED if name not in table]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return table


def crossings(time, value, level, rising):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def release_time(table, vdd):
    """The last fall of rsti. Its flip-flops can toggle while the supply ramps, so an earlier
    fall is no release; a rise after the last fall means reset came back during the run."""
    time, rsti = table["time"], table["v(xdut.rsti)"]
    falls = crossings(time, rsti, vdd / 2, rising=False)
    if len(falls) == 0:
        raise ValueError("reset is never released")
    rises = crossings(time, rsti, vdd / 2, rising=True)
    if np.any(rises > falls[-1]):
        raise ValueError("reset is asserted again after its release")
    return falls[-1]


def bitstream(table, vdd, clocks=CLOCKS):
    """One bit a clock, read in the middle of each p2 from the first p2 after reset."""
    time = table["time"]
    start = release_time(table, vdd)
    edges = crossings(time, table["v(xdut.p2)"], vdd / 2, rising=True)
    edges = edges[edges > start]
    if len(edges) < clocks + 1:
        raise ValueError(f"only {len(edges)} p2 phases after reset, {clocks + 1} needed")
    period = np.median(np.diff(edges[:clocks + 1]))
    instants = edges[:clocks] + period / 4
    bits = np.interp(instants, time, table["v(dout)"]) > vdd / 2
    return bits.astype(int), edges[0], edges[clocks]


def bitstream_mean(bits):
    return float(np.mean(2 * bits - 1))


def power_uw(table, vdd, start, stop):
    """Average power drawn from the supply source between start and stop."""
    time, current = table["time"], table["i(vdd)"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no supply samples in the window")
    charge = np.trapezoid(current[inside], time[inside])
    return -vdd * charge / (time[inside][-1] - time[inside][0]) * 1e6


SETTLED = 10e-9


def release_levels(table, vdd):
    """Levels of both integrators as reset leaves them, just before the releasing edge, in mV."""
    at = release_time(table, vdd) - SETTLED

    def level(name):
        return float(np.interp(at, table["time"], table[name]))

    vcmx, vocm = level("v(xdut.vcmx)"), level("v(xdut.vocm)")
    figures = {}
    for stage in (1, 2):
        sum_cm = (level(f"v(xdut.s{stage}p)") + level(f"v(xdut.s{stage}n)")) / 2
        out_cm = (level(f"v(xdut.y{stage}p)") + level(f"v(xdut.y{stage}n)")) / 2
        out_d = level(f"v(xdut.y{stage}p)") - level(f"v(xdut.y{stage}n)")
        figures[f"rel_sumcm{stage}_mv"] = abs(sum_cm - vcmx) * 1e3
        figures[f"rel_outcm{stage}_mv"] = abs(out_cm - vocm) * 1e3
        figures[f"rel_y{stage}_mv"] = abs(out_d) * 1e3
    final = table["ibias"][-1]
    if final <= 0:
        raise ValueError("no bias current at the end of the run")
    figures["rel_bias_pct"] = abs(level("ibias") - final) / final * 100
    return figures


def outcm_steps(table, vdd, clocks=CLOCKS):
    """Largest move of each integrator's output common mode from the end of p1 to the end of
    the p2 that follows, over the clocks after reset, in mV. Each phase is read 1 ns before it
    falls, since the gap between the phases holds the switches' charge kicks."""
    time = table["time"]
    start = release_time(table, vdd)
    p1_falls = crossings(time, table["v(xdut.p1)"], vdd / 2, rising=False)
    p2_rises = crossings(time, table["v(xdut.p2)"], vdd / 2, rising=True)
    p2_falls = crossings(time, table["v(xdut.p2)"], vdd / 2, rising=False)
    ends_p1, ends_p2 = [], []
    for rise in p2_rises[p2_rises > start]:
        before = p1_falls[(p1_falls < rise) & (p1_falls > start)]
        after = p2_falls[p2_falls > rise]
        if len(before) == 0 or len(after) == 0:
            continue
        ends_p1.append(before[-1])
        ends_p2.append(after[0])
    if len(ends_p1) < clocks:
        raise ValueError(f"only {len(ends_p1)} whole p1 and p2 pairs after reset, {clocks} needed")
    ends_p1 = np.array(ends_p1[:clocks]) - 1e-9
    ends_p2 = np.array(ends_p2[:clocks]) - 1e-9
    steps = {}
    for stage in (1, 2):
        out_cm = (table[f"v(xdut.y{stage}p)"] + table[f"v(xdut.y{stage}n)"]) / 2
        after_p1 = np.interp(ends_p1, time, out_cm)
        after_p2 = np.interp(ends_p2, time, out_cm)
        steps[f"outcm_step{stage}_mv"] = float(np.max(np.abs(after_p2 - after_p1))) * 1e3
    return steps


def figures(table, vdd):
    bits, start, stop = bitstream(table, vdd)
    mean = bitstream_mean(bits)
    result = {
        "bitstream_mean": mean,
        "mean_error": abs(mean - INPUT_FS),
        "power_uw": power_uw(table, vdd, start, stop),
    }
    result.update(release_levels(table, vdd))
    result.update(outcm_steps(table, vdd))
    return result, bits


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = load(os.path.join(folder, "modulator.txt"))
    result, bits = figures(table, vdd)
    with open(os.path.join(folder, "bitstream.txt"), "w") as handle:
        handle.write("".join(str(bit) for bit in bits) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        sys.exit(1)
