import sys
from dataclasses import replace

import numpy as np
import pytest

from model import budget, loop

FCLK = 2.048e6
# in-band share of a white variance, 8 kHz of 1.024 MHz, less the four bins at DC
IN_BAND = 2 * 8e3 / FCLK * 1020 / 1024


def test_terms_of_a_known_model():
    # the chopped flicker, as large as the flicker that stays, is turned over to fs/2
    noise = {"ktc": 2.9e-9, "ota1_white": 1.9e-9, "flicker_k": 2.16e-11, "chopped_flicker_k": 2.16e-11}
    model = replace(loop.ideal(), supply_gain=1e-3 + 0j)
    found = budget.terms(model, noise, seed=3)
    assert 1.4e-10 < found["budget_quantization_v2"] < 1.8e-10
    assert found["budget_ktc_v2"] == pytest.approx(2.9e-9 * IN_BAND, rel=0.05)
    assert found["budget_ota1_white_v2"] == pytest.approx(1.9e-9 * IN_BAND, rel=0.05)
    # the band's lowest bins (DC's lobe, under 40 Hz) are not in it
    flicker = 2.16e-11 * np.log(8e3 / (5 * FCLK / 2 ** 18))
    assert found["budget_ota1_flicker_v2"] == pytest.approx(flicker, rel=0.15)
    # an ideal model's other terms are the ideal loop itself
    for name in ("gain", "settling", "comparator", "chopper"):
        assert found[f"budget_{name}_v2"] == 0.0
    # 20 mV through 1e-3 is a 20 uV peak spur
    assert found["budget_ripple_v2"] == pytest.approx((0.02 * 1e-3) ** 2 / 2, rel=0.1)
    assert 0 < found["budget_resolution_v2"] < 2e-11
    parts = [found[f"budget_{name}_v2"] for name in
             ("quantization", "ktc", "ota1_white", "ota1_flicker", "chopper", "gain", "settling",
              "comparator")]
    assert found["budget_sum_v2"] == pytest.approx(sum(parts))


def log_text(sndr, **change):
    values = {name: 1e-11 for name in budget.NAMES}
    values["budget_resolution_v2"] = 4e-12
    values.update(change)
    lines = [f"sndr_db = {sndr}", "signal_dbfs = -6.0"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def make_runs(root, logs=None):
    """spec/model/CORNER_sample_SEED/command.log for two seeds at every corner."""
    logs = logs or {}
    for corner in budget.CORNERS:
        for seed, sndr in ((1, 81.0), (2, 80.5)):
            folder = root / "model" / f"{corner}_sample_{seed}"
            folder.mkdir(parents=True)
            text = logs.get((corner, seed), log_text(sndr))
            (folder / "command.log").write_text(text)
    return root


def test_budget_takes_each_corners_worst_seed(tmp_path):
    spec = make_runs(tmp_path, {("tt", 1): log_text(79.0, budget_gain_v2=-1e-12),
                                ("ss_hot", 2): "model: charge_transfer: timestep too small\n"})
    runs = budget.read_runs(spec)
    assert runs["ss_hot"]["failed"] == [2]
    text = budget.write(runs, "a test run")
    assert "| tt seed 1 | ss_cold seed 2 | ss_hot seed 1 | ff_hot seed 2 | ff_low_hot seed 2 |" in text
    assert "| SNDR (dB) | 79.00 | 80.50 | 81.00 | 80.50 | 80.50 |" in text
    # a term that is not scaled and lies within twice the standard error is bracketed
    assert "(-1.00e-12)" in text
    assert "| Distortion and finite gain" in text
    assert "| ss_hot | 1 (81.00) | 2 |" in text


@pytest.mark.parametrize("damage", ["not a number", "partial", "no corner", "no folder", "no log"])
def test_garbled_or_missing_input_is_refused(tmp_path, damage):
    if damage == "not a number":
        spec = make_runs(tmp_path, {("ff_hot", 1): log_text(81.0, budget_ktc_v2="nan(")})
    elif damage == "partial":
        spec = make_runs(tmp_path, {("tt", 2): log_text(80.0, budget_ripple_v2=None)})
    elif damage == "no corner":
        spec = make_runs(tmp_path, {("ff_low_hot", seed): "model: failed\n" for seed in (1, 2)})
    elif damage == "no folder":
        spec = tmp_path / "nothing"
    else:
        spec = make_runs(tmp_path)
        (spec / "model/ss_cold_sample_1/command.log").unlink()
    with pytest.raises(ValueError):
        budget.read_runs(spec)


def test_main_fails_and_writes_nothing_on_bad_input(tmp_path, monkeypatch):
    spec = make_runs(tmp_path / "spec")
    (spec / "model/tt_sample_1/command.log").write_text("sndr_db = garbled\n")
    target = tmp_path / "budget.md"
    monkeypatch.setattr(sys, "argv", ["budget", str(spec), str(target)])
    assert budget.main() == 1
    assert not target.exists()
    (spec / "model/tt_sample_1/command.log").write_text(log_text(81.0))
    assert budget.main() == 0
    assert target.read_text().startswith("# Error budget of the model")
