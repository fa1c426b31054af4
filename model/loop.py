"""Clock-by-clock model of the second-order loop, in differential volts."""
from dataclasses import dataclass, field, replace

import numpy as np
from numba import njit

BOLTZMANN = 1.380649e-23


@dataclass
class Loop:
    """What the loop is made of. The defaults are the ideal loop."""
    fclk: float = 2.048e6
    vref: float = 0.6
    a1: float = 0.4
    a2: float = 0.25

    # INT2's output fed back into INT1, as a fraction of Ci1 (zero: no resonator)
    resonator: float = 0.0

    # summing-node parasitic over Ci
    cp1: float = 0.0
    cp2: float = 0.0

    # incremental DC gain against differential output (V, linear gain); empty is infinite gain
    gain1_out: np.ndarray = field(default_factory=lambda: np.zeros(0))
    gain1: np.ndarray = field(default_factory=lambda: np.zeros(0))
    gain2: float = np.inf

    # settling in the integrating phase: loop crossover, phase margin, slew rate, time left
    fc1: float = np.inf
    pm1: float = 90.0
    slew1: float = np.inf
    fc2: float = np.inf
    pm2: float = 90.0
    slew2: float = np.inf
    settle_time: float = 0.0

    swing1: float = np.inf
    swing2: float = np.inf

    offset: float = 0.0
    hysteresis: float = 0.0

    # INT1's step (charge over Ci1) per decision as a cubic in the input: c0 + c1 u + c2 u^2 + c3 u^3
    step_up: np.ndarray = field(default_factory=lambda: np.zeros(0))
    step_down: np.ndarray = field(default_factory=lambda: np.zeros(0))

    # input-referred noise: per-sample white variance and flicker density K/f (V^2); the
    # chopped flicker is the first stage's, which OTA1's chopper turns over every clock
    white_variance: float = 0.0
    flicker_k: float = 0.0
    chopped_flicker_k: float = 0.0

    # OTA1's chopper: the summing node's offset that turns over with it, the part that stays
    # (V), and INT1's step at each swap from the charge it puts on the summing node, as a
    # steady and an alternating part (V of y1)
    chop_offset: float = 0.0
    chop_residual: float = 0.0
    chop_kick: float = 0.0
    chop_kick_alternate: float = 0.0

    # complex transfer from vdd to INT1's input, as it reaches the modulator input
    supply_gain: complex = 0j

    def steps(self):
        """Cubic coefficients of INT1's step for q = 1 and q = 0."""
        up = self.step_up if len(self.step_up) else self.a1 * np.array([-self.vref, 1.0, 0.0, 0.0])
        down = self.step_down if len(self.step_down) else self.a1 * np.array([self.vref, 1.0, 0.0, 0.0])
        return np.asarray(up, float), np.asarray(down, float)

    def noiseless(self):
        """The same loop without its white and flicker noise, chopped or not."""
        return replace(self, white_variance=0.0, flicker_k=0.0, chopped_flicker_k=0.0)


def ideal():
    return Loop()


def virtual_ground_table(out, gain, span=1.5, points=601):
    """x(y) = integral of 1/A from 0 to y: the input that holds output y, on a uniform grid."""
    grid = np.linspace(-span, span, points)
    if len(out) == 0:
        return grid, np.zeros(points)
    out = np.asarray(out, float)
    gain = np.asarray(gain, float)
    order = np.argsort(out)
    inverse = np.interp(grid, out[order], 1.0 / gain[order])
    x = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))])
    return grid, x - np.interp(0.0, grid, x)


@njit(cache=False)
def step_error(t, fc, pm):
    """Remaining fraction of a unit step after time t, for a two-pole loop of crossover fc
    and phase margin pm (degrees)."""
    if not np.isfinite(fc):
        return 0.0
    if t <= 0.0:
        return 1.0
    wc = 2.0 * np.pi * fc
    if pm >= 89.9:
        return np.exp(-wc * t)
    ratio = np.tan(np.radians(90.0 - pm))
    w2 = wc / ratio
    wu = wc * np.sqrt(1.0 + ratio * ratio)
    wn = np.sqrt(wu * w2)
    zeta = 0.5 * np.sqrt(w2 / wu)
    if zeta < 0.999:
        wd = wn * np.sqrt(1.0 - zeta * zeta)
        return np.exp(-zeta * wn * t) * (np.cos(wd * t)
                                          + zeta / np.sqrt(1.0 - zeta * zeta) * np.sin(wd * t))
    if zeta < 1.001:
        return (1.0 + wn * t) * np.exp(-wn * t)
    root = np.sqrt(zeta * zeta - 1.0)
    slow = wn * (zeta - root)
    fast = wn * (zeta + root)
    return (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)


