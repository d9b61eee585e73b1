#!/usr/bin/env python3
# =============================================================================
# comparator.py
# Draws the comparator layout into build/layout/comparator.gds
# =============================================================================

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import GAP, GATE_X, SD, TRACK, box, devices, label, mosfet, snap, square, stub, taps, via  # noqa: E402
from kit import ROOT  # noqa: E402

OUT = ROOT / "build" / "layout" / "comparator.gds"

# -----------------------------------------------------------------------------
# StrongARM core
# -----------------------------------------------------------------------------
# The left half is listed from the outer edge to the axis; the right half is
# its mirror image with the nets of each pair exchanged. Each matched device
# thus has one unit in each half, on crossed rows (input pair on N1 and N2,
# NMOS cross-coupled pair on N3 and N4, PMOS pair on P1 and P2), so both
# halves of a pair share one centroid. The second row of each crossed pair
# holds the first's devices with the pairs exchanged and takes the exchanged
# track order, so each regenerating node gets exactly its partner's wiring.
# In a crossed row every net reaches all of its trunks; the last row holds
# devices that reach only the trunks on their own side.

PAIRS = {"dp": "dn", "outa": "outb", "inp": "inn", "seta": "setb"}
SWAP  = PAIRS | {b: a for a, b in PAIRS.items()}

DUMMY_LVT = ("dummy", "nfet_01v8_lvt", 4.0, 0.5, 2)
DUMMY_N   = ("dummy", "nfet_01v8", 1.0, 0.15, 1)
DUMMY_P   = ("dummy", "pfet_01v8", 0.5, 0.15, 1)

# unit: (schematic device, width, fingers) or a dummy with every terminal on the rail
CORE = [
    ("n", True,  [DUMMY_LVT, ("xinp", 4.0, 2), ("xtail", 0.5, 1)]),
    ("n", True,  [DUMMY_LVT, ("xinn", 4.0, 2), ("xtail", 0.5, 1)]),
    ("n", True,  [("xian", 0.5, 1), DUMMY_N, ("xlna", 1.0, 1)]),
    ("n", True,  [("xibn", 0.5, 1), DUMMY_N, ("xlnb", 1.0, 1)]),
    ("p", True,  [DUMMY_P, DUMMY_P, ("xlpa", 0.5, 1)]),
    ("p", True,  [DUMMY_P, DUMMY_P, ("xlpb", 0.5, 1)]),
    ("p", False, [("xiap", 0.5, 1), ("xrsa", 0.5, 1), ("xrpa", 0.5, 1)]),
]

# schematic partner of each device in the mirrored half
PARTNER = {"xinp": "xinn", "xlna": "xlnb", "xlpa": "xlpb", "xrsa": "xrsb", "xrpa": "xrpb",
           "xian": "xibn", "xiap": "xibp", "xtail": "xtail"}
PARTNER |= {b: a for a, b in PARTNER.items()}

# -----------------------------------------------------------------------------
# SR latch, clock inverter and output buffers
# -----------------------------------------------------------------------------

# Each side's NOR gate and buffers mirror the other's about the clock
# inverter, so that seta and setb see alike loads.
LOGIC = [
    ("n", ["xdon", "xbcn", "xbbn", "xsbn2", "xsbn1", "xckn", "xsan1", "xsan2", "xban", "xbtn", DUMMY_N]),
    ("p", ["xdop", "xbcp", "xbbp", "xsbp2", "xsbp1", "xckp", "xsap1", "xsap2", "xbap", "xbtp", DUMMY_P]),
]

# -----------------------------------------------------------------------------
# Ports and trunks
# -----------------------------------------------------------------------------

PORTS_BELOW = ["inp", "inn", "vss"]
PORTS_ABOVE = ["phi2", "bit", "bitb", "dout", "vdd"]
RAIL        = {"n": "vss", "p": "vdd"}

