# =============================================================================
# test_measure.py
# Known answers and bad inputs for the bench post script
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 100e-9


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def bitstream_waves(bits, period=PERIOD, points=40):
    """DOUT that holds bits[k] through cycle k, from its rising clock edge."""
    cycles = len(bits)
    time = np.arange(cycles * points + points // 4 + 1) * period / points
    edges = period / 4 + np.arange(cycles) * period
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, cycles - 1)
    dout = 1.8 * np.asarray(bits, dtype=float)[index]
    return time, dout


def step_waves(step, tau, period=PERIOD, points=4000):
    """Eight cycles; y1 makes an exponential step from the rise of phi2 in cycle 6."""
    time = np.linspace(0, period / 4 + 8 * period, 8 * points + 1)
    phase = (time - period / 4) % period
    phi2 = np.where((phase > 0.52 * period) & (phase < 0.98 * period), 1.8, 0.0)
    phi2e = np.where((phase > 0.52 * period) & (phase < 0.97 * period), 1.8, 0.0)
    begin = period / 4 + 6 * period + 0.52 * period
    rise = np.where(time > begin, 1 - np.exp(-(time - begin) / tau), 0.0)
    y1 = 0.05 + step * rise
    return {
        "time": time, "v(y1p)": 0.9 + y1 / 2, "v(y1n)": 0.9 - y1 / 2,
        "v(phi2)": phi2, "v(phi2e)": phi2e,
        "v(ptper)": np.full_like(time, period), "v(pvdd)": np.full_like(time, 1.8),
        "v(pstep)": np.full_like(time, 6.0),
    }


# -----------------------------------------------------------------------------
# DC reading and swing
# -----------------------------------------------------------------------------

def test_dc_reading_known_answer():
    bits = [1] * 166 + [0] * 90
    assert measure.dc_reading(bits) == pytest.approx(2 * 166 / 256 - 1)
    assert measure.dc_reading([0] * 10) == -1.0


def test_dc_figures_window_and_signs():
    rng = np.random.default_rng(7)
    window = [1] * 166 + [0] * 90
    rng.shuffle(window)
    bits = [0] * 64 + window
    time, dout = bitstream_waves(bits)
    y1 = 0.25 * np.sin(2 * np.pi * time / (7 * PERIOD))
    y1[time < 60 * PERIOD] = 0.7
    y2 = -0.4 * np.abs(np.sin(2 * np.pi * time / (5 * PERIOD)))
    figures = measure.dc_figures(time, dout, 0 * time, y1, y2, PERIOD, 0.3, 1.8, 64)
    assert figures["reading_fs"] == pytest.approx(2 * 166 / 256 - 1)
    assert figures["error_fs"] == pytest.approx(abs(2 * 166 / 256 - 1 - 0.3))
    assert figures["int1_peak_v"] == pytest.approx(0.25, abs=2e-3)
    assert figures["int2_peak_v"] == pytest.approx(0.4, abs=2e-3)
    assert figures["resets"] == 0


def test_dc_figures_negative_input():
    bits = [0] * 64 + [1] * 90 + [0] * 166
    time, dout = bitstream_waves(bits)
    flat = np.zeros_like(time)
    figures = measure.dc_figures(time, dout, flat, flat, flat, PERIOD, -0.3, 1.8, 64)
    assert figures["reading_fs"] == pytest.approx(2 * 90 / 256 - 1)
    assert figures["error_fs"] == pytest.approx(abs(2 * 90 / 256 - 1 + 0.3))


