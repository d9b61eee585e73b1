#!/usr/bin/env python3
# =============================================================================
# measure.py
# Figures from sampled modulator waveforms
# =============================================================================

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import decimator  # noqa: E402


class WaveError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_waves(path):
    """Return {name: array} from an ngspice wrdata file with vector names."""
    if not os.path.exists(path):
        raise WaveError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise WaveError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise WaveError(f"no vector {name}")


def parameter(waves, name):
    # The last sample: a run without an operating point starts every node at 0.
    values = column(waves, name)
    return float(values[-1])


def require_span(time, stop):
    if time[-1] < stop * (1 - 1e-6):
        raise WaveError(f"waveform ends at {time[-1]:.4g} s, before {stop:.4g} s")


# -----------------------------------------------------------------------------
# Cycle helpers
# -----------------------------------------------------------------------------

def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    require_span(time, instants.max())
    return np.interp(instants, time, values)


def cycle_peaks(time, values, period, first, last, start=0.0):
    """Largest |value| in each cycle first..last-1 (cycle k spans start + k*period)."""
    require_span(time, start + last * period)
    peaks = []
    for k in range(first, last):
        inside = (time >= start + k * period) & (time < start + (k + 1) * period)
        if not np.any(inside):
            raise WaveError(f"no points in cycle {k}")
        peaks.append(np.max(np.abs(values[inside])))
    return np.array(peaks)


def settled_from(within):
    """Index of the first entry from which every later entry is True, or None."""
    within = np.asarray(within, dtype=bool)
    if within.size == 0 or not within[-1]:
        return None
    failing = np.nonzero(~within)[0]
    return 0 if failing.size == 0 else int(failing[-1]) + 1


# -----------------------------------------------------------------------------
# DC reading and swing
# -----------------------------------------------------------------------------

