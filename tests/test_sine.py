# =============================================================================
# test_sine.py
# Figures of a sine record from its per-cycle samples
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import residual, sine, sndr  # noqa: E402
from test_residual import COEFFICIENTS, loop_records  # noqa: E402

LEAD = 16
RECORD = 1024
TONE = 7


@pytest.fixture(scope="module")
def records():
    # a tone whole in the record after the lead-in
    x, v, y1, y2 = loop_records(length=LEAD + RECORD, tone_bin=TONE * (LEAD + RECORD) / RECORD)
    return x, v, y1, y2


def test_record_with_bit_memory():
    # 5 uV of the previous bit in each INT1 update: the shares name it
    x, v, y1, y2 = loop_records(length=LEAD + RECORD, tone_bin=TONE * (LEAD + RECORD) / RECORD,
                                memory1=5e-6)
    figures = sine.record_figures(LEAD, x, v, y1, y2, COEFFICIENTS, TONE)
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(v[LEAD:], sndr.Bins(RECORD, TONE)))
    assert figures["bit_sign_mismatches"] == 0
    assert figures["int1_share_v_prev"] > 0.9
    assert figures["int1_share_x2"] < 0.1


def test_ideal_record_has_no_error_to_explain(records):
    # rounding alone is left after the fit; the shares refuse it
    with pytest.raises(residual.ResidualError, match="no remaining error"):
        sine.record_figures(LEAD, *records, COEFFICIENTS, TONE)


def test_wrong_decisions_are_counted(records):
    x, v, y1, y2 = records
    flipped = v.copy()
    flipped[LEAD + 100] *= -1
    flipped[LEAD + 300] *= -1
    flipped[LEAD - 1] *= -1
    figures = sine.record_figures(LEAD, x, flipped, y1, y2, COEFFICIENTS, TONE)
    assert figures["bit_sign_mismatches"] == 2
    largest = max(abs(y2[LEAD + 100]), abs(y2[LEAD + 300])) * 1e3
    assert figures["bit_sign_mismatch_max_mv"] == pytest.approx(largest)


def test_largest_wrong_decision_in_either_order(records):
    # two wrong bits on unequal |y2|, the larger first and then second
    x, v, y1, y2 = records
    for first, second in ((0.020, 0.003), (0.003, 0.020)):
        near = y2.copy()
        near[LEAD + 100] = first
        near[LEAD + 300] = -second
        flipped = v.copy()
        flipped[LEAD + 100] = -1.0
        flipped[LEAD + 300] = 1.0
        figures = sine.record_figures(LEAD, x, flipped, y1, near, COEFFICIENTS, TONE)
        assert figures["bit_sign_mismatches"] == 2
        assert figures["bit_sign_mismatch_max_mv"] == pytest.approx(20.0)


def test_no_wrong_decision_reads_zero():
    x, v, y1, y2 = loop_records(length=LEAD + RECORD, tone_bin=TONE * (LEAD + RECORD) / RECORD,
                                memory1=5e-6)
    assert sine.record_figures(LEAD, x, v, y1, y2, COEFFICIENTS, TONE)["bit_sign_mismatch_max_mv"] == 0.0


def test_bad_records_fail(records):
    x, v, y1, y2 = records
    with pytest.raises(sndr.SndrError, match="not inside band"):
        sine.record_figures(LEAD, x, v, y1, y2, COEFFICIENTS, 15)
    garbled = y2.copy()
    garbled[LEAD + 10] = np.inf
    with pytest.raises(residual.ResidualError, match="non-finite"):
        sine.record_figures(LEAD, x, v, y1, garbled, COEFFICIENTS, TONE)
    with pytest.raises(sndr.SndrError, match="1023 is not a multiple"):
        sine.record_figures(LEAD + 1, x, v, y1, y2, COEFFICIENTS, TONE)
