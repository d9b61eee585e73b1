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

from model import characterise  # noqa: E402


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
