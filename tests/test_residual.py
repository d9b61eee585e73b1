# =============================================================================
# test_residual.py
# Known answers and bad records for the integrator error measure
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import residual  # noqa: E402

COEFFICIENTS = {"a": 36 / 311, "b": 37 / 311, "g": 1 / 311, "c": 1.0, "d": 0.25, "f": 0.0}
LENGTH = 65536


def loop_records(length=LENGTH, error1=None, error2=None, scale=None, tone_bin=341, memory1=0.0):
    """Ideal loop on a -6 dBFS tone, with errors added to each integrator's update.

    scale multiplies the loop's coefficients in the circuit, not in the
    equations the measure holds it to; memory1 adds that much of the previous
    bit to INT1's update.
    """
    actual = dict(COEFFICIENTS)
    for key, factor in (scale or {}).items():
        actual[key] *= factor
    n = np.arange(length)
    x = 0.5 * np.sin(2 * np.pi * tone_bin * n / length + 0.3)
    error1 = np.zeros(length) if error1 is None else error1
    error2 = np.zeros(length) if error2 is None else error2
    v = np.zeros(length)
    y1 = np.zeros(length)
    y2 = np.zeros(length)
    state1, state2 = 0.01, -0.02
    for k in range(length):
        y1[k], y2[k] = state1, state2
        v[k] = 1.0 if state2 >= 0 else -1.0
        previous = v[k - 1] if k else 0.0
        state1, state2 = (state1 + actual["b"] * x[k] - actual["a"] * v[k] - actual["g"] * state2 + error1[k]
                          + memory1 * previous,
                          state2 + actual["c"] * state1 - actual["d"] * v[k] + error2[k])
    return x, v, y1, y2


# -----------------------------------------------------------------------------
# In-band power
# -----------------------------------------------------------------------------

def test_white_noise_and_tone_known_power():
    sigma = 1e-3
    white = np.random.default_rng(1).normal(0.0, sigma, LENGTH)
    assert 10 * math.log10(residual.inband_power(white) / (sigma ** 2 / 32)) == pytest.approx(0.0, abs=0.5)
    n = np.arange(LENGTH)
    inside = 2e-3 * np.sin(2 * np.pi * 700 * n / LENGTH)
    outside = 2e-3 * np.sin(2 * np.pi * 1200 * n / LENGTH)
    assert residual.inband_power(inside) == pytest.approx(2e-6, rel=0.02)
    assert residual.inband_power(outside) < 1e-9 * 2e-6


def test_int2_weight_is_first_order():
    weight = residual.int2_weight(LENGTH, COEFFICIENTS)
    bin_ = 1024
    expected = (2 * math.sin(math.pi * bin_ / LENGTH)) ** 2 / (COEFFICIENTS["b"] * COEFFICIENTS["c"]) ** 2
    assert weight[bin_] == pytest.approx(expected)
    assert weight[0] == 0


# -----------------------------------------------------------------------------
# Integrator errors in the loop
# -----------------------------------------------------------------------------

def test_clean_loop_reads_nothing():
    figures = residual.figures(*loop_records(), COEFFICIENTS)
    assert figures["int1_inband_db"] > 200
    assert figures["int2_inband_db"] > 200


def test_linear_coefficient_error_reads_nothing():
    # 1 % on a, b and g and 2 % on d change the loop but add no noise
    records = loop_records(scale={"a": 1.01, "b": 1.01, "g": 1.01, "d": 1.02})
    figures = residual.figures(*records, COEFFICIENTS)
    assert figures["int1_inband_db"] > 150
    assert figures["int2_inband_db"] > 150


def test_added_tone_reads_back():
    # 20 uV at bin 500, 0.168 mV referred to the input: 10 log(0.125 / (A^2 / 2))
    n = np.arange(LENGTH)
    amplitude = 20e-6
    records = loop_records(error1=amplitude * np.sin(2 * np.pi * 500 * n / LENGTH + 0.2))
    expected = 10 * math.log10(0.125 / ((amplitude / COEFFICIENTS["b"]) ** 2 / 2))
    figures = residual.figures(*records, COEFFICIENTS)
    assert figures["int1_inband_db"] == pytest.approx(expected, abs=0.5)
    assert figures["int2_inband_db"] > 150