def test_dc_resets_counted_in_the_window_only():
    # rst is high through phi2 (the second half of a cycle) of cycles 10, 100
    # and 101, and for 1 ns at the start of cycle 200, between two sampled
    # points, given on a finer time grid of its own; cycle 10 is before the
    # window.
    time, dout = bitstream_waves([1, 0] * 160)
    phase = (time - PERIOD / 4) / PERIOD
    cycle = np.floor(phase)
    in_phi2 = (phase - cycle) >= 0.5
    rst = np.where(np.isin(cycle, [10, 100, 101]) & in_phi2, 1.8, 0.0)
    flat = np.zeros_like(time)
    figures = measure.dc_figures(time, dout, rst, flat, flat, PERIOD, 0.0, 1.8, 64)
    assert figures["resets"] == 2
    fine = np.linspace(0, time[-1], 20 * len(time))
    pulse = np.interp(fine, time, rst)
    glitch = (fine > PERIOD / 4 + 200 * PERIOD + 0.2e-9) & (fine < PERIOD / 4 + 200 * PERIOD + 1.2e-9)
    pulse[glitch] = 1.8
    assert not np.any(np.interp(time, fine, pulse)[np.floor((time - PERIOD / 4) / PERIOD) == 200] > 0.9)
    figures = measure.dc_figures(time, dout, pulse, flat, flat, PERIOD, 0.0, 1.8, 64, rst_time=fine)
    assert figures["resets"] == 3


def test_dc_resets_short_raw_record_fails():
    time, dout = bitstream_waves([1, 0] * 160)
    flat = np.zeros_like(time)
    short = time[time < 300 * PERIOD]
    with pytest.raises(measure.WaveError):
        measure.dc_figures(time, dout, flat, flat, flat, PERIOD, 0.0, 1.8, 64,
                           rst_time=short)


def test_dc_figures_short_record_fails():
    time, dout = bitstream_waves([1, 0] * 100)
    flat = np.zeros_like(time)
    with pytest.raises(measure.WaveError):
        measure.dc_figures(time, dout, flat, flat, flat, PERIOD, 0.0, 1.8, 64)


# -----------------------------------------------------------------------------
# Decimator words
# -----------------------------------------------------------------------------

# Words and DOUT bits of a dc run at tt, fast, +0.3 FS: rst_n released in
# cycle 2, six words from cycle 198 on
WORDS = os.path.join(CASES, "words_good.txt")
BITS = os.path.join(CASES, "words_bits.txt")


def cosim(events, bits=None):
    if bits is None:
        bits = [int(line) for line in open(BITS)]
    time, dout = bitstream_waves(bits)
    return measure.cosim_figures(time, dout, PERIOD, 1.8, len(bits), events)


def edited_words(tmp_path, edit):
    """The known words file with edit(columns) applied to the rows in which valid is high."""
    lines = open(WORDS).read().split("\n")
    for index, line in enumerate(lines):
        parts = line.split()
        if len(parts) == 19 and parts[2] == "1s":
            lines[index] = "    ".join(edit(parts))
    path = tmp_path / "words.txt"
    path.write_text("\n".join(lines))
    return measure.read_events(str(path))


def test_cosim_known_words():
    assert cosim(measure.read_events(WORDS)) == {"cosim_words": 6, "cosim_mismatches": 0}


def test_cosim_changed_word(tmp_path):
    seen = []

    def flip_once(parts):
        if not seen:
            seen.append(parts[0])
            parts[-1] = "1s" if parts[-1] == "0s" else "0s"
        return parts

    assert cosim(edited_words(tmp_path, flip_once)) == {"cosim_words": 6, "cosim_mismatches": 1}


def test_cosim_missing_and_extra_words(tmp_path):
    def drop_last(parts):
        if parts[0].startswith("2.7827"):
            parts[2] = "0s"
        return parts

    assert cosim(edited_words(tmp_path, drop_last)) == {"cosim_words": 5, "cosim_mismatches": 1}
    bits = [int(line) for line in open(BITS)]
    early = bits[16:] + bits[:16]
    assert cosim(measure.read_events(WORDS), early)["cosim_mismatches"] >= 6


def test_cosim_changed_bit():
    bits = [int(line) for line in open(BITS)]
    bits[150] = 1 - bits[150]
    assert cosim(measure.read_events(WORDS), bits)["cosim_mismatches"] >= 1


def test_cosim_unreadable_words_fail(tmp_path):
    with pytest.raises(measure.WaveError, match="unparsed row"):
        measure.read_events(os.path.join(CASES, "words_garbled.txt"))
    with pytest.raises(measure.WaveError, match="missing"):
        measure.read_events(str(tmp_path / "words.txt"))
    with pytest.raises(measure.WaveError, match="data unknown"):
        cosim(edited_words(tmp_path, lambda parts: parts[:-1] + ["Us"]))
    with pytest.raises(measure.WaveError, match="no word"):
        cosim(edited_words(tmp_path, lambda parts: parts[:2] + ["0s"] + parts[3:]))


