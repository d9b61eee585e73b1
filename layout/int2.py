#!/usr/bin/env python3
# =============================================================================
# int2.py
# Draws the second integrator layout into build/layout/int2.gds
# =============================================================================

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import box, device_row, device_rows, devices, mim, rise_over_devices, square, trunks_to_edge  # noqa: E402
from int2_schematic import PLATES, ROOT, read_array  # noqa: E402

OUT = ROOT / "build" / "layout" / "int2.gds"

# -----------------------------------------------------------------------------
# MIM array
# -----------------------------------------------------------------------------
# Rows bottom up: dummies, row A, row B, dummies. Each active row turns its
# top-plate stubs away from the other and its bottom-plate tabs towards it,
# so the summing-node tracks and the bottom-plate tracks share no channel.

UNIT      = 7.76
UNIT_X    = UNIT + 1.5      # column pitch
TOP_GAP   = 8.6             # capm to capm across a top-plate channel
BOTTOM_GAP = 8.7            # capm to capm across the bottom-plate channel
PLATE_GAP = 1.22            # met3 of a plate to the grounded strips
SPINE     = 0.8             # spine pitch
TOPS      = ["sumn", "topp", "topn", "sump"]                     # met3 tracks, met4 spines
BOTTOMS   = ["outp", "bsp", "bdp", "bdn", "bsn", "outn"]         # met1 tracks, met2 spines

# Spine offsets. The p and n halves of the summing nodes and top plates stay
# 2.4 um apart, because coupling between them loads each node twice over for
# a differential step; the outputs keep 2 um from the Cs2 bottom plates.
TOP_SPINE    = {"sumn": 0.0, "topp": 0.8, "topn": 3.2, "sump": 4.0}
BOTTOM_SPINE = {"outp": 0.0, "bsp": 2.0, "bdp": 2.8, "bdn": 3.6, "bsn": 4.4, "outn": 6.4}
TOP_TRACK    = 2.9          # first top-plate track from its row's plates


def column_left(x0, column):
    return x0 + column * UNIT_X


def array_width(columns):
    return column_left(0.0, columns - 1) + UNIT


def spine_x(x0, columns):
    """Bottom-plate spines left of the array, top-plate spines right of it,
    vss under the second column."""
    right = x0 + array_width(columns)
    spines = {net: x0 - 1.8 - BOTTOM_SPINE[net] for net in BOTTOMS}
    spines |= {net: right + 1.8 + TOP_SPINE[net] for net in TOPS}
    spines["vss"] = column_left(x0, 1) + UNIT / 2 + 1.0
    return spines


def short(cell, x, edge, side):
    """A dummy's top plate to its bottom plate, outside the capm."""
    box(cell, "met4", x - 0.2, edge, x + 0.2, edge + side * 0.65)
    box(cell, "met3", x - 0.2, edge, x + 0.2, edge + side * 0.65)
    square(cell, "via3", x, edge + side * 0.45, 0.2)


def strip(cell, x0, x1, y, side, join):
    """A grounded met3 strip from x0 to x1, 0.4 um wide outward of y, and its
    met4 bridge to the dummy plate at join: joined in met3, it would be part of
    a bottom plate and need 1.2 um to every other met3."""
    middle = y + side * 0.2
    box(cell, "met3", x0, y, x1, y + side * 0.4)
    end = x0 + 0.2 if join < x0 else x1 - 0.2
    square(cell, "via3", end, middle, 0.2)
    square(cell, "via3", join, middle, 0.2)
    box(cell, "met4", min(end, join) - 0.2, middle - 0.2, max(end, join) + 0.2, middle + 0.2)


