# =============================================================================
# test_fitted.py
# The loop fitted to a record: known coefficients back, the netlist's loop
# bit for bit, and records that cannot be fitted
# =============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import fitted, loop, netlist, run, sndr, study  # noqa: E402

CELLS = os.path.join(ROOT, "cells")


@pytest.fixture(scope="module")
def design():
    return netlist.read_capacitors(CELLS)


def loop_record(capacitors, length=2048, scale=None):
    """Ideal loop records with the netlist's feedthrough; scale multiplies a coefficient."""
    actual = dict(capacitors)
    for key, factor in (scale or {}).items():
        actual[key] *= factor
    x = run.tone(length, 7, 0.4)
    v, y1, y2 = loop.simulate(x, None, actual, 0, (0.01, -0.02, 1), ())
    return x, v, y1, y2


def test_netlist_loop_bit_for_bit(design):
    # the nominal coefficients run the loop of model/loop.py exactly
    design = dict(design, f=3.8e-4)
    bins = sndr.Bins(4096, 21)
    for index in (0, 1, 2):
        x = run.study_input(index, bins)
        expected, _, _ = loop.simulate(x, None, design, 0, run.start_state(index), ())
        bits = fitted.simulate(x, fitted.nominal(design), run.start_state(index))
        assert np.array_equal(bits, expected)


def test_fit_gives_the_coefficients_back(design):
    # a DAC feedthrough as the extracted INT1 has it (the schematic has none)
    design = dict(design, f=3.8e-4)
    coefficients = fitted.fit(*loop_record(design))
    for key, value in fitted.nominal(design).items():
        assert coefficients[key] == pytest.approx(value, abs=1e-9), key
    assert coefficients["kv"] < 0 and coefficients["mv"] < 0
    assert coefficients["int1_left_rms_v"] < 1e-12


def test_fit_sees_a_doubled_input_coefficient(design):
    coefficients = fitted.fit(*loop_record(design, scale={"b": 2.0}))
    assert coefficients["kx"] == pytest.approx(2 * design["b"], rel=1e-9)
    assert coefficients["mc"] == pytest.approx(design["c"], rel=1e-9)


def test_garbled_records_fail(design, tmp_path):
    x, v, y1, y2 = loop_record(design)
    with pytest.raises(fitted.FitError, match="bits"):
        fitted.fit(x, np.where(v > 0, 1.0, 0.0), y1, y2)
    bad = y2.copy()
    bad[10] = np.nan
    with pytest.raises(fitted.FitError, match="not a number"):
        fitted.fit(x, v, y1, bad)
    with pytest.raises(fitted.FitError, match="one length"):
        fitted.fit(x, v, y1[:-1], y2)
    with pytest.raises(fitted.FitError, match="fewer than"):
        fitted.fit(x[:20], v[:20], y1[:20], y2[:20])
    with pytest.raises(fitted.FitError, match="lack"):
        fitted.simulate(x, {"kx": 0.1}, (0.0, 0.0, 1))

    path = tmp_path / "cycles.txt"
    np.savetxt(path, np.column_stack((x, v, y1, y2)), header="x v y1 y2")
    assert np.array_equal(fitted.read_cycles(path, 1000)[1], v[-1000:])
    with pytest.raises(fitted.FitError, match="fewer than the record"):
        fitted.read_cycles(path, x.size + 1)
    np.savetxt(path, np.column_stack((x, v, y1)))
    with pytest.raises(fitted.FitError, match="columns"):
        fitted.read_cycles(path, 100)
    path.write_text("# x v y1 y2\n0.1 1 0.2 zero\n")
    with pytest.raises(fitted.FitError):
        fitted.read_cycles(path, 1)
    with pytest.raises(fitted.FitError):
        fitted.read_cycles(tmp_path / "none.txt", 1)


def test_study_of_a_fitted_record(design, tmp_path, capsys):
    # the fitted loop of an ideal record reads as the ideal loop's study
    x, v, y1, y2 = loop_record(design, length=4096 + 64)
    path = tmp_path / "cycles.txt"
    np.savetxt(path, np.column_stack((x, v, y1, y2)), header="x v y1 y2")
    common = ["--netlist", CELLS, "--states", "20", "--length", "4096", "--tone", "21"]
    assert study.main(common + ["--fitted", str(path), "--record-sndr", "0"]) == 0
    fit_lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert study.main(common + ["--ideal"]) == 0
    ideal_lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert fit_lines["sndr_mean_db"] == ideal_lines["sndr_mean_db"]
    assert float(fit_lines["fitted_kx"]) == pytest.approx(design["b"], rel=1e-6)
    assert fit_lines["share_at_or_below_record"] == "0.0000"
    # a truncated cycles file fails the study
    np.savetxt(path, np.column_stack((x, v, y1, y2))[:100])
    assert study.main(common + ["--fitted", str(path)]) == 1
    assert study.main(common + ["--fitted", str(path), "--ideal"]) == 1
