# =============================================================================
# test_sndr.py
# Known answers and bad records for the SNDR calculator
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import sndr  # noqa: E402

LENGTH    = sndr.RECORD_LENGTH
AMPLITUDE = 0.5
NOISE_BINS = (1024 - 3 + 1) - (344 - 338 + 1)


def noise_variance(target_db):
    """White-noise variance that gives target_db with a tone of AMPLITUDE in bin 341.

    With a periodic Hann window w, the tone puts (A^2 / 4) N sum(w^2) into the
    positive-frequency signal bins and white noise puts sigma^2 sum(w^2) into
    every bin, so SNDR = A^2 N / (4 sigma^2 NOISE_BINS).
    """
    return AMPLITUDE ** 2 * LENGTH / (4 * NOISE_BINS * 10 ** (target_db / 10))


def noisy_tone(target_db, seed, phase=0.3):
    n = np.arange(LENGTH)
    rng = np.random.default_rng(seed)
    tone = AMPLITUDE * np.sin(2 * np.pi * sndr.TONE_BIN * n / LENGTH + phase)
    return tone + rng.normal(0.0, math.sqrt(noise_variance(target_db)), LENGTH)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_sine_with_white_noise():
    # One record scatters by 0.17 dB (one sigma over 40 seeds); the average of
    # eight is held to 0.2 dB, a single record to 0.5 dB.
    records = [noisy_tone(60.0, seed) for seed in range(8)]
    assert sndr.averaged_sndr_db(records) == pytest.approx(60.0, abs=0.2)
    assert sndr.sndr_db(records[0]) == pytest.approx(60.0, abs=0.5)
    assert sndr.sndr_db(noisy_tone(40.0, 11)) == pytest.approx(40.0, abs=0.5)


def test_band_and_signal_bin_edges():
    # A small tone counts as noise inside bins 3 to 1024 and outside 338 to 344.
    # The window spreads it over three bins, 1/6, 2/3 and 1/6 of its power, so
    # a tone on the bin next to an edge is counted in part.
    n = np.arange(LENGTH)
    tone = AMPLITUDE * np.sin(2 * np.pi * sndr.TONE_BIN * n / LENGTH)
    inside = 20 * math.log10(AMPLITUDE / 0.01)
    cases = {
        1: None, 2: inside + 10 * math.log10(6), 4: inside,
        336: inside, 337: inside + 10 * math.log10(6 / 5),
        345: inside + 10 * math.log10(6 / 5), 346: inside,
        1020: inside, 1025: inside + 10 * math.log10(6), 1030: None,
    }
    for spur_bin, expected in cases.items():
        spur = 0.01 * np.sin(2 * np.pi * spur_bin * n / LENGTH)
        if expected is None:
            assert sndr.sndr_db(tone + spur) > 150, spur_bin
        else:
            assert sndr.sndr_db(tone + spur) == pytest.approx(expected, abs=0.01), spur_bin


# -----------------------------------------------------------------------------
# Worst and averaged records
# -----------------------------------------------------------------------------

def test_worst_record_in_both_orders():
    good = noisy_tone(60.0, 1)
    poor = noisy_tone(50.0, 2)
    index, worst = sndr.worst_record([good, poor])
    assert index == 1
    assert worst == pytest.approx(sndr.sndr_db(poor))
    index, worst_swapped = sndr.worst_record([poor, good])
    assert index == 0
    assert worst_swapped == worst
    assert worst < sndr.sndr_db(good) - 5


def test_average_is_of_powers_not_decibels():
    records = [noisy_tone(60.0, 3), noisy_tone(50.0, 4)]
    expected = -10 * math.log10((10 ** -6 + 10 ** -5) / 2)
    assert sndr.averaged_sndr_db(records) == pytest.approx(expected, abs=0.3)


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

def test_truncated_record_fails():
    with pytest.raises(sndr.SndrError, match="65536"):
        sndr.sndr_db(noisy_tone(60.0, 5)[:-1])