def mim_array(cell, x0, y0, rows, spines):
    """Four rows: dummies, A, B, dummies; returns the array's top."""
    columns = len(rows[0])
    left = [column_left(x0, column) for column in range(columns)]
    right = left[-1] + UNIT
    bottom = [y0, y0 + UNIT + TOP_GAP]
    bottom += [bottom[1] + UNIT + BOTTOM_GAP, bottom[1] + 2 * UNIT + BOTTOM_GAP + TOP_GAP]
    a_edge, b_edge = bottom[1] + UNIT, bottom[2]

    # Strips and tracks stop short of the end columns, which are dummies.
    inner = (left[1] - 0.1, left[-2] + UNIT + 0.1)

    # top-plate channels: edge of the row, outward direction
    channels = {1: (bottom[1], -1), 2: (bottom[2] + UNIT, 1)}
    reach = {}
    for row, (edge, side) in channels.items():
        tab_edge, tab_side = (a_edge, 1) if row == 1 else (b_edge, -1)
        for column, letter in enumerate(rows[row]):
            x = left[column] + UNIT / 2
            mim(cell, left[column], bottom[row], UNIT, UNIT, x, edge, side)
            if letter == "x":
                short(cell, x, edge, side)
                continue
            top_net, bottom_net = PLATES[letter]

            track = edge + side * (TOP_TRACK + TOP_SPINE[top_net])
            box(cell, "met4", x - 0.2, edge, x + 0.2, track + side * 0.2)
            square(cell, "via3", x, track, 0.2)
            reach.setdefault((top_net, track), [spines[top_net]]).append(x)

            # rows A and B offset their tabs so that their stubs never meet
            tab_x = x - tab_side * 1.0
            bottom_track = a_edge + 2.6 + 0.7 * BOTTOMS.index(bottom_net)
            tab = tab_edge + tab_side * 0.45
            box(cell, "met3", tab_x - 0.2, tab_edge, tab_x + 0.2, tab_edge + tab_side * 0.62)
            square(cell, "via2", tab_x, tab, 0.2)
            box(cell, "met2", tab_x - 0.14, tab - tab_side * 0.185, tab_x + 0.14, bottom_track + tab_side * 0.16)
            square(cell, "via1", tab_x, bottom_track, 0.15)
            reach.setdefault((bottom_net, bottom_track), [spines[bottom_net]]).append(tab_x)

        # grounded strip between the row's plates and its top-plate tracks
        strip(cell, *inner, edge + side * (0.14 + PLATE_GAP), side, left[1] - 1.6)

    for (net, y), xs in reach.items():
        if net in TOPS:
            box(cell, "met3", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
            square(cell, "via3", spines[net], y, 0.2)
        else:
            box(cell, "met1", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
            square(cell, "via1", spines[net], y, 0.15)

    # grounded strips along both sides of the bottom-plate channel
    # bridged at both ends, so both end columns of dummies reach vss
    for edge, side in ((a_edge, 1), (b_edge, -1)):
        strip(cell, *inner, edge + side * 1.9, side, left[-1] + 0.3)
        strip(cell, *inner, edge + side * 1.9, side, left[0] + UNIT - 0.3)

    # dummy rows, joined side by side and to the end columns
    for row, edge, side in ((0, bottom[0], -1), (3, bottom[3] + UNIT, 1)):
        for column in range(columns):
            mim(cell, left[column], bottom[row], UNIT, UNIT, left[column] + UNIT / 2, edge, side)
            short(cell, left[column] + UNIT / 2, edge, side)
        box(cell, "met3", left[0], bottom[row] - 0.14, right, bottom[row] + UNIT + 0.14)
    box(cell, "met3", left[0] - 0.14, bottom[0] + UNIT, left[0] + UNIT + 0.14, bottom[1])
    box(cell, "met3", left[0] - 0.14, bottom[2] + UNIT, left[0] + UNIT + 0.14, bottom[3])
    box(cell, "met3", left[-1] - 0.14, a_edge, right + 0.14, b_edge)
    box(cell, "met3", left[0] - 0.14, a_edge, left[0] + UNIT + 0.14, b_edge)

    top = bottom[3] + UNIT
    for net in TOPS:
        x = spines[net]
        box(cell, "met4", x - 0.2, y0 - 1.2, x + 0.2, channels[2][0] + TOP_TRACK + TOP_SPINE[net] + 0.2)
        square(cell, "via3", x, y0 - 1.0, 0.2)
    for net in BOTTOMS:
        x = spines[net]
        box(cell, "met2", x - 0.14, y0 - 1.2, x + 0.14, a_edge + 2.6 + 0.7 * BOTTOMS.index(net) + 0.16)
        square(cell, "via2", x, y0 - 1.0, 0.2)
    return top


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

PORTS = ("y1p y1n bit bitb outp outn vrefp vrefn vcm ibias phi1 phi1b phi1e phi1eb "
         "phi2 phi2b phi2e phi2eb rst rstb vdd vss").split()

# Port trunks at the left edge, left to right
TRUNKS = ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb", "rst", "rstb",
          "bit", "bitb", "vdd"]
TRUNKS_LAST = ["vrefp", "vrefn", "vcm", "ibias", "y1p", "y1n"]

# Pairs drawn as two halves each, so that they can interleave
HALVES = ["XMip", "XMin", "XMkp", "XMkn", "XMfp", "XMfn", "XMgp", "XMgn", "XMcp", "XMcn"]

# Input pair ABBA inside its tail; every mirror and cascode pair ABBA or
# mirrored about its diode
OTA_N = ["XMnca", "XMncb", "XMndc", "XMnu", "XMns",
         "XMkp.1", "XMkn.1", "XMkn.2", "XMkp.2",
         "XMgp.1", "XMgn.1", "XMfp.1", "XMfn.1", "XMnd", "XMfn.2", "XMfp.2", "XMgn.2", "XMgp.2",
         "XMt1", "XMip.1", "XMin.1", "XMin.2", "XMip.2", "XMt2",
         "XCcp", "XCcn", "XCsp", "XCsn", "XCrp", "XCrn"]
OTA_P = ["XMpca", "XMpcb", "XMpnc", "XMpcc", "XMpdc", "XMpn", "XMpc", "XMpd", "XMpu",
         "XMsp1", "XMsn1", "XMsn2", "XMsp2",
         "XMcp.1", "XMcn.1", "XMcn.2", "XMcp.2", "XMlp", "XMln"]

# Summing-node and top-plate tracks keep to one side of a row's channel, the
# p half (sumn, topp) three tracks from the n half. A vss track shields them
# only in a channel that also carries a bottom plate; elsewhere it would be
# nothing but load.
SHIELDED = ["sumn", "topp", "topn", "sump"]
PLATE_NETS = ["bsp", "bsn", "bdp", "bdn"]

# Switches on the summing nodes and top plates go to the right-hand end of
# their rows, next to the array's spines
ARRAY_SIDE = ["XMtvnp", "XMtvpp", "XMtsnp", "XMtspp", "XMrsnp", "XMrspp",
              "XMrsnn", "XMrspn", "XMtsnn", "XMtspn", "XMtvnn", "XMtvpn"]


def split(parts):
    for name in HALVES:
        model, nets, width, length = parts.pop(name)
        for half in (1, 2):
            parts[f"{name}.{half}"] = (model, nets, width / 2, length)
    return parts


def channel_order(nets):
    """Tracks from the row up, None for an empty one: the outputs apart and
    off vss, vss as a shield where a bottom plate shares the channel, then
    the halves of the shielded nets apart."""
    middle = [net for net in nets if net not in SHIELDED + ["vss", "outp", "outn"]]
    outputs = [[net] if net in nets else [] for net in ("outp", "outn")]
    between = middle[1:2] or [None] * (len(outputs[0] + outputs[1]) == 2)
    others = middle[:1] + outputs[0] + between + outputs[1] + middle[2:]
    halves = [[net for net in SHIELDED[:2] if net in nets], [net for net in SHIELDED[2:] if net in nets]]
    shielded = halves[0] + [None] * 3 * (len(halves[0]) > 0 < len(halves[1])) + halves[1]
    if not shielded:
        return others + ["vss"] * ("vss" in nets)
    if any(net in PLATE_NETS for net in others):
        return others + ["vss", None] + shielded
    return ["vss"] * ("vss" in nets) + others + [None] + shielded


def main():
    parts = split(devices([("ota2", {"inp": "sump", "inn": "sumn"}), ("int2_network", {})]))
    network = [name for name in parts if name not in OTA_N + OTA_P + ARRAY_SIDE] + ARRAY_SIDE
    rows = [
        ("n", OTA_N, 12.0),
        ("p", OTA_P, 12.0),
        ("n", [name for name in network if "nfet" in parts[name][0]], 8.0),
        ("p", [name for name in network if "pfet" in parts[name][0]], 8.0),
    ]
    placed = [name for _, names, _ in rows for name in names]
    if sorted(placed) != sorted(parts):
        sys.exit(f"placed and schematic devices differ: {sorted(set(placed) ^ set(parts))}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("int2")

    # ports rise on trunks at the left edge, array nets beside the array
    array = read_array()
    spined = BOTTOMS + TOPS + ["vss"]
    order = TRUNKS + sorted(set(PORTS) - set(TRUNKS + TRUNKS_LAST + spined)) + TRUNKS_LAST
    trunk = {net: 0.4 + 0.8 * k for k, net in enumerate(order)}
    start = 0.4 + 0.8 * len(order) + 2.0

    # The top-plate spines run down past the rows, so the array sits right
    # enough for them to clear the MIMs there.
    scratch = gdstk.Cell("scratch")
    clear = max(high for _, names, widest in rows
                for low, high in device_row(scratch, 0.0, "n", names, parts, widest, start)[3])
    array_x = max(start + 2.5 + max(BOTTOM_SPINE.values()) + SPINE, clear + 2.0 - 1.5 - array_width(len(array[0])))
    trunk |= spine_x(array_x, len(array[0]))
    reach = {net: [] for net in trunk}

    built, blocked, y = device_rows(cell, rows, parts, start, trunk, reach, channel_order)

    # Other nets of several rows rise on met3 over their devices. The DAC
    # gating nets swing as phi2 falls, while the comparator decides on y2,
    # so their trunks keep 12 um from the outputs: one beside an output
    # moved y2 by 10 mV toward the previous bit.
    rise_over_devices(built, trunk, reach, [trunk[net] for net in spined], blocked, start,
                      apart=(["low", "lowb", "high", "highb"], ["outp", "outn"], 12.0))
    for net in spined:
        if any(low - 1.8 < trunk[net] < high + 1.8 for low, high in blocked):
            sys.exit(f"the {net} spine runs over a MIM of the rows")

    # a shielding vss track spans the shielded tracks
    for stubs, tracks in built:
        shield = any(net in PLATE_NETS for net in tracks)
        for net, track in tracks.items():
            xs = [x for found, x, _ in stubs if found == net]
            if net == "vss" and shield:
                xs += [x for found, x, _ in stubs if found in SHIELDED]
            if net in trunk:
                xs.append(trunk[net])
                square(cell, "via2", trunk[net], track, 0.2)
                reach[net].append(track)
            box(cell, "met2", min(xs) - 0.3, track - 0.16, max(xs) + 0.3, track + 0.16)

    # array above the rows, its spines on the trunks of its nets
    array_y = y + 2.0
    mim_array(cell, array_x, array_y, array, trunk)
    for net in BOTTOMS + TOPS:
        reach[net].append(array_y - 1.0)
    reach["vss"].append(array_y + 1.0)

    trunks_to_edge(cell, trunk, reach, PORTS)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
