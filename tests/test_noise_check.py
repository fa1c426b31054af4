import math

import numpy as np
import pytest

from model import noise_check

SWEEP = 10 * 10 ** (np.arange(181) / 20)


def test_source_density_is_that_of_linear_interpolation():
    # points of variance s^2 every dt, joined by lines: one-sided density 2 s^2 dt sinc^4(f dt)
    dt, sigma = 1e-9, 1e-4
    values = sigma * np.random.default_rng(3).standard_normal(2 ** 20)
    fine = np.interp(np.arange(0, len(values) - 1, 0.25), np.arange(len(values)), values)
    spectrum = np.abs(np.fft.rfft(fine)) ** 2 * 2 * (dt / 4) / len(fine)
    freq = np.fft.rfftfreq(len(fine), dt / 4)
    for centre in (1e7, 3e8, 6e8):
        chosen = np.abs(freq - centre) < 0.02 * centre
        expected = 2 * sigma ** 2 * dt * noise_check.sinc4(centre, dt)
        assert spectrum[chosen].mean() == pytest.approx(expected, rel=0.1)


def test_model_variance_of_a_one_pole_transfer():
    # a source flat far past a 10 MHz roll-off: density times pi/2 times the pole
    gain = 1 / (1 + (SWEEP / 1e7) ** 2)
    dt = noise_check.spacing(SWEEP, gain)
    assert dt == pytest.approx(0.3e-9)
    variance = noise_check.model_variance(SWEEP, gain, 1e-16, dt)
    assert variance == pytest.approx(1e-16 * math.pi / 2 * 1e7, rel=0.01)


def test_source_points_fill_only_the_window_before_each_p2_end():
    tclk = 1 / 2.048e6
    times, values = noise_check.source_points(3, 1e-4, 1e-9, tclk)
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx((noise_check.RESET_CLOCKS + 3) * tclk)
    inside = values != 0
    ends = (np.arange(noise_check.RESET_CLOCKS, noise_check.RESET_CLOCKS + 3) + 1) * tclk
    distance = np.min(np.abs(times[inside, None] - ends[None, :]), axis=1)
    assert np.all(distance < noise_check.WINDOW)
    assert inside.sum() == 3 * (round(noise_check.WINDOW / 1e-9) - 1)


def test_spread_about_each_decisions_line():
    # two levels that drift, toggling every clock, with noise of variance 4e-10
    clocks = 400
    rng = np.random.default_rng(5)
    clock = np.arange(clocks)
    level = np.where(clock % 2, 0.6, -0.6) + 1e-7 * clock * np.where(clock % 2, 1, -2)
    noise = 2e-5 * rng.standard_normal(clocks)
    variance, freedom = noise_check.spread(level + noise)
    assert freedom == clocks - noise_check.SKIP - 4
    assert variance == pytest.approx(4e-10, rel=0.15)
