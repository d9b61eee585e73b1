#!/usr/bin/env python3
# =============================================================================
# int1.py
# Draws the first integrator layout into build/layout/int1.gds
# =============================================================================

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import box, device_rows, devices, mim, rise_over_devices, square, trunks_to_edge  # noqa: E402
from int1_schematic import PLATES, ROOT, read_array  # noqa: E402

OUT = ROOT / "build" / "layout" / "int1.gds"

# -----------------------------------------------------------------------------
# MIM array
# -----------------------------------------------------------------------------
# Rows pair up on a top channel, where met4 stubs reach met3 top-plate tracks
# between two vss shields, and neighbouring pairs share a bottom channel, where
# met2 stubs reach met1 bottom-plate tracks. Every stub crosses all the tracks
# of its channel whatever its net, so every unit carries the same wiring.

UNIT    = 2.75
UNIT_X  = 4.25                          # column pitch
CLEAR   = 1.34                          # other met3 to capm
TOP     = 6.6                           # top channel, capm to capm
BOTTOM  = 5.5                           # bottom channel, capm to capm
PAIR    = 2 * UNIT + TOP + BOTTOM       # pitch of row pairs
MIDDLE  = 18.0                          # between the halves, for the spines
TOPS    = ["sump", "topn", "topp", "sumn"]                               # met3
BOTTOMS = ["outp", "bsp", "bdp", "bgp", "bgn", "bdn", "bsn", "outn"]       # met1

# top channel, from the lower capm edge: vss shields and top-plate tracks
SHIELD_LOW  = (1.35, 1.65)
SHIELD_HIGH = (4.95, 5.25)
TOP_TRACK   = [2.25 + 0.7 * k for k in range(len(TOPS))]
# bottom channel, from the lower capm edge
TAB          = 0.45                     # via2 of the bottom-plate tab
BOTTOM_TRACK = [1.0 + 0.5 * k for k in range(len(BOTTOMS))]

# Spines between the halves, as distances from the left half's capm edge.
# Each top net has a spine on either side, joined by a bar under the array,
# so that no top-plate track crosses a bottom-plate spine, and met3 vss under
# the top spines shields the bottom-plate tracks that pass below them. The
# innermost top spines still couple to the nearest bottom ones, so the summing
# nodes lie there, beside the outputs.
BARRED       = ["topp", "topn", "sump", "sumn"]        # outer spine first
SPINE_TOP    = [1.9, 2.7, 3.5, 4.3]
SHIELD_X     = 5.2                                     # and MIDDLE less it
SPINE_BOTTOM = {net: 6.2 + 0.8 * k for k, net in
                enumerate(["outp", "bgp", "bdp", "bsp", "bsn", "bdn", "bgn", "outn"])}
TRUNK_SIDE   = {"sumn": "left", "sump": "right"}
SPINES       = BARRED + list(SPINE_BOTTOM) + ["vss"]

# The topp and topn trunks rise over their own switches, left of every
# bottom-plate track of the rows, and join their outer spines on met3 links
# under the bars. A bottom-plate track that crossed under one of them would
# add the same wiring to Cs1, Cd1 and Cg, and so a gain error.
LINKED = {"topp": 5.4, "topn": 6.2}                    # link, below the array


