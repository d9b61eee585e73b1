# =============================================================================
# test_run_cost.py
# Seconds a cycle from a sign-off run's folders
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import run_cost  # noqa: E402


def make_run(spec, bench, name, seconds, log=True):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (1000, 1000))
    if log:
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_known_seconds_a_cycle(tmp_path):
    make_run(tmp_path, "startup", "tt_speed_1", 302)
    make_run(tmp_path, "startup", "ss_speed_1", 151)
    make_run(tmp_path, "startup", "tt_speed_0", 227)
    costs = run_cost.bench_costs(tmp_path, "startup")
    assert costs[1] == (2, pytest.approx(1.5))
    assert costs[0] == (1, pytest.approx(2.0))


def test_sample_runs_count(tmp_path):
    make_run(tmp_path, "dc", "tt_speed_1_vin_0.3", 288)
    make_run(tmp_path, "dc", "tt_speed_1_vin_0.3_sample_1", 576)
    assert run_cost.bench_costs(tmp_path, "dc")[1] == (2, pytest.approx(1.5))


def test_bad_folders_fail(tmp_path):
    with pytest.raises(run_cost.CostError, match="no such bench folder"):
        run_cost.bench_costs(tmp_path, "dc")
    make_run(tmp_path, "dc", "tt_speed_1_vin_0.3", 288, log=False)
    with pytest.raises(run_cost.CostError, match="no run.log"):
        run_cost.bench_costs(tmp_path, "dc")
    make_run(tmp_path, "overload", "tt_vin_1.2", 120)
    with pytest.raises(run_cost.CostError, match="no speed"):
        run_cost.bench_costs(tmp_path, "overload")
    make_run(tmp_path, "agreement", "tt_speed_0", -5)
    with pytest.raises(run_cost.CostError, match="no later"):
        run_cost.bench_costs(tmp_path, "agreement")
    assert run_cost.main([str(tmp_path)]) == 1