@njit(cache=False)
def settled(start, target, fc, pm, slew, time):
    """Output at the end of the phase: slewing while the linear response would be faster
    than the slew rate, then linear settling."""
    delta = target - start
    size = abs(delta)
    if size == 0.0 or not np.isfinite(fc):
        return target
    wu = 2.0 * np.pi * fc
    remaining = size
    if np.isfinite(slew) and size * wu > slew:
        slewing = (size - slew / wu) / slew
        if slewing >= time:
            remaining = size - slew * time
            return target - np.sign(delta) * remaining
        remaining = slew / wu
        time = time - slewing
    return target - np.sign(delta) * remaining * step_error(time, fc, pm)


@njit(cache=False)
def lookup(grid, table, y):
    step = grid[1] - grid[0]
    position = (y - grid[0]) / step
    if position <= 0.0:
        slope = (table[1] - table[0]) / step
        return table[0] + slope * (y - grid[0]), slope
    last = len(grid) - 1
    if position >= last:
        slope = (table[last] - table[last - 1]) / step
        return table[last] + slope * (y - grid[last]), slope
    index = int(position)
    fraction = position - index
    slope = (table[index + 1] - table[index]) / step
    return table[index] + fraction * (table[index + 1] - table[index]), slope


@njit(cache=False)
def solve_output(rhs, weight, grid, table):
    """y with y + weight * x(y) = rhs."""
    y = rhs
    for _ in range(8):
        x, slope = lookup(grid, table, y)
        residual = y + weight * x - rhs
        y -= residual / (1.0 + weight * slope)
        if abs(residual) < 1e-12:
            break
    return y


@njit(cache=False)
def clock_loop(u, summing, kick, vref, a1, a2, resonator, cp1, cp2, grid1, table1, gain2, step_up,
               step_down, fc1, pm1, slew1, fc2, pm2, slew2, settle_time, swing1, swing2,
               offset, hysteresis):
    clocks = len(u)
    bits = np.zeros(clocks, np.int8)
    y1_trace = np.zeros(clocks)
    y2_trace = np.zeros(clocks)
    y1 = 0.0
    y2 = 0.0
    previous = -1.0
    held = 0.0

    for n in range(clocks):
        # comparator on INT2's held output, latch preset low by reset
        threshold = offset - 0.5 * hysteresis * previous
        v = 1.0 if y2 > threshold else -1.0
        previous = v
        bits[n] = 1 if v > 0 else 0

        # INT1: charge from Cs1, finite gain against output level
        step = step_up if v > 0 else step_down
        x = u[n]
        charge = step[0] + x * (step[1] + x * (step[2] + x * step[3])) - resonator * y2
        # A disturbance e of INT1's summing node at the end of the integrating phase: Cs1 carries
        # a1 e, and the parasitic held on the node adds (1 + cp1) times its change from the last
        # clock, which is shaped out of the band.
        e = summing[n]
        charge += a1 * e + (1.0 + cp1) * (e - held) + kick[n]
        held = e
        x1, _ = lookup(grid1, table1, y1)
        rhs = y1 + (1.0 + cp1) * x1 + charge
        target1 = solve_output(rhs, 1.0 + a1 + cp1, grid1, table1)

        # INT2 samples INT1's held output
        rhs2 = y2 * (1.0 + (1.0 + cp2) / gain2) + a2 * (y1 - v * vref)
        target2 = rhs2 / (1.0 + (1.0 + a2 + cp2) / gain2)

        y1 = settled(y1, target1, fc1, pm1, slew1, settle_time)
        y2 = settled(y2, target2, fc2, pm2, slew2, settle_time)
        y1 = min(max(y1, -swing1), swing1)
        y2 = min(max(y2, -swing2), swing2)
        y1_trace[n] = y1
        y2_trace[n] = y2

    return bits, y1_trace, y2_trace


