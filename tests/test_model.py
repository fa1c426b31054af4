from dataclasses import replace

import numpy as np
import pytest

from model import benches, blocks, loop, measure, params

FCLK = 2.048e6
# a noise sweep as the block run takes it: 20 points a decade, 10 Hz to 10 GHz
SWEEP = 10 * 10 ** (np.arange(181) / 20)


def one_pole(white, crossing):
    return white / (1 + (SWEEP / crossing) ** 2)


def test_sampled_white_noise_known_answer():
    # R6: 10 nV/rtHz through a one-pole roll-off at beta GBW = 0.68 * 20 MHz, sampled once a
    # clock and integrated over the whole sweep, is about 1.7e-11 V^2 in 8 kHz at OSR 128
    variance, share = blocks.sampled_variance(SWEEP, one_pole(1e-16, 0.68 * 20e6))
    assert variance / 128 == pytest.approx(1.7e-11, rel=0.02)
    assert variance == pytest.approx(1e-16 * np.pi / 2 * 0.68 * 20e6, rel=1e-3)
    assert share < 0.01


def test_sampled_noise_that_has_not_rolled_off_is_refused():
    # the old sweep ended at 100 MHz, where half of this density's variance still lies in the
    # top decade; a density that is still flat at the end has no finite variance
    short = SWEEP <= 1e8
    with pytest.raises(ValueError, match="top decade"):
        blocks.sampled_variance(SWEEP[short], one_pole(1e-16, 0.68 * 20e6)[short])
    with pytest.raises(ValueError, match="not rolled off"):
        blocks.sampled_variance(SWEEP, np.full(len(SWEEP), 1e-16))
    with pytest.raises(ValueError, match="not finite"):
        blocks.sampled_variance(SWEEP, np.full(len(SWEEP), np.nan))


def in_band_v2(model, u, seed, summing=None):
    bits, _, _ = loop.run(model, u, seed=seed, summing=summing)
    _, power = measure.in_band(measure.bipolar(bits), FCLK, 8e3, 1e3)
    return measure.volts_squared(power, model.vref)


def test_held_summing_node_parasitic_is_shaped_out_of_band():
    # y1[n+1] = y1[n] + a1 (u - v + s[n+1]) + (1 + cp) (s[n+1] - s[n]): a summing-node noise s
    # gives a1^2 var(s) in band, as the same noise at the input does, and not (a1 + cp)^2 var(s),
    # the old weighting (2.03 with cp = 0.17 of Ci1)
    clocks, variance = 2 ** 17, 1e-7
    model = replace(loop.ideal(), cp1=0.17, white_variance=1e-14)
    u = loop.sine(clocks, -6, 1e3)
    floor, summing, at_input = [], [], []
    for run in range(4):
        noise = np.sqrt(variance) * np.random.default_rng(50 + run).standard_normal(clocks)
        floor.append(in_band_v2(model, u, run))
        summing.append(in_band_v2(model, u, run, summing=noise))
        at_input.append(in_band_v2(model, u + noise, run))
    expected = variance * 2 * 8e3 / FCLK
    from_summing = np.mean(summing) - np.mean(floor)
    from_input = np.mean(at_input) - np.mean(floor)
    assert from_summing == pytest.approx(expected, rel=0.1)
    assert from_summing == pytest.approx(from_input, rel=0.1)
    assert from_summing < expected * (1 + 0.17 / 0.4) ** 2 / 1.5


def test_flicker_draws_spread_and_their_average():
    # With the ff_hot noise (flicker 1.44e-10 V^2 in 10 Hz to 8 kHz, 4.8e-9 V^2 white a sample)
    # one draw's SNDR spreads by about 0.35 dB (one sigma, 80.6 to 82.3 dB in 48 draws); the
    # bench's figure, the mean noise power of eight draws, by about a third of that.
    model = replace(loop.ideal(), white_variance=4.8e-9, flicker_k=1.44e-10 / np.log(800))
    u = loop.sine(2 ** 18, -6, 1e3)
    runs = [benches.draws(model, u, seed) for seed in range(6)]
    single = np.concatenate([run[1] for run in runs])
    averaged = np.array([run[0] for run in runs])
    assert 0.15 < np.std(single) < 0.6
    assert np.std(averaged) < np.std(single) / 2
    assert np.ptp(averaged) < 0.5


