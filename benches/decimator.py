#!/usr/bin/env python3
# =============================================================================
# decimator.py
# Decimation filter RTL against its bit-true reference
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import decimator, loop, netlist, run  # noqa: E402

RTL     = ["rtl/jasrez_decimator.sv", "rtl/jasrez_cic.sv", "rtl/jasrez_halfband.sv"]
BENCH   = "benches/decimator_tb.sv"

# Record lengths and seeds, fixed before the first run
STATES      = 16
RECORD      = 65536 + 256
WORDS       = 4096
TONE_BIN    = 341
RUN_LENGTH  = 64 * decimator.RATIO      # each half of the step record
FLUSH       = 40                        # periods after the last bit
RESET_SEED  = 4111
PULSES      = 24
FILL_LIMIT  = 256                       # periods from a release to the first valid

# The model bench's figures at tt, fast (CI run of b993705)
TYPICAL = {
    "period_s":                1e-07,
    "settle_time_s":           4.575e-08,
    "ota1_dc_gain":            4393.06,
    "ota1_tau_s":              1.6548e-09,
    "ota1_slew_v_per_s":       8.4902e+07,
    "ota1_limit_v":            1.48222,
    "ota2_dc_gain":            3301.85,
    "ota2_tau_s":              2.4112e-09,
    "ota2_slew_v_per_s":       7.0196e+07,
    "ota2_limit_v":            1.41283,
    "comparator_offset_v":     0.0085183,
    "comparator_hysteresis_v": 0.0002225,
    "int1_noise_v2":           1.20208e-07,
    "int2_noise_v2":           7.5826e-08,
}


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

class Record:
    """One stimulus file: a bit, an rst_n level and its offset (ns) a period."""

    def __init__(self, name):
        self.name = name
        self.bits = []
        self.resets = []
        self.offsets = []

    def add(self, bits, reset=1, offset=30):
        for bit in np.atleast_1d(bits):
            self.bits.append(int(bit))
            self.resets.append(int(reset))
            self.offsets.append(int(offset))

    def releases(self):
        """(release period, next assert period) for each rise of rst_n."""
        level = np.array([1] + self.resets)
        rises = [p for p in range(len(self.resets)) if level[p] == 0 and level[p + 1] == 1]
        falls = [p for p in range(len(self.resets)) if level[p] == 1 and level[p + 1] == 0]
        return [(rise, min([f for f in falls if f > rise], default=len(self.resets)))
                for rise in rises]

    def write(self, path):
        with open(path, "w") as handle:
            for bit, reset, offset in zip(self.bits, self.resets, self.offsets):
                handle.write(f"{bit} {reset} {offset}\n")


def bit_true(name, bits):
    """Reset for four periods, release, the bits from the filter's first one, a flush."""
    record = Record(name)
    record.add([0] * 4, reset=0)
    record.add([0, 0])
    record.add(bits)
    record.add([0] * FLUSH)
    return record


def full_scale_records():
    ones = np.ones(RUN_LENGTH, dtype=int)
    step = np.concatenate((ones, 0 * ones, ones))
    impulse = decimator.impulse_response()
    centre = decimator.first_valid_bit() + 8 * decimator.RATIO
    following = np.ones(centre + 200, dtype=int)
    following[centre - np.arange(impulse.size)] = (impulse >= 0).astype(int)
    return [bit_true("ones", ones), bit_true("zeros", 0 * ones), bit_true("step", step),
            bit_true("following", following), bit_true("following_negative", 1 - following)]


