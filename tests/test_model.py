# =============================================================================
# test_model.py
# Netlist reader, ideal loop figures and block effects
# =============================================================================

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import loop, netlist, run, sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = os.path.join(ROOT, "cells")

# Block figures near the budgets at fast speed; each test exaggerates one.
TYPICAL = {
    "period_s":                100e-9,
    "settle_time_s":           45e-9,
    "ota1_dc_gain":            3162.0,
    "ota1_tau_s":              3.1e-9,
    "ota1_slew_v_per_s":       5.4e7,
    "ota1_limit_v":            1.0,
    "ota2_dc_gain":            1000.0,
    "ota2_tau_s":              5.0e-9,
    "ota2_slew_v_per_s":       3.0e7,
    "ota2_limit_v":            1.0,
    "comparator_offset_v":     5e-3,
    "comparator_hysteresis_v": 1e-3,
    "int1_noise_v2":           1.3e-7,
    "int2_noise_v2":           1.0e-7,
}


def params(**changes):
    result = dict(TYPICAL)
    result.update(changes)
    return result


@pytest.fixture(scope="module")
def design():
    return netlist.read_capacitors(CELLS)


@pytest.fixture(scope="module")
def ideal_records(design):
    return [bits for bits, _, _ in run.run_records(TYPICAL, design, range(run.RECORDS), ())]


def one_record(design, effects, index=0, **changes):
    bits, _, _ = loop.simulate(run.tone(), params(**changes), design, run.noise_seed(index),
                               run.start_state(index), effects)
    return sndr.sndr_db(bits)


# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

def test_reader_known_capacitors():
    caps = netlist.read_capacitors(os.path.join(CASES, "model_loop.spice"))
    femto = {name: caps[name] * 1e15 for name in netlist.CAPACITORS}
    assert femto == pytest.approx({"Ci1": 1000, "Cs1": 300, "Cd1": 200, "Cg": 10, "Ci2": 400,
                                   "Cs2": 200, "Cd2": 100, "Ca": 50, "Cb": 60}, rel=1e-9)
    coefficients = {name: caps[name] for name in ("a", "b", "g", "c", "d", "detector_threshold_v")}
    assert coefficients == pytest.approx({"a": 0.2, "b": 0.3, "g": 0.01, "c": 0.5, "d": 0.25,
                                          "detector_threshold_v": 1.2}, rel=1e-9)


def test_reader_flat_extracted_int1():
    loop_caps = netlist.read_capacitors(os.path.join(CASES, "model_loop.spice"))
    flat_caps = netlist.read_capacitors(os.path.join(CASES, "model_loop_flat.spice"))
    femto = {name: flat_caps[name] * 1e15 for name in netlist.CAPACITORS}
    expected = {name: loop_caps[name] * 1e15 for name in netlist.CAPACITORS}
    expected["Ci1"] += 0.4
    expected["Cs1"] += 2.1
    assert femto == pytest.approx(expected, rel=1e-9)
    assert flat_caps["b"] == pytest.approx(302.1 / 1000.4, rel=1e-9)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reader_follows_the_placed_instances():
    schematic = read_case("model_loop.spice")
    flat = read_case("model_loop_flat.spice")
    flat_int1 = flat[flat.index(".subckt int1 "):flat.index(".ends int1") + len(".ends int1")]
    # a doubled Cg in the extraction is read, not the schematic's array beside it
    doubled = flat_int1
    for side in "pn":
        doubled = doubled.replace(f"XCg{side}   xnet_top{side}",
                                  f"XCg{side}2  xnet_top{side} xnet_bg{side} sky130_fd_pr__cap_mim_m3_1 "
                                  f"w=1.85 l=2.35\nXCg{side}   xnet_top{side}")
    beside = flat.replace(flat_int1, doubled) + schematic[schematic.index(".SUBCKT int1_array"):
                                                          schematic.index(".ENDS int1_array") + 16]
    assert netlist.parse_capacitors(beside)["Cg"] * 1e15 == pytest.approx(20, rel=1e-9)
    # a MIM in a subcircuit that nothing places is not read
    unplaced = schematic + ".subckt spare a b\nXC a b sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n.ends spare\n"
    assert netlist.parse_capacitors(unplaced)["Cg"] * 1e15 == pytest.approx(10, rel=1e-9)
    # flat nets without the instance prefix are not the network's plates
    with pytest.raises(netlist.NetlistError, match="no Cs1 between xint1_xnet_topp and xint1_xnet_bsp"):
        netlist.parse_capacitors(flat.replace("xnet_", ""))


