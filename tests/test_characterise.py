# =============================================================================
# test_characterise.py
# Block figure extraction for the loop model
# =============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import characterise, run  # noqa: E402


def kicked_step(final=0.5, kick=-0.8, slew=1e8, tau=2e-9, start=1e-9, stop=50e-9):
    """Output that kicks at start, slews at slew, then settles with tau."""
    time = np.linspace(0, stop, 20001)
    swing = final - kick
    knee = slew * tau
    slewing = (abs(swing) - knee) / slew
    values = np.full_like(time, kick)
    after = time >= start
    elapsed = time[after] - start
    moving = np.where(elapsed < slewing, kick + np.sign(swing) * slew * elapsed,
                      final - np.sign(swing) * knee * np.exp(-(elapsed - slewing) / tau))
    values[after] = moving
    values[time < start] = 0.0
    return time, values


def test_settling_known_answer():
    time, values = kicked_step()
    tau, slew, kick = characterise.settling(time, values, 0.0, 50e-9)
    assert tau == pytest.approx(2e-9, rel=0.02)
    assert slew == pytest.approx(1e8, rel=0.05)
    assert kick == pytest.approx(1e-9, abs=0.05e-9)


def test_settling_falling_step():
    time, values = kicked_step(final=-0.3, kick=0.6, slew=5e7, tau=4e-9)
    tau, slew, _ = characterise.settling(time, values, 0.0, 50e-9)
    assert tau == pytest.approx(4e-9, rel=0.02)
    assert slew == pytest.approx(5e7, rel=0.05)


def test_settling_without_step_fails():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(characterise.CharacterisationError):
        characterise.settling(time, np.zeros_like(time), 0.0, 50e-9)


def test_windows_pairs_rises_with_falls():
    time = np.arange(100) * 1.0
    phase = np.where((time % 20) >= 10, 1.8, 0.0)
    pairs = characterise.windows(time, phase, 0.9)
    assert pairs[0] == (10.0, 19.0)
    assert len(pairs) == 4


def test_figures_missing_name_fails():
    log = "gain_db = 72.9\nsomething else\n"
    assert characterise.figures(log, ["gain_db"], "ota1") == {"gain_db": 72.9}
    with pytest.raises(characterise.CharacterisationError):
        characterise.figures(log, ["gain_db", "output_noise_v"], "ota1")


def test_ota_deck_keeps_two_copies():
    with open(os.path.join(ROOT, "benches", "ota1.sp")) as handle:
        deck = characterise.ota_deck(handle.read())
    names = {line.split()[0].lower() for line in deck.splitlines()
             if line.split() and line[0].isalpha()}
    assert {"xa", "xna", "xg", "rgp"} <= names
    assert not names & {"xb", "xm", "xc", "xh", "xk"}
    assert "noise v(opa,ona)" in deck


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(characterise.CharacterisationError):
        characterise.environment()


# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_sample_header_switches_mismatch_and_seed():
    with open(case("corner_header.spice")) as handle:
        corner = handle.read()
    header = characterise.sample_header(corner, 7)
    assert ".param MC_MM_SWITCH=1" in header and "MC_MM_SWITCH=0" not in header
    assert ".option seed=7 reltol=1e-4" in header
    assert ".param MC_PR_SWITCH=0" in header and ".temp -40" in header


def test_sample_header_refuses_other_text():
    with open(case("corner_header.spice")) as handle:
        corner = handle.read()
    with pytest.raises(characterise.CharacterisationError):
        characterise.sample_header(corner.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)
    with pytest.raises(characterise.CharacterisationError):
        characterise.sample_header(corner.replace(".option seed=1", ".option"), 7)
    for seed in (0, "7", 2.0):
        with pytest.raises(characterise.CharacterisationError):
            characterise.sample_header(corner, seed)


def test_sample_threshold_known_answer():
    # decisions at -3.5 to 3.5 mV, bit high from 1.5 mV on
    assert characterise.sample_threshold(case("comparator_sample_good.txt")) == \
        pytest.approx(1.0e-3, abs=1e-9)


@pytest.mark.parametrize("name", ["comparator_sample_never_high.txt", "comparator_sample_empty.txt",
                                  "comparator_sample_garbled.txt", "comparator_sample_absent.txt"])
def test_sample_threshold_bad_record_fails(name):
    with pytest.raises(characterise.CharacterisationError):
        characterise.sample_threshold(case(name))


