# =============================================================================
# test_return_ratio.py
# OTA benches' return ratio against a known loop
# =============================================================================

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOP = os.path.join(ROOT, "tests", "cases", "return_ratio_loop.sp")

# the values of tests/cases/return_ratio_loop.sp
GM1, R1, C1 = 1e-3, 10e3, 0.1e-12
RO, CO, CF, CP, CIN = 1e6, 1e-12, 1e-12, 0.2e-12, 0.8e-12
GM2 = {"tda": 100e-6, "tdb": 200e-6, "tdr": 50e-6}


def formula(bench):
    """The bench's lines that form the differential return ratio."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        lines = [line for line in handle if re.match(r"let (tv|iy|ti|td)[abr] ", line)]
    if len(lines) != 12:
        raise ValueError(f"{bench}: {len(lines)} return-ratio lines, not 12")
    return "".join(lines)


def known(gm2, frequency):
    s = 2j * np.pi * frequency
    z1 = R1 / (1 + s * R1 * C1)
    divider = CF / (CF + CP + CIN)
    zo = 1 / (1 / RO + s * CO + s * CF * (CP + CIN) / (CF + CP + CIN))
    return GM1 * z1 * gm2 * zo * divider


def simulate(circuit, lines, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    data = os.path.join(folder, "loop.txt")
    deck = os.path.join(folder, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(circuit + "\n.control\nset num_threads=1\nset wr_singlescale\n"
                     "ac dec 10 1k 10g\n"
                     + lines + f"wrdata {data} tva tda tdb tdr\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    if not os.path.exists(data):
        raise RuntimeError("ngspice wrote no return ratio")
    table = np.loadtxt(data)
    names = ["tva", "tda", "tdb", "tdr"]
    return table[:, 0], {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


@pytest.mark.parametrize("bench", ["ota1.sp", "ota2.sp"])
def test_return_ratio_matches_known_loop(bench, tmp_path):
    with open(LOOP) as handle:
        circuit = handle.read()
    frequency, vectors = simulate(circuit, formula(bench), str(tmp_path))
    assert frequency.size == 71 and frequency[0] == pytest.approx(1e3)
    for name, gm2 in GM2.items():
        expected = known(gm2, frequency)
        assert np.allclose(vectors[name], expected, rtol=1e-4, atol=0), name
    # the voltage ratio alone reads another loop here, so a bench that lost
    # its current injection would show
    assert np.max(np.abs(vectors["tva"] / known(GM2["tda"], frequency) - 1)) > 0.1


def test_return_ratio_without_current_copy_fails(tmp_path):
    with open(LOOP) as handle:
        circuit = "".join(line for line in handle if not line.startswith(("vxi", "ixi")))
    with pytest.raises(RuntimeError):
        simulate(circuit, formula("ota1.sp"), str(tmp_path))


def test_formula_lines_missing_fail(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("let tda = 1\n")
    with pytest.raises(ValueError):
        formula(os.path.relpath(bench, os.path.join(ROOT, "benches")))
