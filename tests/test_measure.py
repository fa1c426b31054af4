import numpy as np
import pytest

from model import measure

FCLK = 2.048e6
CLOCKS = 2 ** 16


def tone(amplitude, frequency, clocks=CLOCKS):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(clocks) / FCLK + 0.3)


def test_sndr_of_sine_with_set_noise_floor():
    # white noise of variance s^2 puts s^2 * band / (fclk / 2) in band
    rng = np.random.default_rng(7)
    sigma = 1e-3
    signal = tone(0.5, 1e3) + sigma * rng.standard_normal(CLOCKS)
    in_band = sigma ** 2 * 8e3 / (FCLK / 2)
    expected = 10 * np.log10(0.5 ** 2 / 2 / in_band)
    sndr, level = measure.sndr(signal, FCLK, 8e3, 1e3)
    assert level == pytest.approx(-6.02, abs=0.01)
    assert sndr == pytest.approx(expected, abs=0.5)


def test_sndr_tracks_noise_power_not_amplitude():
    rng = np.random.default_rng(3)
    noise = rng.standard_normal(CLOCKS)
    low, _ = measure.sndr(tone(0.5, 1e3) + 1e-3 * noise, FCLK, 8e3, 1e3)
    high, _ = measure.sndr(tone(0.5, 1e3) + 2e-3 * noise, FCLK, 8e3, 1e3)
    assert low - high == pytest.approx(6.02, abs=0.05)


def test_sndr_band_edge_counts_bins():
    # noise only above 4 kHz: a band of 4 kHz sees none of it, a band of 8 kHz does
    rng = np.random.default_rng(5)
    spectrum = np.fft.rfft(rng.standard_normal(CLOCKS))
    frequency = np.fft.rfftfreq(CLOCKS, 1 / FCLK)
    spectrum[(frequency < 4.5e3) | (frequency > 7.5e3)] = 0
    noise = 1e-3 * np.fft.irfft(spectrum, CLOCKS)
    narrow, _ = measure.sndr(tone(0.5, 1e3) + noise, FCLK, 4e3, 1e3)
    wide, _ = measure.sndr(tone(0.5, 1e3) + noise, FCLK, 8e3, 1e3)
    assert narrow - wide > 40


def test_full_scale_sine_reads_zero_dbfs():
    assert measure.tone_dbfs(tone(1.0, 1e3), FCLK, 1e3) == pytest.approx(0.0, abs=0.01)
    assert measure.tone_dbfs(tone(0.01, 2e3), FCLK, 2e3) == pytest.approx(-40.0, abs=0.01)


def test_shaping_slope_of_second_difference():
    rng = np.random.default_rng(11)
    shaped = np.diff(rng.standard_normal(CLOCKS + 2), n=2)
    assert measure.shaping_slope(shaped, FCLK, 2e3, 20e3) == pytest.approx(40.0, abs=1.0)
    first = np.diff(rng.standard_normal(CLOCKS + 1))
    assert measure.shaping_slope(first, FCLK, 2e3, 20e3) == pytest.approx(20.0, abs=1.0)


def test_rejection_ignores_sign_of_transfer():
    transfer = 10 ** (-60 / 20) * np.exp(1j * 0.4)
    assert measure.rejection_db(transfer) == pytest.approx(60.0)
    assert measure.rejection_db(-transfer) == pytest.approx(60.0)
    assert measure.rejection_db(1e-3) != measure.rejection_db(1e-2)


@pytest.mark.parametrize("transfer", [0.0, float("nan"), float("inf")])
def test_rejection_without_transfer_fails(transfer):
    with pytest.raises(ValueError):
        measure.rejection_db(transfer)


def test_bitstream_must_be_bits():
    assert list(measure.bipolar([1, 0, 1])) == [1.0, -1.0, 1.0]
    for garbled in ([1, 2, 0], [], [[1, 0]]):
        with pytest.raises(ValueError):
            measure.bipolar(garbled)


def test_garbled_signal_fails():
    signal = tone(0.5, 1e3)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        measure.sndr(signal, FCLK, 8e3, 1e3)
    with pytest.raises(ValueError):
        measure.sndr(tone(0.5, 1e3)[:32], FCLK, 8e3, 1e3)
    with pytest.raises(ValueError):
        measure.sndr(tone(0.5, 1e3), FCLK, 8e3, 9e3)


def test_in_band_noise_in_volts_squared():
    # white noise of variance s^2 (full scale 1) puts s^2 * band / (fclk / 2) in band: at a
    # full scale of 0.6 V that is 0.36 times as many V^2
    rng = np.random.default_rng(11)
    sigma = 1e-3
    signal = tone(0.5, 1e3) + sigma * rng.standard_normal(CLOCKS)
    level, noise = measure.in_band(signal, FCLK, 8e3, 1e3)
    assert level == pytest.approx(0.25, rel=1e-3)
    assert measure.volts_squared(noise, 0.6) == pytest.approx(0.36 * sigma ** 2 * 8e3 / (FCLK / 2),
                                                              rel=0.1)
    assert measure.volts_squared(level, 0.6) == pytest.approx(0.3 ** 2 / 2, rel=1e-3)