def dc_reading(bits):
    """Mean of the bitstream mapped to +-1 full scale."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise WaveError("no bits")
    return float(np.mean(2 * bits - 1))


WINDOW = 256


def dc_figures(time, dout, rst, y1, y2, period, vin, vdd, lead, rst_time=None):
    # DOUT changes just after phi2 falls; the middle of phi2 (3/4 of the cycle
    # after the rising clock edge at period/4) sees the bit used in that cycle.
    # A reset is any cycle of the window in which rst passes vdd/2 at any
    # point, read from the simulator's own time points (rst_time) when given:
    # a pulse of a nanosecond between two sampled points still resets the
    # integrators.
    cycles = lead + WINDOW
    instants = period / 4 + (np.arange(lead, cycles) + 0.75) * period
    bits = sample(time, dout, instants) > vdd / 2
    if rst_time is None:
        rst_time = time
    resets = cycle_peaks(rst_time, rst, period, lead, cycles, period / 4) > vdd / 2
    reading = dc_reading(bits)
    window = (time >= lead * period) & (time <= cycles * period)
    return {
        "reading_fs": reading,
        "error_fs": abs(reading - vin),
        "int1_peak_v": float(np.max(np.abs(y1[window]))),
        "int2_peak_v": float(np.max(np.abs(y2[window]))),
        "resets": int(np.count_nonzero(resets)),
    }


# -----------------------------------------------------------------------------
# Decimator words from the co-simulation
# -----------------------------------------------------------------------------

WORD_NODES  = [f"data{bit}" for bit in range(15, -1, -1)]
STATE       = re.compile(r"[01U][srzu]")
STATISTIC   = re.compile(r"[A-Za-z][\w /]*:\s+\d+")


def read_events(path):
    """(times, {node: states}) from an ngspice eprint table; a state is 0, 1
    or -1 for unknown or floating."""
    if not os.path.exists(path):
        raise WaveError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    try:
        start = lines.index("Time or Step")
        messages = lines.index("**** Messages ****")
        statistics = lines.index("**** Statistics ****")
    except ValueError:
        raise WaveError(f"{path}: not an eprint table") from None
    nodes = []
    for line in lines[start + 1:messages]:
        if not line:
            break
        nodes.append(line.lower())
    rows = [line for line in lines[start + 1 + len(nodes):messages] if line]
    if not nodes or not rows:
        raise WaveError(f"{path}: no nodes or no events")

    # rows
    times, states = [], []
    for line in rows:
        parts = line.split()
        try:
            time = float(parts[0])
        except ValueError:
            raise WaveError(f"{path}: unparsed row '{line[:60]}'") from None
        if len(parts) != len(nodes) + 1 or not all(STATE.fullmatch(part) for part in parts[1:]):
            raise WaveError(f"{path}: unparsed row '{line[:60]}'")
        times.append(time)
        states.append([{"0s": 0, "1s": 1, "0r": 0, "1r": 1}.get(part, -1) for part in parts[1:]])
    times = np.array(times)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise WaveError(f"{path}: event times do not increase")

    # the simulator's messages and statistics
    for line in lines[messages + 1:statistics]:
        if line:
            raise WaveError(f"{path}: message '{line[:60]}'")
    for line in lines[statistics + 1:]:
        if line and not STATISTIC.fullmatch(line):
            raise WaveError(f"{path}: unparsed line '{line[:60]}'")
    states = np.array(states)
    return times, {node: states[:, column] for column, node in enumerate(nodes)}


def event_column(events, node):
    if node not in events[1]:
        raise WaveError(f"no event node {node}")
    return events[1][node]


def states_at(events, node, instants):
    """State of a node at each instant: that of its last event at or before it."""
    times = events[0]
    rows = np.searchsorted(times, instants, side="right") - 1
    if np.any(rows < 0):
        raise WaveError("an instant precedes the first event")
    return event_column(events, node)[rows]


def release_cycle(events, period):
    """Cycle in which rst_n rises; cycle k spans period/4 + k*period."""
    times, rst_n = events[0], event_column(events, "drstn")
    if np.any(rst_n < 0):
        raise WaveError("rst_n unknown")
    rises = np.nonzero((rst_n[1:] == 1) & (rst_n[:-1] == 0))[0] + 1
    if rises.size != 1 or rst_n[0] != 0:
        raise WaveError(f"rst_n is not released exactly once ({rises.size} rises)")
    return int(np.floor((times[rises[0]] - period / 4) / period))


def rtl_words(events, period, cycles):
    """{cycle: word} for each cycle whose middle, the falling clock edge, sees valid high."""
    instants = period / 4 + (np.arange(cycles) + 0.5) * period
    valid = states_at(events, "valid", instants)
    if np.any(valid < 0):
        raise WaveError("valid unknown")
    words = {}
    for cycle in np.nonzero(valid == 1)[0]:
        bits = [int(states_at(events, node, instants[cycle:cycle + 1])[0]) for node in WORD_NODES]
        if min(bits) < 0:
            raise WaveError(f"data unknown in cycle {cycle}")
        value = int("".join(map(str, bits)), 2)
        words[int(cycle)] = value - (1 << 16) * (value >= 1 << 15)
    return words


def reference_words(bits, release, cycles):
    """{cycle: word} of the bit-true reference for the words due within the run,
    from bits[k], DOUT at the falling clock edge of cycle k."""
    if release + decimator.SYNC_PERIODS >= len(bits):
        raise WaveError(f"no bit after the release in cycle {release}")
    try:
        return decimator.due_words(np.asarray(bits, dtype=int), release, cycles)
    except decimator.DecimatorError as error:
        raise WaveError(f"reference: {error}") from None


def cosim_figures(time, dout, period, vdd, cycles, events):
    """Words of the RTL against the reference fed DOUT at each falling clock edge.

    A mismatch is a word that differs, a due word missing or an extra one, so
    a word in the wrong cycle counts twice.
    """
    instants = period / 4 + (np.arange(cycles) + 0.5) * period
    bits = (sample(time, dout, instants) > vdd / 2).astype(int)
    release = release_cycle(events, period)
    expected = reference_words(bits, release, cycles)
    got = rtl_words(events, period, cycles)
    if not expected:
        raise WaveError(f"no word due within {cycles} cycles of a release in cycle {release}")
    if not got:
        raise WaveError("the decimator gave no word")
    return {"cosim_words": len(got), "cosim_mismatches": decimator.word_mismatches(expected, got)}


# -----------------------------------------------------------------------------
# Overload recovery and start-up
# -----------------------------------------------------------------------------

def recovery_cycles(peaks1, peaks2, limit=0.6):
    """Cycles until both integrators stay within +-limit; len+1 if never."""
    within = (np.asarray(peaks1) <= limit) & (np.asarray(peaks2) <= limit)
    index = settled_from(within)
    return len(within) + 1 if index is None else index


def startup_cycles(peaks1, peaks2, cm1_error, cm2_error, limit=0.6, cm_limit=0.05):
    within = ((np.asarray(peaks1) <= limit) & (np.asarray(peaks2) <= limit)
              & (np.abs(cm1_error) <= cm_limit) & (np.abs(cm2_error) <= cm_limit))
    index = settled_from(within)
    return len(within) + 1 if index is None else index


def common_mode_errors(time, waves, prefix, period, first, last):
    """Output common mode less vcm at 0.4 of each cycle, in phi1, clear of the
    switching edges: their glitches of up to 70 mV at ss are normal operation."""
    instants = period / 4 + (np.arange(first, last) + 0.4) * period
    middle = (column(waves, prefix + "p") + column(waves, prefix + "n")) / 2 - column(waves, "vcm")
    return sample(time, middle, instants)


def require_lead_in(waves, lead, hold=4, envelope=(0.0, 0.0)):
    """Fail a run whose loop has not settled, by the start-up row's criteria,
    at least hold cycles before its lead-in ends.

    Each integrator must be within 0.6 V, or within its own envelope (V) for
    the rest of the run where the input keeps it higher, and both common
    modes within 50 mV.
    """
    time = column(waves, "time")
    period = parameter(waves, "ptper")
    if lead < hold + 1:
        raise WaveError(f"lead-in of {lead} cycles is shorter than {hold + 1}")
    peaks = [cycle_peaks(time, differential(waves, prefix), period, 0, lead, period / 4)
             * 0.6 / max(0.6, limit)
             for prefix, limit in zip(("xdut.y1", "xdut.y2"), envelope)]
    settled = startup_cycles(
        *peaks,
        common_mode_errors(time, waves, "xdut.y1", period, 0, lead),
        common_mode_errors(time, waves, "xdut.y2", period, 0, lead))
    if settled > lead:
        raise WaveError(f"loop not settled within its {lead}-cycle lead-in")
    if settled > lead - hold:
        raise WaveError(f"loop not settled {hold} cycles before the end of its {lead}-cycle "
                        f"lead-in (settled from cycle {settled})")
    return settled


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def final_value(time, values, stop, spacing, floor=0.0):
    """Value at stop, extrapolated when the tail still converges geometrically.

    A tail that moves by less than floor per spacing is taken as settled: a
    slow drift there has a ratio near one, and extrapolating it would run off.
    """
    y0, y1, y2 = np.interp([stop - 2 * spacing, stop - spacing, stop], time, values)
    d1, d2 = y1 - y0, y2 - y1
    if abs(d2) < floor or d1 == 0 or not 0 < d2 / d1 < 1:
        return float(y2)
    ratio = d2 / d1
    return float(y2 + d2 * ratio / (1 - ratio))


def settle_time(time, values, start, stop, tolerance, spacing=None):
    """Time after start of the last excursion beyond tolerance of the final value.

    A step still converging at stop would read short against the value at stop,
    so the final value is extrapolated from three tail samples.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise WaveError("too few points in the settling window")
    if spacing is None:
        spacing = (stop - start) / 20
    final = final_value(time, values, stop, spacing, floor=tolerance / 20)
    outside = np.nonzero(inside & (np.abs(values - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise WaveError("not settled within the window")
    return float(time[last + 1] - start), final


# -----------------------------------------------------------------------------
# Bench entry points
# -----------------------------------------------------------------------------

def differential(waves, prefix):
    return column(waves, prefix + "p") - column(waves, prefix + "n")


def run_dc(waves, raw, events):
    # raw: rst at every simulator time point, written before the waveforms
    # are resampled; events: the decimator's nodes at their event times
    lead = round(parameter(waves, "plead"))
    time, dout = column(waves, "time"), column(waves, "dout")
    period, vdd = parameter(waves, "ptper"), parameter(waves, "pvdd")
    figures = dc_figures(
        time, dout,
        column(raw, "xdut.rst"),
        differential(waves, "xdut.y1"),
        differential(waves, "xdut.y2"),
        period, parameter(waves, "pvin"), vdd,
        lead, rst_time=column(raw, "time"))
    settled = require_lead_in(waves, lead,
                              envelope=(figures["int1_peak_v"], figures["int2_peak_v"]))
    cosim = cosim_figures(time, dout, period, vdd, lead + WINDOW, events)
    return figures | {"lead_in_settled_cycles": settled} | cosim


def run_overload(waves):
    # cycle k starts at the rising clock edge, period/4 + k*period
    time = column(waves, "time")
    period = parameter(waves, "ptper")
    y1 = differential(waves, "xdut.y1")
    y2 = differential(waves, "xdut.y2")
    start = period / 4
    after1 = cycle_peaks(time, y1, period, 70, 120, start)
    after2 = cycle_peaks(time, y2, period, 70, 120, start)
    during1 = cycle_peaks(time, y1, period, 20, 70, start)
    during2 = cycle_peaks(time, y2, period, 20, 70, start)
    return {
        "recovery_cycles": recovery_cycles(after1, after2),
        "int1_overload_peak_v": float(during1.max()),
        "int2_overload_peak_v": float(during2.max()),
    }


def run_startup(waves):
    time = column(waves, "time")
    period = parameter(waves, "ptper")
    ramp = parameter(waves, "pramp")
    first = int(np.ceil((ramp - period / 4) / period - 1e-9))
    last = first + 100
    start = period / 4
    y1 = differential(waves, "xdut.y1")
    y2 = differential(waves, "xdut.y2")
    cm1 = common_mode_errors(time, waves, "xdut.y1", period, first, last)
    cm2 = common_mode_errors(time, waves, "xdut.y2", period, first, last)
    return {
        "settle_cycles": startup_cycles(
            cycle_peaks(time, y1, period, first, last, start),
            cycle_peaks(time, y2, period, first, last, start),
            cm1, cm2),
        "int1_cm_error_mv": 1e3 * float(cm1[-1]),
        "int2_cm_error_mv": 1e3 * float(cm2[-1]),
    }


def crossing(time, values, level, after, rising):
    """First time after `after` at which values cross level in one direction."""
    above = values > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising)
                       & (time[1:] > after))[0]
    if edges.size == 0:
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing after {after:.4g} s")
    k = edges[0]
    return float(np.interp(level, [values[k], values[k + 1]], [time[k], time[k + 1]])
                 if rising else
                 np.interp(-level, [-values[k], -values[k + 1]], [time[k], time[k + 1]]))


def run_int1(waves, step=0.5, step_tolerance=0.01, accuracy=1e-3, output="y1"):
    # Integration of the step cycle, from the first of phi2 and phi2e to rise until
    # phi2e falls and the top plates open. The final value is taken 0.5 ns
    # before that fall, clear of the switch edge.
    time = column(waves, "time")
    period = parameter(waves, "ptper")
    half = parameter(waves, "pvdd") / 2
    values = differential(waves, output)
    cycle = period / 4 + round(parameter(waves, "pstep")) * period
    begin = min(crossing(time, column(waves, "phi2"), half, cycle, True),
                crossing(time, column(waves, "phi2e"), half, cycle, True))
    end = crossing(time, column(waves, "phi2e"), half, begin, False) - 0.5e-9
    if end - begin > period / 2 or end <= begin:
        raise WaveError("phi2 of the step cycle not found")
    settle, final = settle_time(time, values, begin, end, accuracy * step)
    # The output starts to move once the top-plate switches pass their
    # threshold, before the phase reaches half supply at ff, so the step is
    # taken from the value held a quarter period earlier, in phi1.
    step_v = final - float(np.interp(begin - period / 4, time, values))
    if abs(step_v - step) > step_tolerance:
        raise WaveError(f"output step {step_v:.4f} V, not {step} V")
    return {"settle_ns": settle * 1e9, "step_v": step_v}


def run_int2(waves):
    return run_int1(waves, output="y2")


BENCHES = {"dc": run_dc, "overload": run_overload, "startup": run_startup,
           "int1": run_int1, "int2": run_int2}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waves(os.path.join(folder, "waves.txt"))
        if argv[1] == "dc":
            figures = run_dc(waves, read_waves(os.path.join(folder, "rst.txt")),
                             read_events(os.path.join(folder, "words.txt")))
        else:
            figures = BENCHES[argv[1]](waves)
    except WaveError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