def test_cosim_message_fails(tmp_path):
    text = open(WORDS).read().replace("**** Messages ****\n", "**** Messages ****\nWARNING: delay\n")
    (tmp_path / "words.txt").write_text(text)
    with pytest.raises(measure.WaveError, match="message"):
        measure.read_events(str(tmp_path / "words.txt"))


def test_cosim_no_word_due_fails():
    bits = [int(line) for line in open(BITS)][:190]
    with pytest.raises(measure.WaveError, match="no word due"):
        cosim(measure.read_events(WORDS), bits)


# -----------------------------------------------------------------------------
# Lead-in
# -----------------------------------------------------------------------------

def lead_in_waves(y1_until=0, y2_until=0, cm_until=0, cycles=20, points=40):
    """Integrators at 0.9 V and a common mode 80 mV off until the given
    cycles, then 0.2 V and on vcm."""
    time = np.arange(cycles * points + points // 4 + 1) * PERIOD / points
    cycle = np.floor((time - PERIOD / 4) / PERIOD)
    y1 = np.where(cycle < y1_until, 0.9, 0.2) * np.sin(2 * np.pi * time / (3 * PERIOD))
    y2 = np.where(cycle < y2_until, -0.9, -0.2) * np.abs(np.sin(2 * np.pi * time / (5 * PERIOD)))
    middle = np.where(cycle < cm_until, 0.98, 0.9)
    return {"time": time, "v(xdut.y1p)": middle + y1 / 2, "v(xdut.y1n)": middle - y1 / 2,
            "v(xdut.y2p)": 0.9 + y2 / 2, "v(xdut.y2n)": 0.9 - y2 / 2,
            "v(vcm)": np.full_like(time, 0.9), "v(ptper)": np.full_like(time, PERIOD)}


def test_lead_in_picks_the_later_integrator_in_both_orders():
    assert measure.require_lead_in(lead_in_waves(y1_until=3, y2_until=9), 16) == 9
    assert measure.require_lead_in(lead_in_waves(y1_until=9, y2_until=3), 16) == 9
    assert measure.require_lead_in(lead_in_waves(), 16) == 0


def test_lead_in_not_settled_fails():
    with pytest.raises(measure.WaveError, match="settled from cycle 13"):
        measure.require_lead_in(lead_in_waves(cm_until=13), 16)
    with pytest.raises(measure.WaveError, match="not settled within its 16-cycle lead-in"):
        measure.require_lead_in(lead_in_waves(y2_until=20), 16)
    assert measure.require_lead_in(lead_in_waves(cm_until=12), 16) == 12


def test_lead_in_envelope_of_a_large_input():
    # 0.9 V until cycle 6 is inside a 0.95 V envelope but not a 0.85 V one
    waves = lead_in_waves(y2_until=6)
    assert measure.require_lead_in(waves, 16, envelope=(0.3, 0.95)) == 0
    assert measure.require_lead_in(waves, 16, envelope=(0.95, 0.85)) == 6
    assert measure.require_lead_in(waves, 16, envelope=(0.3, 0.5)) == 6


def test_lead_in_bad_input_fails():
    waves = lead_in_waves()
    del waves["v(vcm)"]
    with pytest.raises(measure.WaveError, match="no vector vcm"):
        measure.require_lead_in(waves, 16)
    with pytest.raises(measure.WaveError, match="before"):
        measure.require_lead_in(lead_in_waves(cycles=10), 16)
    with pytest.raises(measure.WaveError, match="shorter"):
        measure.require_lead_in(lead_in_waves(), 3)


# -----------------------------------------------------------------------------
# Recovery and start-up
# -----------------------------------------------------------------------------

def test_recovery_picks_the_later_integrator_in_both_orders():
    early = [0.9, 0.8, 0.7, 0.5, 0.4, 0.3, 0.3, 0.3, 0.3, 0.3]
    late = [1.0, 1.0, 0.9, 0.9, 0.8, 0.7, 0.5, 0.4, 0.3, 0.3]
    assert measure.recovery_cycles(early, late) == 6
    assert measure.recovery_cycles(late, early) == 6


def test_recovery_counts_a_late_excursion():
    peaks = [0.9, 0.5, 0.5, 0.65, 0.5, 0.5]
    assert measure.recovery_cycles(peaks, [0.1] * 6) == 4


def test_recovery_never_within_limit():
    assert measure.recovery_cycles([0.9] * 5, [0.1] * 5) == 6
    assert measure.recovery_cycles([0.1] * 5, [0.1] * 4 + [0.7]) == 6


def test_startup_needs_common_mode_too():
    swing = [0.2] * 8
    cm_early = [0.5, 0.2, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01]
    cm_late = [0.5, 0.3, 0.2, 0.1, 0.06, -0.04, 0.01, 0.0]
    assert measure.startup_cycles(swing, swing, cm_early, cm_late) == 5
    assert measure.startup_cycles(swing, swing, cm_late, cm_early) == 5
    assert measure.startup_cycles(swing, swing, [-0.2] * 8, cm_early) == 9


def test_cycle_peaks_known_answer():
    time = np.linspace(0, 4e-6, 4001)
    values = -np.linspace(0, 4, 4001)
    peaks = measure.cycle_peaks(time, values, 1e-6, 1, 3)
    assert peaks == pytest.approx([1.999, 2.999], abs=2e-3)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 100001)
    values = 0.5 * (1 - np.exp(-time / 5e-9))
    settle, final = measure.settle_time(time, values, 0.0, 100e-9, 0.5e-3)
    assert settle == pytest.approx(5e-9 * np.log(1000), rel=0.02)
    assert final == pytest.approx(0.5, abs=1e-6)


