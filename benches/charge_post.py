#!/usr/bin/env python3
"""Transfer linearity of the charge_transfer deck, from the figures in its log."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import charge, spice  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    found = spice.figures(log.read_text(errors="replace"), str(log))
    result = charge.result(found, str(log))
    print(f"inl_ppm = {result['inl_ppm']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice.SpiceError) as error:
        print(f"charge_post: {error}", file=sys.stderr)
        sys.exit(1)
