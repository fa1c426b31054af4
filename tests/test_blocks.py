import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks  # noqa: E402
from model.spice import SpiceError  # noqa: E402

FREQ = 100 * 10 ** (np.arange(141) / 20)


def two_pole(freq, gain=1000.0, first=1e4, second=5e7, leak=None, third=None):
    s = 1j * freq
    loop = gain / ((1 + s / first) * (1 + s / second))
    if leak:
        loop *= (s / leak) / (1 + s / leak)
    if third:
        loop /= 1 + s / third
    return loop


def exact_crossing(**shape):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), **shape)[0]) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    return fc, 180 + math.degrees(np.angle(two_pole(np.array([fc]), **shape)[0]))


def printed(loop):
    return FREQ, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))


# crossover and phase margin

def test_crossover_of_a_two_pole_loop():
    fc, margin = blocks.crossover(*printed(two_pole(FREQ)))
    want_fc, want_margin = exact_crossing()
    assert want_fc == pytest.approx(9.81e6, rel=0.001)
    assert want_margin == pytest.approx(78.95, abs=0.01)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)


def test_crossover_with_a_leak_and_a_wrapped_phase():
    # the phase passes -180 degrees near 200 MHz, where the printed list wraps to +180
    shape = dict(gain=3000.0, first=2e4, second=1e8, leak=100.0, third=3e8)
    freq, gain, phase = printed(two_pole(FREQ, **shape))
    assert phase.max() > 170
    fc, margin = blocks.crossover(freq, gain, phase)
    want_fc, want_margin = exact_crossing(**shape)
    assert want_fc == pytest.approx(5.24e7, rel=0.001)
    assert want_margin == pytest.approx(52.5, abs=0.1)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)


def test_phase_turned_by_the_leak_below_the_trusted_band():
    # below 1 kHz the loop rises to a peak with its phase turned round, as the held summing node's
    # leak did at ss_cold; the crossing is read from the band above 10 kHz
    freq, gain, phase = printed(two_pole(FREQ, first=2e3))
    low = freq < 1e3
    gain, phase = gain.copy(), phase.copy()
    gain[low] += 3.0
    phase[low] += 180.0
    fc, margin = blocks.crossover(freq, gain, phase)
    want_fc, want_margin = exact_crossing(first=2e3)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)
    with pytest.raises(ValueError, match="not negative"):
        blocks.crossover(freq, gain, phase, trusted=100.0)


def test_positive_feedback_is_refused():
    freq, gain, phase = printed(-two_pole(FREQ))
    with pytest.raises(ValueError, match="not negative"):
        blocks.crossover(freq, gain, phase)


def test_loop_that_never_crosses_is_refused():
    freq, gain, phase = printed(two_pole(FREQ, second=1e12))
    with pytest.raises(ValueError, match="never falls"):
        blocks.crossover(freq[:60], gain[:60], phase[:60])
    with pytest.raises(ValueError, match="never above"):
        blocks.crossover(freq, gain - 100, phase)


