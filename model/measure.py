"""Spectrum, SNDR, spur and noise-shaping slope of a bitstream, and supply rejection."""
import numpy as np
from scipy.signal.windows import blackmanharris

# Blackman-Harris main lobe: a tone spreads over this many bins each side
LOBE = 4


def bipolar(bits):
    """Bits (1 is +1, 0 is -1) as full-scale units; anything else is an error."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("a bitstream must be a non-empty one-dimensional array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0


def spectrum(signal):
    """One-sided power of each bin, scaled so that a full-scale sine reads 0 dBFS summed over
    its lobe."""
    signal = np.asarray(signal, float)
    if signal.ndim != 1 or len(signal) < 64:
        raise ValueError("need at least 64 samples")
    if not np.all(np.isfinite(signal)):
        raise ValueError("samples that are not finite")
    window = blackmanharris(len(signal), sym=False)
    amplitude = np.fft.rfft(signal * window)
    # a one-sided bin of a peak-A sine sums to A^2 N sum(w^2) / 4 over its lobe
    return 4.0 * np.abs(amplitude) ** 2 / (np.sum(window ** 2) * len(signal))


def band_edge(clocks, fclk, band):
    return int(np.floor(band * clocks / fclk))


def in_band(signal, fclk, band, tone_hz):
    """Signal power (its lobe) and in-band noise power, in the spectrum's units (a full-scale
    sine's peak squared). DC and its lobe are left out, and the noise in the bins of the tone's
    lobe is filled in at the mean of the other bins."""
    power = spectrum(signal)
    clocks = len(signal)
    edge = band_edge(clocks, fclk, band)
    tone = int(round(tone_hz * clocks / fclk))
    if tone <= 2 * LOBE or tone >= edge - LOBE:
        raise ValueError(f"tone bin {tone} is not inside the band (edge bin {edge})")
    signal_bins = np.arange(tone - LOBE, tone + LOBE + 1)
    band_bins = np.arange(LOBE + 1, edge + 1)
    rest = np.setdiff1d(band_bins, signal_bins)
    return power[signal_bins].sum(), power[rest].sum() * len(band_bins) / len(rest)


def sndr(signal, fclk, band, tone_hz):
    """In-band SNDR in dB and signal level in dBFS. DC and its lobe are left out."""
    signal_power, noise_power = in_band(signal, fclk, band, tone_hz)
    if noise_power <= 0.0:
        raise ValueError("no in-band noise")
    return 10 * np.log10(signal_power / noise_power), 10 * np.log10(signal_power)


def volts_squared(power, vref):
    """A power in the spectrum's units as a mean square in V^2 for full scale vref (a full-scale
    sine of peak vref has mean square vref^2 / 2)."""
    return power * vref ** 2 / 2


def tone_dbfs(signal, fclk, frequency):
    """Power of one tone (its lobe) in dBFS."""
    power = spectrum(signal)
    tone = int(round(frequency * len(signal) / fclk))
    if tone <= LOBE or tone + LOBE >= len(power):
        raise ValueError(f"tone bin {tone} is outside the spectrum")
    return 10 * np.log10(power[tone - LOBE:tone + LOBE + 1].sum())


def shaping_slope(signal, fclk, low, high):
    """Slope in dB a decade of the noise between low and high, from a straight-line fit of
    the smoothed spectrum in dB against log frequency."""
    power = spectrum(signal)
    clocks = len(signal)
    frequency = np.fft.rfftfreq(clocks, 1.0 / fclk)
    edges = np.geomspace(low, high, 13)
    centres, levels = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        chosen = (frequency >= lower) & (frequency < upper)
        if chosen.sum() < 4:
            raise ValueError(f"fewer than four bins between {lower:.0f} and {upper:.0f} Hz")
        centres.append(np.sqrt(lower * upper))
        levels.append(10 * np.log10(power[chosen].mean()))
    slope, _ = np.polyfit(np.log10(centres), levels, 1)
    return slope


def rejection_db(transfer):
    """Supply rejection from a complex transfer (output over supply): its sign and phase do
    not matter."""
    magnitude = abs(complex(transfer))
    if not np.isfinite(magnitude) or magnitude == 0.0:
        raise ValueError(f"transfer {transfer} gives no rejection")
    return -20 * np.log10(magnitude)
