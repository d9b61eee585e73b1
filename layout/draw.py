# =============================================================================
# draw.py
# Device, via, tap and floorplan helpers that the block scripts share
# =============================================================================

import math
import re
import sys

import gdstk

from kit import ROOT  # noqa: F401  (ROOT for the block scripts)

LAYER = {
    "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),  "poly":  (66, 20),
    "licon": (66, 44),  "li":    (67, 20),  "mcon":  (67, 44),  "met1":  (68, 20),
    "via1":  (68, 44),  "met2":  (69, 20),  "via2":  (69, 44),  "met3":  (70, 20),
    "via3":  (70, 44),  "met4":  (71, 20),  "capm":  (89, 44),  "nsdm":  (93, 44),
    "psdm":  (94, 20),  "npc":   (95, 20),  "lvtn":  (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

# cut layer, cut size, pad below, pad above
VIA = {
    "met1": ("via1", 0.15, 0.32, 0.32),
    "met2": ("via2", 0.20, 0.37, 0.40),
    "met3": ("via3", 0.20, 0.40, 0.40),
}
METALS = ["met1", "met2", "met3", "met4"]


def via(cell, lower, upper, x, y):
    """A stack of single cuts with square pads from lower up to upper."""
    start, stop = METALS.index(lower), METALS.index(upper)
    for metal in METALS[start:stop]:
        cut, size, below, above = VIA[metal]
        square(cell, cut, x, y, size)
        square(cell, metal, x, y, below)
        square(cell, METALS[METALS.index(metal) + 1], x, y, above)


# -----------------------------------------------------------------------------
# MOSFET
# -----------------------------------------------------------------------------

SD     = 0.29   # source and drain stripe
PITCH  = 0.36   # contacts along a stripe
BAR    = 0.25   # poly bar below the diffusion
GATE_X = 0.60   # gate contact left of the diffusion


def contacts(length):
    """Centres of a column of contacts along a stripe of this length."""
    count = max(1, int((length - 0.12 - 0.17) / PITCH) + 1)
    first = snap(length / 2 - (count - 1) * PITCH / 2)
    return [first + k * PITCH for k in range(count)]


def mosfet(cell, x, y, kind, width, length, fingers, lvt):
    """One multi-finger device with its diffusion's lower left at (x, y).

    Returns the stripe centres (even ones are sources), the gate contact
    and the right end of the diffusion.
    """
    finger = snap(width / fingers)
    step = length + SD
    right = x + fingers * length + (fingers + 1) * SD
    box(cell, "diff", x, y, right, y + finger)
    box(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + finger + 0.125)
    if lvt:
        box(cell, "lvtn", x - 0.18, y - 0.18, right + 0.18, y + finger + 0.18)

    stripes = [x + SD / 2 + k * step for k in range(fingers + 1)]
    rows = [y + centre for centre in contacts(finger)]
    for centre in stripes:
        for row in rows:
            square(cell, "licon", centre, row, 0.17)
            square(cell, "mcon", centre, row, 0.17)
        box(cell, "li", centre - 0.085, rows[0] - 0.175, centre + 0.085, rows[-1] + 0.175)
        box(cell, "met1", centre - 0.13, rows[0] - 0.145, centre + 0.13, y + finger)

    # gates joined by a contacted poly bar
    for k in range(fingers):
        left = x + SD + k * step
        box(cell, "poly", left, y - BAR, left + length, y + finger + 0.13)
    bar = y - BAR - 0.175
    box(cell, "poly", x - GATE_X - 0.25, y - BAR - 0.35, right + 0.05, y - BAR)
    for centre in [x - GATE_X] + stripes:
        square(cell, "licon", centre, bar, 0.17)
    box(cell, "npc", x - GATE_X - 0.185, bar - 0.185, stripes[-1] + 0.185, bar + 0.185)
    box(cell, "li", x - GATE_X - 0.165, bar - 0.085, stripes[-1] + 0.165, bar + 0.085)
    square(cell, "mcon", x - GATE_X, bar, 0.17)
    box(cell, "met1", x - GATE_X - 0.13, bar - 0.145, x - GATE_X + 0.13, bar + 0.145)
    return stripes, (x - GATE_X, bar), right


# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------

def mim(cell, x, y, width, length, contact, edge, side):
    """Bottom plate on met3; the top plate meets a met4 strip at (contact, edge).

    Magic counts met4 over the capm area as wiring to the bottom plate, so
    the top plate gets two via3 cuts under a narrow strip, not a cover.
    """
    box(cell, "capm", x, y, x + width, y + length)
    box(cell, "met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    for inset in (0.45, 0.85):
        square(cell, "via3", contact, edge - side * inset, 0.2)
    box(cell, "met4", contact - 0.2, edge - side * 1.05, contact + 0.2, edge)


# -----------------------------------------------------------------------------
# Schematic devices
# -----------------------------------------------------------------------------

def devices(files, skip=("Xarray",)):
    """{name: (model, nets, w, l)} of the schematic devices in cells/FILE.spice
    for each (FILE, {subcircuit net: block net}) in files; instances named in
    skip (unit arrays, drawn apart) are left out."""
    found = {}
    for file, rename in files:
        text = (ROOT / "cells" / f"{file}.spice").read_text()
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = line.split("$")[0].split()
            if not words or words[0][0] not in "Xx" or words[0] in skip:
                continue
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            nets = [rename.get(net, net) for net in words[1:words.index(model)]]
            values = dict(word.split("=") for word in words if "=" in word)
            if words[0] in found:
                sys.exit(f"{words[0]} appears twice")
            found[words[0]] = (model, nets, float(values["w"]), float(values["l"]))
    return found


# -----------------------------------------------------------------------------
# Rows of devices, each with its channel of met2 tracks above
# -----------------------------------------------------------------------------

TRACK = 0.5    # channel track pitch
GAP   = 1.4    # diffusion to diffusion between devices


def stub(cell, x, y, track):
    box(cell, "met1", x - 0.13, y, x + 0.13, track + 0.16)
    square(cell, "via1", x, track, 0.15)


def device_row(cell, y, kind, names, parts, widest, start):
    """Devices left to right from start: their stubs, the row's top, the end
    of its transistors and the extent of each MIM capacitor."""
    stubs, x, top, transistors, mims = [], start, 0.0, start, []
    for name in names:
        model, nets, width, length = parts[name]
        if "cap_mim" in model:
            x += 1.0
            tab = (x + 0.16, y + length + 0.6)
            landing = (x + width - 0.5, y + length + 1.8)
            mim(cell, x, y, width, length, landing[0], y + length, 1)
            box(cell, "met3", x - 0.14, y + length, x + 0.46, tab[1] + 0.3)
            box(cell, "met4", x + width - 0.7, y + length - 0.5, x + width - 0.3, landing[1] + 0.3)
            square(cell, "met3", *landing, 0.5)
            via(cell, "met2", "met3", *tab)
            via(cell, "met1", "met2", *tab)
            via(cell, "met3", "met4", *landing)
            via(cell, "met1", "met3", *landing)
            stubs += [(nets[0], landing[0], landing[1]), (nets[1], tab[0], tab[1])]
            mims.append((x - 0.14, x + width + 0.14))
            top = max(top, length + 2.1)
            x += width + 1.6
            continue
        drain, gate, source, _ = nets
        fingers = math.ceil(width / widest - 1e-9)
        stripes, (gate_x, gate_y), right = mosfet(cell, x + GATE_X + 0.25, y, kind, width, length,
                                                  fingers, "_lvt" in model)
        finger = snap(width / fingers)
        stubs += [(source if k % 2 == 0 else drain, centre, y + finger) for k, centre in enumerate(stripes)]
        stubs.append((gate, gate_x, gate_y))
        top = max(top, finger)
        x, transistors = right + GAP - GATE_X - 0.25, right + 0.3
    return stubs, top, transistors, mims


def taps(cell, y, kind, start, stop):
    """Substrate or well tap strip with its met1 rail below a row."""
    centre = y - 1.2
    box(cell, "tap", start, centre - 0.205, stop, centre + 0.205)
    box(cell, "psdm" if kind == "n" else "nsdm", start - 0.125, centre - 0.33, stop + 0.125, centre + 0.33)
    for k in range(int((stop - start - 0.4) / 0.5) + 1):
        square(cell, "licon", start + 0.2 + 0.5 * k, centre, 0.17)
        square(cell, "mcon", start + 0.2 + 0.5 * k, centre, 0.17)
    box(cell, "li", start + 0.03, centre - 0.165, stop - 0.03, centre + 0.165)
    return centre


# -----------------------------------------------------------------------------
# Floorplan: rows of devices, their trunks and the port edge
# -----------------------------------------------------------------------------

def device_rows(cell, rows, parts, start, trunk, reach, order=list):
    """Rows of devices bottom up, each on its tap rail with a channel of met2
    tracks above; order arranges a channel's nets, and a None among them
    leaves a track empty. Returns (stubs, tracks) of each row, the extent of
    every MIM in the rows and the top of the last channel."""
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

        nets = order(list(dict.fromkeys(net for net, *_ in stubs)))
        channel = y + top + 1.0
        tracks = {net: channel + 0.25 + TRACK * k for k, net in enumerate(nets) if net}
        for net, x, low in stubs:
            stub(cell, x, low, tracks[net])
        built.append((stubs, tracks))
        y = channel + TRACK * len(nets) + 3.0
    return built, blocked, y


def rise_over_devices(built, trunk, reach, taken, blocked, start, apart=((), (), 0.0)):
    """A met3 trunk for every other net of several rows, on the free 0.8 um
    slot nearest the middle of its stubs and clear of the rows' MIMs. apart
    is (nets, quiet nets, distance): those nets keep that far from the quiet
    nets' trunks."""
    noisy, quiet, distance = apart
    xs_of = {}
    for index, (stubs, _) in enumerate(built):
        for net, x, _ in stubs:
            xs_of.setdefault(net, {}).setdefault(index, []).append(x)
    for net in sorted(xs_of):
        if net in trunk or len(xs_of[net]) < 2:
            continue
        xs = sorted(x for found in xs_of[net].values() for x in found)
        middle = xs[len(xs) // 2]
        slots = sorted((start + 0.8 * k for k in range(int((max(xs) - start) / 0.8) + 2)),
                       key=lambda slot: abs(slot - middle))
        trunk[net] = next(slot for slot in slots
                          if all(abs(slot - other) >= 0.8 for other in taken)
                          and (net not in noisy or all(abs(slot - trunk[other]) >= distance for other in quiet))
                          and all(not low - 1.8 < slot < high + 1.8 for low, high in blocked))
        taken.append(trunk[net])
        reach[net] = []


def trunks_to_edge(cell, trunk, reach, ports, bottom=-4.0):
    """Each trunk in met3 over all it reaches; ports run on to the lower edge
    and are labelled there."""
    for net, x in trunk.items():
        ends = reach[net] + ([bottom] if net in ports else [])
        if len(ends) < 2:
            continue
        box(cell, "met3", x - 0.2, min(ends) - 0.2, x + 0.2, max(ends) + 0.2)
        if net in ports:
            label(cell, "met3", net, x, bottom + 0.2)