def column_left(x0, column, columns):
    return x0 + column * UNIT_X + (MIDDLE - UNIT_X + UNIT if column >= columns // 2 else 0)


def band(x0, columns):
    """x of the left half's capm edge at the spines."""
    return column_left(x0, columns // 2 - 1, columns) + UNIT


def top_spine(x0, columns, net, side):
    offset = SPINE_TOP[BARRED.index(net)]
    return band(x0, columns) + (offset if side == "left" else MIDDLE - offset)


def spine_x(x0, columns):
    """x of the trunk that each array net but topp and topn rises on, and of
    the second vss shield."""
    left = band(x0, columns)
    trunks = {net: top_spine(x0, columns, net, side) for net, side in TRUNK_SIDE.items()}
    trunks |= {net: left + offset for net, offset in SPINE_BOTTOM.items()}
    trunks["vss"] = left + SHIELD_X
    return trunks, left + MIDDLE - SHIELD_X


def row_bottom(y0, row):
    return y0 + row // 2 * PAIR + (row % 2) * (UNIT + TOP)


def mim_array(cell, x0, y0, rows):
    """Draws the array with its spines; returns the top end of each trunk,
    for topp and topn the height of its link.

    Dummies short their top plate to their bottom plate and join their
    neighbours in met3, so the ring needs no track in any channel.
    """
    columns = len(rows[0])
    middle = band(x0, columns)
    halves = [(column_left(x0, 0, columns) - 0.14, middle + SHIELD_X + 0.2),
              (middle + MIDDLE - SHIELD_X - 0.2, column_left(x0, columns - 1, columns) + UNIT + 0.14)]
    reach = {}
    for row, text in enumerate(rows):
        bottom_y = row_bottom(y0, row)
        lower = row % 2 == 0                  # below its top channel
        top_edge = bottom_y + UNIT if lower else bottom_y
        bottom_edge = bottom_y if lower else bottom_y + UNIT
        side = 1 if lower else -1             # toward the top channel
        channel = top_edge if lower else top_edge - TOP
        floor = bottom_edge - BOTTOM if lower else bottom_edge
        for column, letter in enumerate(text):
            left = column_left(x0, column, columns)
            half = "left" if column < columns // 2 else "right"
            top_net, bottom_net = PLATES[letter]
            top_x = left + (0.5 if lower else 2.25)
            mim(cell, left, bottom_y, UNIT, UNIT, top_x, top_edge, side)
            if letter == "x":
                box(cell, "met4", top_x - 0.2, top_edge, top_x + 0.2, top_edge + side * 0.65)
                box(cell, "met3", top_x - 0.2, top_edge, top_x + 0.2, top_edge + side * 0.65)
                square(cell, "via3", top_x, top_edge + side * 0.45, 0.2)
                continue

            # top plate: met4 across every track of the top channel
            far = channel + (TOP_TRACK[-1] + 0.2 if lower else TOP_TRACK[0] - 0.2)
            track_y = channel + TOP_TRACK[TOPS.index(top_net)]
            box(cell, "met4", top_x - 0.2, top_edge, top_x + 0.2, far)
            square(cell, "via3", top_x, track_y, 0.2)
            reach.setdefault((half, top_net, "met3", track_y), []).append(top_x)

            # bottom plate: met3 tab, then met2 across every track of the bottom channel
            bottom_x = left + (0.5 if lower else 2.25)
            far = floor + (BOTTOM_TRACK[0] - 0.16 if lower else BOTTOM_TRACK[-1] + 0.16)
            track_y = floor + BOTTOM_TRACK[BOTTOMS.index(bottom_net)]
            tab = bottom_edge - side * TAB
            box(cell, "met3", bottom_x - 0.2, bottom_edge, bottom_x + 0.2, bottom_edge - side * 0.62)
            square(cell, "via2", bottom_x, tab, 0.2)
            box(cell, "met2", bottom_x - 0.14, tab + side * 0.185, bottom_x + 0.14, far)
            square(cell, "via1", bottom_x, track_y, 0.15)
            reach.setdefault((half, bottom_net, "met1", track_y), []).append(bottom_x)

    # tracks to the spines
    spine_top = {}
    for (half, net, layer, y), xs in reach.items():
        if layer == "met3":
            x = top_spine(x0, columns, net, half)
            box(cell, "met3", min(xs + [x]) - 0.3, y - 0.2, max(xs + [x]) + 0.3, y + 0.2)
            square(cell, "via3", x, y, 0.2)
        else:
            x = middle + SPINE_BOTTOM[net]
            box(cell, "met1", min(xs + [x]) - 0.25, y - 0.15, max(xs + [x]) + 0.25, y + 0.15)
            square(cell, "via1", x, y, 0.15)
        spine_top[x] = max(spine_top.get(x, y), y)

    # vss shields of the top channels, and under the top spines between them
    channels = [row_bottom(y0, 2 * pair) + UNIT for pair in range(len(rows) // 2)]
    for low, high in halves:
        for channel in channels:
            for edge in (SHIELD_LOW, SHIELD_HIGH):
                box(cell, "met3", low, channel + edge[0], high, channel + edge[1])
    for low, high in ((middle + CLEAR, middle + SHIELD_X + 0.2),
                      (middle + MIDDLE - SHIELD_X - 0.2, middle + MIDDLE - CLEAR)):
        for below, above in zip(channels, channels[1:]):
            box(cell, "met3", low, below + SHIELD_HIGH[0], high, above + SHIELD_LOW[1])

    # dummy ring in met3: side by side, across the gaps, across a top channel at the edges only
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != "x":
                continue
            left, bottom = column_left(x0, column, columns), row_bottom(y0, row)
            if column + 1 < columns and text[column + 1] == "x":
                box(cell, "met3", left, bottom - 0.14, column_left(x0, column + 1, columns), bottom + UNIT + 0.14)
            if row + 1 < len(rows) and rows[row + 1][column] == "x" and (row % 2 or column in (0, columns - 1)):
                box(cell, "met3", left - 0.14, bottom, left + UNIT + 0.14, row_bottom(y0, row + 1))

    # spines; the top spines of a net join on a bar under the array, over a vss plate
    top = row_bottom(y0, len(rows) - 1) + UNIT
    bars = {net: y0 - 2.2 - 0.8 * (len(BARRED) - 1 - k) for k, net in enumerate(BARRED)}
    for x in (middle + SHIELD_X, middle + MIDDLE - SHIELD_X):
        box(cell, "met3", x - 0.2, y0 - 5.2, x + 0.2, top + 0.14)
    box(cell, "met3", middle + SHIELD_X - 0.2, y0 - 5.2, middle + MIDDLE - SHIELD_X + 0.2, y0 - 1.5)
    ends = {}
    for net in BARRED:
        xs = [top_spine(x0, columns, net, side) for side in ("left", "right")]
        for x in xs:
            box(cell, "met4", x - 0.2, bars[net] - 0.2, x + 0.2, spine_top[x] + 0.2)
        box(cell, "met4", xs[0] - 0.2, bars[net] - 0.2, xs[1] + 0.2, bars[net] + 0.2)
        x = top_spine(x0, columns, net, TRUNK_SIDE.get(net, "left"))
        square(cell, "via3", x, bars[net], 0.2)
        ends[net] = bars[net]
        if net in LINKED:
            ends[net] = y0 - LINKED[net]
            box(cell, "met3", x - 0.2, ends[net] - 0.2, x + 0.2, bars[net] + 0.2)
    for net, offset in SPINE_BOTTOM.items():
        x = middle + offset
        box(cell, "met2", x - 0.16, y0 - 6.1, x + 0.16, spine_top[x] + 0.25)
        square(cell, "via2", x, y0 - 5.9, 0.2)
        ends[net] = y0 - 5.9
    ends["vss"] = y0 - 2.0
    return ends


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

PORTS = ("vinp vinn y2p y2n bit bitb outp outn vrefp vrefn vcm ibias phi1 phi1b phi1e phi1eb "
         "phi2 phi2b phi2e phi2eb rst rstb vdd vss").split()

# Port trunks at the left edge, left to right
TRUNKS = ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb", "rst", "rstb",
          "bit", "bitb", "vdd"]
TRUNKS_LAST = ["vrefp", "vrefn", "vcm", "ibias", "vinp", "vinn", "y2p", "y2n"]

# Pair and mirrors: ABBA input pair inside its tail, sink and load halves alternate
OTA_N = ["XMnca", "XMncb", "XMndc", "XMnu", "XMns",
         "XMkp", "XMgp1", "XMgn1", "XMfp", "XMnd", "XMfn", "XMgn2", "XMgp2", "XMkn",
         "XMt1", "XMt2", "XMip1", "XMin1", "XMin2", "XMip2", "XMt3", "XMt4",
         "XCcp", "XCcn", "XCsp", "XCsn", "XCrp", "XCrn"]
OTA_P = ["XMpca", "XMpcb", "XMpnc", "XMpcc", "XMpdc", "XMpn", "XMpc", "XMpd", "XMpu",
         "XMsp1", "XMsn1", "XMsp2", "XMsn2", "XMsp3", "XMsn3", "XMsp4", "XMsn4",
         "XMsp5", "XMsn5", "XMsp6", "XMsn6", "XMsp7", "XMsn7",
         "XMcp1", "XMcn1", "XMcp2", "XMcn2", "XMcp3", "XMcn3", "XMlp", "XMln"]


def main():
    parts = devices([("ota1", {"inp": "sump", "inn": "sumn"}), ("int1_network", {})])
    network = [name for name in parts if name not in OTA_N + OTA_P]
    rows = [
        ("n", [name for name in network if "nfet" in parts[name][0]], 8.0),
        ("p", [name for name in network if "pfet" in parts[name][0]], 8.0),
        ("n", OTA_N, 12.0),
        ("p", OTA_P, 12.0),
    ]
    placed = [name for _, names, _ in rows for name in names]
    if sorted(placed) != sorted(parts):
        sys.exit(f"placed and schematic devices differ: {sorted(set(placed) ^ set(parts))}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("int1")

    # ports rise on trunks at the left edge, array nets between its halves
    order = TRUNKS + sorted(set(PORTS) - set(TRUNKS + TRUNKS_LAST + SPINES)) + TRUNKS_LAST
    trunk = {net: 0.4 + 0.8 * k for k, net in enumerate(order)}
    start = 0.4 + 0.8 * len(order) + 2.0
    array = read_array()
    spines, shield = spine_x(start + 1.0, len(array[0]))
    trunk |= spines
    reach = {net: [] for net in trunk}

    built, blocked, y = device_rows(cell, rows, parts, start, trunk, reach)

    # other nets of several rows, topp and topn among them, rise on met3 over their devices
    taken = [trunk[net] for net in SPINES if net in trunk] + [shield]
    rise_over_devices(built, trunk, reach, taken, blocked, start)

    for stubs, tracks in built:
        for net, track in tracks.items():
            xs = [x for found, x, _ in stubs if found == net]
            if net in trunk:
                xs.append(trunk[net])
                square(cell, "via2", trunk[net], track, 0.2)
                reach[net].append(track)
            box(cell, "met2", min(xs) - 0.3, track - 0.16, max(xs) + 0.3, track + 0.16)

    # array above the rows, its spines on the trunks of its nets
    array_y = y + 8.0
    for net, end in mim_array(cell, start + 1.0, array_y, array).items():
        if net in LINKED:
            spine = top_spine(start + 1.0, len(array[0]), net, "left")
            box(cell, "met3", trunk[net] - 0.2, end - 0.2, spine + 0.2, end + 0.2)
        reach[net].append(end)

    # second vss shield down beside the array's trunks
    low = min(min(reach[net]) for net in SPINES if net not in ("vss", *LINKED))
    box(cell, "met3", shield - 0.2, low - 0.2, shield + 0.2, array_y - 2.0)

    trunks_to_edge(cell, trunk, reach, PORTS)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
