"""Block runs at the corner and mismatch sample of a command bench, and the loop model's figures."""
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import spice
from model.spice import SpiceError

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# signal band of the noise figures, Hz
BAND = (10.0, 8e3)

# largest distance of an AC bench's operating point from its common-mode levels, V
OPERATING_LIMIT = 0.05

# a transfer smaller than this is no slewing test, V
LEAST_STEP = 0.1

# flicker components as PSP, the rppd model and ngspice's resistor name them
FLICKER_WORDS = ("flicker", "1/f", "1overf")

# The sampled white noise is the whole integral of its density, which must have rolled off inside
# the sweep: its top decade may hold at most this share of the total.
TOP_DECADE_SHARE = 0.01

# the input-referred white floor is read at and below this frequency, where OTA1 still has gain
FLOOR_TOP = 1e6

# OTA1's first stage, between its input and output choppers: the flicker of a device on any of
# these nodes is turned over every clock. Node names are the schematic's, which the extraction
# keeps.
FIRST_STAGE = {"gp", "gn", "tail", "x1p", "x1n", "lg", "mid"}
FIRST_STAGE_PREFIXES = ("sx1_", "sx2_")


def deck(name):
    return spice.deck_body(BENCHES / f"{name}.sp")


def series(found, name, count, source):
    """The printed list name_0 .. name_(count-1)."""
    keys = [f"{name}_{index}" for index in range(count)]
    return np.array(spice.need(found, keys, source), dtype=float)


def count_of(found, key, source, least=3):
    value = spice.need(found, [key], source)[0]
    if value != int(value) or value < least:
        raise SpiceError(f"{source}: {key} = {value} is no count of at least {least}")
    return int(value)


def crossover(freq, gain_db, phase_deg, trusted=1e4):
    """Unity crossing of a loop gain and its phase margin.

    Below about 1 kHz the held summing nodes leak through the off switches, and with OTA1's gain
    at ss_cold the leak can turn the loop's phase around there. The phase is therefore read from
    the point of largest gain at or above trusted (Hz), where a loop with negative feedback lies
    between -135 and +45 degrees, and is unwrapped from there. Magnitude and phase are
    interpolated on a log frequency axis."""
    freq, gain_db, phase_deg = (np.asarray(item, dtype=float) for item in (freq, gain_db, phase_deg))
    if not (freq.ndim == 1 and len(freq) >= 3 and freq.shape == gain_db.shape == phase_deg.shape):
        raise ValueError("loop gain: need three or more points of frequency, gain and phase")
    if not np.all(np.isfinite(freq) & np.isfinite(gain_db) & np.isfinite(phase_deg)):
        raise ValueError("loop gain: values that are not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("loop gain: frequencies must be positive and rising")

    band = np.nonzero(freq >= trusted)[0]
    if len(band) < 2:
        raise ValueError(f"loop gain: fewer than two points at or above {trusted:g} Hz")
    peak = int(band[np.argmax(gain_db[band])])
    if gain_db[peak] <= 0:
        raise ValueError("loop gain: never above 0 dB")
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360 * np.floor((phase[peak] + 180) / 360)
    if not -135 < phase[peak] < 45:
        raise ValueError(f"loop gain: phase {phase[peak]:.1f} deg at {freq[peak]:.3g} Hz, "
                         f"the feedback is not negative")

    below = np.nonzero(gain_db[peak + 1:] <= 0)[0]
    if len(below) == 0:
        raise ValueError("loop gain: never falls through 0 dB")
    index = peak + 1 + below[0]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    log_f = np.log10(freq)
    fc = 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1]))
    margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(fc), float(margin)