def ramp(threshold, decisions=8, points=20):
    """Clock, bit and input of a rising ramp, deciding at -3.5 mV + 1 mV a cycle."""
    time = np.arange(decisions * points, dtype=float)
    phase = time % points
    clock = np.where(phase < points // 2, 1.8, 0.0)
    differential = (-4.0 + (time + 0.5) / points) * 1e-3
    decided = -3.5e-3 + np.floor(time / points) * 1e-3
    bit = np.where(phase >= points // 2 + 2, decided >= threshold, decided - 1e-3 >= threshold)
    return time, clock, 1.8 * bit, differential


def test_ramp_threshold_both_signs():
    # thresholds of +-0.7 mV read as +-1 mV, the midpoints of their decisions
    assert characterise.ramp_threshold(*ramp(0.7e-3)) == pytest.approx(1.0e-3, abs=1e-9)
    assert characterise.ramp_threshold(*ramp(-0.7e-3)) == pytest.approx(-1.0e-3, abs=1e-9)
    assert characterise.ramp_threshold(*ramp(-2.2e-3)) == pytest.approx(-2.0e-3, abs=1e-9)


def test_ramp_threshold_refuses_bad_records():
    time, clock, bit, differential = ramp(0.7e-3)
    bouncing = bit.copy()
    bouncing[3 * 20 + 12:4 * 20] = 1.8
    garbled = differential.astype(object)
    garbled[5] = "x"
    for record in ((time, clock, bit, -differential),
                   (time, clock, bouncing, differential),
                   (time, clock, np.full_like(bit, 1.8), differential),
                   (time, clock, bit[:-1], differential),
                   (time, clock, bit, garbled),
                   (time[:15], clock[:15], bit[:15], differential[:15])):
        with pytest.raises(characterise.CharacterisationError):
            characterise.ramp_threshold(*record)


def test_offset_spread_known_answer():
    # thresholds 1 to 5 mV: mean 3 mV, sample sigma sqrt(2.5) mV
    sigma = np.sqrt(2.5) * 1e-3
    found = characterise.offset_spread([1e-3, 2e-3, 3e-3, 4e-3, 5e-3], 0.0)
    assert found["comparator_offset_mean_v"] == pytest.approx(-3e-3, rel=1e-9)
    assert found["comparator_offset_sigma_v"] == pytest.approx(sigma, rel=1e-9)
    assert found["comparator_offset_v"] == pytest.approx(3e-3 + 3 * sigma, rel=1e-9)
    assert found["comparator_offset_samples"] == 5


def test_offset_spread_both_signs_and_hysteresis():
    sigma = np.sqrt(2.5) * 1e-3
    found = characterise.offset_spread([-5e-3, -4e-3, -3e-3, -2e-3, -1e-3], 0.0)
    assert found["comparator_offset_mean_v"] == pytest.approx(3e-3, rel=1e-9)
    assert found["comparator_offset_v"] == pytest.approx(3e-3 + 3 * sigma, rel=1e-9)
    # a rising ramp reads half the hysteresis high
    found = characterise.offset_spread([1e-3, 2e-3, 3e-3, 4e-3, 5e-3], 0.4e-3)
    assert found["comparator_offset_mean_v"] == pytest.approx(-2.8e-3, rel=1e-9)
    assert found["comparator_offset_v"] == pytest.approx(2.8e-3 + 3 * sigma, rel=1e-9)


@pytest.mark.parametrize("thresholds, hysteresis", [
    ([1e-3], 0.0),
    ([], 0.0),
    ([1e-3, "2 mV"], 0.0),
    ([1e-3, None], 0.0),
    ([1e-3, float("nan")], 0.0),
    ([1e-3, 2e-3], -1e-4),
    ([1e-3, 2e-3], "none"),
])
def test_offset_spread_bad_samples_fail(thresholds, hysteresis):
    with pytest.raises(characterise.CharacterisationError):
        characterise.offset_spread(thresholds, hysteresis)


def test_worse_offset_sign_is_judged(monkeypatch):
    for plus, minus in ((58.5, 57.7), (57.7, 58.5)):
        figures = {8e-3: {"sndr_db": plus}, -8e-3: {"sndr_db": minus}}
        monkeypatch.setattr(run, "run", lambda params, capacitors, effects:
                            figures[params["comparator_offset_v"]])
        for offset in (8e-3, -8e-3):
            found = run.judged({"comparator_offset_v": offset}, {}, ("comparator",))
            assert found["sndr_db"] == 57.7
            assert (found["sndr_offset_plus_db"], found["sndr_offset_minus_db"]) == (plus, minus)
