"""The loop's parameters from one corner's block runs."""
import numpy as np

from .loop import BOLTZMANN, Loop

# Each phase lasts half a clock less the widest non-overlap that the clock rows allow.
NONOVERLAP_MAX = 15e-9

# Cr/Ci1 as drawn (cells/resonator.spice, 12.0 fF over 20 pF). Both are MIM, so the ratio holds
# over the corners but for Cr's edge term, about 4%.
RESONATOR = 6e-4

# flicker is read as an integral from 10 Hz to the band edge
FLICKER_LOW = 10.0
BAND = 8e3


def ktc_variance(capacitance, temperature_c):
    """Input-referred per-sample kT/C of a differential integrator: both sides, both phases."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / capacitance


def noise_parts(blocks, temperature_c):
    """The model's input-referred noise, by source: per-sample variances of kT/C and of OTA1's
    sampled white noise (V^2), and the flicker density K of K/f (V^2).

    OTA1's white noise is the variance of the charge that Cs1 carries into Ci1 in p2, over Cs1:
    the block run integrates its whole density through the integrating phase's network (Cs1, its
    switches, the DAC's switch and resistor, OTA1 in its loop). By charge conservation,
    y1[n+1] = y1[n] + a1 (u - v + s[n+1]) + (1 + Cp/Ci1) (s[n+1] - s[n]) for a summing-node
    voltage s, so the parasitic held on the summing node adds only the difference term, which is
    shaped out of the band, and weights nothing in band. kT/C takes both phases on the corner's
    own Cs1; the switches' and the DAC resistor's thermal noise is in it, so the block run counts
    OTA1's devices alone. The flicker is OTA1's input-referred flicker in 10 Hz to 8 kHz spread as
    K/f, in two parts: the first stage's, between the choppers, which the chopper turns over every
    clock, and the rest (second stage, CMFB and servo), which stays in band."""
    capacitance, ota1 = blocks["capacitance"], blocks["ota1"]
    sampled = ota1["noise_sampled_v2"]
    if not (np.isfinite(sampled) and sampled > 0):
        raise ValueError(f"OTA1's sampled white variance {sampled} is not positive")
    return {"ktc": ktc_variance(capacitance["cs1"], temperature_c),
            "ota1_white": sampled,
            "flicker_k": max(ota1["noise_flicker_v2"], 0.0) / np.log(BAND / FLICKER_LOW),
            "chopped_flicker_k": max(ota1["noise_flicker_chopped_v2"], 0.0) / np.log(BAND / FLICKER_LOW)}


def chopper_steps(y1, summing, cp1):
    """OTA1's chopper from INT1 holding while it swaps: y1 and the summing node e late in each
    chopper state (V, differential, e with the sign of the input). Returns the offset that turns
    over, the offset that stays, and y1's step at each swap from the charge that the swap puts on
    the summing node, as a steady and an alternating part.

    Charge is conserved on the held summing node, so y1 follows e by (1 + cp1) times its change,
    and whatever else y1 steps by at a swap is charge from the swap (the switches' channel charge,
    the pair's gate capacitance moved across, leakage over the state). States alternate, so the
    alternating parts carry (-1)^k from the first state."""
    y1, summing = np.asarray(y1, float), np.asarray(summing, float)
    if y1.ndim != 1 or y1.shape != summing.shape or len(y1) < 5 or len(y1) % 2 == 0:
        raise ValueError("chopper: need an odd number of five or more levels of y1 and e")
    if not (np.all(np.isfinite(y1)) and np.all(np.isfinite(summing))):
        raise ValueError("chopper: levels that are not finite")
    sign = np.where(np.arange(len(y1)) % 2 == 0, 1.0, -1.0)
    offset = np.mean(summing[:-1] * sign[:-1])
    residual = np.mean(summing[:-1])
    kicks = np.diff(y1) - (1.0 + cp1) * np.diff(summing)
    return offset, residual, np.mean(kicks), np.mean(kicks * sign[1:])


def fit_steps(points, a1, cp1, vref):
    """Cubic fits of INT1's charge step against input for q = 1 and q = 0. The finite-gain part,
    a1 s2 + cp1 (s2 - s1), is taken out, because the loop adds it from A(out_d)."""
    fits = {}
    for decision in (1, -1):
        chosen = [p for p in points if p["decision"] == decision]
        if len(chosen) < 5:
            raise ValueError(f"decision {decision:+d}: {len(chosen)} charge points, 5 needed")
        u = np.array([p["u"] for p in chosen], float)
        s1 = np.array([p["sum_p1"] for p in chosen], float)
        s2 = np.array([p["sum_p2"] for p in chosen], float)
        dw = np.array([p["dw"] for p in chosen], float)
        if not (np.all(np.isfinite(u)) and np.all(np.isfinite(dw))
                and np.all(np.isfinite(s1)) and np.all(np.isfinite(s2))):
            raise ValueError(f"decision {decision:+d}: charge points that are not finite")
        step = dw - a1 * s2 - cp1 * (s2 - s1)
        fits[decision] = np.polynomial.polynomial.polyfit(u, step, 3)
    return fits[1], fits[-1]


def build(blocks, charge, temperature_c, fclk, vref):
    """A Loop from the block figures of this corner and seed."""
    capacitance = blocks["capacitance"]
    ota1, ota2 = blocks["ota1"], blocks["ota2"]
    comparator, supply = blocks["comparator"], blocks["supply"]

    a1 = capacitance["cs1"] / capacitance["ci1"]
    a2 = capacitance["cs2"] / capacitance["ci2"]
    # the block run derives cp1 from the feedback factor and refuses one that is not positive
    cp1 = capacitance["cp1"] / capacitance["ci1"]

    curve = np.array(ota1["gain_curve"], float)
    if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 5:
        raise ValueError("OTA1's gain curve needs at least five (out_d, dB) points")

    step_up, step_down = fit_steps(charge["points"], a1, cp1, vref)

    noise = noise_parts(blocks, temperature_c)
    chop_offset, chop_residual, chop_kick, chop_kick_alternate = chopper_steps(
        ota1["chop_y1"], ota1["chop_summing"], cp1)

    return Loop(
        fclk=fclk, vref=vref, a1=a1, a2=a2, resonator=RESONATOR, cp1=cp1, cp2=0.0,
        gain1_out=curve[:, 0], gain1=10 ** (curve[:, 1] / 20), gain2=10 ** (ota2["dc_gain_db"] / 20),
        fc1=ota1["fc_p2_hz"], pm1=ota1["pm_p2_deg"], slew1=ota1["slew_v_per_s"],
        fc2=ota2["fc_p2_hz"], pm2=ota2["pm_p2_deg"], slew2=ota2["slew_v_per_s"],
        settle_time=0.5 / fclk - NONOVERLAP_MAX,
        # OTA2's output stage is OTA1's at a quarter of the width and current
        swing1=ota1["swing_v"], swing2=ota1["swing_v"],
        offset=comparator["offset_v"], hysteresis=comparator["hysteresis_v"],
        step_up=step_up, step_down=step_down,
        white_variance=noise["ktc"] + noise["ota1_white"], flicker_k=noise["flicker_k"],
        chopped_flicker_k=noise["chopped_flicker_k"],
        chop_offset=chop_offset, chop_residual=chop_residual, chop_kick=chop_kick,
        chop_kick_alternate=chop_kick_alternate,
        # The held output's transfer, as the rejection rows measure it, taken as input-referred.
        # In the block runs it read 0.9 to 40 times the summing node's own transfer (ss_cold and
        # ff_hot mismatch samples), so it is the more cautious of the two.
        supply_gain=complex(supply["out_re"], supply["out_im"]),
    )
