#!/usr/bin/env python3
# =============================================================================
# int1.py
# Draws the first integrator layout into build/layout/int1.gds
# =============================================================================

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import TRACK, box, device_row, devices, label, mim, square, stub, taps, via  # noqa: E402
from int1_schematic import PLATES, ROOT, read_array  # noqa: E402

OUT = ROOT / "build" / "layout" / "int1.gds"

# -----------------------------------------------------------------------------
# MIM array
# -----------------------------------------------------------------------------

UNIT    = 2.75
UNIT_X  = 4.25                          # column pitch
CHANNEL = 6.4                           # between the two rows of a pair
PAIR    = 2 * UNIT + CHANNEL + 1.5      # pitch of row pairs
MIDDLE  = 14.0                          # between the halves, for the spines
TOPS    = ["sump", "topn", "topp", "sumn"]                               # met3
BOTTOMS = ["outp", "bsp", "bdp", "bgp", "bgn", "bdn", "bsn", "outn"]       # met1

# Spines and trunks between the halves, p side left, n side right
SPINES  = ["bgp", "bdp", "bsp", "topp", "sumn", "outp", "vss", "outn", "sump", "topn", "bsn", "bdn", "bgn"]


def column_left(x0, column, columns):
    return x0 + column * UNIT_X + (MIDDLE - UNIT_X + UNIT if column >= columns // 2 else 0)


def spine_x(x0, columns):
    centre = column_left(x0, columns // 2 - 1, columns) + UNIT + MIDDLE / 2
    return {net: centre + (k - (len(SPINES) - 1) / 2) * 0.8 for k, net in enumerate(SPINES)}


def mim_array(cell, x0, y0, rows, spines):
    """Rows pair up on a channel: met4 and met2 stubs reach its tracks.

    Dummies short their top plate to their bottom plate and join their
    neighbours in met3, so the ring needs no track in any channel.
    """
    columns = len(rows[0])
    bottom_of = {}
    for pair in range(len(rows) // 2):
        channel = y0 + pair * PAIR + UNIT
        reach = {}
        for row, up in ((2 * pair, True), (2 * pair + 1, False)):
            bottom_y = channel - UNIT if up else channel + CHANNEL
            bottom_of[row] = bottom_y
            edge = bottom_y + UNIT if up else bottom_y
            side = 1 if up else -1
            for column, letter in enumerate(rows[row]):
                left = column_left(x0, column, columns)
                top_net, bottom_net = PLATES[letter]
                top_x = left + (0.5 if up else 2.25)
                bottom_x = left + (2.25 if up else 0.5)
                mim(cell, left, bottom_y, UNIT, UNIT, top_x, edge, side)
                if letter == "x":
                    box(cell, "met4", top_x - 0.2, edge, top_x + 0.2, edge + side * 0.65)
                    box(cell, "met3", top_x - 0.2, edge, top_x + 0.2, edge + side * 0.65)
                    square(cell, "via3", top_x, edge + side * 0.45, 0.2)
                    continue

                top_y = channel + 1.6 + 3.2 / 3 * TOPS.index(top_net)
                box(cell, "met4", top_x - 0.2, edge, top_x + 0.2, top_y + side * 0.2)
                square(cell, "via3", top_x, top_y, 0.2)

                bottom_track = channel + 0.9 + 4.6 / 7 * BOTTOMS.index(bottom_net)
                tab = edge + side * 0.45
                box(cell, "met3", bottom_x - 0.2, edge, bottom_x + 0.2, edge + side * 0.62)
                square(cell, "via2", bottom_x, tab, 0.2)
                box(cell, "met2", bottom_x - 0.14, tab - side * 0.185, bottom_x + 0.14, bottom_track + side * 0.16)
                square(cell, "via1", bottom_x, bottom_track, 0.15)

                for net, x, y, layer in ((top_net, top_x, top_y, "met3"), (bottom_net, bottom_x, bottom_track, "met1")):
                    reach.setdefault((net, layer, y), [spines[net]]).append(x)

        for (net, layer, y), xs in reach.items():
            if layer == "met3":
                box(cell, "met3", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
                square(cell, "via3", spines[net], y, 0.2)
            else:
                box(cell, "met1", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
                square(cell, "via1", spines[net], y, 0.15)

    # dummy ring in met3: side by side, across the gaps, across a channel at the edges only
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != "x":
                continue
            left, bottom = column_left(x0, column, columns), bottom_of[row]
            if column + 1 < columns and text[column + 1] == "x":
                box(cell, "met3", left, bottom - 0.14, column_left(x0, column + 1, columns), bottom + UNIT + 0.14)
            if row + 1 < len(rows) and rows[row + 1][column] == "x" and (row % 2 or column in (0, columns - 1)):
                box(cell, "met3", left - 0.14, bottom, left + UNIT + 0.14, bottom_of[row + 1])

    top = y0 + len(rows) // 2 * PAIR
    for net in SPINES:
        x = spines[net]
        if net in TOPS:
            box(cell, "met4", x - 0.2, y0 - 1.2, x + 0.2, top)
            square(cell, "via3", x, y0 - 1.0, 0.2)
        if net in BOTTOMS:
            box(cell, "met2", x - 0.14, y0 - 1.2, x + 0.14, top)
            square(cell, "via2", x, y0 - 1.0, 0.2)
    return top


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
    trunk |= spine_x(start + 1.0, len(array[0]))
    reach = {net: [] for net in trunk}

    built, blocked, y = [], [], 0.0
    for kind, names, widest in rows:
        stubs, top, stop, mims = device_row(cell, y, kind, names, parts, widest, start)
        blocked += mims
        rail = taps(cell, y, kind, start, stop)
        supply = "vss" if kind == "n" else "vdd"
        box(cell, "met1", min(start, trunk[supply] - 0.2), rail - 0.25, max(stop, trunk[supply] + 0.2), rail + 0.25)
        via(cell, "met1", "met3", trunk[supply], rail)
        reach[supply].append(rail)
        if kind == "p":
            box(cell, "nwell", start - 0.5, y - 1.8, stop + 0.5, y + top + 0.5)

        nets = list(dict.fromkeys(net for net, *_ in stubs))
        channel = y + top + 1.0
        tracks = {net: channel + 0.25 + TRACK * k for k, net in enumerate(nets)}
        for net, x, low in stubs:
            stub(cell, x, low, tracks[net])
        built.append((stubs, tracks))
        y = channel + TRACK * len(nets) + 3.0

    # other nets of several rows rise on met3 over their devices
    xs_of = {}
    for index, (stubs, _) in enumerate(built):
        for net, x, _ in stubs:
            xs_of.setdefault(net, {}).setdefault(index, []).append(x)
    taken = [trunk[net] for net in SPINES]
    for net in sorted(xs_of):
        if net in trunk or len(xs_of[net]) < 2:
            continue
        xs = sorted(x for found in xs_of[net].values() for x in found)
        middle = xs[len(xs) // 2]
        slots = sorted((start + 0.8 * k for k in range(int((max(xs) - start) / 0.8) + 2)),
                       key=lambda slot: abs(slot - middle))
        trunk[net] = next(slot for slot in slots
                          if all(abs(slot - other) >= 0.8 for other in taken)
                          and all(not low - 1.8 < slot < high + 1.8 for low, high in blocked))
        taken.append(trunk[net])
        reach[net] = []

    for stubs, tracks in built:
        for net, track in tracks.items():
            xs = [x for found, x, _ in stubs if found == net]
            if net in trunk:
                xs.append(trunk[net])
                square(cell, "via2", trunk[net], track, 0.2)
                reach[net].append(track)
            box(cell, "met2", min(xs) - 0.3, track - 0.16, max(xs) + 0.3, track + 0.16)

    # array above the rows, its spines on the trunks of its nets
    array_y = y + 2.0
    mim_array(cell, start + 1.0, array_y, array, trunk)
    for net in SPINES:
        reach[net].append(array_y - 1.0 if net != "vss" else array_y + 1.0)

    bottom = -4.0
    for net, x in trunk.items():
        ends = reach[net] + ([bottom] if net in PORTS else [])
        if len(ends) < 2:
            continue
        box(cell, "met3", x - 0.2, min(ends) - 0.2, x + 0.2, max(ends) + 0.2)
        if net in PORTS:
            label(cell, "met3", net, x, bottom + 0.2)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