def test_added_white_error_reads_back():
    sigma = 0.1e-3
    records = loop_records(error1=np.random.default_rng(2).normal(0.0, sigma, LENGTH))
    expected = 10 * math.log10(0.125 / ((sigma / COEFFICIENTS["b"]) ** 2 / 32))
    assert residual.figures(*records, COEFFICIENTS)["int1_inband_db"] == pytest.approx(expected, abs=0.5)


def test_int2_error_is_referred_through_int1():
    # the same white error costs far less at y2 than at y1
    sigma = 0.1e-3
    records = loop_records(error2=np.random.default_rng(3).normal(0.0, sigma, LENGTH))
    figures = residual.figures(*records, COEFFICIENTS)
    at_input = 10 * math.log10(0.125 / ((sigma / COEFFICIENTS["b"]) ** 2 / 32))
    assert figures["int1_inband_db"] > 150
    assert at_input + 15 < figures["int2_inband_db"] < at_input + 35


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

def test_bad_records_fail():
    x, v, y1, y2 = loop_records(length=256)
    with pytest.raises(residual.ResidualError, match="fewer than"):
        residual.figures(x[:100], v[:100], y1[:100], y2[:100], COEFFICIENTS)
    with pytest.raises(residual.ResidualError, match="shape"):
        residual.figures(x, v[:-1], y1, y2, COEFFICIENTS)
    garbled = y1.copy()
    garbled[50] = np.nan
    with pytest.raises(residual.ResidualError, match="non-finite"):
        residual.figures(x, v, garbled, y2, COEFFICIENTS)
    with pytest.raises(residual.ResidualError, match="bits"):
        residual.figures(x, v * 0.5, y1, y2, COEFFICIENTS)
    with pytest.raises(KeyError):
        residual.figures(x, v, y1, y2, {"a": 0.1})


def test_agreement_window_reads_an_added_tone():
    # the agreement bench's 256 changes: a 40 uV error at bin 3 of 256, in
    # band, beside the -6 dBFS tone at 1.33 cycles
    length = 257
    n = np.arange(length)
    amplitude = 40e-6
    error = amplitude * np.sin(2 * np.pi * 3 * n / 256 + 0.5)
    records = loop_records(length=length, error1=error, tone_bin=341 * length / 65536)
    expected = 10 * math.log10(0.125 / ((amplitude / COEFFICIENTS["b"]) ** 2 / 2))
    assert residual.figures(*records, COEFFICIENTS)["int1_inband_db"] == pytest.approx(expected, abs=1.0)


# -----------------------------------------------------------------------------
# What the remaining error follows
# -----------------------------------------------------------------------------

def test_shares_name_an_even_order_error():
    # 5 uV per cycle times (x / 0.5)^2 on INT1: an even-order error
    x = 0.5 * np.sin(2 * np.pi * 341 * np.arange(8192) / 8192 + 0.3)
    records = loop_records(length=8192, error1=5e-6 * (x / 0.5) ** 2)
    shares = residual.int1_term_shares(*records, COEFFICIENTS)
    assert shares["int1_share_x2"] > 0.9
    assert shares["int1_share_v_prev"] < 0.1


def test_shares_name_the_previous_bit():
    # the same error size on the previous bit, the other way round
    records = loop_records(length=8192, memory1=5e-6)
    shares = residual.int1_term_shares(*records, COEFFICIENTS)
    assert shares["int1_share_v_prev"] > 0.5
    assert shares["int1_share_x2"] < 0.1


def test_shares_of_a_clean_loop_fail():
    with pytest.raises(residual.ResidualError):
        residual.int1_term_shares(*loop_records(length=1024), COEFFICIENTS)


def test_shares_of_a_short_record_fail():
    x, v, y1, y2 = loop_records(length=1024)
    with pytest.raises(residual.ResidualError):
        residual.int1_term_shares(x[:100], v[:100], y1[:100], y2[:100], COEFFICIENTS)
