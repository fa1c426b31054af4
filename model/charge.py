"""INT1's transferred charge against input level, for both decisions, from the charge_transfer deck."""
import math
import re
from pathlib import Path

import numpy as np

from model import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "charge_transfer.sp"

FULL_SCALE = 0.6
FIT_RANGE = 0.3
# levels are read at the pins, a few microvolts off their nominal values
RANGE_SLACK = 5e-3
SUFFIX = {1: "p", -1: "n"}
LEVEL = re.compile(r"^u_(\d+)$")


def points(found, source):
    """The deck's figures as points: u_I is level I, and dwp_I, s1p_I, s2p_I belong to
    decision +1 (dwn_I, s1n_I, s2n_I to -1). Every level from 0 up must be complete."""
    indices = sorted(int(match.group(1)) for match in map(LEVEL.match, found) if match)
    if not indices:
        raise spice.SpiceError(f"{source}: no input levels printed")
    if indices != list(range(len(indices))):
        raise spice.SpiceError(f"{source}: input levels {indices} are not numbered 0 to {len(indices) - 1}")
    result = []
    for index in indices:
        (u,) = spice.need(found, [f"u_{index}"], source)
        for decision, suffix in SUFFIX.items():
            keys = [f"dw{suffix}_{index}", f"s1{suffix}_{index}", f"s2{suffix}_{index}"]
            dw, sum_p1, sum_p2 = spice.need(found, keys, source)
            result.append({"u": u, "decision": decision, "dw": dw, "sum_p1": sum_p1, "sum_p2": sum_p2})
    return result


def branch(points, decision, limit=None):
    """Levels and steps of one decision, sorted by level, optionally only |u| <= limit."""
    chosen = [point for point in points if point["decision"] == decision]
    if limit is not None:
        chosen = [point for point in chosen if abs(point["u"]) <= limit + RANGE_SLACK]
    chosen.sort(key=lambda point: point["u"])
    u = np.array([point["u"] for point in chosen], dtype=float)
    dw = np.array([point["dw"] for point in chosen], dtype=float)
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(dw))):
        raise ValueError(f"decision {decision:+d}: a level or step is not finite")
    return u, dw


def line(u, dw):
    """Least-squares straight line through the points: (offset, slope)."""
    if len(u) < 3 or np.ptp(u) == 0:
        raise ValueError(f"a line needs three distinct levels, got {len(u)}")
    slope, offset = np.polyfit(u, dw, 1)
    return float(offset), float(slope)


def deviation_ppm(u, dw):
    """Largest distance of the points from their line, referred to the input through the
    line's slope, in ppm of full scale."""
    offset, slope = line(u, dw)
    if slope <= 0:
        raise ValueError(f"step falls with the input (slope {slope:.4g})")
    residual = dw - (offset + slope * u)
    return float(np.max(np.abs(residual))) / slope / FULL_SCALE * 1e6


def inl_ppm(points):
    """Worst deviation over both decisions, each fitted over -0.3 to +0.3 V on its own."""
    return max(deviation_ppm(*branch(points, decision, FIT_RANGE)) for decision in SUFFIX)


def result(found, source):
    """Points and inl_ppm from printed figures; a figure that is missing or not finite raises."""
    found_points = points(found, source)
    try:
        worst = inl_ppm(found_points)
    except ValueError as error:
        raise spice.SpiceError(f"{source}: {error}") from None
    if not math.isfinite(worst):
        raise spice.SpiceError(f"{source}: inl_ppm is not finite")
    return {"points": found_points, "inl_ppm": worst}


def measure(header, netlist, folder):
    """Run the charge_transfer deck on the corner's header and cells."""
    found = spice.run("charge_transfer", spice.deck_body(DECK), header, netlist, folder)
    return result(found, "charge_transfer")
