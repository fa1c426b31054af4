"""Reference of the sinc3 decimator (rtl/sinc3.sv), word for word."""
import numpy as np

DECIMATION = 128
FULL_SCALE = 2 ** 21

# bits presented while the reset synchronizer still holds the filter
RESET_SYNC = 2


def words(bits):
    """Output words for a bitstream (1 is +1, 0 is -1) presented one a clock from the release
    of rst_n. Word k is the one of the k-th valid strobe.

    The reference uses wide integers where the RTL wraps at 23 bits, which gives the same words.
    The first three words still hold the zeros of reset in the comb delays, and word 3 onward
    covers a full window of 382 bits.
    """
    bits = np.asarray(bits, np.int64)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    x = 2 * bits[RESET_SYNC:] - 1

    # integrators, each one clock behind the one before
    first = np.cumsum(x)
    second = np.cumsum(np.concatenate(([0], first[:-1])))
    third = np.cumsum(np.concatenate(([0], second[:-1])))

    # the comb stage reads the third integrator before the edge on which the phase is 127
    ticks = np.arange(DECIMATION - 1, len(x), DECIMATION)
    sampled = np.concatenate(([0], third))[ticks]

    comb = sampled
    for _ in range(3):
        comb = np.diff(comb, prepend=0)

    return np.minimum(comb, FULL_SCALE - 1)
