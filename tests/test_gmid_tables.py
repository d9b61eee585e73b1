# =============================================================================
# test_gmid_tables.py
# gm/ID table reader and sizing lookup
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import gmid_tables  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_width_known_answer():
    table = gmid_tables.read_table(case("gmid_known.csv"))
    assert gmid_tables.width_for(table, 1, 0.9, 10, 20e-6) == pytest.approx(2.0, rel=1e-9)
    # halfway in gm/ID is the geometric mean in ID/W
    assert gmid_tables.width_for(table, 1, 0.9, 15, 10e-6) == pytest.approx(10 ** 0.5, rel=1e-9)
    assert gmid_tables.width_for(table, 0.15, 0.9, 8, 10e-6) == pytest.approx(1.0, rel=1e-9)


def test_width_out_of_range():
    table = gmid_tables.read_table(case("gmid_known.csv"))
    with pytest.raises(gmid_tables.TableError, match="outside"):
        gmid_tables.width_for(table, 1, 0.9, 30, 1e-6)
    with pytest.raises(gmid_tables.TableError, match="no sweep"):
        gmid_tables.width_for(table, 0.5, 0.9, 10, 1e-6)
    with pytest.raises(gmid_tables.TableError, match="positive"):
        gmid_tables.width_for(table, 1, 0.9, 10, -1e-6)


def test_garbled_tables_fail():
    with pytest.raises(gmid_tables.TableError, match="not numeric"):
        gmid_tables.read_table(case("gmid_garbled.csv"))
    with pytest.raises(gmid_tables.TableError, match="does not rise"):
        gmid_tables.read_table(case("gmid_backwards.csv"))
    with pytest.raises(gmid_tables.TableError, match="missing"):
        gmid_tables.read_table(case("gmid_absent.csv"))
    rising = gmid_tables.read_table(case("gmid_not_falling.csv"))
    with pytest.raises(gmid_tables.TableError, match="does not fall"):
        gmid_tables.width_for(rising, 1, 0.9, 10, 1e-6)


def test_missing_column_fails(tmp_path):
    with open(case("gmid_known.csv")) as handle:
        text = handle.read().replace(",cgg_w_f_per_um", "")
    path = tmp_path / "short.csv"
    path.write_text(text)
    with pytest.raises(gmid_tables.TableError, match="columns"):
        gmid_tables.read_table(path)


def test_lengths_follow_the_cells():
    lengths = gmid_tables.cell_lengths()
    assert set(lengths) == set(gmid_tables.DEVICES)
    assert lengths["pfet_01v8_lvt"] == [0.35]
    assert 1.0 in lengths["nfet_01v8_lvt"] and 0.15 in lengths["nfet_01v8_lvt"]


def test_deck_drives_each_gate_alone():
    text = gmid_tables.deck("pfet_01v8", [0.35, 1.0], "ss", "out.dat")
    assert text.count("sky130_fd_pr__pfet_01v8 w=10.0") == 4
    assert "dc vg 0 -1.62 -0.005" in text and ".temp -40" in text
    assert text.count(" ac 1") == 4 and "parameters_fet_ss.spice" in text