def flicker_noise(clocks, k, fclk, rng):
    """Seeded noise of one-sided density k/f, by shaping white noise in frequency.

    Each FFT bin of the run gets a complex Gaussian amplitude of the density's variance, so one
    draw is one sample of a Gaussian 1/f process over the run. Its power in band is itself random:
    the lowest bins of the band hold as much of it as the highest decades and have only a few
    degrees of freedom, so one draw moves the in-band flicker by tens of percent and the SNDR by
    about 0.2 dB. The model bench therefore averages the noise power of several draws."""
    if k <= 0.0:
        return np.zeros(clocks)
    spectrum = rng.standard_normal(clocks // 2 + 1) + 1j * rng.standard_normal(clocks // 2 + 1)
    frequency = np.fft.rfftfreq(clocks, 1.0 / fclk)
    density = np.zeros_like(frequency)
    density[1:] = k / frequency[1:]
    # one-sided density S: each bin's complex amplitude has variance S fclk clocks / 2
    spectrum *= np.sqrt(density * fclk * clocks / 4.0)
    return np.fft.irfft(spectrum, clocks)


def run(loop, u, seed=1, ripple=0.0, ripple_hz=1e3, summing=None):
    """Bitstream (1 is +1) and both integrator outputs for the input u (V, one a clock).

    seed is anything numpy's default_rng takes (a number, or a list such as [seed, draw]). The
    white noise (kT/C and OTA1's sampled white noise, one Gaussian draw a clock) and the flicker
    come from that one generator. summing, if given, is a disturbance of INT1's summing node at
    the end of each integrating phase (V, one a clock), entering by charge conservation.

    OTA1's chopper swaps in the gap before every integrating phase, so its first stage's offset
    and flicker reach the summing node as c[n] = (-1)^n times themselves, and each swap leaves
    its charge on Ci1 as a step of y1."""
    u = np.asarray(u, float)
    clocks = len(u)
    if summing is None:
        summing = np.zeros(clocks)
    summing = np.asarray(summing, float)
    if summing.shape != u.shape:
        raise ValueError("the summing-node disturbance needs one value a clock")
    rng = np.random.default_rng(seed)
    disturbance = np.zeros(clocks)
    if loop.white_variance > 0.0:
        disturbance += np.sqrt(loop.white_variance) * rng.standard_normal(clocks)
    disturbance += flicker_noise(clocks, loop.flicker_k, loop.fclk, rng)
    if ripple:
        phase = 2.0 * np.pi * ripple_hz * np.arange(clocks) / loop.fclk
        gain = complex(loop.supply_gain)
        disturbance += ripple * (gain.real * np.cos(phase) - gain.imag * np.sin(phase))

    chop = np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)
    chopped = loop.chop_offset + flicker_noise(clocks, loop.chopped_flicker_k, loop.fclk, rng)
    summing = summing + chop * chopped + loop.chop_residual
    kick = loop.chop_kick + loop.chop_kick_alternate * chop

    grid1, table1 = virtual_ground_table(loop.gain1_out, loop.gain1)
    step_up, step_down = loop.steps()
    return clock_loop(u + disturbance, summing, kick, loop.vref, loop.a1, loop.a2, loop.resonator,
                      loop.cp1, loop.cp2,
                      grid1, table1, float(loop.gain2), step_up, step_down,
                      float(loop.fc1), float(loop.pm1), float(loop.slew1),
                      float(loop.fc2), float(loop.pm2), float(loop.slew2),
                      float(loop.settle_time), float(loop.swing1), float(loop.swing2),
                      float(loop.offset), float(loop.hysteresis))


def modulate_ideal(u):
    """Bitstream of the ideal loop for the input u, in units of full scale."""
    loop = ideal()
    bits, _, _ = run(loop, np.asarray(u, float) * loop.vref)
    return bits


def sine(clocks, level_dbfs, frequency, fclk=2.048e6, vref=0.6):
    """Differential input sine at level_dbfs of full scale (vref peak)."""
    return vref * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(clocks) / fclk)


__all__ = ["Loop", "ideal", "run", "modulate_ideal", "sine", "replace", "BOLTZMANN"]