def swing(out_d, gain_db, drop=20.0, centre=0.05):
    """Differential level at which the incremental gain has fallen by drop from its value at 0.

    Each side is read on its own and the smaller level is returned. A side that never falls far
    enough counts with its largest held level, and the second value then says whether that
    bound was taken."""
    out_d, gain_db = np.asarray(out_d, dtype=float), np.asarray(gain_db, dtype=float)
    if not (out_d.ndim == 1 and len(out_d) >= 3 and out_d.shape == gain_db.shape):
        raise ValueError("gain curve: need three or more levels with a gain each")
    if not np.all(np.isfinite(out_d) & np.isfinite(gain_db)):
        raise ValueError("gain curve: values that are not finite")
    zero = int(np.argmin(np.abs(out_d)))
    if abs(out_d[zero]) > centre:
        raise ValueError(f"gain curve: no level within {centre} V of 0")
    target = gain_db[zero] - drop

    levels = []
    for sign in (1, -1):
        side = np.nonzero(sign * out_d > centre)[0]
        if len(side) == 0:
            raise ValueError("gain curve: no level on one side of 0")
        side = side[np.argsort(sign * out_d[side])]
        last_level, last_gain = 0.0, gain_db[zero]
        found = None
        for index in side:
            level, gain = sign * out_d[index], gain_db[index]
            if gain <= target:
                found = last_level + (last_gain - target) / (last_gain - gain) * (level - last_level)
                break
            last_level, last_gain = level, gain
        levels.append((found, sign * out_d[side[-1]]))

    reached = [found for found, _ in levels if found is not None]
    bounds = [largest for found, largest in levels if found is None]
    if bounds and (not reached or min(bounds) < min(reached)):
        return float(min(bounds)), True
    return float(min(reached)), False


def thresholds(rising, falling):
    """Offset (the mean of both thresholds) and hysteresis (rising less falling)."""
    for value in (rising, falling):
        if not math.isfinite(value):
            raise ValueError("comparator: threshold is not finite")
    return (rising + falling) / 2, rising - falling


def transfer_slew(start, middle, final, rise1, fall1, rise2, fall2):
    """The smaller slew rate of two opposite transfers, each the steepest slope in its direction."""
    values = (start, middle, final, rise1, fall1, rise2, fall2)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("slew: values that are not finite")
    first, second = middle - start, final - middle
    if min(abs(first), abs(second)) < LEAST_STEP:
        raise ValueError(f"slew: transfers of {first:.3f} and {second:.3f} V, too small")
    if first * second > 0:
        raise ValueError("slew: both transfers go the same way")
    pairs = ((first, rise1, fall1), (second, rise2, fall2))
    rates = [rise if step > 0 else -fall for step, rise, fall in pairs]
    if min(rates) <= 0:
        raise ValueError("slew: no slope in the direction of a transfer")
    return float(min(rates))


