#!/usr/bin/env python3
# =============================================================================
# run_cost.py
# Seconds a cycle of the whole-modulator benches of a sign-off run
# =============================================================================

import argparse
import os
import re
import sys

# Cycles a run simulates, by bench and speed (1 fast, 0 slow). The start-up
# bench adds its 5 us supply ramp, 50 cycles fast and 12.5 slow.
CYCLES = {
    "dc":        {1: 288, 0: 288},
    "agreement": {1: 288, 0: 288},
    "overload":  {1: 120, 0: 120},
    "startup":   {1: 151, 0: 113.5},
}


class CostError(ValueError):
    pass


def run_seconds(folder):
    """Wall-clock seconds of one run: its deck written to its log's last line."""
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    for path in (deck, log):
        if not os.path.isfile(path):
            raise CostError(f"{folder}: no {os.path.basename(path)}")
    seconds = os.path.getmtime(log) - os.path.getmtime(deck)
    if seconds <= 0:
        raise CostError(f"{folder}: log no later than the deck")
    return seconds


def bench_costs(spec, bench):
    """{speed: (runs, mean seconds a cycle)} of one bench's runs."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise CostError(f"{folder}: no such bench folder")
    found = {}
    for name in sorted(os.listdir(folder)):
        match = re.search(r"_speed_([01])(?:\.0)?(?:_|$)", name)
        if not match:
            raise CostError(f"{folder}/{name}: no speed in the run's name")
        speed = int(match.group(1))
        found.setdefault(speed, []).append(run_seconds(os.path.join(folder, name)) / CYCLES[bench][speed])
    if not found:
        raise CostError(f"{folder}: no runs")
    return {speed: (len(values), sum(values) / len(values)) for speed, values in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seconds a cycle of the whole-modulator benches")
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/jasrez/spec")
    args = parser.parse_args(argv)
    try:
        table = {bench: bench_costs(args.spec, bench) for bench in CYCLES}
    except CostError as error:
        print(error, file=sys.stderr)
        return 1
    print("| Bench | Speed | Runs | Seconds a cycle |")
    print("|---|---|---|---|")
    for bench, speeds in table.items():
        for speed in sorted(speeds, reverse=True):
            runs, seconds = speeds[speed]
            print(f"| {bench} | {'fast' if speed else 'slow'} | {runs} | {seconds:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