def test_bad_records_fail():
    record = noisy_tone(60.0, 6)
    record[100] = np.nan
    with pytest.raises(sndr.SndrError, match="non-finite"):
        sndr.sndr_db(record)
    with pytest.raises(sndr.SndrError, match="no tone"):
        sndr.sndr_db(np.random.default_rng(7).normal(0.0, 0.1, LENGTH))
    with pytest.raises(sndr.SndrError, match="no tone"):
        sndr.sndr_db(np.ones(LENGTH))
    with pytest.raises(sndr.SndrError, match="no records"):
        sndr.averaged_sndr_db([])


# -----------------------------------------------------------------------------
# Shorter records and harmonics
# -----------------------------------------------------------------------------

SHORT = sndr.Bins(4096, 21)


def short_tone(amplitude=AMPLITUDE, tone_bin=21, phase=0.4):
    n = np.arange(SHORT.length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / SHORT.length + phase)


def test_short_record_bins():
    assert SHORT.band == (3, 64)
    assert SHORT.signal == (18, 24)
    assert sndr.MODEL_BINS.band == sndr.BAND_BINS
    assert sndr.MODEL_BINS.signal == sndr.SIGNAL_BINS


def test_short_record_with_white_noise():
    # 55 noise bins: SNDR = A^2 N / (4 sigma^2 55), as for the long record
    noise_bins = (64 - 3 + 1) - 7
    sigma = math.sqrt(AMPLITUDE ** 2 * SHORT.length / (4 * noise_bins * 10 ** 5.5))
    records = [short_tone() + np.random.default_rng(seed).normal(0.0, sigma, SHORT.length)
               for seed in range(40)]
    assert sndr.averaged_sndr_db(records, SHORT) == pytest.approx(55.0, abs=0.3)


def test_harmonics_read_back():
    # -60 dBc second and -66 dBc third harmonic on a clean tone
    n = np.arange(SHORT.length)
    record = (short_tone()
              + AMPLITUDE * 1e-3 * np.sin(2 * np.pi * 42 * n / SHORT.length)
              + AMPLITUDE * 10 ** (-66 / 20) * np.sin(2 * np.pi * 63 * n / SHORT.length + 1.0))
    snr, levels = sndr.distortion(record, SHORT)
    assert levels[2] == pytest.approx(-60.0, abs=0.05)
    assert levels[3] == pytest.approx(-66.0, abs=0.05)
    assert snr > 150
    assert sndr.sndr_db(record, SHORT) == pytest.approx(
        -10 * math.log10(10 ** -6 + 10 ** -6.6), abs=0.05)


def test_snr_leaves_out_only_the_harmonics():
    # the same noise with and without a harmonic gives the same SNR
    noise = np.random.default_rng(9).normal(0.0, 1e-3, SHORT.length)
    n = np.arange(SHORT.length)
    harmonic = 0.01 * np.sin(2 * np.pi * 42 * n / SHORT.length)
    clean, _ = sndr.distortion(short_tone() + noise, SHORT)
    distorted, levels = sndr.distortion(short_tone() + noise + harmonic, SHORT)
    assert distorted == pytest.approx(clean, abs=0.3)
    assert levels[2] == pytest.approx(20 * math.log10(0.01 / AMPLITUDE), abs=0.1)
    assert sndr.sndr_db(short_tone() + noise + harmonic, SHORT) < clean - 3


def test_bad_short_records_fail():
    with pytest.raises(sndr.SndrError, match="4096"):
        sndr.sndr_db(short_tone()[:-64], SHORT)
    with pytest.raises(sndr.SndrError, match="not inside band"):
        sndr.Bins(4096, 63)
    with pytest.raises(sndr.SndrError, match="multiple"):
        sndr.Bins(4000, 21)
    with pytest.raises(sndr.SndrError, match="no tone"):
        sndr.distortion(short_tone(tone_bin=40), SHORT)
