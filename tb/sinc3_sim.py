#!/usr/bin/env python3
"""Build the sinc3 testbench in Icarus and run every case file against the reference."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.cases import CASES, path, read  # noqa: E402
from model.sinc3 import words  # noqa: E402

# the sine case is also reset part-way through a word, then played again from its start
RESTART_CASE = "sinc3_sine"
RESTART_AT = 20 * 128 + 57

FIGURES = ("words", "failures", "reset_unknowns")


def parse_figures(text):
    """The testbench's closing figures. Each must appear exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"testbench printed {len(found)} lines of {name}")
        figures[name] = int(found[0])
    return figures


def run_case(vvp_file, folder, name, restart=0):
    bits = read(name)
    expected = list(words(bits[:restart])) if restart else []
    expected += list(words(bits))
    if not expected:
        raise ValueError(f"{name} gives no output word")

    label = f"{name}_restart" if restart else name
    expected_file = folder / f"{label}.expected"
    expected_file.write_text("".join(f"{word}\n" for word in expected))

    command = ["vvp", "-n", str(vvp_file), f"+bits={path(name)}", f"+expected={expected_file}"]
    if restart:
        command.append(f"+restart={restart}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on {label} (exit {result.returncode}), see {label}.log")

    figures = parse_figures(result.stdout)
    if figures["words"] == 0:
        raise RuntimeError(f"{label}: no word compared")
    return label, len(expected), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "sinc3_sim")))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sinc3.sv"))
    args = parser.parse_args()

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp_file = folder / "sinc3_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp_file), args.rtl,
                            str(ROOT / "tb" / "sinc3_tb.sv")], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        raise RuntimeError(f"iverilog failed (exit {build.returncode})")

    runs = [run_case(vvp_file, folder, name) for name in CASES]
    runs.append(run_case(vvp_file, folder, RESTART_CASE, RESTART_AT))

    total = {name: 0 for name in FIGURES}
    for label, expected, figures in runs:
        print(f"{label}: {figures['words']} of {expected} words compared, "
              f"{figures['failures']} mismatched, {figures['reset_unknowns']} unknown output bits")
        for name in FIGURES:
            total[name] += figures[name]

    print(f"words_compared = {total['words']}")
    print(f"failures = {total['failures']}")
    print(f"reset_unknowns = {total['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