def tone_bits(index, capacitors):
    x = run.AMPLITUDE * np.sin(2.0 * np.pi * TONE_BIN * np.arange(RECORD) / (WORDS * decimator.RATIO)
                               + run.PHASE)
    v, _, _ = loop.simulate(x, TYPICAL, capacitors, run.noise_seed(index), run.start_state(index))
    return ((v + 1) // 2).astype(int)


def reset_record(seed=RESET_SEED):
    """Power-up with unknown registers, then reset pulses at drawn periods and offsets."""
    rng = np.random.default_rng(seed)
    record = Record("reset")
    offsets = np.concatenate((np.arange(10, 46), np.arange(55, 96)))
    record.add(rng.integers(0, 2, 20), offset=offsets[0])
    for _ in range(PULSES):
        length = int(rng.integers(1, 20))
        record.add(rng.integers(0, 2, length), reset=0, offset=rng.choice(offsets))
        gap = int(rng.integers(FILL_LIMIT + 40, FILL_LIMIT + 400))
        record.add(rng.integers(0, 2, gap), offset=rng.choice(offsets))
    return record


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def build(folder):
    target = os.path.join(folder, "decimator.vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "rtl"), "-o", target,
               os.path.join(ROOT, BENCH)] + [os.path.join(ROOT, path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(target):
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return target


def simulate(vvp, record, folder):
    stimulus = os.path.join(folder, record.name + ".stim")
    output = os.path.join(folder, record.name + ".out")
    record.write(stimulus)
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["vvp", "-n", vvp, f"+stim={stimulus}", f"+out={output}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{record.name}: vvp failed:\n{result.stdout}{result.stderr}")
    return read_output(output, len(record.bits))


def read_output(path, periods):
    """({period: word}, edges checked, unknown outputs) from the bench's file."""
    words, counts = {}, {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for fields in lines:
        try:
            if fields[0] == "word" and len(fields) == 3:
                words[int(fields[1])] = int(fields[2])
            elif fields[0] in ("edges_checked", "unknown_outputs", "periods") and len(fields) == 2:
                counts[fields[0]] = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path}: unparsed line {' '.join(fields)!r}") from None
    missing = {"edges_checked", "unknown_outputs", "periods"} - set(counts)
    if missing:
        raise BenchError(f"{path}: no {', '.join(sorted(missing))}")
    if counts["periods"] != periods:
        raise BenchError(f"{path}: {counts['periods']} periods run, {periods} given")
    return words, counts["edges_checked"], counts["unknown_outputs"]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def expected_words(record):
    """{period: word} that the reference gives for every release of the record."""
    expected = {}
    for release, assert_period in record.releases():
        if assert_period - release - decimator.SYNC_PERIODS >= decimator.CIC_RATIO:
            expected.update(decimator.due_words(record.bits, release, assert_period))
    return expected


def late_releases(record, words):
    """Releases held for FILL_LIMIT periods or more with no valid word within them."""
    late, longest = 0, 0
    for release, assert_period in record.releases():
        if assert_period - release < FILL_LIMIT:
            continue
        first = min((p for p in words if release <= p < assert_period), default=None)
        if first is None or first - release > FILL_LIMIT:
            late += 1
        else:
            longest = max(longest, first - release)
    return late, longest


def in_period_order(words):
    return np.array([words[period] for period in sorted(words)])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(folder):
    vvp = build(folder)
    capacitors = netlist.read_capacitors(os.path.join(ROOT, "cells"))
    figures = {"mismatched_words": 0, "words_compared": 0, "unknown_outputs": 0,
               "edges_checked": 0}

    def check(record):
        words, edges, unknown = simulate(vvp, record, folder)
        expected = expected_words(record)
        figures["mismatched_words"] += decimator.word_mismatches(expected, words)
        figures["words_compared"] += len(expected)
        figures["edges_checked"] += edges
        figures["unknown_outputs"] += unknown
        return words

    # tone records
    bit_records, word_records = [], []
    for index in range(STATES):
        bits = tone_bits(index, capacitors)
        words = in_period_order(check(bit_true(f"tone_{index}", bits)))
        if words.size < WORDS:
            raise BenchError(f"tone_{index}: {words.size} words, {WORDS} needed")
        bit_records.append(decimator.matching_window(bits, WORDS))
        word_records.append(words[:WORDS])
    bits_db, words_db, loss = decimator.sndr_loss(bit_records, word_records, TONE_BIN)
    figures.update(sndr_bits_db=bits_db, sndr_words_db=words_db, sndr_loss_db=loss)

    # full-scale records
    full = {record.name: in_period_order(check(record)) for record in full_scale_records()}
    settled = decimator.settled_words(RUN_LENGTH)
    errors = [abs(full["ones"][settled] - decimator.FULL_SCALE),
              abs(full["zeros"][settled] + decimator.FULL_SCALE)]
    step = full["step"]
    for part, sign in enumerate((1, -1, 1)):
        errors.append(abs(step[settled + part * RUN_LENGTH // decimator.RATIO] - sign * decimator.FULL_SCALE))
    figures["full_scale_error_lsb"] = int(max(np.max(e) for e in errors))
    figures["largest_word"] = int(max(np.max(np.abs(full[name])) for name in ("following", "following_negative")))
    figures["l1_bound"] = decimator.l1_bound()

    # resets
    record = reset_record()
    words = check(record)
    figures["releases"] = len(record.releases())
    figures["late_releases"], figures["fill_periods_max"] = late_releases(record, words)
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        print("decimator: give a run folder (SIGNOFF_DIR or the first argument)")
        return 2
    os.makedirs(folder, exist_ok=True)
    try:
        figures = bench(folder)
    except (BenchError, decimator.DecimatorError, loop.ModelError, netlist.NetlistError) as error:
        print(f"decimator: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["words_compared"] == 0 or figures["edges_checked"] == 0:
        print("decimator: no word compared or no edge checked")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
