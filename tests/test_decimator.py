# =============================================================================
# test_decimator.py
# Bit-true reference, SNDR-loss measure and the bench's checks
# =============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import decimator, loop, netlist, run  # noqa: E402
import decimator as decimator_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# -----------------------------------------------------------------------------
# Reference
# -----------------------------------------------------------------------------

def test_full_scale_words():
    assert np.all(decimator.words(np.ones(1024, dtype=int)) == 24576)
    assert np.all(decimator.words(np.zeros(1024, dtype=int)) == -24576)


def test_step_settles_both_ways():
    run_length = 64 * decimator.RATIO
    ones = np.ones(run_length, dtype=int)
    words = decimator.words(np.concatenate((ones, 0 * ones, ones)))
    settled = decimator.settled_words(run_length)
    assert settled.size > 40
    assert np.all(np.abs(words[settled] - 24576) <= 4)
    assert np.all(np.abs(words[settled + 64] + 24576) <= 4)
    assert np.all(np.abs(words[settled + 128] - 24576) <= 4)


def test_sign_following_pattern_reaches_bound():
    records = {record.name: record for record in decimator_bench.full_scale_records()}
    for name, sign in (("following", 1), ("following_negative", -1)):
        bits = np.array(records[name].bits[6:])
        words = decimator.words(bits)
        peak = words.max() if sign > 0 else -words.min()
        assert peak == round(decimator.l1_bound())
    assert 30000 < decimator.l1_bound() < 32767


def test_words_do_not_depend_on_bits_before_release():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 3000)
    before = rng.integers(0, 2, 32 * decimator.RATIO)
    alone = decimator.words(bits)
    joined = decimator.words(np.concatenate((before, bits)))
    assert np.array_equal(alone, joined[32:32 + alone.size])
    # CIC output 4 is the first whose bits all follow the release
    shift = before.size // decimator.CIC_RATIO
    alone = decimator.cic(bits)
    joined = decimator.cic(np.concatenate((before, bits)))
    assert alone[3] != joined[3 + shift]
    assert np.array_equal(alone[4:], joined[4 + shift:4 + shift + alone.size - 4])


def test_response_droop_and_stopband():
    assert decimator.droop_db(1 / 64) == pytest.approx(0.88, abs=0.01)
    assert decimator.droop_db(1 / 2000) == pytest.approx(0.0, abs=0.01)
    stop = decimator.response(np.linspace(0.375, 0.5, 400) / 8)
    passing = decimator.response(np.linspace(0.0, 0.125, 400) / 8)
    assert 20 * np.log10(stop.max()) < -70
    assert passing.min() > 0.89


def test_group_delay():
    assert decimator.group_delay_bits() == 86
    assert decimator.first_valid_bit() == 187


@pytest.mark.parametrize("bits", [[], [0, 1, 2], ["1", "0"], [[0, 1], [1, 0]], [0.5, 1]])
def test_garbled_bits_fail(bits):
    with pytest.raises(decimator.DecimatorError):
        decimator.words(bits)


