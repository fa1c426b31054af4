import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import charge, spice  # noqa: E402

POST = os.path.join(os.path.dirname(__file__), "..", "benches", "charge_post.py")
LEVELS = (-0.36, -0.3, -0.15, 0.0, 0.15, 0.3, 0.36)
A1 = 0.4
VREF = 0.6


def ideal(u, decision):
    return A1 * (u - decision * VREF)


def figures(cubic_p=0.0, cubic_n=0.0, levels=LEVELS):
    """Deck figures with a cubic error on each decision's step."""
    found = {}
    for index, u in enumerate(levels):
        found[f"u_{index}"] = u
        for suffix, decision, cubic in (("p", 1, cubic_p), ("n", -1, cubic_n)):
            found[f"dw{suffix}_{index}"] = ideal(u, decision) + cubic * u ** 3
            found[f"s1{suffix}_{index}"] = 1e-6
            found[f"s2{suffix}_{index}"] = -decision * 3e-4
    return found


def cubic_inl(cubic):
    """Over the five levels in -0.3 to +0.3 V the line through u^3 has slope 0.0765, and the
    largest residual is 0.0081 at +-0.15 V."""
    return 0.0081 * abs(cubic) / (A1 + 0.0765 * cubic) / VREF * 1e6


# fit and inl

def test_straight_steps_have_no_inl():
    result = charge.result(figures(), "test")
    assert result["inl_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert len(result["points"]) == 2 * len(LEVELS)


def test_known_cubic():
    result = charge.result(figures(cubic_p=0.002, cubic_n=0.002), "test")
    assert result["inl_ppm"] == pytest.approx(cubic_inl(0.002), rel=1e-6)
    assert result["inl_ppm"] == pytest.approx(67.47, rel=1e-3)


def test_sign_of_cubic_does_not_matter():
    result = charge.result(figures(cubic_p=-0.002, cubic_n=-0.002), "test")
    assert result["inl_ppm"] == pytest.approx(cubic_inl(-0.002), rel=1e-6)


@pytest.mark.parametrize("cubic_p, cubic_n", [(0.002, 0.0005), (0.0005, 0.002)])
def test_worst_decision_is_picked(cubic_p, cubic_n):
    result = charge.result(figures(cubic_p, cubic_n), "test")
    assert result["inl_ppm"] == pytest.approx(cubic_inl(0.002), rel=1e-6)


@pytest.mark.parametrize("shift_p, shift_n", [(24e-6, -12e-6), (12e-6, -24e-6)])
def test_worst_point_is_picked(shift_p, shift_n):
    """A step moved at u = 0 leaves the slope alone and lifts the line by a fifth of it."""
    found = figures()
    found["dwp_3"] += shift_p
    found["dwn_3"] += shift_n
    worst = 4 / 5 * 24e-6 / A1 / VREF * 1e6
    assert charge.result(found, "test")["inl_ppm"] == pytest.approx(worst, rel=1e-6)


def test_levels_outside_the_fit_range_are_left_out():
    found = figures()
    found["dwp_6"] += 1e-3
    found["dwn_0"] -= 1e-3
    assert charge.result(found, "test")["inl_ppm"] == pytest.approx(0.0, abs=1e-6)


# missing or garbled input

def test_missing_step_raises():
    found = figures()
    del found["dwn_3"]
    with pytest.raises(spice.SpiceError, match="dwn_3"):
        charge.result(found, "test")


def test_missing_summing_node_raises():
    found = figures()
    del found["s2p_0"]
    with pytest.raises(spice.SpiceError, match="s2p_0"):
        charge.result(found, "test")


def test_gap_in_levels_raises():
    found = figures()
    for key in [key for key in found if key.endswith("_3")]:
        del found[key]
    with pytest.raises(spice.SpiceError, match="not numbered"):
        charge.result(found, "test")


def test_no_levels_raises():
    with pytest.raises(spice.SpiceError, match="no input levels"):
        charge.result({"inl_ppm": 3.0}, "test")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_step_raises(value):
    found = figures()
    found["dwp_2"] = value
    with pytest.raises(spice.SpiceError, match="dwp_2"):
        charge.result(found, "test")


def test_too_few_levels_in_range_raises():
    with pytest.raises(spice.SpiceError, match="three"):
        charge.result(figures(levels=(-0.36, -0.3, 0.3, 0.36)), "test")


def test_swapped_step_sign_raises():
    found = figures()
    for key in [key for key in found if key.startswith("dw")]:
        found[key] = -found[key]
    with pytest.raises(spice.SpiceError, match="falls"):
        charge.result(found, "test")


# the post script and the runner

def log_text(found):
    return "\n".join(f"{key} = {value:.10e}" for key, value in found.items()) + "\n"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True)


def test_post_prints_inl(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * charge\n" + log_text(figures(0.002, 0.0)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("=")[1])
    assert value == pytest.approx(cubic_inl(0.002), rel=1e-5)


def test_post_fails_on_a_missing_figure(tmp_path):
    found = figures()
    del found["dwp_5"]
    (tmp_path / "run.log").write_text(log_text(found))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "dwp_5" in done.stderr


def test_post_fails_on_a_garbled_figure(tmp_path):
    text = log_text(figures()).replace("dwp_0 = ", "dwp_0 = x", 1)
    (tmp_path / "run.log").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "dwp_0" in done.stderr


def test_post_fails_without_a_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "run.log" in done.stderr


def test_measure_runs_the_deck(monkeypatch, tmp_path):
    seen = {}

    def fake_run(name, body, header, netlist, folder):
        seen["body"] = body
        return figures(cubic_p=0.002)

    monkeypatch.setattr(spice, "run", fake_run)
    result = charge.measure("header.spice", "cells.spice", tmp_path)
    assert result["inl_ppm"] == pytest.approx(cubic_inl(0.002), rel=1e-6)
    assert {point["decision"] for point in result["points"]} == {1, -1}
    assert ".include cells/integrator.spice" in seen["body"]
    assert not seen["body"].startswith("sugdsm")


def test_measure_fails_when_the_run_stops(monkeypatch, tmp_path):
    calls = []

    def stopped_run(name, body, header, netlist, folder):
        calls.append(body)
        raise spice.SpiceError(f"{name}: doAnalyses: TRAN:  Timestep too small; trouble with node \"refp\"")

    monkeypatch.setattr(spice, "run", stopped_run)
    with pytest.raises(spice.SpiceError, match="too small"):
        charge.measure("header.spice", "cells.spice", tmp_path)
    assert len(calls) == 1
