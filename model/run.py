#!/usr/bin/env python3
# =============================================================================
# run.py
# Model SNDR at -6 dBFS for one parameter set
# =============================================================================

import argparse
import json
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import loop, netlist, sndr  # noqa: E402

# The phase, start states and seeds were fixed before the first run and are not
# to be tuned: one record is a chaotic draw, and tuning would pick a lucky one.
AMPLITUDE   = 0.5          # V differential, -6 dBFS
PHASE       = 0.7          # rad
RECORDS     = 16
STATE_SEED  = 5923
STATE_RANGE = 0.1          # V differential, y1 and y2
NOISE_SEED  = 7001

COEFFICIENTS = ("a", "b", "g", "c", "d", "f", "detector_threshold_v")


# -----------------------------------------------------------------------------
# Stimulus and start states
# -----------------------------------------------------------------------------

def tone(length=sndr.RECORD_LENGTH, tone_bin=sndr.TONE_BIN, phase=PHASE):
    n = np.arange(length)
    return AMPLITUDE * np.sin(2.0 * np.pi * tone_bin * n / length + phase)


def start_state(index):
    """(y1, y2, previous bit) of start state index; the judged set is 0 to 15."""
    rng = np.random.default_rng([STATE_SEED, index])
    y1, y2 = rng.uniform(-STATE_RANGE, STATE_RANGE, 2)
    return float(y1), float(y2), 1 if y2 >= 0 else -1


def noise_seed(index):
    return NOISE_SEED + index


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_records(params, capacitors, indices, effects=loop.EFFECTS):
    """One simulated record (v, y1, y2) for each start-state index."""
    x = tone()
    return [loop.simulate(x, params, capacitors, noise_seed(index), start_state(index), effects)
            for index in indices]


def study(params, capacitors, indices, effects=loop.EFFECTS, bins=sndr.MODEL_BINS):
    """SNDR (dB) of each start-state index, for sweeps beyond the judged set."""
    return [sndr.sndr_db(bits, bins) for bits in study_bits(params, capacitors, indices, effects, bins)]


def study_bits(params, capacitors, indices, effects=loop.EFFECTS, bins=sndr.MODEL_BINS):
    """Bitstream of each start-state index.

    Records of the model's length keep its tone phase. A shorter record, to
    set beside a transistor record of that length, draws its tone phase from
    the start state's own seed, because its transistor counterpart has no
    settled phase either.
    """
    for index in indices:
        bits, _, _ = loop.simulate(study_input(index, bins), None if not effects else params,
                                   capacitors, noise_seed(index), start_state(index), effects)
        yield bits


def study_input(index, bins):
    """The tone of start state index in a record of bins' length (see study_bits)."""
    phase = PHASE
    if bins.length != sndr.RECORD_LENGTH:
        phase = float(np.random.default_rng([STATE_SEED, index, 1]).uniform(0.0, 2.0 * np.pi))
    return tone(bins.length, bins.tone, phase)


def run(params, capacitors, effects=loop.EFFECTS, indices=range(RECORDS)):
    """Judged figures over the fixed start states, with the swing and resets."""
    records = run_records(params, capacitors, indices, effects)
    bitstreams = [bits for bits, _, _ in records]
    values = sndr.record_sndrs(bitstreams)
    threshold = capacitors["detector_threshold_v"]
    resets = 0
    if "overload_reset" in effects:
        resets = sum(int(np.count_nonzero(np.abs(y2) > threshold)) for _, _, y2 in records)
    return {
        "sndr_db": sndr.averaged_sndr_db(bitstreams),
        "sndr_worst_db": min(values),
        "sndr_best_db": max(values),
        "y1_peak_v": max(float(np.max(np.abs(y1))) for _, y1, _ in records),
        "y2_peak_v": max(float(np.max(np.abs(y2))) for _, _, y2 in records),
        "resets": resets,
    }


def judged(params, capacitors, effects=loop.EFFECTS):
    """Figures of the worse sign of the comparator offset, with the SNDR of each sign."""
    if "comparator" not in effects:
        return run(params, capacitors, effects)
    offset = abs(params["comparator_offset_v"])
    plus = run(dict(params, comparator_offset_v=offset), capacitors, effects)
    minus = run(dict(params, comparator_offset_v=-offset), capacitors, effects)
    worse = minus if minus["sndr_db"] < plus["sndr_db"] else plus
    return dict(worse, sndr_offset_plus_db=plus["sndr_db"], sndr_offset_minus_db=minus["sndr_db"])


def load_params(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except json.JSONDecodeError as error:
        raise loop.ModelError(f"{path}: not valid JSON ({error})") from None
    return loop.check_parameters(params)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def report(figures, params, capacitors, ideal):
    names = ("sndr_db", "sndr_offset_plus_db", "sndr_offset_minus_db", "sndr_worst_db", "sndr_best_db")
    lines = [f"{name} = {figures[name]:.3f}" for name in names if name in figures]
    lines += [f"y1_peak_v = {figures['y1_peak_v']:.4f}",
              f"y2_peak_v = {figures['y2_peak_v']:.4f}",
              f"resets = {figures['resets']}",
              f"ideal = {int(ideal)}"]
    lines += [f"{name} = {params[name]:.6g}" for name in loop.PARAMETERS]
    lines += [f"{name} = {capacitors[name]:.6g}" for name in COEFFICIENTS]
    # INT1's DC gain and the DAC plates' crossed-minus-direct wiring into its
    # summing nodes, as the extraction carries them
    lines += [f"int1_dc_gain = {capacitors['int1_dc_gain']:.6f}",
              f"dac_coupling_ff = {capacitors['Cf1'] * 1e15:.4f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model SNDR at -6 dBFS over the fixed start states, "
                                                 "at the worse sign of the comparator offset")
    parser.add_argument("--params", required=True, help="block figures, flat JSON")
    parser.add_argument("--netlist", required=True, nargs="+",
                        help="SPICE files or folders holding the blocks that the top level places")
    parser.add_argument("--ideal", action="store_true", help="every block effect off")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
        capacitors = netlist.read_capacitors(args.netlist)
        effects = () if args.ideal else loop.EFFECTS
        figures = judged(params, capacitors, effects)
    except (OSError, ValueError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print(report(figures, params, capacitors, args.ideal))
    if not args.ideal:
        print("run.py: noise (int1_noise_v2, int2_noise_v2) is an estimate from .noise and "
              "the sampling capacitors, drawn as seeded white noise", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