def test_resonator_raises_the_ideal_sqnr():
    u = loop.sine(2 ** 18, -6, 1e3)
    plain, _ = measure.sndr(measure.bipolar(loop.run(loop.ideal(), u)[0]), FCLK, 8e3, 1e3)
    model = replace(loop.ideal(), resonator=params.RESONATOR)
    resonated, _ = measure.sndr(measure.bipolar(loop.run(model, u)[0]), FCLK, 8e3, 1e3)
    assert resonated > plain + 2


def test_ktc_known_answer():
    # 4 kT / (8 pF OSR) at 105 C
    assert params.ktc_variance(8e-12, 105.0) / 128 == pytest.approx(2.04e-11, rel=0.01)


def test_step_error_single_pole():
    wc = 2 * np.pi * 10e6
    assert loop.step_error(50e-9, 10e6, 90.0) == pytest.approx(np.exp(-wc * 50e-9))
    assert loop.step_error(0.0, 10e6, 90.0) == 1.0


def test_step_error_lower_margin_rings():
    # at 45 degrees the response overshoots early on; at 76 degrees it does not
    times = np.linspace(1e-9, 100e-9, 200)
    low = [loop.step_error(t, 10e6, 45.0) for t in times]
    high = [loop.step_error(t, 10e6, 76.0) for t in times]
    assert min(low) < 0 <= min(high)


def test_slewing_then_settling():
    # 1 V at 10 V/us takes 100 ns of slew before the linear part
    assert loop.settled(0.0, 1.0, 100e6, 90.0, 1e7, 50e-9) == pytest.approx(0.5)
    assert loop.settled(0.0, -1.0, 100e6, 90.0, 1e7, 50e-9) == pytest.approx(-0.5)
    assert loop.settled(0.0, 1.0, 100e6, 90.0, np.inf, 50e-9) == pytest.approx(1.0, abs=1e-12)


def test_finite_gain_leak():
    # constant gain A: y + w y / A = rhs
    grid, table = loop.virtual_ground_table([-1, 0, 1], [1000.0, 1000.0, 1000.0])
    assert loop.solve_output(0.3, 1.4, grid, table) == pytest.approx(0.3 / 1.0014, rel=1e-9)
    assert loop.solve_output(-0.3, 1.4, grid, table) == pytest.approx(-0.3 / 1.0014, rel=1e-9)


def test_gain_curve_sets_virtual_ground():
    # a gain that halves beyond 0.5 V needs twice the input there
    grid, table = loop.virtual_ground_table([-1, -0.5, 0, 0.5, 1], [500, 1000, 1000, 1000, 500])
    x_low, _ = loop.lookup(grid, table, 0.25)
    x_high, _ = loop.lookup(grid, table, 1.0)
    assert x_low == pytest.approx(0.25e-3, rel=1e-3)
    assert x_high == pytest.approx(0.5e-3 + 0.5 * (1e-3 + 2e-3) / 2, rel=1e-2)


def test_ideal_loop_figures():
    clocks = 2 ** 16
    bits, y1, _ = loop.run(loop.ideal(), loop.sine(clocks, -6, 1e3))
    sqnr, level = measure.sndr(measure.bipolar(bits), 2.048e6, 8e3, 1e3)
    assert level == pytest.approx(-6.0, abs=0.1)
    assert 82 < sqnr < 88
    assert 0.55 < np.max(np.abs(y1)) < 0.7


def test_ideal_dc_mean():
    bits = loop.modulate_ideal(np.full(256, 0.25))
    assert abs(measure.bipolar(bits).mean() - 0.25) <= 2 / 256


def test_supply_ripple_follows_sign_of_transfer():
    model = loop.ideal()
    quiet = np.zeros(4096)
    model.supply_gain = 0.05 + 0.0j
    plus = loop.run(model, quiet, ripple=0.02, ripple_hz=8e3)[1]
    model.supply_gain = -0.05 + 0.0j
    minus = loop.run(model, quiet, ripple=0.02, ripple_hz=8e3)[1]
    assert np.corrcoef(plus, minus)[0, 1] < -0.5