# met3 trunks of the core: a net of its own symmetry has one each side (clk
# on the axis), and each net of a pair has one each side at the mirror
# places of its partner's, as (left, right) distances from the axis. No two
# nets of a pair run side by side, which would couple them along the core.
TRUNKS = {"tail": (0.8, 0.8), "dp": (1.6, 4.0), "outa": (2.4, 4.8), "vss": (3.2, 3.2),
          "inp": (5.6, 7.2), "vdd": (6.4, 6.4), "seta": (8.0, 9.6)}
PITCH  = 0.8

LIFT  = 0.6    # device top to the channel
SPACE = 2.0    # last track to the next row

# track order in a channel, where the symmetry leaves it free
ORDER = ["tail", "clk", "dp", "dn", "inp", "inn", "outa", "outb", "seta", "setb",
         "phi2", "q", "qb", "qa", "qc", "bitn", "bitbn", "bit", "bitb", "dout"]


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

def extent(width, length, fingers):
    return fingers * length + (fingers + 1) * SD


def unit(cell, x, y, kind, width, length, fingers, lvt, mirror):
    """A device with its diffusion from x, optionally mirrored about x = 0;
    returns the stripe x's, the gate contact and the bar height."""
    scratch = gdstk.Cell("unit")
    stripes, (gate_x, bar), _ = mosfet(scratch, x, y, kind, width, length, fingers, lvt)
    for polygon in scratch.polygons:
        if mirror:
            polygon.mirror((0, 0), (0, 1))
        cell.add(polygon)
    sign = -1 if mirror else 1
    return [sign * s for s in stripes], sign * gate_x, bar


def to_rail(cell, x, low, rail):
    box(cell, "met1", x - 0.13, rail, x + 0.13, low)


def place_row(cell, y, kind, units, xs, mirror, rename):
    """Units at diffusion x's; terminals on the rail drop to it, the others
    become stubs (net, x, bottom) for the channel above."""
    stubs, top, rail = [], 0.0, y - 1.2
    supply = RAIL[kind]
    for (model, nets, width, length, fingers), x in zip(units, xs):
        drain, gate, source, _ = [rename.get(net, net) for net in nets]
        finger = snap(width / fingers)
        stripes, gate_x, bar = unit(cell, x, y, kind, width, length, fingers, "_lvt" in model, mirror)
        top = max(top, finger)
        for k, centre in enumerate(stripes):
            net = source if k % 2 == 0 else drain
            if net == supply:
                to_rail(cell, centre, y + 0.2, rail)
            else:
                stubs.append((net, centre, y + finger))
        if gate == supply:
            to_rail(cell, gate_x, bar, rail)
        else:
            stubs.append((gate, gate_x, bar))
    return stubs, top


def positions_to_axis(units, inner=-GAP / 2):
    """Diffusion x's of units listed outward to inward, the last ending at inner."""
    xs, right = [], inner
    for *_, width, length, fingers in reversed(units):
        left = right - extent(width, length, fingers)
        xs.append(left)
        right = left - GAP
    return xs[::-1]


def positions_centred(units):
    total = sum(extent(w, l, f) for *_, w, l, f in units) + GAP * (len(units) - 1)
    xs, x = [], -total / 2
    for *_, width, length, fingers in units:
        xs.append(x)
        x += extent(width, length, fingers) + GAP
    return xs


# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

def pack(spans, order):
    """Track index of each net: lowest free index whose spans stay apart."""
    used, index = [], {}
    for net in order:
        low, high = spans[net]
        k = 0
        while any(other_k == k and not (high + 0.6 < other_low or other_high + 0.6 < low)
                  for other_k, other_low, other_high in used):
            k += 1
        used.append((k, low, high))
        index[net] = k
    return index


def channel_order(nets):
    return sorted(nets, key=lambda net: ORDER.index(net) if net in ORDER else len(ORDER))


