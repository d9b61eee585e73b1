# =============================================================================
# test_datasheet.py
# Run discovery, worst-case picks and bad inputs of the datasheet
# =============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")

AT_MOST = {"name": "dc_corners", "max": 0.02}
AT_LEAST = {"name": "sndr", "min": 58}


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_build_folder_fails(tmp_path):
    result = run_script("--build", str(tmp_path / "signoff"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "run the sign-off first" in result.stderr
    assert not os.path.exists(tmp_path / "datasheet.rst")


def test_missing_report_fails(tmp_path):
    (tmp_path / "signoff" / "jasrez").mkdir(parents=True)
    result = run_script("--build", str(tmp_path / "signoff"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "report.json" in result.stderr and "run the sign-off first" in result.stderr


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(os.path.join(CASES, "datasheet_values_garbled.csv"))

    build = tmp_path / "signoff"
    for name in datasheet.CONFIGURATIONS:
        (build / name / "spec").mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "datasheet_report.json"), build / name / "report.json")
        shutil.copy(os.path.join(CASES, "datasheet_values_garbled.csv"),
                    build / name / "spec" / "values.csv")
    result = run_script("--build", str(build), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "values.csv:3" in result.stderr and "not a number" in result.stderr


def test_good_values_read():
    values = datasheet.read_values(os.path.join(CASES, "datasheet_values.csv"))
    assert [entry["value"] for entry in values] == [0.0046875, 0.0125, 0.034375, 58.372]
    assert values[3]["where"] == "tt speed=1.0"


# -----------------------------------------------------------------------------
# Bench deck parameters
# -----------------------------------------------------------------------------

DECK = os.path.join(CASES, "datasheet_deck.sp")


def test_deck_parameter_known_answers():
    assert datasheet.deck_parameter(DECK, "tramp") == pytest.approx(5e-6, rel=1e-12)
    assert datasheet.deck_parameter(DECK, "tbig") == pytest.approx(2e6, rel=1e-12)
    assert datasheet.deck_parameter(DECK, "tneg") == pytest.approx(-3.3e-5, rel=1e-12)


def test_deck_parameter_expression_fails():
    with pytest.raises(datasheet.DatasheetError, match="datasheet_deck.sp:7.*not a plain"):
        datasheet.deck_parameter(DECK, "tper")


def test_deck_parameter_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no .param tstop"):
        datasheet.deck_parameter(DECK, "tstop")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.deck_parameter(str(tmp_path / "startup.sp"), "tramp")


# -----------------------------------------------------------------------------
# Min, typ and max
# -----------------------------------------------------------------------------

def test_pick_in_both_orders():
    entries = [("ss speed=1", 5.0), ("tt speed=1", 2.0), ("ff speed=1", 1.0)]
    for order in (entries, entries[::-1]):
        assert datasheet.pick(order, AT_MOST) == (1.0, 2.0, 5.0)


def test_pick_typical_takes_the_worse_of_several():
    entries = [("tt speed=0", 3.0), ("tt speed=1", 2.0), ("ss speed=1", 4.0)]
    for order in (entries, entries[::-1]):
        assert datasheet.pick(order, AT_MOST) == (2.0, 3.0, 4.0)
        assert datasheet.pick(order, AT_LEAST) == (2.0, 2.0, 4.0)


def test_pick_without_typical():
    assert datasheet.pick([("ss speed=1", 4.0), ("ff speed=0", 6.0)], AT_MOST) == (4.0, None, 6.0)
    assert datasheet.pick([], AT_MOST) == (None, None, None)


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def test_folder_and_place_agree():
    corners = ["tt", "ss", "ff"]
    assert datasheet.parse_folder("tt_speed_1.0", corners) == ("tt", {"speed": 1.0})
    assert datasheet.parse_where("tt speed=1") == ("tt", {"speed": 1.0})
    assert (datasheet.parse_folder("tt_speed_1_vin_-0.3_sample_3", corners)
            == datasheet.parse_where("tt speed=1 vin=-0.3 sample 3"))
    assert datasheet.parse_folder("ss_speed_1_temp_-40", corners) == ("ss", {"speed": 1.0, "temp": -40.0})
    assert datasheet.parse_folder("notes", corners) is None


def test_place_of_a_statistic():
    assert datasheet.parse_where("ss speed=1, 3sigma of 12 samples") == \
        ("ss", {"speed": 1.0, "3sigma": 12.0})
    with pytest.raises(datasheet.DatasheetError, match="is not a number"):
        datasheet.parse_where("ss speed=fast, 3sigma of 12 samples")


# -----------------------------------------------------------------------------
# Offset and gain error
# -----------------------------------------------------------------------------

def test_offset_and_gain_known_answer():
    offset, gain = datasheet.offset_and_gain(0.3125, -0.2875, 0.3)
    assert offset == pytest.approx(0.0125) and gain == pytest.approx(0.0)
    offset, gain = datasheet.offset_and_gain(0.33, -0.33, 0.3)
    assert offset == pytest.approx(0.0) and gain == pytest.approx(0.1)
    offset, gain = datasheet.offset_and_gain(0.2875, -0.3125, 0.3)
    assert offset == pytest.approx(-0.0125) and gain == pytest.approx(0.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_and_gain(0.3, -0.3, 0.0)


class OneSignSheet:
    """A run whose sample 1 has only its +0.3 FS reading."""

    def __init__(self, folder):
        self.runs = {"jasrez": datasheet.Runs(str(folder), ["tt"])}

    def entries(self, configuration, name):
        return [{"row": name, "where": "tt speed=1 vin=0.3 sample 1", "value": 0.0125}]


def test_offset_needs_both_signs(tmp_path):
    run = tmp_path / "spec" / "dc" / "tt_speed_1_vin_0.3_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text("reading_fs = 0.3125\n")
    (run / "cells.spice").write_text("* int1, extracted by the project\n")
    with pytest.raises(datasheet.DatasheetError, match="not both signs"):
        datasheet.offset_rows(OneSignSheet(tmp_path))
    (run / "post.log").write_text("reading = 0.3125\n")
    with pytest.raises(datasheet.DatasheetError, match="no reading_fs"):
        datasheet.offset_rows(OneSignSheet(tmp_path))