def test_ripple_spur_level():
    # 20 mV through a 60 dB rejection is 20 uV, -89.5 dBFS of a 0.6 V full scale
    model = loop.ideal()
    model.supply_gain = 1e-3
    clocks = 2 ** 16
    bits, _, _ = loop.run(model, loop.sine(clocks, -6, 2.5e3), ripple=0.02, ripple_hz=1e3)
    spur = measure.tone_dbfs(measure.bipolar(bits), 2.048e6, 1e3)
    assert spur == pytest.approx(20 * np.log10(0.02e-3 / 0.6), abs=3)


def charge_points(c2=0.0, gain=1.0):
    points = []
    for decision in (1, -1):
        for u in np.linspace(-0.36, 0.36, 9):
            dw = 0.4 * gain * (u - decision * 0.6) + c2 * u ** 2
            points.append({"u": u, "decision": decision, "dw": dw, "sum_p1": 0.0, "sum_p2": 0.0})
    return points


def test_fit_steps_known_cubic():
    up, down = params.fit_steps(charge_points(c2=1e-3), 0.4, 0.0, 0.6)
    assert up[0] == pytest.approx(-0.24)
    assert down[0] == pytest.approx(0.24)
    assert up[1] == pytest.approx(0.4)
    assert up[2] == pytest.approx(1e-3)
    assert down[3] == pytest.approx(0.0, abs=1e-12)


def test_fit_steps_removes_finite_gain_part():
    points = charge_points()
    for point in points:
        point["sum_p2"] = -1e-3
        point["dw"] += 0.4 * -1e-3
    up, _ = params.fit_steps(points, 0.4, 0.0, 0.6)
    assert up[0] == pytest.approx(-0.24)


@pytest.mark.parametrize("damage", ["few", "nan", "missing"])
def test_fit_steps_refuses_bad_points(damage):
    points = charge_points()
    if damage == "few":
        points = [p for p in points if p["decision"] == 1 or p["u"] > 0.2]
    elif damage == "nan":
        points[3]["dw"] = float("nan")
    else:
        del points[2]["sum_p2"]
    with pytest.raises((ValueError, KeyError)):
        params.fit_steps(points, 0.4, 0.0, 0.6)


def test_chopper_steps_known_answer():
    # 1.5 mV that turns over, 10 uV that stays, and a swap that adds 2 uV plus or minus 5 uV
    sign = (-1.0) ** np.arange(9)
    summing = -10e-6 + 1.5e-3 * sign
    kicks = 2e-6 + 5e-6 * sign[1:]
    y1 = np.concatenate([[0.0], np.cumsum(1.01 * np.diff(summing) + kicks)])
    offset, residual, kick, alternate = params.chopper_steps(y1, summing, 0.01)
    assert offset == pytest.approx(1.5e-3)
    assert residual == pytest.approx(-10e-6)
    assert kick == pytest.approx(2e-6)
    assert alternate == pytest.approx(5e-6)
    # started one state later, both alternating parts turn over together
    offset, residual, kick, alternate = params.chopper_steps(y1[1:8], summing[1:8], 0.01)
    assert offset == pytest.approx(-1.5e-3)
    assert alternate == pytest.approx(-5e-6)
    assert kick == pytest.approx(2e-6)


@pytest.mark.parametrize("damage", ["short", "even", "nan"])
def test_chopper_steps_refuses_bad_levels(damage):
    y1, summing = np.zeros(9), np.zeros(9)
    if damage == "short":
        y1, summing = y1[:3], summing[:3]
    elif damage == "even":
        y1, summing = y1[:8], summing[:8]
    else:
        y1[4] = np.nan
    with pytest.raises(ValueError):
        params.chopper_steps(y1, summing, 0.01)


def test_chopped_flicker_leaves_the_band():
    # the same flicker, chopped and not: chopping moves it to fs/2, out of the 8 kHz band
    u = loop.sine(2 ** 16, -6.0, 1e3)
    k = 1e-9
    noise = {}
    for name, change in (("plain", {"flicker_k": k}), ("chopped", {"chopped_flicker_k": k})):
        bits, _, _ = loop.run(replace(loop.ideal(), **change), u, seed=4)
        noise[name] = measure.in_band(measure.bipolar(bits), 2.048e6, 8e3, 1e3)[1]
    bits, _, _ = loop.run(loop.ideal(), u, seed=4)
    floor = measure.in_band(measure.bipolar(bits), 2.048e6, 8e3, 1e3)[1]
    assert noise["plain"] > 3 * floor
    assert noise["chopped"] < 1.3 * floor
