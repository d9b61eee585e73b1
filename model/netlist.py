# =============================================================================
# netlist.py
# Loop capacitors and coefficients from the SPICE cells
# =============================================================================

import argparse
import math
import os
import re
import sys

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2e-15        # F/um^2
MIM_EDGE    = 0.15         # um, added to w and to l
SIDE_MATCH  = 0.01
REFERENCE_V = 1.0          # detector threshold per unit of Cb/Ca, V differential

# The benches place the top level jasrez from the project's cells, which a
# run's cell file lacks, so the reader takes it from there. Only a lone
# block's netlist, read with fill, takes the other blocks from there too; a
# block that the text holds is never replaced.
TOP   = "jasrez"
CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")

# Each capacitor's plate pairs by instance path from the top level, a net
# inside an instance named as the extraction names it (xint1/xnet/topp is
# xint1_xnet_topp), so a schematic subcircuit and a flat extraction give the
# same names. The first pair gives the value and every other pair must match
# it within SIDE_MATCH. Both detector channels are checked because the model
# uses one threshold for both signs of y2.
CAPACITORS = {
    "Ci1": [("xint1_sumn", "y1p"), ("xint1_sump", "y1n")],
    "Cs1": [("xint1_xnet_topp", "xint1_xnet_bsp"), ("xint1_xnet_topn", "xint1_xnet_bsn")],
    "Cd1": [("xint1_xnet_topp", "xint1_xnet_bdp"), ("xint1_xnet_topn", "xint1_xnet_bdn")],
    "Cg":  [("xint1_xnet_topp", "xint1_xnet_bgp"), ("xint1_xnet_topn", "xint1_xnet_bgn")],
    "Ci2": [("xint2_sumn", "y2p"), ("xint2_sump", "y2n")],
    "Cs2": [("xint2_xnet_topp", "xint2_xnet_bsp"), ("xint2_xnet_topn", "xint2_xnet_bsn")],
    "Cd2": [("xint2_xnet_topp", "xint2_xnet_bdp"), ("xint2_xnet_topn", "xint2_xnet_bdn")],
    "Ca":  [("xdet_thp", "xdet_ahp"), ("xdet_thn", "xdet_ahn"), ("xdet_tlp", "xdet_alp"), ("xdet_tln", "xdet_aln")],
    "Cb":  [("xdet_thp", "xdet_bhp"), ("xdet_thn", "xdet_bhn"), ("xdet_tlp", "xdet_blp"), ("xdet_tln", "xdet_bln")],
}

# DAC feedthrough of INT1: wiring capacitance from the DAC bottom plates to the
# summing nodes, crossed pairs (which add to y1 for a +1 bit) and direct pairs
# (which subtract). The schematic has none.
FEEDTHROUGH_CROSSED = [("xint1_xnet_bdp", "xint1_sumn"), ("xint1_xnet_bdn", "xint1_sump")]
FEEDTHROUGH_DIRECT  = [("xint1_xnet_bdp", "xint1_sump"), ("xint1_xnet_bdn", "xint1_sumn")]
# Each DAC bottom plate steps by vrefp - vrefn between phi1 and phi2; at the
# end of phi1 it sits half that step from its mid level, on the side of -v.
DAC_STEP_V = 0.5

KIT_DEVICE = "sky130_fd_pr__"
DEPTH      = 16


class NetlistError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def path_list(paths):
    if isinstance(paths, (str, os.PathLike)):
        return [paths]
    return list(paths)


def read_text(paths):
    """Text of SPICE files; a folder stands for every *.spice file in it."""
    paths = path_list(paths)
    files = []
    for path in paths:
        if os.path.isdir(path):
            files += sorted(os.path.join(path, name) for name in os.listdir(path)
                            if name.endswith(".spice"))
        elif os.path.isfile(path):
            files.append(path)
        else:
            raise NetlistError(f"{path}: no such file or folder")
    if not files:
        raise NetlistError(f"no .spice file in {', '.join(map(str, paths))}")
    texts = []
    for name in files:
        with open(name, errors="replace") as handle:
            texts.append(handle.read())
    return "\n".join(texts)