def test_read_bits(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1\n0\n1\n")
    assert list(decimator.read_bits(good)) == [1, 0, 1]
    for name, text in (("garbled.txt", "1\nx\n0\n"), ("empty.txt", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(decimator.DecimatorError):
            decimator.read_bits(path)
    with pytest.raises(decimator.DecimatorError):
        decimator.read_bits(tmp_path / "missing.txt")


def test_generated_taps_current():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import halfband_taps
    assert halfband_taps.main(["--check"]) == 0


# -----------------------------------------------------------------------------
# SNDR loss
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tone_records():
    capacitors = netlist.read_capacitors(os.path.join(ROOT, "cells"))
    return [decimator_bench.tone_bits(index, capacitors) for index in range(16)]


def chain_loss(records, taps=None, frac=None):
    bits = [decimator.matching_window(record, 4096) for record in records]
    words = [decimator.words(record, taps, frac)[:4096] for record in records]
    return decimator.sndr_loss(bits, words, 341, taps, frac)


def test_designed_chain_loses_little(tone_records):
    bits_db, words_db, loss = chain_loss(tone_records)
    assert 57 < bits_db < 60
    assert abs(loss) < 0.1


def test_four_bit_coefficients_fail(tone_records):
    # each coefficient a signed 4-bit integer, the centre at 7
    taps, frac = decimator.load_taps()
    scale = 6 * 2 ** frac
    coarse = [int(round(scale * round(14 * tap / scale) / 14)) for tap in taps]
    assert len(set(abs(round(14 * tap / scale)) for tap in taps)) <= 8
    _, _, loss = chain_loss(tone_records, coarse, frac)
    assert loss > 0.5


def test_droop_is_not_read_as_gain(tone_records):
    # scored with a flat response, the droop lifts the words above the bitstream
    flat = lambda freq, taps=None, frac=None: np.ones(np.atleast_1d(freq).size)  # noqa: E731
    saved = decimator.response
    try:
        decimator.response = flat
        _, _, loss = chain_loss(tone_records)
    finally:
        decimator.response = saved
    assert loss < -0.2


def test_sndr_loss_needs_matching_records():
    with pytest.raises(decimator.DecimatorError):
        decimator.sndr_loss([], [], 341)
    with pytest.raises(decimator.DecimatorError):
        decimator.sndr_loss([np.ones(65536)], [], 341)


# -----------------------------------------------------------------------------
# Bench checks
# -----------------------------------------------------------------------------

def test_mismatches():
    expected = {196: 10, 212: -20, 228: 30}
    assert decimator.word_mismatches(expected, dict(expected)) == 0
    assert decimator.word_mismatches(expected, {196: 10, 212: -21, 228: 30}) == 1
    assert decimator.word_mismatches(expected, {196: 10, 228: 30}) == 1
    assert decimator.word_mismatches(expected, {**expected, 244: 1}) == 1
    assert decimator.word_mismatches(expected, {196: 10, 213: -20, 228: 30}) == 2
    assert decimator.word_mismatches(expected, {196: -10, 212: 20, 228: -30}) == 3


def test_late_releases_both_orders():
    record = decimator_bench.Record("two")
    record.add([0] * 3, reset=0)
    record.add([0] * 400)
    record.add([0] * 3, reset=0)
    record.add([0] * 400)
    assert record.releases() == [(3, 403), (406, 806)]
    early, late = {3 + 196: 1, 406 + 250: 1}, {3 + 250: 1, 406 + 196: 1}
    assert decimator_bench.late_releases(record, early) == (0, 250)
    assert decimator_bench.late_releases(record, late) == (0, 250)
    assert decimator_bench.late_releases(record, {3 + 300: 1, 406 + 196: 1}) == (1, 196)
    assert decimator_bench.late_releases(record, {406 + 196: 1}) == (1, 196)


def test_expected_words_follow_release():
    bits = np.ones(600, dtype=int)
    record = decimator_bench.bit_true("ones", bits)
    expected = decimator_bench.expected_words(record)
    assert min(expected) == 4 + 196
    assert sorted(expected) == list(range(200, len(record.bits), 16))
    # the flush's zeros reach the last words
    settled = [word for period, word in sorted(expected.items()) if period < 6 + 600]
    assert set(settled) == {24576}


def test_read_output(tmp_path):
    good = os.path.join(CASES, "decimator_out_good.txt")
    words, edges, unknown = decimator_bench.read_output(good, 300)
    assert words == {200: 24576, 216: -24576}
    assert (edges, unknown) == (590, 2)
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_output(good, 299)
    for name in ("decimator_out_garbled.txt", "decimator_out_truncated.txt"):
        with pytest.raises(decimator_bench.BenchError):
            decimator_bench.read_output(os.path.join(CASES, name), 300)
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_output(str(tmp_path / "missing.txt"), 300)
