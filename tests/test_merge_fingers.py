# =============================================================================
# test_merge_fingers.py
# Parallel fingers and MIM units merged from an extraction
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402


def merged_lines():
    with open(CASE) as handle:
        return merge_fingers.reduce_netlist(handle.read()).splitlines()


def words_of(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:] if "=" in word)


def test_fingers_known_answer():
    lines = merged_lines()
    nets, values = words_of(lines, "X0")
    assert nets[1:5] == ["a", "g", "b", "vss"]
    # on terminal a: 1 + 1 + 1 + 3, on b: 2 + 2 + 2 + 2, over four copies
    assert float(values["ad"]) == pytest.approx(1.5)
    assert float(values["as"]) == pytest.approx(2.0)
    assert float(values["pd"]) == pytest.approx(15.0)
    assert float(values["ps"]) == pytest.approx(20.0)
    assert values["m"] == "4" and values["mult"] == "4" and values["w"] == "4"
    _, other = words_of(lines, "X4")
    assert "m" not in other and other["w"] == "2"


def test_units_keep_their_plates():
    lines = merged_lines()
    forward = next(line for line in lines if line.startswith("X5 "))
    assert forward.split()[1:3] == ["a", "b"] and "m=3 mult=3" in forward
    backward = next(line for line in lines if line.startswith("X8 "))
    assert backward.split()[1:3] == ["b", "a"] and "m=" not in backward
    assert "C0 a b 1.5e-15" in lines
    assert sum(line.startswith("X") for line in lines) == 4


def test_counts_are_kept():
    with open(CASE) as handle:
        text = handle.read()
    merged = merge_fingers.reduce_netlist(text)
    assert merge_fingers.count(merged, "fet") == merge_fingers.count(text, "fet") == 5
    assert merge_fingers.count(merged, merge_fingers.MIM) == 4


def test_bad_netlists_fail(tmp_path):
    with open(CASE) as handle:
        text = handle.read()
    with pytest.raises(merge_fingers.NetlistError, match="ad is not a number"):
        merge_fingers.reduce_netlist(text.replace("ad=2 pd=20 as=3", "ad=2,0 pd=20 as=3"))
    with pytest.raises(merge_fingers.NetlistError, match="already multiplied"):
        merge_fingers.reduce_netlist(text.replace("w=2 l=1", "w=2 l=1 m=2"))
    with pytest.raises(merge_fingers.NetlistError, match="one complete subcircuit"):
        merge_fingers.reduce_netlist(text.replace(".ends pair", ""))
    with pytest.raises(merge_fingers.NetlistError, match="unknown device"):
        merge_fingers.reduce_netlist(text.replace("C0 a b", "X9 a b res 1k\nC0 a b"))
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
