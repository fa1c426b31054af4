#!/usr/bin/env python3
"""Fill the datasheet's figure table from one signoff run.

    python3 tools/datasheet.py TEMPLATE BUILD RUN OUTPUT

TEMPLATE holds the hand-written text with the line {{figures}} where the table goes, BUILD is the
run's build/signoff folder and RUN names the run. {{run}} becomes RUN, {{ota1.area_um2}} the drawn
OTA1's area from its own configuration, and {{BENCH.NAME}} the figure NAME that bench BENCH printed
at tt (or in its only run)."""
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.spice import figures as log_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# parameter and conditions for the datasheet, in its order; rows not named here are left out
ROWS = {
    "model_sndr": ("SNDR", "-6 dBFS, 1 kHz, 8 kHz band, OSR 128, 8 mismatch seeds a corner"),
    "model_sndr_stretch": ("SNDR, stretch goal 86 dB", "as above"),
    "ripple_spur": ("Spur from supply ripple, stretch goal", "20 mV at 1 kHz on vdd, 8 seeds a corner"),
    "ideal_shaping": ("Noise shaping slope, ideal loop", "20 to 200 kHz"),
    "model_crossover": ("INT1 loop crossing taken by the model", "integrating phase, tt"),
    "function": ("Bitstream mean error", "+0.25 FS DC, 256 clocks from reset"),
    "agreement": ("Model against transistors, bitstream mean", "same input and clocks"),
    "power": ("Supply power, clock generator included", "tt, 2.048 MHz"),
    "psrr_10k": ("Supply rejection, first integrator", "10 kHz, worst of 20 mismatch samples"),
    "psrr_1m": ("Supply rejection, first integrator", "1 MHz, worst of 20 mismatch samples"),
    "dc_gain": ("OTA1 DC gain", "with its CMFB and the integrator's load"),
    "ota2_dc_gain": ("OTA2 DC gain", "with its CMFB, comparator as load"),
    "ota1_gain_swing": ("OTA1 gain at the -6 dBFS swing", "0.64 V differential held"),
    "dm_stability": ("Differential loop phase margin", "worse of both phases, both OTAs"),
    "cm_stability": ("Common-mode loop phase margin", "CMFB in hold, both OTAs"),
    "local_cm_stability": ("First-stage local common-mode margin", "both phases, both OTAs"),
    "settling": ("First integrator settling error", "full-reference step, 200 ns into the phase"),
    "summing_node_floor": ("Lowest first summing node", "-3 dBFS peak against the opposite decision"),
    "transfer_linearity": ("INT1 transferred charge, deviation from a line", "-0.3 to +0.3 V, each decision"),
    "startup_time": ("Bias start-up time", "from the supply ramp and from zero current"),
    "startup_current": ("Bias current after start-up", ""),
    "release_y1": ("INT1 output at reset release", "differential"),
    "release_outcm1": ("INT1 output common mode at reset release", "from vocm"),
    "outcm_step1": ("INT1 output common-mode step", "end of p1 to end of p2"),
    "comparator_time": ("Comparator decision time", "1 mV to 0.2 V inputs"),
    "clock_nonoverlap_min": ("Clock non-overlap, smaller gap", "at vdd/2"),
    "clock_nonoverlap_max": ("Clock non-overlap, larger gap", "at vdd/2"),
    "switch_margin": ("Switch settling margin", "worst switch over its node's range"),
    "psrr_op_outcm": ("Output common mode of the rejection bench", "20 mismatch samples"),
    "sinc3_bench": ("Decimator: mismatched words", "model bitstreams against numpy"),
    "sinc3_reset": ("Decimator: unknown output bits after reset", "Icarus"),
    "sinc3_routed": ("Decimator: violations after routing", "stock flow"),
    "sinc3_slack_slow": ("Decimator: worse of setup and hold slack, slow corner", "2.048 MHz, 5% derate"),
    "sinc3_slack_fast": ("Decimator: worse of setup and hold slack, fast corner", "2.048 MHz, 5% derate"),
}

SOURCES = {
    "model": "model", "model_ideal": "model (ideal)",
    "ota_ac": "extracted OTA1, schematic OTA2", "ota_swing": "extracted OTA1", "psrr": "extracted OTA1",
    "settle": "extracted OTA1",
    "modulator": "extracted OTA1", "charge_transfer": "extracted OTA1",
    "sinc3_sim": "RTL", "sinc3_flow": "stock flow",
}
OWN_SOURCES = {"ota2_dc_gain": "schematic"}