def mirror_order(nets, spans, flip):
    """Track index of each net of a crossed channel. A pair whose spans part
    shares one track; the nets of a pair that cross sit at equal distances
    either side of the nets of their own symmetry, so their neighbours are
    mirror images, and the crossed row takes the exchanged order."""
    ranked = channel_order(nets)
    firsts = [net for net in ranked if net in PAIRS]
    if sorted(firsts + [PAIRS[net] for net in firsts] + [net for net in ranked if net not in SWAP]) != sorted(nets):
        sys.exit(f"a crossed channel holds a net without its partner: {sorted(nets)}")

    def apart(net):
        return spans[net][1] < spans[PAIRS[net]][0] or spans[PAIRS[net]][1] < spans[net][0]

    crossing = [net for net in firsts if not apart(net)]
    levels = [[net, PAIRS[net]] for net in firsts if apart(net)] + [[net] for net in crossing] + \
             [[net] for net in ranked if net not in SWAP] + [[PAIRS[net]] for net in reversed(crossing)]
    index = {net: k for k, level in enumerate(levels) for net in level}
    return {SWAP.get(net, net): k for net, k in index.items()} if flip else index


def reached(xs_of_trunks, xs, crossed):
    """Trunks that a track joins: every one in a crossed row, else those on
    the side of its stubs, or all where that side has none."""
    if crossed:
        return list(xs_of_trunks)
    side = [x for x in xs_of_trunks if all(x * stub > 0 for stub in xs)]
    return side or list(xs_of_trunks)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

def resolve(parts, entry):
    """(model, nets, width, length, fingers) of one unit, in the schematic's
    nets as the left half sees them."""
    if entry[0] == "dummy":
        _, model, width, length, fingers = entry
        kind = "n" if model.startswith("n") else "p"
        rail = RAIL[kind]
        return "sky130_fd_pr__" + model, [rail, rail, rail, rail], width, length, fingers
    name, width, fingers = entry
    model, nets, _, length = parts[name]
    return model, nets, width, length, fingers


