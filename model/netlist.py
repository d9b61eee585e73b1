# =============================================================================
# netlist.py
# Loop capacitors and coefficients from the SPICE cells
# =============================================================================

import math
import os
import re

MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_DENSITY = 2e-15        # F/um^2
MIM_EDGE    = 0.15         # um, added to w and to l
SIDE_MATCH  = 0.01
REFERENCE_V = 1.0          # detector threshold per unit of Cb/Ca, V differential

# Capacitor, the subcircuits that may hold it, and its plate pairs there. The
# first subcircuit that holds a MIM on the first pair is read: the flat
# extracted INT1, whose network nets carry the instance prefix, or else the
# schematic's INT1 array. The first pair gives the value and every other pair
# must match it within SIDE_MATCH.
# Both detector channels are checked because the model uses one threshold for
# both signs of y2.
INT1_FLAT = "xnet_"


def int1_pairs(pairs):
    return [("int1", [tuple(net if net.startswith(("sum", "out")) else INT1_FLAT + net
                            for net in pair) for pair in pairs]),
            ("int1_array", pairs)]


CAPACITORS = {
    "Ci1": int1_pairs([("sumn", "outp"), ("sump", "outn")]),
    "Cs1": int1_pairs([("topp", "bsp"), ("topn", "bsn")]),
    "Cd1": int1_pairs([("topp", "bdp"), ("topn", "bdn")]),
    "Cg":  int1_pairs([("topp", "bgp"), ("topn", "bgn")]),
    "Ci2": [("int2_network", [("sumn", "outp"), ("sump", "outn")])],
    "Cs2": [("int2_network", [("topp", "bsp"), ("topn", "bsn")])],
    "Cd2": [("int2_network", [("topp", "bdp"), ("topn", "bdn")])],
    "Ca":  [("detector",     [("thp", "ahp"), ("thn", "ahn"), ("tlp", "alp"), ("tln", "aln")])],
    "Cb":  [("detector",     [("thp", "bhp"), ("thn", "bhn"), ("tlp", "blp"), ("tln", "bln")])],
}


# DAC feedthrough of INT1: wiring capacitance from the DAC bottom plates to the
# summing nodes, crossed pairs (which add to y1 for a +1 bit) and direct pairs
# (which subtract), as the flat extraction names them. The schematic has none.
FEEDTHROUGH_CROSSED = [(INT1_FLAT + "bdp", "sumn"), (INT1_FLAT + "bdn", "sump")]
FEEDTHROUGH_DIRECT  = [(INT1_FLAT + "bdp", "sump"), (INT1_FLAT + "bdn", "sumn")]
# Each DAC bottom plate steps by vrefp - vrefn between phi1 and phi2; at the
# end of phi1 it sits half that step from its mid level, on the side of -v.
DAC_STEP_V = 0.5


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


def subcircuits(text):
    """Body lines of each .subckt, by name."""
    bodies = {}
    stack = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            stack.append((words[1], []))
        elif words[0] == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            name, body = stack.pop()
            # The flattened cell file may repeat a cell; only a conflict matters.
            if name in bodies and bodies[name] != body:
                raise NetlistError(f"subcircuit {name} defined twice, differently")
            bodies[name] = body
        elif stack:
            stack[-1][1].append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    return bodies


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


def mim_instances(body):
    """(plate pair, farads) of each MIM instance in a subcircuit body."""
    found = []
    for line in body:
        if not line.startswith("x"):
            continue
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if first < 2 or words[first - 1] != MIM_MODEL:
            continue
        nodes = words[1:first - 1]
        if len(nodes) != 2:
            raise NetlistError(f"MIM instance without two terminals: {line}")
        values = {}
        for word in words[first:]:
            key, _, value = word.partition("=")
            values[key] = value
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"MIM instance without {key}=: {line}")
        width = number(values["w"], "w", line)
        length = number(values["l"], "l", line)
        # m copies the unit; the kit's mult only scales its mismatch
        multiplier = number(values["m"], "m", line) if "m" in values else 1.0
        found.append((frozenset(nodes), mim_capacitance(width, length, multiplier)))
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def plain_capacitors(body):
    """(plate pair, farads) of each C element, as an extraction writes its
    wiring and fringe capacitance."""
    found = []
    for line in body:
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without two nodes and a value: {line}")
        text = words[3].removeprefix("c=")
        scale = SUFFIXES.get(text[-1], 1.0) if text[-1].isalpha() else 1.0
        found.append((frozenset(words[1:3]),
                      number(text[:-1] if scale != 1.0 else text, "value", line) * scale))
    return found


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


def parse_capacitors(text, source="netlist"):
    """Loop capacitors (F), coefficients and detector threshold from SPICE text."""
    bodies = subcircuits(text)
    instances = {}
    capacitors = {}
    for name, choices in CAPACITORS.items():
        present = [(cell, pairs) for cell, pairs in choices if cell in bodies]
        if not present:
            raise NetlistError(f"{source}: no .subckt {' or '.join(cell for cell, _ in choices)}")
        for cell, _ in present:
            if cell not in instances:
                try:
                    instances[cell] = (mim_instances(bodies[cell]), plain_capacitors(bodies[cell]))
                except NetlistError as error:
                    raise NetlistError(f"{source}: {cell}: {error}") from None
        holding = [(cell, pairs) for cell, pairs in present
                   if plate_sum(instances[cell][0], pairs[0]) > 0]
        cell, pairs = (holding or present)[-1 if not holding else 0]
        mims, wiring = instances[cell]
        for pair in pairs:
            if plate_sum(mims, pair) == 0:
                raise NetlistError(f"{source}: {cell} has no {name} on {'-'.join(pair)}")
        # wiring and fringe between the same plates add to the capacitor
        sides = [plate_sum(mims, pair) + plate_sum(wiring, pair) for pair in pairs]
        for pair, value in zip(pairs[1:], sides[1:]):
            if abs(value / sides[0] - 1) > SIDE_MATCH:
                raise NetlistError(
                    f"{source}: {cell} {name} on {'-'.join(pair)} is {value * 1e15:.2f} fF, "
                    f"{'-'.join(pairs[0])} is {sides[0] * 1e15:.2f} fF")
        capacitors[name] = sides[0]
    # the DAC feedthrough, net of crossed and direct pairs, where INT1 is flat;
    # none where only the schematic's array is there
    wiring = instances["int1"][1] if "int1" in instances else []
    capacitors["Cf1"] = (sum(plate_sum(wiring, pair) for pair in FEEDTHROUGH_CROSSED)
                         - sum(plate_sum(wiring, pair) for pair in FEEDTHROUGH_DIRECT))
    return coefficients(capacitors)


def read_capacitors(paths):
    """Loop capacitors from SPICE files or folders (cells/, or a flattened cell file)."""
    paths = path_list(paths)
    return parse_capacitors(read_text(paths), source=", ".join(map(str, paths)))
