import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modulator_post as post  # noqa: E402

VDD = 1.2
PERIOD = 1 / 2.048e6
COLUMNS = ("time",) + post.REQUIRED


def synthetic(bits, current=-300e-6, release=10 * PERIOD, levels=None, step=PERIOD / 40):
    """A bench record: p1 high in the first half of each clock and p2 in the second, dout
    valid in p2 and inverted in p1, so reading in the wrong phase gives the complement."""
    time = np.arange(0, release + (len(bits) + 3) * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor((time - release) / PERIOD).astype(int)
    p1 = np.where((phase > 0.02) & (phase < 0.48), VDD, 0.0)
    p2 = np.where((phase > 0.52) & (phase < 0.98), VDD, 0.0)
    rsti = np.where(time < release + 0.01 * PERIOD, VDD, 0.0)
    padded = np.concatenate([[0], bits, [0, 0, 0]])
    index = np.clip(cycle + 1, 0, len(padded) - 1)
    bit_now = padded[index]
    in_p2 = (phase > 0.5)
    dout = np.where(in_p2, bit_now, 1 - bit_now) * VDD
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time
    table["v(dout)"] = dout
    table["v(xdut.p1)"] = p1
    table["v(xdut.p2)"] = p2
    table["v(xdut.rsti)"] = rsti
    table["i(vdd)"] = np.full_like(time, current)
    table["ibias"] += 10e-6
    table["v(xdut.vcmx)"] += 0.2
    table["v(xdut.vocm)"] += 0.55
    for name in ("v(xdut.s1p)", "v(xdut.s1n)", "v(xdut.s2p)", "v(xdut.s2n)"):
        table[name] += 0.2
    for name in ("v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)"):
        table[name] += 0.55
    for name, value in (levels or {}).items():
        table[name] = table[name] + value
    return table


def write(table, path):
    names = list(COLUMNS)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def pattern(ones, clocks=256):
    bits = np.zeros(clocks, dtype=int)
    bits[np.linspace(0, clocks - 1, ones).round().astype(int)] = 1
    return bits


def test_bitstream_mean_of_known_pattern():
    bits = pattern(160)
    table = synthetic(bits)
    read, _, _ = post.bitstream(table, VDD)
    assert np.array_equal(read, bits)
    result, _ = post.figures(table, VDD)
    assert result["bitstream_mean"] == pytest.approx(0.25)
    assert result["mean_error"] == pytest.approx(0.0, abs=1e-12)


def test_mean_error_counts_single_bits():
    result, _ = post.figures(synthetic(pattern(163)), VDD)
    assert result["mean_error"] == pytest.approx(6 / 256)


def test_wrong_phase_reads_complement():
    bits = pattern(160)
    table = synthetic(bits)
    table["v(xdut.p2)"] = VDD - table["v(xdut.p2)"]
    read, _, _ = post.bitstream(table, VDD)
    assert post.bitstream_mean(read) != pytest.approx(0.25, abs=0.05)


def test_power_of_known_current():
    result, _ = post.figures(synthetic(pattern(160), current=-300e-6), VDD)
    assert result["power_uw"] == pytest.approx(360.0, rel=1e-6)


def test_power_sign_follows_current():
    result, _ = post.figures(synthetic(pattern(160), current=+300e-6), VDD)
    assert result["power_uw"] == pytest.approx(-360.0, rel=1e-6)


def test_release_levels_are_measured_against_references():
    offsets = {"v(xdut.y1p)": 0.010, "v(xdut.y1n)": -0.004, "v(xdut.s2p)": 0.006}
    result, _ = post.figures(synthetic(pattern(160), levels=offsets), VDD)
    assert result["rel_y1_mv"] == pytest.approx(14.0)
    assert result["rel_outcm1_mv"] == pytest.approx(3.0)
    assert result["rel_sumcm2_mv"] == pytest.approx(3.0)
    assert result["rel_y2_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["rel_bias_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bias_settling_is_relative_to_final_current():
    table = synthetic(pattern(160))
    table["ibias"] = np.where(table["time"] < 20 * PERIOD, 9.5e-6, 10e-6)
    result, _ = post.figures(table, VDD)
    assert result["rel_bias_pct"] == pytest.approx(5.0)


def test_power_up_glitch_is_no_release():
    bits = pattern(160)
    table = synthetic(bits)
    glitch = (table["time"] > 1 * PERIOD) & (table["time"] < 2 * PERIOD)
    table["v(xdut.rsti)"] = np.where(glitch, 0.0, table["v(xdut.rsti)"])
    read, _, _ = post.bitstream(table, VDD)
    assert np.array_equal(read, bits)


def test_reset_asserted_after_release_fails():
    table = synthetic(pattern(160))
    late = table["time"] > 100 * PERIOD
    table["v(xdut.rsti)"] = np.where(late, VDD, table["v(xdut.rsti)"])
    with pytest.raises(ValueError):
        post.figures(table, VDD)


def test_too_few_clocks_fail():
    with pytest.raises(ValueError):
        post.bitstream(synthetic(pattern(100, clocks=200)), VDD)


def test_reset_never_released_fails():
    table = synthetic(pattern(160))
    table["v(xdut.rsti)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        post.figures(table, VDD)


def outcm_record(in_p1, in_p2, kick):
    """y1's common mode sits at in_p1 through p1, takes a kick in the gap after p1 and settles
    to in_p2 through p2 (offsets from vocm, in V)."""
    table = synthetic(pattern(160), step=PERIOD / 400)
    phase = (table["time"] % PERIOD) / PERIOD
    offset = np.where(phase < 0.48, in_p1, np.where(phase < 0.52, kick, in_p2))
    for name in ("v(xdut.y1p)", "v(xdut.y1n)"):
        table[name] = table[name] + offset
    return table


def test_outcm_step_is_read_at_the_end_of_each_phase():
    steps = post.outcm_steps(outcm_record(0.004, -0.003, 0.050), VDD)
    assert steps["outcm_step1_mv"] == pytest.approx(7.0, abs=0.01)
    assert steps["outcm_step2_mv"] == pytest.approx(0.0, abs=1e-6)


def test_outcm_step_sign_does_not_matter():
    up = post.outcm_steps(outcm_record(-0.003, 0.004, 0.0), VDD)
    down = post.outcm_steps(outcm_record(0.004, -0.003, 0.0), VDD)
    assert up["outcm_step1_mv"] == pytest.approx(down["outcm_step1_mv"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "modulator.txt"
    write(synthetic(pattern(160)), path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.load(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "modulator.txt"
    write(synthetic(pattern(160)), path)
    text = path.read_text().replace("v(xdut.vocm)", "v(xdut.other)", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        post.load(path)


def test_script_fails_without_data(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "modulator_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "mean_error" not in run.stdout


def test_script_prints_figures(tmp_path):
    write(synthetic(pattern(160)), tmp_path / "modulator.txt")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "modulator_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "mean_error = 0\n" in run.stdout or "mean_error = 0.0" in run.stdout
    assert "power_uw = 360" in run.stdout
