#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py
# Parallel fingers and MIM units of an extraction merged
# =============================================================================

import argparse
import pathlib
import sys

AREAS = ("ad", "as", "pd", "ps")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

def parse_device(line, terminals):
    """(name, nets, model, {param: value}) of one extracted device line."""
    words = line.split()
    if len(words) < terminals + 2 or not words[0].upper().startswith("X"):
        raise NetlistError(f"not a device line: {line!r}")
    name, nets, model = words[0], words[1:terminals + 1], words[terminals + 1]
    values = {}
    for word in words[terminals + 2:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{name}: unparsed word {word!r}")
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise NetlistError(f"{name}: {key} is not a number ({text!r})") from None
    needed = ("w", "l") + (AREAS if terminals == 4 else ())
    for key in needed:
        if key not in values:
            raise NetlistError(f"{name}: no {key}")
    if "m" in values or "mult" in values:
        raise NetlistError(f"{name}: already multiplied")
    return name, nets, model, values


def copies(count):
    # m copies the device; mult scales the kit's mismatch to the group's area
    return f" m={count} mult={count}" if count > 1 else ""


def merge_mosfets(devices):
    """One line per set of fingers that share every net, model, W and L.

    A finger's drain and source may be swapped against its neighbour's, so
    each group is keyed on the unordered pair and the junction areas are
    summed on the terminal they belong to.
    """
    groups = {}
    for name, (drain, gate, source, bulk), model, values in devices:
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, values["w"], values["l"])
        group = groups.setdefault(key, {"names": [], "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        group["names"].append(name)
        swapped = drain != first
        group["ad"] += values["as" if swapped else "ad"]
        group["as"] += values["ad" if swapped else "as"]
        group["pd"] += values["ps" if swapped else "pd"]
        group["ps"] += values["pd" if swapped else "ps"]

    lines = []
    for (model, gate, bulk, first, second, width, length), group in groups.items():
        count = len(group["names"])
        sizes = " ".join(f"{key}={group[key] / count:.6g}" for key in AREAS)
        lines.append(f"{group['names'][0]} {first} {gate} {second} {bulk} {model} "
                     f"{sizes} w={width:g} l={length:g}{copies(count)}")
    return lines


def merge_mims(devices):
    """One line per set of MIM units on the same plates (top first) and size."""
    groups = {}
    for name, (top, bottom), model, values in devices:
        groups.setdefault((model, top, bottom, values["w"], values["l"]), []).append(name)
    return [f"{names[0]} {top} {bottom} {model} w={width:g} l={length:g}{copies(len(names))}"
            for (model, top, bottom, width, length), names in groups.items()]


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def reduce_netlist(text):
    """The netlist with its MOSFETs and MIM units merged; other lines in order."""
    kept, mosfets, mims, ends = [], [], [], 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected")
        if words and words[0].upper().startswith("X"):
            if len(words) > 5 and "fet" in words[5]:
                mosfets.append(parse_device(line, 4))
                continue
            if len(words) > 3 and words[3] == MIM:
                mims.append(parse_device(line, 2))
                continue
            raise NetlistError(f"unknown device: {line!r}")
        if words and words[0].lower() == ".ends":
            if not mosfets:
                raise NetlistError("no MOSFET found")
            kept += merge_mosfets(mosfets) + merge_mims(mims)
            mosfets, mims, ends = [], [], ends + 1
        kept.append(line)
    if ends != 1 or mosfets or mims:
        raise NetlistError("expected one complete subcircuit")
    return "\n".join(kept) + "\n"


def count(text, kind):
    total = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        found = (kind == "fet" and len(words) > 5 and "fet" in words[5]) or \
                (kind == MIM and len(words) > 3 and words[3] == MIM)
        if found:
            multiplier = [word for word in words if word.startswith("m=")]
            total += int(multiplier[0][2:]) if multiplier else 1
    return total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged = reduce_netlist(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    for kind in ("fet", MIM):
        if count(text, kind) != count(merged, kind):
            print(f"merge_fingers.py: {kind} count changed in the merge", file=sys.stderr)
            return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    lines = sum(1 for line in merged.splitlines() if line.startswith("X"))
    print(f"{args.merged}: {count(text, 'fet')} fingers and {count(text, MIM)} MIM units "
          f"in {lines} device lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
