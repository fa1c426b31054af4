#!/usr/bin/env python3
"""Run time of each bench's ngspice runs, from the run folders that signoff leaves."""
import os
import sys
from collections import defaultdict


def run_times(root):
    """Seconds per run, keyed by bench: from the command file's write to the log's last write.
    Each run is one single-threaded ngspice process, so this equals its CPU time while the
    machine has a free core for every run, and overstates it when runs share cores."""
    times = defaultdict(list)
    for folder, _, files in os.walk(root):
        if "run.log" not in files or "run.log.cmd" not in files:
            continue
        parts = folder.split(os.sep)
        if "spec" not in parts:
            continue
        bench = parts[parts.index("spec") + 1]
        start = os.path.getmtime(os.path.join(folder, "run.log.cmd"))
        stop = os.path.getmtime(os.path.join(folder, "run.log"))
        times[bench].append(max(stop - start, 0.0))
    return times


def main(root):
    times = run_times(root)
    if not times:
        print(f"cputime: no ngspice runs under {root}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'total min':>12}{'longest min':>14}")
    for bench in sorted(times):
        runs = times[bench]
        print(f"{bench:<14}{len(runs):>6}{sum(runs) / 60:>12.1f}{max(runs) / 60:>14.1f}")
    total = sum(sum(runs) for runs in times.values())
    print(f"{'all':<14}{sum(len(r) for r in times.values()):>6}{total / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