def build(cell, parts, heights):
    """Draws the block with each channel heights[k] tracks high; returns the
    tracks that each channel used."""
    drawn = {}
    rows, y = [], 0.0
    plan = [(kind, units, True, crossed) for kind, crossed, units in CORE] + \
           [(kind, [name if name[0] == "dummy" else (name, parts[name][2], 1) for name in names], False, False)
            for kind, names in LOGIC]

    for index, (kind, entries, core, crossed) in enumerate(plan):
        if core:
            left = [resolve(parts, entry) for entry in entries]
            xs = positions_to_axis(left)
            stubs, top = place_row(cell, y, kind, left, xs, False, {})
            mirrored, _ = place_row(cell, y, kind, left, xs, True, SWAP)
            stubs += mirrored
            for entry in entries:
                if entry[0] != "dummy":
                    drawn.setdefault(entry[0], []).append((entry[1], parts[entry[0]][1]))
                    partner = PARTNER[entry[0]]
                    drawn.setdefault(partner, []).append((entry[1], [SWAP.get(n, n) for n in parts[entry[0]][1]]))
            start = xs[0] - GATE_X - 0.45
            stop = -start
        else:
            units = [resolve(parts, entry) for entry in entries]
            xs = positions_centred(units)
            stubs, top = place_row(cell, y, kind, units, xs, False, {})
            for name, width, _ in (entry for entry in entries if entry[0] != "dummy"):
                drawn.setdefault(name, []).append((width, parts[name][1]))
            start = xs[0] - GATE_X - 0.45
            stop = xs[-1] + extent(*units[-1][2:]) + 0.3
        rows.append({"y": y, "kind": kind, "crossed": crossed, "stubs": stubs, "top": top, "start": start, "stop": stop,
                     "flip": index % 2 == 1})
        y += top + LIFT + TRACK * heights[index] + SPACE

    # every schematic device drawn once, at its full width
    for name, (model, nets, width, length) in parts.items():
        pieces = drawn.get(name, [])
        if abs(sum(w for w, _ in pieces) - width) > 1e-6 or any(n != nets for _, n in pieces):
            sys.exit(f"{name}: drawn {pieces}, schematic {width} um on {nets}")
    if set(drawn) - set(parts):
        sys.exit(f"drawn but not in the schematic: {sorted(set(drawn) - set(parts))}")

    # trunks: core nets first, then logic nets near their stubs
    trunk = {"clk": [0.0]}
    for net, (left, right) in TRUNKS.items():
        trunk[net] = sorted({-left, right})
        if net in PAIRS:
            trunk[PAIRS[net]] = [-right, left]
    channels_of = {}
    for row in rows:
        for net, *_ in row["stubs"]:
            channels_of.setdefault(net, set()).add(id(row))
    taken = [x for xs in trunk.values() for x in xs]
    for net in sorted(channels_of):
        if net in trunk or (len(channels_of[net]) < 2 and net not in PORTS_BELOW + PORTS_ABOVE):
            continue
        xs = sorted(x for row in rows for found, x, _ in row["stubs"] if found == net)
        middle = xs[len(xs) // 2]
        slots = sorted((snap(PITCH * k) for k in range(-60, 61)), key=lambda slot: abs(slot - middle))
        choice = next(slot for slot in slots if all(abs(slot - other) >= PITCH - 1e-6 for other in taken))
        trunk[net] = [choice]
        taken.append(choice)
    reach = {net: [] for net in trunk}

    # rails
    for row in rows:
        rail = row["y"] - 1.2
        supply = RAIL[row["kind"]]
        taps(cell, row["y"], row["kind"], row["start"], row["stop"])
        xs = trunk[supply]
        box(cell, "met1", min([row["start"]] + [x - 0.3 for x in xs]), rail - 0.25,
            max([row["stop"]] + [x + 0.3 for x in xs]), rail + 0.25)
        for x in xs:
            via(cell, "met1", "met3", x, rail)
        reach[supply].append(rail)
        if row["kind"] == "p":
            box(cell, "nwell", row["start"] - 0.5, row["y"] - 1.8, row["stop"] + 0.5, row["y"] + row["top"] + 0.5)

    # channels
    used = []
    for row in rows:
        stubs = row["stubs"]
        nets = list(dict.fromkeys(net for net, *_ in stubs))
        spans, joined = {}, {}
        for net in nets:
            xs = [x for found, x, _ in stubs if found == net]
            joined[net] = reached(trunk.get(net, []), xs, row["crossed"])
            spans[net] = (min(xs + joined[net]) - 0.3, max(xs + joined[net]) + 0.3)
        if row["crossed"]:
            index = mirror_order(nets, spans, row["flip"])
        else:
            index = pack(spans, channel_order(nets))
        used.append(max(index.values()) + 1)
        channel = row["y"] + row["top"] + LIFT
        for net in nets:
            track = channel + 0.25 + TRACK * index[net]
            low, high = spans[net]
            box(cell, "met2", low, track - 0.16, high, track + 0.16)
            for found, x, bottom in stubs:
                if found == net:
                    stub(cell, x, bottom, track)
            for x in joined[net]:
                square(cell, "via2", x, track, 0.2)
                reach[net].append(track)

    bottom = rows[0]["y"] - 3.0
    ceiling = y - 1.0
    # a pair's trunks share one extent, and a port's all reach the edge
    for net, xs in trunk.items():
        for k, x in enumerate(xs):
            ends = reach[net] + reach[SWAP.get(net, net)]
            if net in PORTS_BELOW:
                ends.append(bottom)
            if net in PORTS_ABOVE:
                ends.append(ceiling)
            if len(ends) < 2:
                continue
            box(cell, "met3", x - 0.2, min(ends) - 0.2, x + 0.2, max(ends) + 0.2)
            if k == 0 and net in PORTS_BELOW:
                label(cell, "met3", net, x, bottom + 0.2)
            if k == 0 and net in PORTS_ABOVE:
                label(cell, "met3", net, x, ceiling - 0.2)
    return used


def main():
    parts = devices([("comparator", {})])

    # Track counts come from a first draw with room to spare, because the
    # trunks that fix each track's span are chosen after the rows are placed.
    rows = len(CORE) + len(LOGIC)
    heights = build(gdstk.Cell("trial"), parts, [24] * rows)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("comparator")
    if build(cell, parts, heights) != heights:
        sys.exit("channel tracks changed between the two draws")

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
