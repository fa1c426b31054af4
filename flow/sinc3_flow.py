#!/usr/bin/env python3
"""Run sinc3 through the stock OpenROAD flow and print its routing and timing figures."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?)"


def drc_violations(report, log):
    """Violations in the detailed router's DRC report, which a clean route leaves empty. The
    count must equal the router's last count in its log, so an empty report from a router
    that stopped early is caught."""
    count = 0
    described = True
    for number, line in enumerate(Path(report).read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not described:
                raise ValueError(f"{report}:{number}: violation without a place")
            count += 1
            described = False
        elif count and re.match(r"\s+srcs:", line):
            continue
        elif count and re.match(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+$", line):
            described = True
        else:
            raise ValueError(f"{report}:{number}: not understood: {line!r}")
    if not described:
        raise ValueError(f"{report} ends inside a violation")

    logged = re.findall(r"Number of violations = (\d+)\.", Path(log).read_text())
    if not logged:
        raise ValueError(f"{log} gives no count of violations")
    if int(logged[-1]) != count:
        raise ValueError(f"{report} lists {count} violations, {log} counts {logged[-1]}")
    return count


def worst_slack(text):
    """Setup and hold slack (ns) that report_worst_slack printed."""
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} {NUMBER}$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"found {len(found)} lines of worst slack {kind}")
        slacks.append(float(found[0]))
    return tuple(slacks)


def size(text):
    """Cells without fillers, their area and the die's area (um^2)."""
    cells = re.findall(rf"^cells (\d+) area {NUMBER}$", text, re.MULTILINE)
    die = re.findall(rf"^die {NUMBER} {NUMBER}$", text, re.MULTILINE)
    if len(cells) != 1 or len(die) != 1:
        raise ValueError("cell count or die size missing")
    return int(cells[0][0]), float(cells[0][1]), float(die[0][0]) * float(die[0][1])


def flow_make(work, log, *targets, **variables):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               *targets, *(f"{name}={value}" for name, value in variables.items())]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(targets)} failed (exit {result.returncode}), see {log}")
    return Path(log).read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", default=str(default))
    args = parser.parse_args()
    work = Path(args.work).resolve()

    # every run starts from synthesis
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    flow_make(work, work / "flow.log", "finish")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    design = Path("ihp-sg13g2") / "sinc3" / "base"
    violations = drc_violations(work / "reports" / design / "5_route_drc.rpt",
                                work / "logs" / design / "5_2_route.log")

    slacks = {}
    for corner in CORNERS:
        text = flow_make(work, work / f"slack_{corner}.log", "run",
                         RUN_SCRIPT=FLOW / "slack.tcl", RUN_LOG_NAME_STEM=f"slack_{corner}",
                         SINC3_CORNER=corner)
        slacks[corner] = worst_slack(text)
    cells, cell_area, die_area = size(text)

    print(f"flow_cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.0f}")
    print(f"die_area_um2 = {die_area:.0f}")
    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"slack_{corner}_setup_ns = {setup:.3f}")
        print(f"slack_{corner}_hold_ns = {hold:.3f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
