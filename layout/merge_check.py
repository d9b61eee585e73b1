#!/usr/bin/env python3
# =============================================================================
# merge_check.py
# Operating points of the merged and unmerged INT1 compared
# =============================================================================

import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kit import kit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# process, supply, temperature
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.62, -40), "ff": ("ff", 1.98, 85)}

# phi1 asserted, bit low, reset released: the integrator holds in phi1
LEVELS = {"phi1": 1, "phi1b": 0, "phi1e": 1, "phi1eb": 0, "phi2": 0, "phi2b": 1,
          "phi2e": 0, "phi2eb": 1, "rst": 0, "rstb": 1, "bit": 0, "bitb": 1}


def subcircuit(path, name):
    text = pathlib.Path(path).read_text()
    start = text.index(".subckt int1 ")
    body = text[start:text.index(".ends int1", start) + len(".ends int1")]
    return body.replace(".subckt int1 ", f".subckt {name} ", 1).replace(".ends int1", f".ends {name}")


def deck(merged, fingers, corner, current):
    process, vdd, temp = CORNERS[corner]
    lines = [f"Merged and unmerged INT1 at {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    for part in (f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice"):
        lines.append(f".include {kit() / 'libs.tech' / 'combined' / part}")
    lines += [subcircuit(merged, "int1_merged"), subcircuit(fingers, "int1_fingers"), f".temp {temp}"]
    ports = ("vinp vinn y2p y2n bit bitb outp outn vrefp vrefn vcm ibias phi1 phi1b phi1e "
             "phi1eb phi2 phi2b phi2e phi2eb rst rstb vdd vss").split()
    for copy in ("merged", "fingers"):
        nets = [f"{net}_{copy}" if net in ("outp", "outn", "ibias", "vdd") else net for net in ports]
        nets[-1] = "0"
        lines.append(f"x{copy} {' '.join(nets)} int1_{copy}")
        lines.append(f"vdd_{copy} vdd_{copy} 0 {vdd}")
        lines.append(f"ib_{copy} ibias_{copy} 0 {current}")
    for net, level in LEVELS.items():
        lines.append(f"v{net} {net} 0 {level * vdd}")
    lines += ["vvcm vcm 0 0.9", "vvrefp vrefp 0 1.15", "vvrefn vrefn 0 0.65",
              "vvinp vinp 0 0.9", "vvinn vinn 0 0.9", "vy2p y2p 0 0.9", "vy2n y2n 0 0.9",
              ".control", "set num_threads=1", "op", "print all",
              "print i(vdd_merged) i(vdd_fingers)", ".endc", ".end", ""]
    return "\n".join(lines)


def compare(output):
    """Largest node difference (V) and supply current difference (%)."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    merged = [name for name in values if "xmerged" in name]
    missing = [name for name in merged if name.replace("xmerged", "xfingers") not in values]
    if not merged or missing:
        raise RuntimeError(f"nodes missing in the unmerged copy: {missing[:5]}")
    worst = max(abs(values[name] - values[name.replace("xmerged", "xfingers")]) for name in merged)
    supply = [values.get("i(vdd_merged)"), values.get("i(vdd_fingers)")]
    if None in supply or supply[1] == 0:
        raise RuntimeError("supply currents not printed")
    return worst, 100 * abs(supply[0] / supply[1] - 1), supply


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--merged", default=ROOT / "build/layout/int1_merged.spice")
    parser.add_argument("--fingers", default=ROOT / "build/extracted/int1.spice")
    parser.add_argument("--out", default=ROOT / "build/merge_check")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = False
    for corner in CORNERS:
        for speed, current in ((1, 20e-6), (0, 5e-6)):
            path = out / f"op_{corner}_{speed}.sp"
            path.write_text(deck(args.merged, args.fingers, corner, current))
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
            errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
            if result.returncode != 0 or errors:
                print(f"merge_check.py: ngspice failed on {path}", file=sys.stderr)
                return 1
            node, supply, currents = compare(result.stdout)
            failed |= node > 1e-3 or supply > 1.0
            print(f"{corner} speed={speed}: supply {-1e6 * currents[0]:.2f} uA merged, "
                  f"{-1e6 * currents[1]:.2f} uA unmerged ({supply:.3f} %), "
                  f"largest node difference {1e3 * node:.3f} mV")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