def band_integral(freq, density, low, high):
    """Integral of a density from low to high, each interval taken as a power law (exact for 1/f)."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if not (low >= freq[0] and high <= freq[-1] and low < high):
        raise ValueError(f"noise: band {low:g} to {high:g} Hz is outside the sweep")
    if np.any(density <= 0):
        raise ValueError("noise: a density is not positive")
    inside = (freq > low) & (freq < high)
    log_f = np.log(freq)
    log_s = np.log(density)
    points = np.concatenate([[np.log(low)], log_f[inside], [np.log(high)]])
    values = np.interp(points, log_f, log_s)
    total = 0.0
    for (x0, y0), (x1, y1) in zip(zip(points[:-1], values[:-1]), zip(points[1:], values[1:])):
        slope = (y1 - y0) / (x1 - x0)
        start = math.exp(x0 + y0)
        if abs(slope + 1) < 1e-9:
            total += start * (x1 - x0)
        else:
            total += start * (math.exp((slope + 1) * (x1 - x0)) - 1) / (slope + 1)
    return total


def sampled_variance(freq, density, top_share=TOP_DECADE_SHARE):
    """Variance of one sample of noise of one-sided density (V^2/Hz) that has rolled off: the
    density integrated over the whole sweep (each interval as a power law) and over the tail
    beyond it (the last interval's power law carried on). Returns the variance and the share of it
    in the top decade of the sweep. A density that falls no faster than 1/f at the end of the
    sweep, or whose top decade holds more than top_share, has not rolled off and is refused."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if not (freq.ndim == 1 and len(freq) >= 3 and freq.shape == density.shape):
        raise ValueError("noise: need three or more points of frequency and density")
    if not np.all(np.isfinite(freq) & np.isfinite(density)):
        raise ValueError("noise: values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise: frequencies must be positive and rising")
    if freq[-1] < 100 * freq[0]:
        raise ValueError("noise: the sweep spans less than two decades")
    inside = band_integral(freq, density, freq[0], freq[-1])
    slope = math.log(density[-1] / density[-2]) / math.log(freq[-1] / freq[-2])
    if slope >= -1:
        raise ValueError(f"noise: the density falls as f^{slope:.2f} at {freq[-1]:.3g} Hz, "
                         f"it has not rolled off")
    total = inside + density[-1] * freq[-1] / (-slope - 1)
    share = band_integral(freq, density, freq[-1] / 10, freq[-1]) / total
    if share > top_share:
        raise ValueError(f"noise: the top decade to {freq[-1]:.3g} Hz holds {share:.1%} of the "
                         f"sampled variance, more than {top_share:.0%}: the density has not rolled off")
    return total, share


def noise_split(freq, white, flicker, band=BAND):
    """White density, flicker power in band and corner of input-referred noise split by kind.

    The white density is the floor of the thermal part, which rises at low frequency with
    gate-current noise and at high frequency as the first stage runs out of gain. The corner is
    where a 1/f density with the same power in band meets it."""
    freq, white, flicker = (np.asarray(item, dtype=float) for item in (freq, white, flicker))
    if not (freq.ndim == 1 and len(freq) >= 3 and freq.shape == white.shape == flicker.shape):
        raise ValueError("noise: need three or more points of frequency and both densities")
    if not np.all(np.isfinite(freq) & np.isfinite(white) & np.isfinite(flicker)):
        raise ValueError("noise: values that are not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("noise: frequencies must be positive and rising")
    floor = float(np.min(white[freq >= band[0]]))
    if floor <= 0:
        raise ValueError("noise: white density is not positive")
    power = band_integral(freq, flicker, *band)
    corner = power / math.log(band[1] / band[0]) / floor
    return floor, power, corner


def read_raw(path):
    """Names and values of a real binary ngspice raw file, one row a point."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} is missing")
    text, marker, binary = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"{path}: no binary data")
    lines = text.decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header is incomplete") from None
    if "complex" in fields.get("Flags", "") or variables < 2 or points < 1:
        raise SpiceError(f"{path}: not a real table of {variables} variables and {points} points")
    names = []
    for line in lines[start:start + variables]:
        parts = line.split("\t")
        if len(parts) < 3 or parts[1].strip() != str(len(names)):
            raise SpiceError(f"{path}: variable line '{line}' is garbled")
        names.append(parts[2])
    if len(names) != variables or len(binary) < variables * points * 8:
        raise SpiceError(f"{path}: {len(names)} names and {len(binary)} bytes for {variables} by {points}")
    data = np.frombuffer(binary[:variables * points * 8], dtype="<f8").reshape(points, variables)
    return names, data


def first_stage_devices(netlist, cell="ota1"):
    """Instance names (lower case) of the cell's devices with a terminal on a first-stage node."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, seen = False, set(), False
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, seen = True, True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word][:-1]
            if any(node in FIRST_STAGE or node.startswith(FIRST_STAGE_PREFIXES) for node in names):
                found.add(head)
    if not seen:
        raise SpiceError(f"{netlist}: no subcircuit {cell}")
    if not found:
        raise SpiceError(f"{netlist}: {cell} has no device on its first-stage nodes")
    return found


def device_noise(names, data, device, referred=True, only=None):
    """Noise densities of one instance's devices: frequency, white and flicker, referred to the
    noise input (or, with referred false, at the noise output).

    A device's own vector (onoise_ELEMENT) is the sum of its components (onoise_ELEMENT_KIND),
    and elements are named as flattened, so device 'xb.xo1.' takes every n.xb.xo1.* and r.xb.xo1.*.
    With only, a test of the instance name inside device, only the devices that pass it count."""
    columns = {name: index for index, name in enumerate(names)}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise SpiceError(f"noise: no {name} in the raw file")
    squared = data ** 2
    if not np.all(np.isfinite(squared)) or np.any(squared[:, columns["inoise_spectrum"]] <= 0):
        raise SpiceError("noise: spectrum values that are not finite or not positive")
    gain = squared[:, columns["onoise_spectrum"]] / squared[:, columns["inoise_spectrum"]]

    def element(name):
        return name[len("onoise_"):].partition(".")[2]

    def owner(name):
        for cut in range(len(name) - 1, len("onoise_"), -1):
            if name[cut] == "_" and name[:cut] in columns:
                return name[:cut]
        return None

    white = np.zeros(len(data))
    flicker = np.zeros(len(data))
    devices = np.zeros(len(data))
    alone = []
    owners = set()
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if not element(name).startswith(device):
            continue
        if only is not None and not only(element(name)[len(device):].partition(".")[0]):
            continue
        total = owner(name)
        if total is None:
            devices += squared[:, index]
            alone.append(index)
        elif any(word in name[len(total) + 1:] for word in FLICKER_WORDS):
            flicker += squared[:, index]
            owners.add(total)
        else:
            white += squared[:, index]
            owners.add(total)

    # a device that reports no components counts as white
    for index in alone:
        if names[index] not in owners:
            white += squared[:, index]
    if not np.any(devices > 0):
        raise SpiceError(f"noise: no device of {device} in the raw file"
                         + (" among the chosen ones" if only is not None else ""))
    if not np.allclose(white + flicker, devices, rtol=1e-3, atol=0):
        raise SpiceError(f"noise: components of {device} do not add up to their devices")
    freq = data[:, columns["frequency"]]
    if not referred:
        return freq, white, flicker
    return freq, white / gain, flicker / gain


def run_info():
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    vdd = os.environ.get("SIGNOFF_VDD", "").strip()
    temp = os.environ.get("SIGNOFF_TEMP", "").strip()
    return {"corner": os.environ.get("SIGNOFF_CORNER") or None,
            "seed": int(seed) if seed else None,
            "vdd": float(vdd) if vdd else None,
            "temp": float(temp) if temp else None}


class OperatingPointError(SpiceError):
    """The held loops sit away from their common-mode levels. The loop figures measured there are
    kept, so that the model bench can still print them and its rows fail on figures."""

    def __init__(self, message, ota1):
        super().__init__(message)
        self.ota1 = ota1


def operating_offset(found, source):
    """The largest common-mode offset of the held loops' outputs and summing nodes, and its name."""
    keys = ["op_outcm_a", "op_sumcm_a", "op_outcm_b", "op_sumcm_b"]
    values = dict(zip(keys, spice.need(found, keys, source)))
    key = max(values, key=lambda name: abs(values[name]))
    return abs(values[key]), key


def run_held(name, header, netlist, folder):
    """A held deck on the sparse solver, and on KLU if the sparse solver finds no operating point.

    Each solver has failed where the other found the operating point: KLU at one held level of an
    ss_cold sample with the unchopped OTA1, the sparse solver in model_loop at tt sample 10007 and
    in model_gain at ss_cold sample 10008 (-0.76 V) of seed 1 with the chopped one, where KLU gave
    outputs within 1.2 mV of vocm and a gain curve even about 0. The first attempt's log is kept."""
    try:
        return spice.run(name, deck(name), header, netlist, folder)
    except SpiceError as error:
        if "operating point" not in str(error):
            raise
        (folder / f"{name}.log").rename(folder / f"{name}_sparse.log")
        return spice.run(name, deck(name), header, netlist, folder, options="klu")


def loop_run(header, netlist, folder):
    """Capacitors, loop gains and supply transfer of both integrators held in p1 and p2."""
    found = run_held("model_loop", header, netlist, folder)
    source = f"model_loop ({folder / 'model_loop.log'})"
    offset, offset_key = operating_offset(found, source)

    # capacitors of the integrating network, each the mean of both sides
    sides = ["cs1p", "cs1n", "ci1p", "ci1n", "cs2p", "cs2n", "ci2p", "ci2n"]
    value = dict(zip(sides, spice.need(found, sides, source)))
    caps = {name: (value[name + "p"] + value[name + "n"]) / 2 for name in ("cs1", "ci1", "cs2", "ci2")}
    beta, open_b1, open_a2 = spice.need(found, ["beta_b1", "open_b1_db", "open_a2_db"], source)
    caps["cp1"] = caps["ci1"] / beta - caps["ci1"] - caps["cs1"]
    if not 0 < beta < 1 or caps["cp1"] <= 0:
        raise SpiceError(f"{source}: feedback factor {beta:.4f} leaves {caps['cp1']:.3g} F at the summing node")

    count = count_of(found, "loop_count", source)
    freq = series(found, "loop_f", count, source)
    loops = {}
    for loop in ("a1", "b1", "b2"):
        gain = series(found, f"loop_{loop}_db", count, source)
        phase = series(found, f"loop_{loop}_deg", count, source)
        try:
            loops[loop] = crossover(freq, gain, phase)
        except ValueError as error:
            raise SpiceError(f"{source}: {loop}: {error}") from None

    keys = ["supply_sum_re", "supply_sum_im", "supply_out_re", "supply_out_im"]
    values = spice.need(found, keys, source)
    supply = {key[len("supply_"):]: number for key, number in zip(keys, values)}
    supply["psrr_1k_db"] = -20 * math.log10(math.hypot(supply["out_re"], supply["out_im"]))

    ota1 = {"fc_p1_hz": loops["a1"][0], "pm_p1_deg": loops["a1"][1],
            "fc_p2_hz": loops["b1"][0], "pm_p2_deg": loops["b1"][1],
            "dc_loop_p2_db": open_b1 + 20 * math.log10(beta), "beta_p2": beta,
            "op_offset_v": offset}
    ota2 = {"dc_gain_db": open_a2, "fc_p2_hz": loops["b2"][0], "pm_p2_deg": loops["b2"][1]}
    if offset > OPERATING_LIMIT:
        raise OperatingPointError(f"{source}: {offset_key} is {offset:.4f} V off, the operating "
                                  f"point is off", ota1)
    return caps, ota1, ota2, supply


def gain_run(header, netlist, folder):
    """OTA1's incremental gain against the output level its integrator holds."""
    found = run_held("model_gain", header, netlist, folder)
    source = f"model_gain ({folder / 'model_gain.log'})"
    count = count_of(found, "curve_count", source)
    out_d = series(found, "curve_out", count, source)
    gain_db = series(found, "curve_db", count, source)
    try:
        level, bound = swing(out_d, gain_db)
    except ValueError as error:
        raise SpiceError(f"{source}: {error}") from None
    return {"gain_curve": [[float(out_d[index]), float(gain_db[index])] for index in np.argsort(out_d)],
            "dc_gain_db": float(gain_db[int(np.argmin(np.abs(out_d)))]),
            "swing_v": level, "swing_is_largest_held": bound}


def noise_run(header, netlist, folder):
    """OTA1's noise in the charge that Cs1 carries into Ci1 in p2, referred to the input.

    The deck's output is that charge over Cs1 (benches/model_noise.sp), through the network of the
    integrating phase: Cs1 with its switches, the DAC's switch and resistor, OTA1 in its loop.
    KLU breaks .noise, so this deck runs on the sparse solver. Only OTA1's own devices count: the
    held loop integrates any current into the summing node (switch leakage, gate current) without
    bound, while the clocked integrator starts every transfer afresh, and the switches' and the
    DAC resistor's thermal noise is kT/C, which the model takes on its own.

    The per-sample white variance is the whole white density of the charge, integrated until it
    has rolled off. The flicker is OTA1's input-referred flicker in band (10 Hz to 8 kHz), referred
    through this same charge (its gain from OTA1's input is 0.998 in band), and the white floor is
    OTA1's input-referred white density below 1 MHz, for the record. The flicker is split by
    device: the first stage's, between the choppers, and the rest."""
    found = spice.run("model_noise", deck("model_noise"), header, netlist, folder, options="sparse")
    source = f"model_noise ({folder / 'model_noise.log'})"
    count = count_of(found, "noise_count", source)
    keys = ["right_plate_p_f", "right_plate_n_f", "right_plate_p_w", "right_plate_n_w"]
    plate_p, plate_n, weight_p, weight_n = spice.need(found, keys, source)
    if not (0 < weight_p < 0.1 and 0 < weight_n < 0.1):
        raise SpiceError(f"{source}: right-plate weights {weight_p:.4g} and {weight_n:.4g} "
                         f"are not small positive fractions of Cs1")
    names, data = read_raw(folder / "model_noise.raw")
    if len(data) != count:
        raise SpiceError(f"{source}: {len(data)} points in the raw file, {count} printed")
    freq, white_in, flicker_in = device_noise(names, data, "xb.xo1.")
    _, white, _ = device_noise(names, data, "xb.xo1.", referred=False)
    first = first_stage_devices(netlist)
    _, _, chopped_in = device_noise(names, data, "xb.xo1.", only=lambda name: name in first)
    _, _, kept_in = device_noise(names, data, "xb.xo1.", only=lambda name: name not in first)
    low = freq <= FLOOR_TOP
    try:
        floor, _, corner = noise_split(freq[low], white_in[low], flicker_in[low])
        chopped = band_integral(freq, chopped_in, *BAND)
        kept = band_integral(freq, kept_in, *BAND)
        variance, share = sampled_variance(freq, white)
    except ValueError as error:
        raise SpiceError(f"{source}: {error}") from None
    return {"noise_white_v2_hz": floor, "noise_flicker_v2": kept,
            "noise_flicker_chopped_v2": chopped, "noise_corner_hz": corner,
            "noise_sampled_v2": variance, "noise_top_share": share,
            "cs1_right_plate_f": (plate_p + plate_n) / 2}


def chop_run(header, netlist, folder):
    """INT1 holding while OTA1's chopper swaps: y1 and its summing node late in each state."""
    found = spice.run("model_chop", deck("model_chop"), header, netlist, folder)
    source = f"model_chop ({folder / 'model_chop.log'})"
    count = count_of(found, "chop_count", source, least=5)
    return {"chop_y1": series(found, "chop_y", count, source).tolist(),
            "chop_summing": series(found, "chop_e", count, source).tolist()}


def slew_run(header, netlist, folder):
    """Differential slew rates of OTA1 and OTA2 while their integrators take a full reference swap."""
    found = spice.run("model_slew", deck("model_slew"), header, netlist, folder)
    source = f"model_slew ({folder / 'model_slew.log'})"
    rates = {}
    for stage in ("y1", "y2"):
        words = ("start", "middle", "final", "rise1", "fall1", "rise2", "fall2")
        keys = [f"slew_{word}_{stage}" for word in words]
        try:
            rates[stage] = transfer_slew(*spice.need(found, keys, source))
        except ValueError as error:
            raise SpiceError(f"{source}: {stage}: {error}") from None
    return rates["y1"], rates["y2"]


def comparator_run(header, netlist, folder):
    found = spice.run("model_comparator", deck("model_comparator"), header, netlist, folder)
    source = f"model_comparator ({folder / 'model_comparator.log'})"
    keys = ["cmp_rising_v", "cmp_falling_v", "cmp_resolution_v", "cmp_bracketed", "cmp_setup_errors"]
    rising, falling, resolution, bracketed, errors = spice.need(found, keys, source)
    if bracketed != 1:
        raise SpiceError(f"{source}: the threshold lies outside the first trial's +-50 mV")
    if errors != 0:
        raise SpiceError(f"{source}: {errors:g} set-up decisions went the wrong way")
    offset, hysteresis = thresholds(rising, falling)
    return {"offset_v": offset, "hysteresis_v": hysteresis, "resolution_v": resolution}


def measure(header, netlist, folder):
    folder = Path(folder)
    caps, ota1, ota2, supply = loop_run(header, netlist, folder)
    ota1.update(gain_run(header, netlist, folder))
    ota1.update(noise_run(header, netlist, folder))
    ota1.update(chop_run(header, netlist, folder))
    ota1["slew_v_per_s"], ota2["slew_v_per_s"] = slew_run(header, netlist, folder)
    comparator = comparator_run(header, netlist, folder)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = run_info()
    run["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    return {"capacitance": caps, "ota1": ota1, "ota2": ota2, "comparator": comparator,
            "supply": supply, "run": run}


def main():
    header, netlist, folder = spice.environment()
    try:
        result = measure(header, netlist, folder)
    except SpiceError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    (Path(folder) / "blocks.json").write_text(json.dumps(result, indent=2) + "\n")
    ota1, ota2 = result["ota1"], result["ota2"]
    for name, value in (("ota1_dc_gain_db", ota1["dc_gain_db"]),
                        ("ota1_fc_p2_mhz", ota1["fc_p2_hz"] / 1e6),
                        ("ota1_pm_p2_deg", ota1["pm_p2_deg"]),
                        ("ota1_beta_p2", ota1["beta_p2"]),
                        ("ota1_slew_v_per_us", ota1["slew_v_per_s"] / 1e6),
                        ("ota1_swing_v", ota1["swing_v"]),
                        ("ota1_white_nv_rthz", math.sqrt(ota1["noise_white_v2_hz"]) * 1e9),
                        ("ota1_sampled_uv", math.sqrt(ota1["noise_sampled_v2"]) * 1e6),
                        ("ota1_flicker_uv", math.sqrt(ota1["noise_flicker_v2"]) * 1e6),
                        ("ota1_chopped_flicker_uv", math.sqrt(ota1["noise_flicker_chopped_v2"]) * 1e6),
                        ("ota2_fc_p2_mhz", ota2["fc_p2_hz"] / 1e6),
                        ("comparator_offset_mv", result["comparator"]["offset_v"] * 1e3),
                        ("psrr_1k_db", result["supply"]["psrr_1k_db"])):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
