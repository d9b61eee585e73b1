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

from model import loop, netlist, run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model SNDR of single records over start states")
    parser.add_argument("--params", required=True, help="block figures from a model bench run")
    parser.add_argument("--netlist", required=True, nargs="+", help="SPICE files or folders")
    parser.add_argument("--states", type=int, default=50, help="start states 0 to N-1")
    args = parser.parse_args(argv)
    try:
        if args.states < 2:
            raise ValueError("at least two start states")
        params = run.load_params(args.params)
        capacitors = netlist.read_capacitors(args.netlist)
        values = np.array(run.study(params, capacitors, range(args.states), loop.EFFECTS))
    except (OSError, ValueError) as error:
        print(f"study.py: {error}", file=sys.stderr)
        return 1
    print(f"states = {args.states}")
    print(f"sndr_min_db = {values.min():.3f}")
    print(f"sndr_mean_db = {values.mean():.3f}")
    print(f"sndr_max_db = {values.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