def test_garbled_loop_lists_are_refused():
    freq, gain, phase = printed(two_pole(FREQ))
    with pytest.raises(ValueError):
        blocks.crossover(freq, gain[:-1], phase)
    with pytest.raises(ValueError, match="rising"):
        blocks.crossover(freq[::-1], gain[::-1], phase[::-1])
    gain = gain.copy()
    gain[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        blocks.crossover(freq, gain, phase)


# gain fall at the swing limit

LEVELS = np.array([-0.9, -0.84, -0.76, -0.64, -0.5, -0.3, 0.0, 0.3, 0.5, 0.64, 0.76, 0.84, 0.9])


def knee(levels, plus_slope, minus_slope, start=0.5, gain=70.0):
    """Flat to 0.5 V, then falling linearly in dB, so linear interpolation is exact."""
    slope = np.where(levels > 0, plus_slope, minus_slope)
    return gain - slope * np.clip(np.abs(levels) - start, 0, None)


def test_swing_takes_the_side_that_falls_first():
    # the + side falls 20 dB at 0.7 V, the - side at 0.6 V
    gains = knee(LEVELS, 100.0, 200.0)
    assert blocks.swing(LEVELS, gains) == (pytest.approx(0.6), False)
    assert blocks.swing(-LEVELS, gains) == (pytest.approx(0.6), False)
    order = np.random.default_rng(1).permutation(len(LEVELS))
    assert blocks.swing(LEVELS[order], gains[order]) == (pytest.approx(0.6), False)


def test_swing_bound_by_the_largest_held_level():
    gains = knee(LEVELS, 100.0, 0.0)
    assert blocks.swing(LEVELS, gains) == (pytest.approx(0.7), False)
    levels = np.where(LEVELS < -0.6, LEVELS * 0.65 / 0.9, LEVELS)
    levels[LEVELS == -0.5] = -0.45
    assert blocks.swing(levels, knee(levels, 100.0, 0.0)) == (pytest.approx(0.65), True)
    flat = np.full(len(LEVELS), 66.0)
    held = LEVELS.copy()
    held[-1] = 0.88
    assert blocks.swing(held, flat) == (pytest.approx(0.88), True)
    assert blocks.swing(-held, flat) == (pytest.approx(0.88), True)


def test_garbled_gain_curve_is_refused():
    gains = knee(LEVELS, 100.0, 200.0)
    with pytest.raises(ValueError, match="within"):
        blocks.swing(LEVELS[LEVELS != 0], gains[LEVELS != 0])
    with pytest.raises(ValueError, match="one side"):
        blocks.swing(LEVELS[LEVELS >= 0], gains[LEVELS >= 0])
    bad = gains.copy()
    bad[3] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        blocks.swing(LEVELS, bad)
    with pytest.raises(ValueError):
        blocks.swing(LEVELS, gains[:-2])


# comparator thresholds

def test_offset_and_hysteresis_keep_their_signs():
    offset, hysteresis = blocks.thresholds(3.1e-3, 2.9e-3)
    assert offset == pytest.approx(3.0e-3)
    assert hysteresis == pytest.approx(0.2e-3)
    offset, hysteresis = blocks.thresholds(-2.9e-3, -3.1e-3)
    assert offset == pytest.approx(-3.0e-3)
    assert hysteresis == pytest.approx(0.2e-3)
    assert blocks.thresholds(2.9e-3, 3.1e-3)[1] == pytest.approx(-0.2e-3)


def test_threshold_that_is_not_a_number_is_refused():
    with pytest.raises(ValueError):
        blocks.thresholds(float("nan"), 1e-3)


# slewing

def test_slew_is_the_slower_direction():
    # a falling then a rising transfer; the other extreme of each window is the feedthrough kick
    assert blocks.transfer_slew(0, -0.48, 0, 2.5e8, -7.5e7, 7.0e7, -2.4e8) == pytest.approx(7.0e7)
    assert blocks.transfer_slew(0, -0.48, 0, 2.5e8, -7.0e7, 7.5e7, -2.4e8) == pytest.approx(7.0e7)
    assert blocks.transfer_slew(0, 0.48, 0, 6.0e7, -2.5e8, 2.4e8, -9.0e7) == pytest.approx(6.0e7)
    assert blocks.transfer_slew(0, 0.48, 0, 9.0e7, -2.5e8, 2.4e8, -6.0e7) == pytest.approx(6.0e7)


def test_slew_without_a_large_transfer_is_refused():
    with pytest.raises(ValueError, match="too small"):
        blocks.transfer_slew(0, -0.01, 0, 1e6, -1e6, 1e6, -1e6)
    with pytest.raises(ValueError, match="same way"):
        blocks.transfer_slew(0, -0.48, -0.96, 2.5e8, -7.5e7, 7.0e7, -2.4e8)
    with pytest.raises(ValueError, match="no slope"):
        blocks.transfer_slew(0, -0.48, 0, 2.5e8, 1e6, 7.0e7, -2.4e8)
    with pytest.raises(ValueError, match="not finite"):
        blocks.transfer_slew(0, -0.48, 0, 2.5e8, float("nan"), 7.0e7, -2.4e8)


# noise

NOISE_F = 10 * 10 ** (np.arange(141) / 20)
WHITE = 1.2e-16
FLICKER_K = 6e-11


def test_band_integral_is_exact_for_power_laws():
    assert blocks.band_integral(NOISE_F, FLICKER_K / NOISE_F, 10, 8e3) == pytest.approx(
        FLICKER_K * math.log(800), rel=1e-9)
    assert blocks.band_integral(NOISE_F, np.full(len(NOISE_F), WHITE), 10, 8e3) == pytest.approx(
        WHITE * (8e3 - 10), rel=1e-9)
    assert blocks.band_integral(NOISE_F, 1e-9 / NOISE_F ** 2, 100, 1e4) == pytest.approx(
        1e-9 * (1 / 100 - 1 / 1e4), rel=1e-9)


def test_noise_split_reads_floor_power_and_corner():
    # gate-current noise below 100 Hz and the first stage's gain running out above 10 MHz
    white = WHITE + 1e-13 * (10 / NOISE_F) ** 2 + WHITE * (NOISE_F / 3e7) ** 2
    flicker = FLICKER_K / NOISE_F
    floor, power, corner = blocks.noise_split(NOISE_F, white, flicker)
    assert floor == pytest.approx(WHITE, rel=0.01)
    assert power == pytest.approx(FLICKER_K * math.log(800), rel=1e-6)
    assert corner == pytest.approx(FLICKER_K / WHITE, rel=0.01)


def test_garbled_noise_is_refused():
    flicker = FLICKER_K / NOISE_F
    white = np.full(len(NOISE_F), WHITE)
    with pytest.raises(ValueError, match="outside"):
        blocks.noise_split(NOISE_F[20:], white[20:], flicker[20:])
    bad = flicker.copy()
    bad[5] = -1e-15
    with pytest.raises(ValueError, match="not positive"):
        blocks.noise_split(NOISE_F, white, bad)
    bad[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        blocks.noise_split(NOISE_F, white, bad)
    with pytest.raises(ValueError):
        blocks.noise_split(NOISE_F, white[:-1], flicker)


def write_raw(path, names, rows, flags="real", count=None, cut=0):
    lines = ["Title: * model_noise", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_raw_file_round_trip(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xb.xo1.x15.nr1_body 1/f noise"]
    rows = [[10.0, 2.0, 3.0], [20.0, 4.0, 5.0]]
    got_names, data = blocks.read_raw(write_raw(tmp_path / "a.raw", names, rows))
    assert got_names == names
    assert data.tolist() == rows


def test_garbled_raw_file_is_refused(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    rows = [[10.0, 2.0, 3.0], [20.0, 4.0, 5.0]]
    with pytest.raises(SpiceError, match="missing"):
        blocks.read_raw(tmp_path / "none.raw")
    with pytest.raises(SpiceError, match="bytes"):
        blocks.read_raw(write_raw(tmp_path / "b.raw", names, rows, cut=8))
    with pytest.raises(SpiceError, match="garbled|bytes"):
        blocks.read_raw(write_raw(tmp_path / "c.raw", names, rows, count=4))
    with pytest.raises(SpiceError, match="real"):
        blocks.read_raw(write_raw(tmp_path / "d.raw", names, rows, flags="complex"))
    (tmp_path / "e.raw").write_text("Title: x\nNo. Points: 2\n")
    with pytest.raises(SpiceError):
        blocks.read_raw(tmp_path / "e.raw")


def noise_table():
    """Output noise powers at two frequencies, each device followed by its components, and an
    output four times the input, so that input-referred powers are a sixteenth."""
    devices = [
        ("onoise_n.xb.xo1.x0.nsg13_lv_pmos", [
            # the PSP model reports two flicker sources under one name
            ("_flicker", [8.0, 4.0]), ("_flicker", [8.0, 4.0]), ("_idid", [2.0, 2.0])]),
        ("onoise_n.xb.xo1.x15.nr1", [("_body 1/f noise", [1.0, 0.5]), ("_body thermal noise", [0.5, 0.5])]),
        ("onoise_r.xb.xo1.x34.r1", [("_1overf", [0.0, 0.0]), ("_thermal", [0.25, 0.25])]),
        ("onoise_n.xb.xo1.x99.nsg13_lv_nmos", []),
        ("onoise_n.xb.xint1.xm2p.nsg13_lv_nmos", [("_igs", [64.0, 1.0])]),
        ("onoise_rrefpb", [("_thermal", [3.0, 3.0])]),
    ]
    names, columns = [], []
    output = np.zeros(2)
    for device, parts in devices:
        total = np.sum([power for _, power in parts], axis=0) if parts else np.ones(2)
        output += total
        names.append(device)
        columns.append(total)
        for kind, power in parts:
            names.append(device + kind)
            columns.append(np.array(power))
    names = ["frequency", "inoise_spectrum"] + names + ["onoise_spectrum"]
    columns = [np.array([10.0, 100.0]), np.sqrt(output / 16)] + [np.sqrt(column) for column in columns] \
        + [np.sqrt(output)]
    return names, np.column_stack(columns)


def test_device_noise_takes_one_instance_and_splits_by_kind():
    names, rows = noise_table()
    freq, white, flicker = blocks.device_noise(names, rows, "xb.xo1.")
    assert freq.tolist() == [10.0, 100.0]
    assert flicker == pytest.approx(np.array([17.0, 8.5]) / 16)
    assert white == pytest.approx(np.array([3.75, 3.75]) / 16)


def test_device_noise_refuses_missing_or_inconsistent_vectors():
    names, rows = noise_table()
    column = names.index("onoise_n.xb.xo1.x0.nsg13_lv_pmos_idid")
    broken = rows.copy()
    broken[:, column] *= 2
    with pytest.raises(SpiceError, match="add up"):
        blocks.device_noise(names, broken, "xb.xo1.")
    with pytest.raises(SpiceError, match="no device"):
        blocks.device_noise(names, rows, "xb.xo9.")
    keep = [index for index, name in enumerate(names) if name != "inoise_spectrum"]
    with pytest.raises(SpiceError, match="inoise_spectrum"):
        blocks.device_noise([names[index] for index in keep], rows[:, keep], "xb.xo1.")


def test_device_noise_at_the_output():
    names, rows = noise_table()
    _, white, flicker = blocks.device_noise(names, rows, "xb.xo1.", referred=False)
    assert flicker == pytest.approx(np.array([17.0, 8.5]))
    assert white == pytest.approx(np.array([3.75, 3.75]))


def noise_deck_output(tmp_path, monkeypatch, weight=0.0057):
    """A model_noise run faked from its printed figures and a raw file: OTA1's white noise in
    Cs1's charge rolls off at 10 MHz (the DAC resistor on Cs1), its input pair's flicker is
    6e-11/f and its second stage's a hundredth of that, the gain from OTA1's input to the charge
    is 1 in band, and a switch's noise must not count."""
    sweep = 10 * 10 ** (np.arange(181) / 20)
    gain = 1 / (1 + (sweep / 1e7) ** 2)
    white = WHITE * gain
    flicker = FLICKER_K / sweep * gain
    second = flicker / 100
    switch = 1e-15 * np.ones(len(sweep))
    output = white + flicker + second + switch
    names = ["frequency", "inoise_spectrum",
             "onoise_n.xb.xo1.x0.nsg13_lv_pmos", "onoise_n.xb.xo1.x0.nsg13_lv_pmos_flicker",
             "onoise_n.xb.xo1.x0.nsg13_lv_pmos_idid",
             "onoise_n.xb.xo1.x10.nsg13_lv_nmos", "onoise_n.xb.xo1.x10.nsg13_lv_nmos_flicker",
             "onoise_n.xb.xint1.xm2p.nsg13_lv_nmos", "onoise_spectrum"]
    columns = [sweep, np.sqrt(output / gain), np.sqrt(white + flicker), np.sqrt(flicker),
               np.sqrt(white), np.sqrt(second), np.sqrt(second), np.sqrt(switch), np.sqrt(output)]
    write_raw(tmp_path / "model_noise.raw", names, np.column_stack(columns))
    (tmp_path / "cells").write_text(CELLS)
    printed = {"noise_count": float(len(sweep)), "right_plate_p_f": 4.1e-14,
               "right_plate_n_f": 4.1e-14, "right_plate_p_w": weight, "right_plate_n_w": weight}
    monkeypatch.setattr(blocks.spice, "run", lambda *args, **kwargs: dict(printed))
    return blocks.noise_run(tmp_path / "header", tmp_path / "cells", tmp_path)


def test_noise_run_integrates_the_charge_of_cs1(tmp_path, monkeypatch):
    found = noise_deck_output(tmp_path, monkeypatch)
    assert found["noise_sampled_v2"] == pytest.approx(WHITE * math.pi / 2 * 1e7, rel=1e-3)
    assert found["noise_top_share"] < 0.01
    assert found["noise_white_v2_hz"] == pytest.approx(WHITE, rel=0.03)
    assert found["noise_flicker_chopped_v2"] == pytest.approx(FLICKER_K * math.log(800), rel=1e-3)
    assert found["noise_flicker_v2"] == pytest.approx(FLICKER_K / 100 * math.log(800), rel=1e-3)
    assert found["cs1_right_plate_f"] == pytest.approx(4.1e-14)


# an extracted OTA1 as Magic names it: x0 is the pair on gp, x10 the second stage on x2p
CELLS = """* cells
.subckt ota ina inb
X0 ina gp tail tail sg13_lv_pmos w=1u l=1u
.ends
.subckt ota1 vdd vss inp inn outp outn
X0 tail gp x1n
+ tail sg13_lv_pmos w=30u l=1u
X10 outn x2p vss vss sg13_lv_nmos w=100u l=1.5u
X16 x1p mid vss rppd w=0.5u l=1900u
X37 cmc outp cap_cmim l=10u w=16.8u
.ends ota1
"""


def test_first_stage_devices_by_their_nodes(tmp_path):
    (tmp_path / "cells").write_text(CELLS)
    assert blocks.first_stage_devices(tmp_path / "cells") == {"x0", "x16"}


def test_first_stage_devices_refuses_a_missing_cell(tmp_path):
    (tmp_path / "cells").write_text(CELLS.replace("ota1", "ota9"))
    with pytest.raises(SpiceError, match="no subcircuit"):
        blocks.first_stage_devices(tmp_path / "cells")
    (tmp_path / "cells").write_text(".subckt ota1 a b\nX1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(SpiceError, match="first-stage"):
        blocks.first_stage_devices(tmp_path / "cells")


def test_noise_run_refuses_a_weight_that_is_no_parasitic(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match="right-plate"):
        noise_deck_output(tmp_path, monkeypatch, weight=1.5)


# printed lists

def test_printed_list_must_be_whole():
    found = {"loop_count": 3.0, "loop_f_0": 1.0, "loop_f_1": 2.0, "loop_f_2": 3.0}
    assert blocks.series(found, "loop_f", 3, "deck").tolist() == [1.0, 2.0, 3.0]
    del found["loop_f_1"]
    with pytest.raises(SpiceError, match="loop_f_1"):
        blocks.series(found, "loop_f", 3, "deck")
    with pytest.raises(SpiceError, match="count"):
        blocks.count_of({"loop_count": 2.5}, "loop_count", "deck")
    with pytest.raises(SpiceError, match="did not print"):
        blocks.count_of({}, "loop_count", "deck")


def test_held_deck_falls_back_to_klu_only_for_an_operating_point(tmp_path, monkeypatch):
    calls = []

    def fake(name, body, header, netlist, folder, options=None):
        calls.append(options)
        (folder / f"{name}.log").write_text("log")
        if options is None:
            raise SpiceError(f"{name}: Error: The operating point could not be simulated successfully.")
        return {"done": 1.0}

    monkeypatch.setattr(blocks.spice, "run", fake)
    assert blocks.run_held("model_gain", "h", "n", tmp_path) == {"done": 1.0}
    assert calls == [None, "klu"]
    assert (tmp_path / "model_gain_sparse.log").exists()

    def broken(name, body, header, netlist, folder, options=None):
        raise SpiceError(f"{name}: timestep too small")

    monkeypatch.setattr(blocks.spice, "run", broken)
    with pytest.raises(SpiceError, match="timestep"):
        blocks.run_held("model_gain", "h", "n", tmp_path)
