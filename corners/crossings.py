#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossing corners and writes doc/corners.md."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "corners/crossings.toml"
CORNERS = {
    "ss_cold_typ": "ss MOS, 1.08 V, -40 C, typical passives",
    "ss_mos_bcs": "ss MOS, 1.2 V, 27 C, bcs resistors and capacitors",
    "ff_mos_wcs": "ff MOS, 1.2 V, 27 C, wcs resistors and capacitors",
}
BENCHES = ["switches", "comparator", "clockgen", "startup", "ota_ac", "psrr", "settle"]
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*?) at \S+")


def run(job):
    bench, corner = job
    out = os.path.join("build", "crossings", f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    if bench == "psrr":
        command += ["--samples", "0"]
    result = subprocess.run(command, capture_output=True, text=True)
    rows = [ROW.match(line).groups() for line in result.stdout.splitlines() if ROW.match(line)]
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
    if not rows and summary:
        # rows bound to the sign-off corners print no verdict here, only the figures
        pairs = [pair.strip().split("=", 1) for pair in summary[0].split(":", 1)[1].split(",") if "=" in pair]
        rows = [(name, "printed", value) for name, value in pairs]
    if not rows:
        last = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        rows = [(bench, "did not run", last[-1])]
    return bench, corner, rows


def main(workers):
    jobs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, jobs))
    lines = ["# Crossings of the corner ranges", "",
             "Written by `corners/crossings.py` (`make crossings`) from one run of each block's shortest "
             "bench at three crossings of the ranges, outside CI. OTA1 is its extracted layout, the other "
             "blocks are schematics, and psrr runs without mismatch, so it prints its figures without a "
             "verdict. The sign-off corners are tt, ss_cold, ss_hot, ff_hot and ff_low_hot; these add:", ""]
    lines += [f"- {name}: {text}" for name, text in CORNERS.items()]
    missed = [(b, c, r) for b, c, rows in results for r in rows if r[1] not in ("met", "printed")]
    lines += ["", "| bench | row | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench in BENCHES:
        names = []
        for b, _, rows in results:
            names += [r[0] for r in rows if b == bench and r[0] not in names]
        for name in names:
            cells = []
            for corner in CORNERS:
                found = [r for b, c, rows in results if b == bench and c == corner for r in rows if r[0] == name]
                cells.append(f"{found[0][2]}{'' if found[0][1] in ('met', 'printed') else ' (' + found[0][1] + ')'}" if found else "")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    lines += ["", f"{len(missed)} rows were missed or not measured." if missed else "Every row was met.", ""]
    with open("doc/corners.md", "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
