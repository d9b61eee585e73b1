#!/usr/bin/env python3
# =============================================================================
# study.py
# Single-record SNDR over many start states
# =============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import fitted, loop, netlist, run, sndr  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model SNDR of single records over start states")
    parser.add_argument("--params", help="block figures from a model bench run; none with --ideal")
    parser.add_argument("--netlist", required=True, nargs="+", help="SPICE files or folders")
    parser.add_argument("--states", type=int, default=50, help="start states 0 to N-1")
    parser.add_argument("--length", type=int, default=sndr.RECORD_LENGTH, help="record length")
    parser.add_argument("--tone", type=int, default=sndr.TONE_BIN, help="tone bin of the record")
    parser.add_argument("--ideal", action="store_true", help="every block effect off")
    parser.add_argument("--fitted", metavar="CYCLES",
                        help="a transistor record's cycles.txt: the loop with the linear "
                             "equations fitted to its last --length cycles, no block effect")
    parser.add_argument("--record-sndr", type=float, metavar="DB",
                        help="a transistor record's SNDR: print the share of records at or below it")
    args = parser.parse_args(argv)
    try:
        if args.states < 2:
            raise ValueError("at least two start states")
        if args.params is None and not (args.ideal or args.fitted):
            raise ValueError("--params is needed unless --ideal or --fitted")
        if args.fitted and (args.ideal or args.params):
            raise ValueError("--fitted takes neither --ideal nor --params")
        params = None if args.params is None else run.load_params(args.params)
        capacitors = netlist.read_capacitors(args.netlist)
        bins = sndr.Bins(args.length, args.tone)
        effects = () if args.ideal else loop.EFFECTS
        values, harmonics = [], []
        if args.fitted:
            coefficients = fitted.fit(*fitted.read_cycles(args.fitted, args.length))
            records = (fitted.simulate(run.study_input(index, bins), coefficients,
                                       run.start_state(index)) for index in range(args.states))
        else:
            records = run.study_bits(params, capacitors, range(args.states), effects, bins)
        for bits in records:
            values.append(sndr.sndr_db(bits, bins))
            harmonics.append(sndr.distortion(bits, bins)[1])
        values = np.array(values)
    except (OSError, ValueError) as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 1
    print(f"states = {args.states}")
    print(f"length = {args.length}")
    print(f"tone_bin = {args.tone}")
    print(f"ideal = {int(args.ideal)}")
    if args.fitted:
        for key in fitted.INT1_TERMS + fitted.INT2_TERMS + ("int1_left_rms_v", "int2_left_rms_v"):
            print(f"fitted_{key} = {coefficients[key]:.6g}")
    print(f"sndr_min_db = {values.min():.3f}")
    print(f"sndr_p1_db = {np.percentile(values, 1):.3f}")
    print(f"sndr_p5_db = {np.percentile(values, 5):.3f}")
    print(f"sndr_mean_db = {values.mean():.3f}")
    print(f"sndr_std_db = {values.std(ddof=1):.3f}")
    print(f"sndr_max_db = {values.max():.3f}")
    if args.record_sndr is not None:
        print(f"share_at_or_below_record = {np.mean(values <= args.record_sndr):.4f}")
    # a single record's level in a harmonic's bins, which noise alone reaches
    for order in (2, 3):
        levels = np.array([record[order] for record in harmonics])
        print(f"hd{order}_mean_dbc = {10 * np.log10(np.mean(10 ** (levels / 10))):.2f}")
        print(f"hd{order}_p95_dbc = {np.percentile(levels, 95):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