def logical_lines(text):
    """Lower-case lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$|^\$|//", line)[0].strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def definitions(text):
    """Every distinct (ports, body lines) of each .subckt, in the order read."""
    found = {}
    stack = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            stack.append((words[1], (ports, [])))
        elif words[0] == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, body = stack.pop()
            # A cell file may repeat a cell, as a block's child and as a cell
            # of its own; only a different definition is kept apart.
            if body not in found.setdefault(name, []):
                found[name].append(body)
        elif stack:
            stack[-1][1][1].append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return found


def subcircuits(text):
    """(ports, body lines) of each .subckt by name, the first definition of
    each, as ngspice keeps it and ignores the others."""
    return {name: bodies[0] for name, bodies in definitions(text).items()}


# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------

def mim_capacitance(width, length, multiplier=1.0):
    return MIM_DENSITY * (width + MIM_EDGE) * (length + MIM_EDGE) * multiplier


def number(text, key, line):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"unparsable {key}={text} in: {line}") from None
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{key}={text} is not a positive size in: {line}")
    return value


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def capacitor_value(words, line):
    """Farads of a C element: C name node node value."""
    if len(words) < 4:
        raise NetlistError(f"capacitor without two nodes and a value: {line}")
    text = words[3].removeprefix("c=")
    scale = SUFFIXES.get(text[-1], 1.0) if text[-1].isalpha() else 1.0
    return number(text[:-1] if scale != 1.0 else text, "value", line) * scale


def mim_value(words, first, line):
    """Farads of a MIM instance whose parameters start at words[first]."""
    values = dict(word.partition("=")[::2] for word in words[first:])
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"MIM instance without {key}=: {line}")
    width = number(values["w"], "w", line)
    length = number(values["l"], "l", line)
    # m copies the unit; the kit's mult only scales its mismatch
    multiplier = number(values["m"], "m", line) if "m" in values else 1.0
    return mim_capacitance(width, length, multiplier)


def flatten(bodies, top=TOP):
    """MIMs and C elements below the top level, as (plate pair, farads)
    lists, and the instances of subcircuits that the text lacks.

    A net inside an instance is named by its instance path joined with "_",
    as Magic names the nets of a flattened subcircuit. Instances of kit
    devices other than the MIM add nothing, and an instance of a subcircuit
    that the text lacks is left out: a plate below it is then missing, which
    fails.
    """
    mims, wiring, absent = [], [], []

    def walk(name, nets, prefix, depth):
        if depth > DEPTH:
            raise NetlistError(f"subcircuit {name} nested deeper than {DEPTH}")
        ports, body = bodies[name]

        def net(local):
            return "0" if local in ("0", "gnd") else nets.get(local, prefix + local)

        for line in body:
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0].startswith("c"):
                wiring.append((frozenset(map(net, words[1:3])), capacitor_value(words, line)))
                continue
            if not words[0].startswith("x"):
                continue
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            if first < 2:
                raise NetlistError(f"instance without nodes: {line}")
            model, nodes = words[first - 1], words[1:first - 1]
            if model == MIM_MODEL:
                if len(nodes) != 2:
                    raise NetlistError(f"MIM instance without two terminals: {line}")
                mims.append((frozenset(map(net, nodes)), mim_value(words, first, line)))
            elif model.startswith(KIT_DEVICE):
                continue
            elif model not in bodies:
                absent.append(f"{prefix}{words[0]} ({model})")
            else:
                inner = bodies[model][0]
                if len(inner) != len(nodes):
                    raise NetlistError(f"{words[0]} has {len(nodes)} nodes for the "
                                       f"{len(inner)} ports of {model}: {line}")
                walk(model, dict(zip(inner, map(net, nodes))), f"{prefix}{words[0]}_", depth + 1)

    if top not in bodies:
        raise NetlistError(f"no .subckt {top}")
    walk(top, {port: port for port in bodies[top][0]}, "", 0)
    return mims, wiring, absent


def plate_sum(instances, pair):
    key = frozenset(pair)
    return sum(farads for plates, farads in instances if plates == key)


# -----------------------------------------------------------------------------
# Loop capacitors
# -----------------------------------------------------------------------------

def coefficients(capacitors):
    """Loop coefficients and detector threshold added to a capacitor dict."""
    result = dict(capacitors)
    for name in CAPACITORS:
        value = result.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise NetlistError(f"capacitor {name} missing or not positive")
    result["a"] = result["Cd1"] / result["Ci1"]
    result["b"] = result["Cs1"] / result["Ci1"]
    result["g"] = result["Cg"] / result["Ci1"]
    result["c"] = result["Cs2"] / result["Ci2"]
    result["d"] = result["Cd2"] / result["Ci2"]
    result["int1_dc_gain"] = result["b"] / (result["a"] + result["g"])
    result["detector_threshold_v"] = result["Cb"] / result["Ca"] * REFERENCE_V
    # y1 at the end of phi1 carries f v of the bit that the DAC plates hold:
    # the summing nodes stay put, so Ci1 takes the charge that the plates'
    # half step of DAC_STEP_V / 2 moves through the wiring,
    #     f = DAC_STEP_V / 2 x (crossed - direct) / Ci1
    feedthrough = result.get("Cf1")
    if feedthrough is None or not math.isfinite(feedthrough):
        raise NetlistError("DAC feedthrough capacitance Cf1 missing or not finite")
    result["f"] = DAC_STEP_V / 2 * feedthrough / result["Ci1"]
    return result


def plate_values(bodies, source):
    """Each loop capacitor and the DAC feedthrough, in farads, below the top."""
    try:
        mims, wiring, absent = flatten(bodies)
    except NetlistError as error:
        raise NetlistError(f"{source}: {error}") from None
    capacitors = {}
    for name, pairs in CAPACITORS.items():
        for pair in pairs:
            if plate_sum(mims, pair) == 0:
                lacking = f" (no subcircuit for {', '.join(absent)})" if absent else ""
                raise NetlistError(f"{source}: no {name} between {pair[0]} and {pair[1]}{lacking}")
        # wiring and fringe between the same plates add to the capacitor
        sides = [plate_sum(mims, pair) + plate_sum(wiring, pair) for pair in pairs]
        for pair, value in zip(pairs[1:], sides[1:]):
            if abs(value / sides[0] - 1) > SIDE_MATCH:
                raise NetlistError(
                    f"{source}: {name} between {pair[0]} and {pair[1]} is {value * 1e15:.2f} fF, "
                    f"between {pairs[0][0]} and {pairs[0][1]} {sides[0] * 1e15:.2f} fF")
        capacitors[name] = sides[0]
    # the DAC feedthrough, net of crossed and direct pairs
    capacitors["Cf1"] = (sum(plate_sum(wiring, pair) for pair in FEEDTHROUGH_CROSSED)
                         - sum(plate_sum(wiring, pair) for pair in FEEDTHROUGH_DIRECT))
    return capacitors


def parse_capacitors(text, source="netlist", fill=False):
    """Loop capacitors (F), coefficients and detector threshold from SPICE text.

    The simulator keeps the first definition of a subcircuit, and so does the
    reader; a later, different one that would give another plate value fails.
    """
    found = definitions(text)
    bodies = {name: choices[0] for name, choices in found.items()}
    if fill or TOP not in bodies:
        project = subcircuits(read_text(CELLS))
        bodies |= {name: body for name, body in project.items()
                   if name not in bodies and (fill or name == TOP)}
    capacitors = plate_values(bodies, source)
    for name, choices in found.items():
        for other in choices[1:]:
            values = plate_values(bodies | {name: other}, source)
            moved = [key for key in capacitors if abs(values[key] - capacitors[key]) > 1e-21]
            if moved:
                raise NetlistError(f"{source}: subcircuit {name} defined twice, with different "
                                   f"{', '.join(moved)}")
    return coefficients(capacitors)


def read_capacitors(paths, fill=False):
    """Loop capacitors from SPICE files or folders (cells/, or a flattened cell
    file); with fill, blocks that they lack come from the project's cells."""
    paths = path_list(paths)
    return parse_capacitors(read_text(paths), source=", ".join(map(str, paths)), fill=fill)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Loop capacitors of one block's netlist, the other blocks from the project's cells")
    parser.add_argument("netlist", nargs="+", help="SPICE files, such as a merged extraction")
    args = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(args.netlist, fill=True)
    except NetlistError as error:
        print(error, file=sys.stderr)
        return 1
    for name in CAPACITORS:
        print(f"{name:<4} = {capacitors[name] * 1e15:.3f} fF")
    print(f"Cf1  = {capacitors['Cf1'] * 1e15:.3f} fF")
    for name in ("a", "b", "g", "c", "d", "f"):
        print(f"{name:<4} = {capacitors[name]:.6f}")
    print(f"gain = {capacitors['int1_dc_gain']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
