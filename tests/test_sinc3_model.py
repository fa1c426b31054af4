import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.sinc3 import DECIMATION, FULL_SCALE, RESET_SYNC, words  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import sinc3_sim  # noqa: E402


def direct_form(bits):
    """The same words as a convolution with the cube of a 128-tap boxcar."""
    x = 2 * np.asarray(bits[RESET_SYNC:], np.int64) - 1
    response = np.ones(DECIMATION, np.int64)
    for _ in range(2):
        response = np.convolve(response, np.ones(DECIMATION, np.int64))
    filtered = np.convolve(x, response)
    # the third integrator reads the input three clocks before the tick
    ticks = np.arange(DECIMATION - 1, len(x), DECIMATION)
    return np.minimum(filtered[ticks - 3], FULL_SCALE - 1)


def test_against_direct_form():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 20 * DECIMATION + RESET_SYNC)
    assert np.array_equal(words(bits), direct_form(bits))


def test_full_scale():
    count = 8 * DECIMATION + RESET_SYNC
    assert words(np.ones(count, int))[3:].tolist() == [FULL_SCALE - 1] * 5
    assert words(np.zeros(count, int))[3:].tolist() == [-FULL_SCALE] * 5


def test_dc_and_word_count():
    # +0.25 of full scale as five ones in every eight bits
    bits = np.concatenate([[0, 0], np.tile([1, 1, 1, 1, 1, 0, 0, 0], 6 * DECIMATION // 8)])
    output = words(bits)
    assert len(output) == 6
    assert output[3:].tolist() == [FULL_SCALE // 4] * 3


def test_bits_only():
    with pytest.raises(ValueError):
        words(np.array([0, 1, 2]))


def test_testbench_figures():
    text = "word 3: 5, expected 6\nwords = 48\nfailures = 1\nreset_unknowns = 0\n"
    assert sinc3_sim.parse_figures(text) == {"words": 48, "failures": 1, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "words = 48\nfailures = 0\n",
    "words = 48\nfailures = 0\nfailures = 0\nreset_unknowns = 0\n",
    "words = 48\nfailures = x\nreset_unknowns = 0\n",
])
def test_testbench_figures_missing(text):
    with pytest.raises(ValueError):
        sinc3_sim.parse_figures(text)