def test_reader_flat_extracted_int2():
    caps = netlist.read_capacitors(os.path.join(CASES, "model_int2_flat.spice"))
    femto = {name: caps[name] * 1e15 for name in ("Ci1", "Cs1", "Ci2", "Cs2", "Cd2")}
    assert femto == pytest.approx({"Ci1": 1000, "Cs1": 300, "Ci2": 400.8, "Cs2": 201.2, "Cd2": 100},
                                  rel=1e-9)
    assert caps["c"] == pytest.approx(201.2 / 400.8, rel=1e-9)
    assert caps["d"] == pytest.approx(100 / 400.8, rel=1e-9)
    # the wiring from a DAC plate to a summing node of INT2 is not INT1's feedthrough
    assert caps["Cf1"] == 0.0


def test_reader_conflicting_duplicate_fails():
    flat = read_case("model_int2_flat.spice")
    flat_int2 = flat[flat.index(".subckt int2 "):flat.index(".ends int2") + len(".ends int2")]
    # the schematic INT2 after its flat extraction under one name
    schematic = read_case("model_loop.spice")
    schematic_int2 = schematic[schematic.index(".subckt int2 "):schematic.index(".ends int2") + 10]
    network = schematic[schematic.index(".subckt int2_network"):
                        schematic.index(".ends int2_network") + len(".ends int2_network")]
    with pytest.raises(netlist.NetlistError, match="int2 defined twice, with different Ci2, Cs2"):
        netlist.parse_capacitors(flat + "\n" + schematic_int2 + "\n" + network)
    # two extractions whose Cs2 differ, in either order
    other = flat_int2.replace("C2   xnet_topp xnet_bsp 1.2f", "C2   xnet_topp xnet_bsp 2.2f")
    with pytest.raises(netlist.NetlistError, match="int2 defined twice, with different Cs2"):
        netlist.parse_capacitors(flat + "\n" + other)
    with pytest.raises(netlist.NetlistError, match="int2 defined twice, with different Cs2"):
        netlist.parse_capacitors(flat.replace(flat_int2, other) + "\n" + flat_int2)
    # a later definition that differs off the plates is ignored, as ngspice ignores it
    spare = flat_int2.replace("X8   xnet_topp", "X9   vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                              "X8   xnet_topp")
    assert netlist.parse_capacitors(flat + "\n" + spare)["Cs2"] * 1e15 == pytest.approx(201.2, rel=1e-9)
    # the same extraction twice reads once
    assert netlist.parse_capacitors(flat + "\n" + flat_int2)["Cs2"] * 1e15 == \
        pytest.approx(201.2, rel=1e-9)


def test_reader_lone_block_with_fill():
    # the flat INT2 of the case with the project's ports, read alone
    flat = read_case("model_int2_flat.spice")
    body = flat[flat.index("\n", flat.index(".subckt int2 ")):flat.index(".ends int2") + len(".ends int2")]
    ports = netlist.subcircuits(netlist.read_text(netlist.CELLS))["int2"][0]
    lone = f".subckt int2 {' '.join(ports)}" + body
    with pytest.raises(netlist.NetlistError, match=r"no Ci1 .*xint1 \(int1\)"):
        netlist.parse_capacitors(lone)
    caps = netlist.parse_capacitors(lone, fill=True)
    assert caps["Ci2"] * 1e15 == pytest.approx(400.8, rel=1e-9)
    assert caps["b"] == pytest.approx(37 / 311, rel=1e-9)


def test_report_gain_and_coupling():
    # b = 302.1, a = 200 and g = 10 over Ci1, 4 fF net crossed coupling
    caps = netlist.read_capacitors(os.path.join(CASES, "model_loop_flat.spice"))
    lines = dict(line.split(" = ") for line in run.report(
        {"y1_peak_v": 0.3, "y2_peak_v": 0.4, "resets": 0}, TYPICAL, caps, False).splitlines())
    assert float(lines["int1_dc_gain"]) == pytest.approx(302.1 / 210, rel=1e-6)
    assert float(lines["dac_coupling_ff"]) == pytest.approx(4.0, rel=1e-6)


def test_reader_dac_feedthrough():
    # 3 fF crossed and 1 fF direct a side: f = 0.25 V x 4 fF / 1000.4 fF
    flat = read_case("model_loop_flat.spice")
    caps = netlist.parse_capacitors(flat)
    assert caps["Cf1"] * 1e15 == pytest.approx(4.0, rel=1e-9)
    assert caps["f"] == pytest.approx(0.25 * 4.0 / 1000.4, rel=1e-9)
    # crossed and direct pairs swapped: the sign turns
    swapped = (flat.replace("Cw7 xnet_bdp sumn", "Cw7 xnet_bdp sump")
               .replace("Cw8 sump xnet_bdn", "Cw8 sumn xnet_bdn")
               .replace("Cw9 xnet_bdp sump", "Cw9 xnet_bdp sumn")
               .replace("Cw10 xnet_bdn sumn", "Cw10 xnet_bdn sump"))
    assert netlist.parse_capacitors(swapped)["f"] == pytest.approx(-0.25 * 4.0 / 1000.4, rel=1e-9)
    # the schematic's array has no wiring: no feedthrough
    assert netlist.read_capacitors(os.path.join(CASES, "model_loop.spice"))["f"] == 0.0


def test_reader_project_cells(design):
    assert design["a"] == pytest.approx(36 / 311, rel=1e-9)
    assert design["b"] == pytest.approx(37 / 311, rel=1e-9)
    assert design["g"] == pytest.approx(1 / 311, rel=1e-9)
    assert design["c"] == pytest.approx(1.0, rel=1e-9)
    assert design["d"] == pytest.approx(0.25, rel=2e-3)
    assert design["Ci1"] == pytest.approx(311 * 2e-15 * 2.9 ** 2, rel=1e-9)


def test_reader_bad_netlists():
    with pytest.raises(netlist.NetlistError, match=r"no Ci1 .*xint1 \(int1\)"):
        netlist.read_capacitors(os.path.join(CASES, "model_no_int1.spice"))
    with pytest.raises(netlist.NetlistError, match="unparsable w=1,85"):
        netlist.read_capacitors(os.path.join(CASES, "model_garbled_width.spice"))
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.read_capacitors(os.path.join(CASES, "model_absent.spice"))

    with open(os.path.join(CASES, "model_loop.spice")) as handle:
        text = handle.read()
    lopsided = text.replace("XCgn   topn bgn sky130_fd_pr__cap_mim_m3_1 w=1.85 l=2.35",
                            "XCgn   topn bgn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=2.35")
    with pytest.raises(netlist.NetlistError, match="Cg between xint1_xnet_topn and xint1_xnet_bgn"):
        netlist.parse_capacitors(lopsided)
    no_cd2 = text.replace("XCdp   topp bdp  ", "XCdp   topp bdx  ")
    with pytest.raises(netlist.NetlistError, match="no Cd2 between xint2_xnet_topp and xint2_xnet_bdp"):
        netlist.parse_capacitors(no_cd2)


# -----------------------------------------------------------------------------
# Ideal loop
# -----------------------------------------------------------------------------

def test_ideal_loop_sqnr(ideal_records):
    # Measured: 58.49 dB averaged, records 58.08 to 58.89 dB (mean 58.50 dB).
    # A doubled g reads 55.25 dB, outside the 1 dB tolerance.
    values = sndr.record_sndrs(ideal_records)
    assert sndr.averaged_sndr_db(ideal_records) == pytest.approx(58.5, abs=1.0)
    assert np.mean(values) == pytest.approx(58.5, abs=1.0)
    assert 57.0 < min(values) and max(values) < 60.0


def test_doubled_cg_costs_3_db(design, ideal_records):
    doubled = netlist.coefficients(dict(design, Cg=2 * design["Cg"]))
    assert doubled["g"] == pytest.approx(2 / 311)
    records = [bits for bits, _, _ in run.run_records(TYPICAL, doubled, range(run.RECORDS), ())]
    loss = sndr.averaged_sndr_db(ideal_records) - sndr.averaged_sndr_db(records)
    assert loss == pytest.approx(3.2, abs=0.7)
    assert sndr.averaged_sndr_db(records) == pytest.approx(55.3, abs=0.7)


def test_ideal_loop_equations(design):
    x = run.tone()[:64]
    bits, y1, y2 = loop.simulate(x, TYPICAL, design, 1, (0.05, -0.02, 1), ())
    a, b, g, c, d = (design[name] for name in "abgcd")
    assert np.array_equal(bits, np.where(y2 >= 0, 1.0, -1.0))
    assert np.allclose(y1[1:], y1[:-1] + b * x[:-1] - a * bits[:-1] - g * y2[:-1], atol=1e-15)
    assert np.allclose(y2[1:], y2[:-1] + c * y1[:-1] - d * bits[:-1], atol=1e-15)


def test_dac_feedthrough_in_the_loop(design):
    # y1 at the end of phi1 carries f v; INT2 samples it there, which is the
    # loop without feedthrough and with d - c f, and the state keeps none of it
    x = run.tone()[:200]
    fed = dict(design, f=0.01)
    bits, y1, y2 = loop.simulate(x, TYPICAL, fed, 1, (0.05, -0.02, 1), ())
    plain = dict(design, f=0.0, d=design["d"] - design["c"] * 0.01)
    bits0, y10, y20 = loop.simulate(x, TYPICAL, plain, 1, (0.05, -0.02, 1), ())
    assert np.array_equal(bits, bits0)
    assert np.allclose(y2, y20, atol=1e-15)
    assert np.allclose(y1 - y10, 0.01 * bits, atol=1e-15)
    with pytest.raises(loop.ModelError, match="finite f"):
        loop.simulate(x, TYPICAL, {k: v for k, v in design.items() if k != "f"}, 1)


def test_agreement_residual_with_feedthrough(design):
    # transistor records made by the loop equations with f = 0.4 mV: the
    # residual vanishes with f read right, and is f times the RMS change of
    # v with f left out or of the wrong sign doubled
    from model import agreement
    fed = dict(design, f=4e-4)
    lead = 8
    count = lead + agreement.WINDOW
    x = 0.3 * np.sin(2 * np.pi * 3 * np.arange(count) / count)
    v, y1, y2 = loop.simulate(x, None, fed, 0, (0.0, 0.0, 1), loop.NETLIST_EFFECTS)
    window = np.arange(lead, count - 1)
    change_v = agreement.rms(v[window + 1] - v[window])
    right = agreement.agreement(lead, x, v, y1, y2, fed)
    assert right["int1_residual_mv"] < 1e-9
    assert right["int1_feedthrough_mv"] == pytest.approx(0.4)
    assert right["int1_rms_error_pct"] < 1e-6
    left_out = agreement.agreement(lead, x, v, y1, y2, dict(fed, f=0.0))
    assert left_out["int1_residual_mv"] == pytest.approx(0.4 * change_v, rel=1e-6)
    wrong_sign = agreement.agreement(lead, x, v, y1, y2, dict(fed, f=-4e-4))
    assert wrong_sign["int1_residual_mv"] == pytest.approx(0.8 * change_v, rel=1e-6)


def test_forced_bits_are_honoured(design):
    forced = np.random.default_rng(3).choice([-1.0, 1.0], 200)
    x = np.zeros(200)
    bits, y1, y2 = loop.simulate(x, TYPICAL, design, 1, (0.0, 0.0, 1), (), forced_bits=forced)
    assert np.array_equal(bits, forced)
    assert np.allclose(y2[1:], y2[:-1] + y1[:-1] - design["d"] * forced[:-1], atol=1e-15)
    with pytest.raises(loop.ModelError, match="forced bits"):
        loop.simulate(x, TYPICAL, design, 1, (0.0, 0.0, 1), (), forced_bits=(forced > 0))
    with pytest.raises(loop.ModelError, match="forced bits"):
        loop.simulate(x, TYPICAL, design, 1, (0.0, 0.0, 1), (), forced_bits=forced[:-1])


# -----------------------------------------------------------------------------
# Block effects, one at a time
# -----------------------------------------------------------------------------

def test_finite_gain_step(design):
    # One step from y1 = 0.3 V, y2 = 0.1 V with the bit at -1 and no input
    a, g, c, d = (design[name] for name in "agcd")
    gain1, gain2 = 30.0, 20.0
    mu1 = 1 + (1 + (design["Cs1"] + design["Cd1"] + design["Cg"]) / design["Ci1"]) / gain1
    mu2 = 1 + (1 + (design["Cs2"] + design["Cd2"]) / design["Ci2"]) / gain2
    expected1 = ((1 + 1 / gain1) * 0.3 + a - g * 0.1) / mu1
    expected2 = ((1 + 1 / gain2) * 0.1 + c * 0.3 + d) / mu2
    forced = np.array([-1.0, -1.0])
    start = (0.3, 0.1, 1)
    _, ideal1, ideal2 = loop.simulate(np.zeros(2), TYPICAL, design, 1, start, (), forced)
    _, leaky1, leaky2 = loop.simulate(np.zeros(2), params(ota1_dc_gain=gain1, ota2_dc_gain=gain2),
                                      design, 1, start, ("finite_gain",), forced)
    assert ideal1[1] == pytest.approx(0.3 + a - g * 0.1)
    assert ideal2[1] == pytest.approx(0.1 + c * 0.3 + d)
    assert leaky1[1] == pytest.approx(expected1, rel=1e-12)
    assert leaky2[1] == pytest.approx(expected2, rel=1e-12)
    assert leaky1[1] < ideal1[1] - 0.003 and leaky2[1] < ideal2[1] - 0.01


def test_settling_matches_slew_limited_pole():
    # Euler integration of dy/dt = clip((D - y) / tau, -SR, SR): linear, slew
    # then linear, and slew throughout
    tau, time = 10e-9, 45e-9
    steps = 20000
    for step, slew in ((0.1, 1e9), (-0.1, 1e9), (0.25, 5e6), (-0.25, 5e6), (0.25, 2e6), (-0.25, 2e6)):
        y = 0.0
        for _ in range(steps):
            y += min(max((step - y) / tau, -slew), slew) * time / steps
        assert loop.settled_step(step, tau, slew, time) == pytest.approx(y, abs=2e-5), (step, slew)
    assert loop.settled_step(0.1, time, 1e12, time) == pytest.approx(0.1 * (1 - math.exp(-1)))


def test_settling_loses_step_and_sndr(design):
    slow = {"ota1_tau_s": 45e-9, "ota2_tau_s": 22.5e-9}
    forced = np.array([-1.0, -1.0])
    _, y1, y2 = loop.simulate(np.zeros(2), params(**slow), design, 1, (0.0, 0.0, 1),
                              ("settling",), forced)
    assert y1[1] == pytest.approx(design["a"] * (1 - math.exp(-1)), rel=1e-9)
    assert y2[1] == pytest.approx(design["d"] * (1 - math.exp(-2)), rel=1e-9)
    # Measured: 58.82 dB ideal, 52.11 dB with tau equal to the settle time
    assert one_record(design, ("settling",), **slow) < one_record(design, ()) - 3.0


def test_clipping_holds_both_states(design):
    x = run.tone()[:4096]
    clipped = params(ota1_limit_v=0.15, ota2_limit_v=0.25)
    _, y1, y2 = loop.simulate(x, clipped, design, 1, run.start_state(0), ("clipping",))
    _, free1, free2 = loop.simulate(x, clipped, design, 1, run.start_state(0), ())
    assert np.max(np.abs(y1)) == 0.15 and np.max(np.abs(y2)) == 0.25
    assert np.max(np.abs(free1)) > 0.25 and np.max(np.abs(free2)) > 0.4


def test_overload_reset(design):
    threshold = design["detector_threshold_v"]
    for level in (1.2, -1.2):
        x = np.full(300, level)
        _, y1, y2 = loop.simulate(x, TYPICAL, design, 1, (0.0, 0.0, 1), ("overload_reset",))
        fired = np.flatnonzero(np.abs(y2[:-1]) > threshold)
        assert len(fired) > 10
        assert np.all(y1[fired + 1] == 0) and np.all(y2[fired + 1] == 0)
        _, _, free2 = loop.simulate(x, TYPICAL, design, 1, (0.0, 0.0, 1), ())
        assert np.max(np.abs(free2)) > 5 and np.max(np.abs(y2)) < threshold + 0.5

    # Never fires for a sine of 0.8 FS peak
    tone = 0.8 * np.sin(2 * np.pi * 341 * np.arange(8192) / 65536 + run.PHASE)
    with_reset = loop.simulate(tone, TYPICAL, design, 1, (0.0, 0.0, 1), ("overload_reset",))
    without = loop.simulate(tone, TYPICAL, design, 1, (0.0, 0.0, 1), ())
    assert np.array_equal(with_reset[2], without[2])


def test_comparator_offset_and_hysteresis(design):
    x = np.zeros(4096)
    start = (0.05, -0.03, 1)
    _, _, ideal2 = loop.simulate(x, TYPICAL, design, 1, start, ())
    _, _, offset2 = loop.simulate(x, params(comparator_offset_v=0.2), design, 1, start, ("comparator",))
    assert abs(np.mean(ideal2)) < 0.01
    assert np.mean(offset2) == pytest.approx(-0.2, abs=0.02)

    ideal_bits, _, _ = loop.simulate(x, TYPICAL, design, 1, start, ())
    sticky_bits, _, _ = loop.simulate(x, params(comparator_hysteresis_v=0.3), design, 1, start,
                                      ("comparator",))
    assert np.count_nonzero(np.diff(sticky_bits)) < 0.5 * np.count_nonzero(np.diff(ideal_bits))


def test_int1_noise_known_answer(design):
    # White noise at the input sums with the quantization noise of the same
    # record; 1015 of 32768 bins are noise bins. Measured error 0.16 dB (one
    # sigma over twelve start states).
    variance = 32 * 0.125 / 10 ** 4.5
    noise_only = 10 * math.log10(0.5 ** 2 * 65536 / (4 * 1015 * variance))
    quiet = one_record(design, ())
    expected = -10 * math.log10(10 ** (-quiet / 10) + 10 ** (-noise_only / 10))
    noisy = one_record(design, ("noise",), int1_noise_v2=variance)
    assert noisy == pytest.approx(expected, abs=0.6)


def test_int2_noise_and_seeds(design):
    x = run.tone()[:4096]
    noisy = params(int2_noise_v2=1e-3)
    first = loop.simulate(x, noisy, design, 5, (0.0, 0.0, 1), ("noise",))
    again = loop.simulate(x, noisy, design, 5, (0.0, 0.0, 1), ("noise",))
    other = loop.simulate(x, noisy, design, 6, (0.0, 0.0, 1), ("noise",))
    assert np.array_equal(first[2], again[2])
    assert not np.array_equal(first[2], other[2])
    # Measured: 58.82 dB quiet, 42.60 dB at 1e-3 V^2
    scaled = netlist.coefficients(dict(design, Cs2=design["Cs2"] / 2))
    forced = np.array([1.0, 1.0])
    steps = [loop.simulate(np.zeros(2), noisy, caps, 5, (0.0, 0.0, 1), ("noise",), forced)[2][1]
             + caps["d"] for caps in (design, scaled)]
    assert steps[1] == pytest.approx(steps[0] / 2, rel=1e-9)
    assert one_record(design, ("noise",), int2_noise_v2=1e-3) < one_record(design, ()) - 6.0


# -----------------------------------------------------------------------------
# Parameters and the command line
# -----------------------------------------------------------------------------

def test_bad_parameters_fail(design):
    x = np.zeros(8)
    missing = dict(TYPICAL)
    del missing["ota2_tau_s"]
    with pytest.raises(loop.ModelError, match="missing parameter ota2_tau_s"):
        loop.simulate(x, missing, design, 1)
    with pytest.raises(loop.ModelError, match="not finite"):
        loop.simulate(x, params(ota1_dc_gain=float("nan")), design, 1)
    with pytest.raises(loop.ModelError, match="not a number"):
        loop.simulate(x, params(ota1_limit_v="1.0"), design, 1)
    with pytest.raises(loop.ModelError, match="unknown effect"):
        loop.simulate(x, TYPICAL, design, 1, effects=("slewing",))


def test_command_line(tmp_path, capsys):
    good = tmp_path / "params.json"
    good.write_text(json.dumps(TYPICAL))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(TYPICAL)[:-5])
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps({k: v for k, v in TYPICAL.items() if k != "period_s"}))

    assert run.main(["--params", str(garbled), "--netlist", CELLS]) == 1
    assert run.main(["--params", str(missing), "--netlist", CELLS]) == 1
    assert run.main(["--params", str(tmp_path / "absent.json"), "--netlist", CELLS]) == 1
    assert run.main(["--params", str(good), "--netlist",
                     os.path.join(CASES, "model_no_int1.spice")]) == 1
    errors = capsys.readouterr().err
    assert "not valid JSON" in errors and "missing parameter period_s" in errors
    assert "absent.json" in errors and "no Ci1 between xint1_sumn and y1p" in errors

    assert run.main(["--params", str(good), "--netlist", CELLS, "--ideal"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("sndr_db", "sndr_worst_db", "sndr_best_db", *loop.PARAMETERS, *run.COEFFICIENTS):
        assert name in lines
    assert float(lines["g"]) == pytest.approx(1 / 311, rel=1e-5)
    assert float(lines["int1_dc_gain"]) == pytest.approx(1.0, abs=1e-6)
    assert float(lines["dac_coupling_ff"]) == 0.0
    assert float(lines["sndr_db"]) == pytest.approx(58.42, abs=0.01)
    assert lines["resets"] == "0" and lines["ideal"] == "1"
    assert 0.25 < float(lines["y1_peak_v"]) < 0.4 and 0.4 < float(lines["y2_peak_v"]) < 0.55


def test_short_record_study(design):
    # 4096-sample records of the ideal loop, tone in bin 21, phases drawn per
    # start state: 58.95 dB mean and 1.29 dB sigma over 200 states, so the
    # mean of the first 30 lies within 0.8 dB of it
    bins = sndr.Bins(4096, 21)
    values = np.array(run.study(None, design, range(30), (), bins))
    assert values.mean() == pytest.approx(58.95, abs=0.8)
    assert 0.6 < values.std(ddof=1) < 2.2
    assert len(set(np.round(values, 6))) == 30