def test_settle_time_with_a_slow_drift_after_settling():
    # A drift of 4 uV/ns on a settled tail must not be extrapolated as a
    # geometric tail; the step still reads its own 0.1 % time.
    time = np.linspace(0, 50e-9, 50001)
    values = 0.5 * (1 - np.exp(-time / 3e-9)) + 4e3 * np.clip(time - 30e-9, 0, None) * 1e-6
    settle, final = measure.settle_time(time, values, 0.0, 50e-9, 0.5e-3)
    assert settle == pytest.approx(3e-9 * np.log(1000), rel=0.03)
    assert final == pytest.approx(0.5 + 4e3 * 20e-9 * 1e-6, abs=1e-6)


def test_settle_time_still_extrapolates_a_slow_tail():
    # A 6 ns tail, still 0.28 mV off at the end of a 45 ns window, needs 41.4 ns.
    time = np.linspace(0, 45e-9, 45001)
    values = 0.5 * (1 - np.exp(-time / 6e-9))
    settle, final = measure.settle_time(time, values, 0.0, 45e-9, 0.5e-3)
    assert settle == pytest.approx(6e-9 * np.log(1000), rel=0.02)


def test_int1_figures_known_answer():
    figures = measure.run_int1(step_waves(0.5, 4e-9))
    assert figures["step_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(4 * np.log(1000), rel=0.02)


def test_int1_slow_step_reads_longer():
    fast = measure.run_int1(step_waves(0.5, 3e-9))["settle_ns"]
    slow = measure.run_int1(step_waves(0.5, 6e-9))["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_int1_rejects_a_short_step():
    with pytest.raises(measure.WaveError):
        measure.run_int1(step_waves(0.373, 4e-9))


def test_int1_rejects_a_step_of_the_wrong_sign():
    with pytest.raises(measure.WaveError):
        measure.run_int1(step_waves(-0.5, 4e-9))


def test_crossing_directions():
    time = np.linspace(0, 4, 401)
    values = np.sin(np.pi * time / 2)
    assert measure.crossing(time, values, 0.0, 0.5, False) == pytest.approx(2.0, abs=1e-3)
    assert measure.crossing(time, values, 0.5, 0.0, True) == pytest.approx(1 / 3, abs=1e-2)


# -----------------------------------------------------------------------------
# Reading files
# -----------------------------------------------------------------------------

def test_read_known_file():
    waves = measure.read_waves(os.path.join(CASES, "waves_good.txt"))
    assert list(waves) == ["time", "v(dout)", "v(ptper)"]
    assert waves["v(dout)"][2] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_truncated.txt",
                                  "waves_backwards.txt", "waves_empty.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.WaveError):
        measure.read_waves(os.path.join(CASES, name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.WaveError):
        measure.read_waves(str(tmp_path / "waves.txt"))


def test_main_fails_without_waves(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "dc"]) == 1
    assert measure.main(["measure.py", "nobench"]) == 2


def test_missing_vector_fails():
    waves = measure.read_waves(os.path.join(CASES, "waves_good.txt"))
    with pytest.raises(measure.WaveError):
        measure.run_dc(waves, waves, measure.read_events(WORDS))


def test_int1_unsettled_step_fails():
    with pytest.raises(measure.WaveError):
        measure.run_int1(step_waves(0.5, 15e-9))


def test_startup_ignores_switching_glitches():
    period, ramp, points = 100e-9, 1e-6, 40
    time = np.arange(int((ramp + 101 * period) / period * points) + 1) * period / points
    cycle = (time - period / 4) / period
    settle = 10 + 3
    cm = np.where(cycle < settle, 0.3, 0.0)
    glitch = np.where(((cycle % 1) > 0.5) & ((cycle % 1) < 0.52), 0.07, 0.0)
    waves = {
        "time": time,
        "v(xdut.y1p)": 0.9 + cm + glitch + 0.05, "v(xdut.y1n)": 0.9 + cm + glitch - 0.05,
        "v(xdut.y2p)": 0.9 + glitch + 0.1, "v(xdut.y2n)": 0.9 + glitch - 0.1,
        "v(vcm)": np.full_like(time, 0.9),
        "v(ptper)": np.full_like(time, period), "v(pramp)": np.full_like(time, ramp),
    }
    figures = measure.run_startup(waves)
    assert figures["settle_cycles"] == 3
    assert figures["int1_cm_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_dc_without_raw_reset_record_fails(tmp_path, monkeypatch):
    # waves.txt alone: the raw rst record (rst.txt) is missing
    with open(os.path.join(CASES, "waves_good.txt")) as source:
        (tmp_path / "waves.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "dc"]) == 1


def test_dc_without_words_fails(tmp_path, monkeypatch, capsys):
    with open(os.path.join(CASES, "waves_good.txt")) as source:
        text = source.read()
    (tmp_path / "waves.txt").write_text(text)
    (tmp_path / "rst.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "dc"]) == 1
    assert "words.txt: missing" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Second integrator step
# -----------------------------------------------------------------------------

def int2_waves(step, tau, y1_tau=None):
    """step_waves with the step on y2, and y1 stepping apart when y1_tau is given."""
    waves = step_waves(step, tau)
    waves["v(y2p)"], waves["v(y2n)"] = waves.pop("v(y1p)"), waves.pop("v(y1n)")
    if y1_tau is not None:
        other = step_waves(0.5, y1_tau)
        waves["v(y1p)"], waves["v(y1n)"] = other["v(y1p)"], other["v(y1n)"]
    return waves


def test_int2_figures_known_answer():
    figures = measure.run_int2(int2_waves(0.5, 4e-9))
    assert figures["step_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(4 * np.log(1000), rel=0.02)


def test_int2_reads_y2_not_y1():
    figures = measure.run_int2(int2_waves(0.5, 3e-9, y1_tau=6e-9))
    assert figures["settle_ns"] == pytest.approx(3 * np.log(1000), rel=0.02)


def test_int2_rejects_a_step_of_the_wrong_sign():
    with pytest.raises(measure.WaveError):
        measure.run_int2(int2_waves(-0.5, 4e-9))


def test_int2_without_y2_fails():
    with pytest.raises(measure.WaveError, match="no vector y2p"):
        measure.run_int2(step_waves(0.5, 4e-9))


def test_main_int2_fails_on_garbled_waves(tmp_path, monkeypatch):
    (tmp_path / "waves.txt").write_text(open(os.path.join(CASES, "waves_garbled.txt")).read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "int2"]) == 1
