# =============================================================================
# test_agreement.py
# Comparator decisions read from a whole-modulator record
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import measure  # noqa: E402
from model import agreement  # noqa: E402


def decided(y2, shift, first=1.0):
    """Bits of a comparator whose threshold moves by shift toward the previous bit."""
    bits = [first]
    for level in y2[1:]:
        bits.append(1.0 if level + shift * bits[-1] >= 0 else -1.0)
    return np.array(bits)


# y2 in volts: large swings with a few small values of either sign
LEVELS = np.array([0.2, -0.0029, -0.15, 0.0025, 0.1, -0.2, -0.0004, 0.3, -0.004, 0.05])


def test_known_shift_reads_twice_the_largest_explained_level():
    # a 3 mV shift keeps the previous bit at -2.9 mV and +2.5 mV, and the
    # hysteresis is the full width that explains the larger
    bits = decided(LEVELS, 0.003)
    figures = agreement.decisions(1, bits, LEVELS)
    assert figures["decisions_toward_previous"] == 2
    assert figures["decision_hysteresis_mv"] == pytest.approx(5.8)
    assert figures["decisions_against_both"] == 0


def test_shift_away_from_the_previous_bit_is_counted_apart():
    bits = decided(LEVELS, -0.003)
    figures = agreement.decisions(1, bits, LEVELS)
    assert figures["decisions_toward_previous"] == 0
    assert figures["decision_hysteresis_mv"] == 0.0
    assert figures["decisions_against_both"] > 0


def test_no_shift_reads_zero():
    figures = agreement.decisions(1, decided(LEVELS, 0.0), LEVELS)
    assert figures == {"decision_hysteresis_mv": 0.0, "decisions_toward_previous": 0,
                       "decisions_against_both": 0}


@pytest.mark.parametrize("y2", [[0.2, -0.001, 0.1, -0.2, 0.0025, 0.1],
                                [-0.2, 0.0025, -0.1, 0.2, -0.001, 0.1]])
def test_largest_level_taken_in_both_orders(y2):
    # two decisions kept the previous bit against y2, at 1 and 2.5 mV
    y2 = np.array(y2)
    bits = decided(y2, 0.003, first=np.sign(y2[0]))
    figures = agreement.decisions(1, bits, y2)
    assert figures["decisions_toward_previous"] == 2
    assert figures["decision_hysteresis_mv"] == pytest.approx(5.0)


def test_lead_in_is_left_out():
    # the same turned bit inside the lead-in is not read
    bits = decided(LEVELS, 0.003)
    assert agreement.decisions(3, bits, LEVELS)["decisions_toward_previous"] == 1


@pytest.mark.parametrize("bits, y2, lead", [
    (np.array([1.0, -1.0, 1.0]), np.array([0.1, -0.1]), 1),
    (np.array([1.0, -1.0, 0.0]), np.array([0.1, -0.1, 0.1]), 1),
    (np.array([1.0, -1.0, 1.0]), np.array([0.1, np.nan, 0.1]), 1),
    (np.array([1.0, -1.0, 1.0]), np.array([0.1, -0.1, 0.1]), 3),
    (np.array([1.0, -1.0, 1.0]), np.array([0.1, -0.1, 0.1]), 0),
])
def test_garbled_records_fail(bits, y2, lead):
    with pytest.raises(measure.WaveError):
        agreement.decisions(lead, bits, y2)


def test_decided_y2_read_before_the_clock_rises():
    # y2 steps by 10 mV at each rise of CLK; the reading is the level before it
    period, lead, window = 100e-9, 2, 4
    time = np.arange(0, (lead + window + 1) * period, period / 40)
    cycle = np.floor((time - period / 4 - 1e-12) / period)
    waves = {"time": time, "v(xdut.y2p)": 0.9 + 0.005 * cycle, "v(xdut.y2n)": 0.9 - 0.005 * cycle,
             "v(ptper)": np.full(time.shape, period), "v(plead)": np.full(time.shape, float(lead))}
    levels = agreement.decided_y2(waves, window)
    assert np.allclose(levels, 0.01 * (np.arange(lead + window) - 1), atol=1e-9)


def test_decided_y2_short_record_fails():
    period = 100e-9
    time = np.arange(0, 3 * period, period / 40)
    waves = {"time": time, "v(xdut.y2p)": np.full(time.shape, 0.9), "v(xdut.y2n)": np.full(time.shape, 0.9),
             "v(ptper)": np.full(time.shape, period), "v(plead)": np.full(time.shape, 2.0)}
    with pytest.raises(measure.WaveError):
        agreement.decided_y2(waves, 4)


@pytest.mark.parametrize("loop_mv, used", [(6.0, 6e-3), (0.1, 0.22e-3)])
def test_model_takes_the_larger_hysteresis(monkeypatch, loop_mv, used):
    taken = {}

    def judged(params, capacitors):
        taken.update(params)
        return {"sndr_db": 58.0}

    monkeypatch.setattr(agreement.characterise, "characterise",
                        lambda env: ({"comparator_hysteresis_v": 0.22e-3}, {}))
    monkeypatch.setattr(agreement.run, "judged", judged)
    figures = agreement.in_loop_model({}, {}, loop_mv)
    assert taken["comparator_hysteresis_v"] == pytest.approx(used)
    assert figures["comparator_hysteresis_v"] == pytest.approx(used)


def test_main_fails_outside_a_command_bench(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main() == 1
    assert "not set" in capsys.readouterr().err