def rows_of(config):
    """Every [[spec]] row of the configuration and its included limits, by name."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for include in ([data["include"]] if "include" in data else []):
        rows.update(rows_of(ROOT / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def values_of(path):
    """{row: [(where, value)]} from a values.csv; a row with a blank value is left out."""
    found = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["value"].strip():
                found[line["row"]].append((line["where"], float(line["value"])))
    return found


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 1:
        return f"{value:.3g}"
    return f"{value:.2g}"


def table(rows, values, run, runs):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (parameter, conditions) in ROWS.items():
        if name not in rows:
            continue
        row = rows[name]
        found = values.get(name, [])
        bench = row["figure"].split(".")[0]
        if "min" in row and "max" in row:
            limit = f"{number(row['min'])} to {number(row['max'])}"
        elif "min" in row:
            limit = f"at least {number(row['min'])}"
        elif "max" in row:
            limit = f"at most {number(row['max'])}"
        else:
            limit = ""
        if row.get("stretch"):
            limit = f"{limit} (stretch)" if limit else "reported"
        if not found:
            lines.append(f"| {parameter} | {conditions} | | not measured | | {row.get('unit', '')} "
                         f"| {limit} | {OWN_SOURCES.get(name, SOURCES.get(bench, 'schematic'))} |")
            continue
        if name in runs:
            conditions = f"{conditions}; {runs[name][0]} of {runs[name][1]} runs finished"
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.startswith("tt")]
        typ = number(sorted(typical)[len(typical) // 2]) if typical else ""
        lines.append(f"| {parameter} | {conditions} | {number(min(numbers))} | {typ} "
                     f"| {number(max(numbers))} | {row.get('unit', '')} | {limit} "
                     f"| {OWN_SOURCES.get(name, SOURCES.get(bench, 'schematic'))} |")
    return "\n".join(lines)


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_low_hot")
BY_CORNER = {"model_sndr": ("SNDR, worst seed (dB)", min), "ripple_spur": ("Ripple spur, worst seed (dBFS)", max),
             "agreement": ("Model against transistors", max), "function": ("Bitstream mean error", max)}


def by_corner(values):
    """The model's main rows, worst value at each corner."""
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, (title, worst) in BY_CORNER.items():
        cells = []
        for corner in CORNERS:
            found = [value for where, value in values.get(name, []) if where.split()[0] == corner]
            cells.append(number(worst(found)) if found else "not measured")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def printed(build, bench, name):
    """A figure that a bench printed at tt, or in its only run."""
    folders = sorted((build / "sugdsm/spec" / bench).glob("*"))
    folders = [folder for folder in folders if folder.name == "tt"] or folders[:1]
    for folder in folders:
        for log in ("command.log", "run.log"):
            path = folder / log
            if path.exists():
                found = log_figures(path.read_text(errors="replace"), str(path))
                if name in found:
                    return found[name]
    raise ValueError(f"{bench} printed no {name} under {build}")


def fill(text, build, run):
    ota1 = json.loads((build / "ota1/report.json").read_text())["figures"]

    def value(match):
        key = match.group(1)
        if key == "run":
            return run
        if key == "ota1.area_um2":
            return f"{ota1[key]:,.0f}"
        bench, _, name = key.partition(".")
        found = printed(build, bench, name)
        return f"{found:,.0f}" if abs(found) >= 1000 else number(found)
    return re.sub(r"\{\{([A-Za-z0-9_.]+)\}\}", value, text)


def sample_figures(build, bench, figure, corner="tt"):
    """One figure from every mismatch sample of a bench at one corner."""
    found = []
    for folder in sorted((build / "sugdsm/spec" / bench).glob(f"{corner}_sample_*")):
        for log in ("command.log", "run.log"):
            path = folder / log
            if path.exists():
                printed = log_figures(path.read_text(errors="replace"), str(path))
                if figure in printed:
                    found.append(printed[figure])
                break
    return found


def offset_row(build):
    """Input offset as a designer reads it: 3 sigma over the samples at tt, and the worst sample."""
    found = sample_figures(build, "psrr", "offset_mv")
    if len(found) < 2:
        raise ValueError(f"psrr printed offset_mv in {len(found)} samples at tt under {build}")
    sigma = float(np.std(found, ddof=1))
    worst = max(found, key=abs)
    return (f"| Input offset, untrimmed | {len(found)} mismatch samples at tt | "
            f"| 3 sigma {number(3 * sigma)} | worst sample {number(worst)} | mV | reported, not bound "
            "| extracted OTA1 |")


def printed_runs(build, rows, values):
    """For a row whose run set is incomplete, sign-off writes no values; read what each run that
    finished printed instead, and count the runs."""
    runs = {}
    for name, row in rows.items():
        if values.get(name):
            continue
        bench, _, figure = row["figure"].partition(".")
        folders = sorted((build / "sugdsm/spec" / bench).glob("*"))
        if row.get("samples"):
            folders = [folder for folder in folders if "_sample_" in folder.name]
        found = []
        for folder in folders:
            log = folder / "command.log"
            if not log.exists():
                continue
            printed = log_figures(log.read_text(errors="replace"), str(log))
            if figure in printed:
                found.append((folder.name.replace("_sample_", " sample "), printed[figure]))
        if found:
            values[name] = found
            runs[name] = (len(found), len(folders))
    return runs


def main():
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    template, build, run, output = sys.argv[1:]
    build = Path(build)
    text = Path(template).read_text()
    if text.count("{{figures}}") != 1:
        print(f"{template}: needs exactly one {{{{figures}}}} line", file=sys.stderr)
        return 1
    rows = rows_of(ROOT / "signoff/sugdsm.toml")
    values = values_of(build / "sugdsm/spec/values.csv")
    runs = printed_runs(build, rows, values)
    text = text.replace("{{figures}}", table(rows, values, run, runs) + "\n" + offset_row(build))
    text = text.replace("{{by_corner}}", by_corner(values))
    Path(output).write_text(fill(text, build, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
