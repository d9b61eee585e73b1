#!/usr/bin/env python3
# =============================================================================
# datasheet.py
# Datasheet and plots from the last sign-off run
# =============================================================================

# Generates doc/datasheet.rst and its plots: plot_spectrum_fast.png,
# plot_spectrum_slow.png, plot_dc_error.png, plot_int1_step.png and
# plot_decimator_response.png.

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402
from model import decimator, loop, netlist, run, sndr  # noqa: E402

CONFIGURATIONS = ("jasrez", "int1", "int2", "comparator")

# Drawn blocks: configuration, name in the text, what its layout matches
DRAWN = [
    ("int1", "first integrator (INT1)",
     "OTA1, its transmission gates and a common-centroid array of 2.75 um MIM units with "
     "dummies; every unit's stubs cross the same tracks, and grounded shields keep the "
     "bottom-plate tracks from the summing nodes"),
    ("int2", "second integrator (INT2)",
     "OTA2 with its pairs interdigitated, its switches at the array end of their rows, and "
     "Ci2, Cs2 and Cd2 as 4, 4 and 1 units of 7.76 um in common centroid with a ring of "
     "dummies on vss"),
    ("comparator", "comparator",
     "the input pair and both cross-coupled pairs cross-quadded over mirrored rows with "
     "dummies, the regenerating nodes on mirrored trunks, the SR latch and buffers above"),
]
TYPICAL = "tt"
SPEED_NAMES = {1: "fast", 0: "slow"}
STUDY_STATES = 50
STEP_RUN = ("ss", {"speed": 1, "temp": 85})
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTED_CELL = re.compile(r"^\*\s+(\w+), extracted\b")
RUN_FIRST = "run the sign-off first (.ci/run or make test)"
STARTUP_DECK = os.path.join(ROOT, "benches", "startup.sp")
DECK_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)$",
                          re.IGNORECASE)
SPICE_SCALE = {**netlist.SUFFIXES, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}

# Plot size: 640 x 400 pixels
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100


class DatasheetError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reading the run
# -----------------------------------------------------------------------------

def require_file(path, hint=RUN_FIRST):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing; {hint}")
    return path


def read_json(path):
    require_file(path)
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_report(build, configuration):
    path = os.path.join(build, configuration, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no sign-off report; {RUN_FIRST}")
    report = read_json(path)
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def deck_parameter(path, name):
    """A bench deck's .param NAME given as a plain SPICE number, in SI units."""
    require_file(path, hint="the bench deck is part of the project")
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            found = DECK_PARAMETER.match(line.strip())
            if found is None or found.group(1).lower() != name.lower():
                continue
            value = SPICE_NUMBER.match(found.group(2))
            if value is None:
                raise DatasheetError(f"{path}:{count}: .param {name} = '{found.group(2)}' "
                                     f"is not a plain SPICE number")
            return float(value.group(1)) * SPICE_SCALE[value.group(2).lower()]
    raise DatasheetError(f"{path}: no .param {name}")


def read_values(path):
    """Rows of a sign-off values.csv, with the value as a float."""
    require_file(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header {header}, not {VALUE_COLUMNS}")
        values = []
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, "
                                     f"not {len(VALUE_COLUMNS)}")
            entry = dict(zip(VALUE_COLUMNS, fields))
            entry["value"] = number(entry["value"], f"{path}:{line}")
            values.append(entry)
    return values


def read_figures(path):
    """Every 'name = number' line of a log."""
    require_file(path)
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return found


def read_configuration(path):
    """Corners and rows of a configuration, its included limits first."""
    require_file(path, "the project's sign-off configuration is needed")
    with open(path, "rb") as handle:
        own = tomllib.load(handle)
    included = {"corner": [], "spec": []}
    if "include" in own:
        limits = os.path.join(ROOT, own["include"])
        require_file(limits, "the locked limits file is needed")
        with open(limits, "rb") as handle:
            included = tomllib.load(handle)
    return {
        "corners": included.get("corner", []) + own.get("corner", []),
        "limits": included.get("spec", []),
        "own": own.get("spec", []),
    }


def read_pending(path):
    """Open items of the pending list, by key."""
    require_file(path, "the pending list is needed")
    items = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            key, _, reason = line.strip().partition(" ")
            items[key] = reason.strip()
    return items


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def setting(text):
    try:
        return float(text)
    except ValueError:
        return None


STATISTIC = re.compile(r",\s*(3sigma|sigma|mean|sigma/mean) of (\d+) samples$")


def parse_where(text):
    """(corner, settings) of a values.csv place such as 'tt speed=1 vin=-0.3 sample 3',
    or 'tt speed=1, 3sigma of 12 samples' for a row judged on a statistic."""
    statistic = STATISTIC.search(text)
    words = text[:statistic.start()].split() if statistic else text.split()
    if not words:
        raise DatasheetError("empty place in values.csv")
    settings = {}
    rest = words[1:]
    index = 0
    while index < len(rest):
        word = rest[index]
        if "=" in word:
            key, _, value = word.partition("=")
        elif index + 1 < len(rest):
            key, value = word, rest[index + 1]
            index += 1
        else:
            raise DatasheetError(f"place '{text}': '{word}' has no value")
        if setting(value) is None:
            raise DatasheetError(f"place '{text}': {key} is not a number")
        settings[key] = setting(value)
        index += 1
    if statistic:
        settings[statistic.group(1)] = float(statistic.group(2))
    return words[0], settings


def parse_folder(name, corners):
    """(corner, settings) of a run folder name such as 'tt_speed_1.0', or None."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")),
                 key=len, default=None)
    if corner is None:
        return None
    settings = {}
    key = []
    for word in name[len(corner):].split("_")[1:]:
        value = setting(word)
        if value is None or not key:
            key.append(word)
        else:
            settings["_".join(key)] = value
            key = []
    if key:
        return None
    return corner, settings


class Runs:
    """The run folders of one configuration, found by listing them."""

    def __init__(self, folder, corners):
        self.folder = folder
        self.corners = corners
        self.listing = {}

    def bench(self, bench):
        if bench not in self.listing:
            path = os.path.join(self.folder, "spec", bench)
            if not os.path.isdir(path):
                raise DatasheetError(f"{path}: no run folders for bench {bench}; {RUN_FIRST}")
            found = []
            for name in sorted(os.listdir(path)):
                parsed = parse_folder(name, self.corners)
                if parsed and os.path.isdir(os.path.join(path, name)):
                    found.append((parsed[0], parsed[1], os.path.join(path, name)))
            self.listing[bench] = found
        return self.listing[bench]

    def find(self, bench, corner, settings):
        matches = [path for found_corner, found, path in self.bench(bench)
                   if found_corner == corner and found == settings]
        if len(matches) != 1:
            shown = " ".join(f"{key}={value:g}" for key, value in settings.items())
            raise DatasheetError(f"{self.folder}/spec/{bench}: {len(matches)} run folders "
                                 f"for {corner} {shown}, not one")
        return matches[0]

    def where(self, bench, where):
        corner, settings = parse_where(where)
        # a row judged on a statistic of its samples stands on the first
        # sample's folder, which holds the same netlists as the others
        if any(settings.pop(name, None) for name in ("3sigma", "sigma", "mean", "sigma/mean")):
            settings["sample"] = 1.0
        return self.find(bench, corner, settings)

    def name(self, path):
        return os.path.relpath(path, self.folder)


def extracted_cells(path):
    """Cells that a run's cells.spice holds as extracted layout."""
    require_file(path)
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = EXTRACTED_CELL.match(line)
            if match:
                found.append(match.group(1))
    return found


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def worse(row):
    return max if "max" in row else min


def pick(entries, row, typical=TYPICAL):
    """(min, typ, max) of (where, value) pairs.

    typ is the worse value at the typical corner, or None without one.
    """
    values = [value for _, value in entries]
    if not values:
        return None, None, None
    typical_values = [value for where, value in entries if where.split()[0] == typical]
    typ = worse(row)(typical_values) if typical_values else None
    return min(values), typ, max(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def meets(row, value):
    return (("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


def fmt(value, digits=4):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


class Sheet:
    """Everything the datasheet needs from one sign-off run."""

    def __init__(self, build):
        self.build = build
        self.reports = {name: read_report(build, name) for name in CONFIGURATIONS}
        self.values = {name: read_values(os.path.join(build, name, "spec", "values.csv"))
                       for name in CONFIGURATIONS}
        for name in CONFIGURATIONS:
            require_file(os.path.join(build, name, "spec", "table.md"))
        self.configs = {name: read_configuration(os.path.join(ROOT, "signoff", name + ".toml"))
                        for name in CONFIGURATIONS}
        self.pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
        self.runs = {name: Runs(os.path.join(build, name),
                                [corner["name"] for corner in self.configs[name]["corners"]])
                     for name in CONFIGURATIONS}

    def clean(self, text):
        """Report text with the run's own folder shown as build/signoff."""
        text = str(text).replace(os.path.abspath(self.build) + "/", "build/signoff/")
        return re.sub(r"/\S*/build/signoff/", "build/signoff/", text)

    def entries(self, configuration, name):
        return [entry for entry in self.values[configuration] if entry["row"] == name]

    def item(self, configuration, name):
        for item in self.reports[configuration]["checks"]["spec"].get("items", []):
            if item.get("name") == name:
                return item
        return None

    def netlist(self, configuration, row, entries):
        bench = row["figure"].split(".")[0]
        if not entries:
            return ""
        runs = self.runs[configuration]
        extracted = set()
        for entry in entries:
            path = runs.where(bench, entry["where"])
            extracted.update(extracted_cells(os.path.join(path, "cells.spice")))
        circuit = ("extracted " + ", ".join(sorted(cell.upper() for cell in extracted))
                   + ", other blocks schematic") if extracted else "schematic"
        if bench == "model":
            return f"model (block figures: {circuit})"
        if bench == "agreement":
            return f"model against {circuit}"
        if extracted:
            return circuit
        return ", ".join(sorted({entry["netlist"] for entry in entries}))

    def status(self, configuration, row, entries):
        key = f"{configuration}:spec:{row['name']}"
        worst = worse(row)(entry["value"] for entry in entries) if entries else None
        worst_at = ""
        if entries:
            place = next(entry["where"] for entry in entries if entry["value"] == worst)
            worst_at = f", worst at {place}"
        if row.get("stretch"):
            if worst is None:
                return "stretch row, not measured; gates nothing"
            word = "met" if meets(row, worst) else "missed"
            return f"stretch row, {word}{worst_at}; gates nothing"
        item = self.item(configuration, row["name"])
        if item is None:
            return "not judged in this run"
        if item.get("status") == "pass":
            if key in self.pending:
                return f"met{worst_at}; still in the pending list (Section 8)"
            return "met" + worst_at
        reason = self.pending.get(key) or item.get("pending")
        if reason:
            return f"pending: {reason}"
        return f"missed: {self.clean(item.get('text', ''))}"

    def open_item(self, configuration, item):
        """What the pending list says of an item that did not pass."""
        name = item.get("name", "")
        if name.startswith("pending/"):
            key = f"{configuration}:spec:{name.partition('/')[2]}"
            if key not in self.pending:
                return "the entry has left the pending list since this run"
            return "the entry still stands in the pending list"
        return item.get("pending", "")

    def pending_state(self, key):
        parts = key.split(":")
        if len(parts) != 3 or parts[0] not in CONFIGURATIONS or parts[1] != "spec":
            return "a project item, not a sign-off row"
        configuration, _, name = parts
        stale = self.item(configuration, f"pending/{name}")
        if stale is not None and stale.get("status") != "pass":
            return "row met, so the sign-off run fails on this entry, which covers nothing"
        item = self.item(configuration, name)
        if item is None:
            return "not judged"
        if item.get("status") == "pass":
            return "met"
        return "open: " + self.clean(item.get("text", ""))

    def row_line(self, configuration, row):
        entries = self.entries(configuration, row["name"])
        low, typ, high = pick([(entry["where"], entry["value"]) for entry in entries], row)
        return [row["name"], row.get("about", ""), limit_text(row), fmt(low), fmt(typ),
                fmt(high), row.get("unit", ""), self.netlist(configuration, row, entries),
                self.status(configuration, row, entries)]


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def model_runs(sheet):
    """Model runs by (corner, speed): folder, block figures and printed figures."""
    runs = sheet.runs["jasrez"]
    found = {}
    for corner, settings, path in runs.bench("model"):
        if set(settings) != {"speed"}:
            raise DatasheetError(f"{path}: unexpected run folder name")
        params = run.load_params(require_file(os.path.join(path, "params.json")))
        printed = read_figures(os.path.join(path, "command.log"))
        for name in ("sndr_db", "sndr_worst_db", "sndr_best_db", "y1_peak_v", "y2_peak_v",
                     "resets"):
            if name not in printed:
                raise DatasheetError(f"{path}/command.log: no {name}")
        with open(os.path.join(path, "command.log")) as handle:
            estimate = "is an estimate from .noise and the sampling capacitors" in handle.read()
        found[(corner, int(settings["speed"]))] = {
            "path": path, "name": runs.name(path), "params": params, "printed": printed,
            "noise_stated": estimate,
            "capacitors": netlist.read_capacitors(require_file(os.path.join(path, "cells.spice"))),
        }
    for speed in SPEED_NAMES:
        if (TYPICAL, speed) not in found:
            raise DatasheetError(f"{runs.folder}/spec/model: no {TYPICAL} run at speed={speed}; "
                                 f"{RUN_FIRST}")
    return found


def study(entry, states=STUDY_STATES):
    values = np.array(run.study(entry["params"], entry["capacitors"], range(states), loop.EFFECTS))
    return float(values.min()), float(values.mean()), float(values.max())


def spectrum(entry):
    """Frequency (Hz), dBFS and SNDR of one model record from start state 0."""
    bits, _, _ = loop.simulate(run.tone(), entry["params"], entry["capacitors"],
                               run.noise_seed(0), run.start_state(0), loop.EFFECTS)
    length = bits.size
    # a full-scale sine on a bin gives |X| = N/4 with the periodic Hann window
    magnitude = np.abs(np.fft.rfft(bits * sndr.hann(length))) / (length / 4)
    frequency = np.arange(magnitude.size) / (length * entry["params"]["period_s"])
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude)
    return frequency, level, sndr.sndr_db(bits)


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_spectrum(entry, speed, path):
    plt = pyplot()
    frequency, level, record_sndr = spectrum(entry)
    edge = 1 / (64 * entry["params"]["period_s"])
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.semilogx(frequency[1:] / 1e3, level[1:], linewidth=0.4, color="tab:blue")
    axes.axvline(edge / 1e3, color="tab:red", linewidth=1, linestyle="--")
    axes.text(edge / 1e3 * 1.08, -15, f"band edge\n{edge / 1e3:.2f} kHz", color="tab:red")
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_ylim(-160, 5)
    axes.set_xlim(frequency[1] / 1e3, frequency[-1] / 1e3)
    axes.grid(True, which="major", linewidth=0.3)
    axes.set_title(f"Model spectrum, {TYPICAL} {SPEED_NAMES[speed]}, -6 dBFS tone, "
                   f"one record: SNDR {record_sndr:.1f} dB")
    save(plt, figure, path)
    return record_sndr, edge


def plot_decimator_response(path, period_s=100e-9):
    plt = pyplot()
    rate = 1 / period_s
    edge = rate / 64
    figure, (whole, band) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    frequency = np.linspace(1.0, rate / 16, 1200)
    level = 20 * np.log10(np.maximum(decimator.response(frequency / rate), 1e-9))
    whole.plot(frequency / 1e3, level, linewidth=0.8)
    whole.axvspan(0, edge / 1e3, color="tab:green", alpha=0.15)
    whole.axvline(rate / 32 / 1e3, color="tab:grey", linewidth=0.8, linestyle=":")
    whole.set_ylim(-120, 5)
    whole.set_xlim(0, rate / 16 / 1e3)
    whole.set_xlabel("Frequency (kHz), fast speed")
    whole.set_ylabel("Response (dB)")
    whole.set_title("Chain to fs/16 (output rate)")
    whole.grid(True, linewidth=0.3)
    frequency = np.linspace(1.0, edge, 400)
    level = 20 * np.log10(decimator.response(frequency / rate))
    band.plot(frequency / 1e3, level, linewidth=0.8)
    droop = -decimator.droop_db(1 / 64)
    band.axhline(droop, color="tab:red", linewidth=0.8, linestyle="--")
    band.text(edge / 1e3 * 0.05, droop + 0.05, f"{droop:.2f} dB at the band edge",
              color="tab:red")
    band.set_xlim(0, edge / 1e3)
    band.set_ylim(-1.0, 0.1)
    band.set_xlabel("Frequency (kHz), fast speed")
    band.set_title("Band")
    band.grid(True, linewidth=0.3)
    save(plt, figure, path)


DC_MARKERS = {"tt": "o", "ss": "v", "ff": "^"}
DC_COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}


def dc_points(sheet):
    """(row, corner, speed, vin, sample, error) of every DC reading error in values.csv."""
    points = []
    for name in ("dc_corners", "dc_typical"):
        for entry in sheet.entries("jasrez", name):
            corner, settings = parse_where(entry["where"])
            if "vin" not in settings or "speed" not in settings:
                raise DatasheetError(f"values.csv {name}: no vin or speed in '{entry['where']}'")
            points.append((name, corner, int(settings["speed"]), settings["vin"],
                           settings.get("sample"), entry["value"]))
    if not points:
        raise DatasheetError("values.csv holds no dc_corners or dc_typical value")
    return points


def offset_and_gain(reading_high, reading_low, level):
    """Input-referred offset (FS) and gain error (fraction) of one sample from
    its readings at +level and -level: the offset is the mean of the two
    readings' errors, the gain error follows from their difference."""
    if level <= 0:
        raise DatasheetError("the DC level must be positive")
    errors = (reading_high - level, reading_low + level)
    return sum(errors) / 2, (reading_high - reading_low) / (2 * level) - 1


def offset_rows(sheet, level=0.3):
    """(sample, reading at +level, reading at -level, offset FS, gain error, netlist) of
    each mismatch sample of dc_typical, from the readings its runs printed."""
    runs = sheet.runs["jasrez"]
    samples = {}
    for entry in sheet.entries("jasrez", "dc_typical"):
        corner, settings = parse_where(entry["where"])
        if "sample" not in settings or abs(abs(settings.get("vin", 0)) - level) > 1e-9:
            raise DatasheetError(f"values.csv dc_typical: unexpected place '{entry['where']}'")
        path = runs.find("dc", corner, settings)
        reading = read_figures(os.path.join(path, "post.log")).get("reading_fs")
        if reading is None:
            raise DatasheetError(f"{path}/post.log: no reading_fs")
        samples.setdefault(int(settings["sample"]), {})[settings["vin"] > 0] = (reading, path)
    if not samples:
        raise DatasheetError("values.csv holds no dc_typical value")
    rows = []
    for sample, found in sorted(samples.items()):
        if set(found) != {True, False}:
            raise DatasheetError(f"dc_typical sample {sample}: not both signs of the input")
        offset, gain = offset_and_gain(found[True][0], found[False][0], level)
        cells = extracted_cells(os.path.join(found[True][1], "cells.spice"))
        netlist = ("extracted " + ", ".join(cell.upper() for cell in cells)
                   + ", other blocks schematic") if cells else "schematic"
        rows.append((sample, found[True][0], found[False][0], offset, gain, netlist))
    return rows


def plot_dc_error(sheet, path):
    plt = pyplot()
    limit = next(row["max"] for row in sheet.configs["jasrez"]["limits"]
                 if row["name"] == "dc_corners")
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    shown = set()
    offsets = {("tt", 1): -0.03, ("tt", 0): -0.018, ("ss", 1): -0.006, ("ss", 0): 0.006,
               ("ff", 1): 0.018, ("ff", 0): 0.03}
    for name, corner, speed, vin, sample, error in dc_points(sheet):
        if name == "dc_typical":
            label = f"{TYPICAL} fast, mismatch samples" if "samples" not in shown else None
            shown.add("samples")
            axes.plot(vin + 0.045, error, "x", color="0.4", markersize=5, label=label)
            continue
        label = f"{corner} {SPEED_NAMES[speed]}"
        axes.plot(vin + offsets.get((corner, speed), 0.0), error, DC_MARKERS.get(corner, "s"),
                  color=DC_COLOURS.get(corner, "k"),
                  markerfacecolor=DC_COLOURS.get(corner, "k") if speed else "none",
                  markersize=6, label=None if label in shown else label)
        shown.add(label)
    axes.axhline(limit, color="k", linestyle="--", linewidth=1)
    axes.text(0, limit * 1.04, f"limit {limit:g} FS", ha="center", va="bottom")
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("Reading error (FS)")
    axes.set_xlim(-0.45, 0.45)
    axes.set_ylim(0, max(limit * 1.3, max(point[-1] for point in dc_points(sheet)) * 1.1))
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower center", ncol=2, fontsize=8, frameon=False)
    axes.set_title("DC reading error, 256-cycle average, extracted INT1")
    save(plt, figure, path)


def step_record(sheet):
    """Time, differential y1 and phi2e over the step cycle of the int1 run at STEP_RUN."""
    runs = sheet.runs["int1"]
    folder = runs.find("int1", *STEP_RUN)
    waves_path = require_file(os.path.join(folder, "waves.txt"))
    try:
        waves = measure.read_waves(waves_path)
        time = measure.column(waves, "time")
        period = measure.parameter(waves, "ptper")
        half = measure.parameter(waves, "pvdd") / 2
        phase = measure.column(waves, "phi2e")
        y1 = measure.differential(waves, "y1")
        start = period / 4 + round(measure.parameter(waves, "pstep")) * period
        begin = min(measure.crossing(time, measure.column(waves, "phi2"), half, start, True),
                    measure.crossing(time, phase, half, start, True))
        end = measure.crossing(time, phase, half, begin, False) - 0.5e-9
        _, final = measure.settle_time(time, y1, begin, end, 1e-3 * 0.5)
    except measure.WaveError as error:
        raise DatasheetError(f"{waves_path}: {error}") from None
    inside = (time >= start) & (time <= start + period)
    extracted = extracted_cells(os.path.join(folder, "cells.spice"))
    return {
        "name": runs.name(folder), "time": time[inside] - begin, "y1": y1[inside],
        "phase": phase[inside] / (2 * half), "end": end - begin, "final": final,
        "start": float(np.interp(begin, time, y1)), "extracted": extracted,
    }


def plot_int1_step(sheet, path, settle_ns):
    plt = pyplot()
    record = step_record(sheet)
    time_ns = record["time"] * 1e9
    figure, (left, right) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    left.plot(time_ns, record["y1"], color="tab:blue", linewidth=1, label="y1 (differential)")
    left.plot(time_ns, record["phase"] * 0.2 + min(record["y1"]) - 0.25, color="0.5",
              linewidth=0.8, label="phi2e (scaled)")
    left.set_xlabel("Time from phi2 rise (ns)")
    left.set_ylabel("y1 (V)")
    left.grid(True, linewidth=0.3)
    left.legend(loc="center left", fontsize=8, frameon=False)
    window = (record["time"] >= 0) & (record["time"] <= record["end"])
    error = np.abs(record["y1"][window] - record["final"])
    right.semilogy(time_ns[window], np.maximum(error, 1e-6), color="tab:blue", linewidth=1)
    right.axhline(0.5e-3, color="k", linestyle="--", linewidth=1)
    right.axvline(settle_ns, color="tab:red", linewidth=1)
    right.text(settle_ns * 0.97, 0.15, f"{settle_ns:.1f} ns", color="tab:red", ha="right")
    right.text(1, 0.6e-3, "0.1 % of 0.5 V", va="bottom")
    right.set_xlabel("Time from phi2 rise (ns)")
    right.set_ylabel("|y1 - final| (V)")
    right.set_ylim(1e-5, 1)
    right.grid(True, which="major", linewidth=0.3)
    figure.suptitle(f"INT1 step, {STEP_RUN[0]} fast, 85 C, "
                    + ("extracted INT1" if record["extracted"] else "schematic"), fontsize=10)
    save(plt, figure, path)
    return record


# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

def escape(text):
    text = re.sub(r"([|*`\\])", r"\\\1", " ".join(str(text).split()))
    # a word ending in an underscore would be a link
    return re.sub(r"(\w)_(?!\w)", r"\1\\_", text)


def grid_table(header, rows, widths):
    """A grid table; each cell wrapped to its column's width."""
    cells = [[textwrap.wrap(escape(cell), width, break_on_hyphens=False,
                            break_long_words=False) or [""]
              for cell, width in zip(line, widths)]
             for line in [header] + rows]
    sizes = [max(len(text) for line in cells for text in line[column])
             for column in range(len(header))]

    def rule(mark):
        return "+" + "+".join(mark * (size + 2) for size in sizes) + "+"

    out = [rule("-")]
    for index, line in enumerate(cells):
        height = max(len(cell) for cell in line)
        for depth in range(height):
            out.append("|" + "|".join(
                f" {(cell[depth] if depth < len(cell) else ''):<{size}} "
                for cell, size in zip(line, sizes)) + "|")
        out.append(rule("=" if index == 0 else "-"))
    return "\n".join(out)


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}\n"


def paragraph(text):
    return textwrap.fill(text, 79, break_on_hyphens=False) + "\n"


def figure_block(image, caption):
    lines = [f".. figure:: {image}", "   :align: center", ""]
    lines += ["   " + line for line in textwrap.wrap(caption, 76, break_on_hyphens=False)]
    return "\n".join(lines) + "\n"


def display(path):
    # build/signoff, whichever copy of the project holds it
    return os.path.join(os.path.basename(os.path.dirname(path)), os.path.basename(path))


PINS = [
    ["VDD, VSS", "supply", "1.62 to 1.98 V"],
    ["VINP, VINN", "input", "Differential input, 0.9 V common mode, full scale 1 V "
                            "differential peak"],
    ["VREFP, VREFN", "input", "DAC references, 1.15 V and 0.65 V"],
    ["VCM", "input", "0.9 V common-mode reference"],
    ["IBIAS", "input", "10 uA sunk into the bias bank"],
    ["CLK", "input", "10 MHz (fast) or 2.5 MHz (slow), 50 % duty, 1.8 V CMOS"],
    ["SPEED", "input", "1 is fast, 0 is slow, static"],
    ["DOUT", "output", "Bitstream, 1 when the loop feeds back +1 V. It changes after each "
                       "strobe and is stable for the rest of the period."],
]

SOURCES = [
    ["VINP, VINN", "0.9 V common mode", "500 ohm"],
    ["VREFP, VREFN, VCM", "1.15, 0.65 and 0.9 V", "50 ohm in series with 1 nH, 10 pF or more "
                                                   "on chip"],
    ["IBIAS", "10 uA", "10 Mohm and 1 pF across the source"],
    ["CLK", "10 MHz or 2.5 MHz, 50 % duty", "50 ohm, 1 ns edges"],
    ["SPEED", "0 or 1.8 V", "500 ohm"],
    ["DOUT", "", "20 fF load"],
]

DECIMATOR_PORTS = [
    ["clk", "1", "input", "Modulator clock, 10 or 2.5 MHz"],
    ["rst_n", "1", "input", "Asynchronous assert, synchronous release"],
    ["bit_in", "1", "input", "DOUT, 1 for +1, taken on the falling edge of clk"],
    ["data", "16", "output", "Two's complement word, 24576 at full scale"],
    ["valid", "1", "output", "High for one clk period with each new word"],
]

DECIMATOR_FIGURES = ("fill_periods_max", "releases", "l1_bound", "largest_word",
                     "full_scale_error_lsb", "mismatched_words", "words_compared",
                     "sndr_loss_db", "sndr_words_db", "sndr_bits_db", "unknown_outputs",
                     "edges_checked")
FLOW_FIGURES = ("cell_count", "area_um2", "slack_slow_ns", "slack_fast_ns", "violations",
                "die_area_um2", "utilisation_pct")

MODEL_FIGURES = [
    # label, unit, source, key, scale
    ("Clock period", "ns", "params", "period_s", lambda v: v * 1e9),
    ("Time left in phi2 after the kick", "ns", "params", "settle_time_s", lambda v: v * 1e9),
    ("OTA1 DC gain", "dB", "params", "ota1_dc_gain", lambda v: 20 * math.log10(v)),
    ("OTA1 time constant", "ns", "params", "ota1_tau_s", lambda v: v * 1e9),
    ("OTA1 slew rate", "V/us", "params", "ota1_slew_v_per_s", lambda v: v * 1e-6),
    ("OTA1 output limit", "V", "params", "ota1_limit_v", lambda v: v),
    ("OTA2 DC gain", "dB", "params", "ota2_dc_gain", lambda v: 20 * math.log10(v)),
    ("OTA2 time constant", "ns", "params", "ota2_tau_s", lambda v: v * 1e9),
    ("OTA2 slew rate", "V/us", "params", "ota2_slew_v_per_s", lambda v: v * 1e-6),
    ("OTA2 output limit", "V", "params", "ota2_limit_v", lambda v: v),
    ("Comparator offset", "mV", "params", "comparator_offset_v", lambda v: v * 1e3),
    ("Comparator hysteresis", "mV", "params", "comparator_hysteresis_v", lambda v: v * 1e3),
    ("INT1 noise, input-referred, per sample", "uV rms", "params", "int1_noise_v2",
     lambda v: math.sqrt(v) * 1e6),
    ("INT2 noise, input-referred, per sample", "uV rms", "params", "int2_noise_v2",
     lambda v: math.sqrt(v) * 1e6),
    ("SNDR, 16 start states averaged", "dB", "printed", "sndr_db", lambda v: v),
    ("SNDR, worst single record", "dB", "printed", "sndr_worst_db", lambda v: v),
    ("SNDR, best single record", "dB", "printed", "sndr_best_db", lambda v: v),
    ("INT1 peak", "V", "printed", "y1_peak_v", lambda v: v),
    ("INT2 peak", "V", "printed", "y2_peak_v", lambda v: v),
    ("Overload resets", "", "printed", "resets", lambda v: v),
]


class Writer:
    def __init__(self, sheet, out):
        self.sheet = sheet
        self.out = out
        self.parts = []

    def add(self, *texts):
        self.parts.extend(texts)

    def text(self):
        return "\n".join(self.parts)

    # 1 Description
    def description(self, capacitors):
        # zeros at z = 1 +- j sqrt(c g), band edge at fs/64
        zero = math.sqrt(capacitors["c"] * capacitors["g"]) / (2 * math.pi) * 64
        self.add(heading("1. Description"))
        self.add(paragraph(
            "Jasrez is a fully differential, second-order, one-bit switched-capacitor "
            "delta-sigma modulator for SKY130 at 1.8 V, the baseband ADC of a narrowband "
            "low-IF receiver. It is specified for 58 dB SNDR at -6 dBFS at an oversampling "
            "ratio of 32, from one macro."))
        self.add(paragraph(
            "The loop is a cascade of resonators with distributed feedback. Two delaying "
            "integrators sample on phi1 and integrate on phi2. The one-bit DAC feeds both "
            f"integrators, and a {capacitors['Cg'] * 1e15:.0f} fF capacitor (Cg) from the second "
            f"integrator back into the first places the NTF zero pair at {zero:.2f} of the band "
            "edge, so the loop needs no active summer. A StrongARM comparator with an SR latch "
            "makes the bit, a clock generator makes the non-overlapping phases, and a cascoded "
            "mirror bank biases both folded-cascode OTAs from IBIAS. An overload detector resets "
            "both integrators for one cycle when the second integrator's output passes about "
            "1.1 V."))
        self.add(paragraph("The capacitors below set the loop coefficients. They are read "
                           "from the netlist of the typical model run."))
        rows = [
            ["INT1", "Ci1", fmt(capacitors["Ci1"] * 1e15), "a = Cd1/Ci1", fmt(capacitors["a"])],
            ["", "Cs1", fmt(capacitors["Cs1"] * 1e15), "b = Cs1/Ci1", fmt(capacitors["b"])],
            ["", "Cd1", fmt(capacitors["Cd1"] * 1e15), "g = Cg/Ci1", fmt(capacitors["g"])],
            ["", "Cg", fmt(capacitors["Cg"] * 1e15), "f (DAC feedthrough, V)", fmt(capacitors["f"])],
            ["", "Cf1", fmt(capacitors["Cf1"] * 1e15), "", ""],
            ["INT2", "Ci2", fmt(capacitors["Ci2"] * 1e15), "c = Cs2/Ci2", fmt(capacitors["c"])],
            ["", "Cs2", fmt(capacitors["Cs2"] * 1e15), "d = Cd2/Ci2", fmt(capacitors["d"])],
            ["", "Cd2", fmt(capacitors["Cd2"] * 1e15), "", ""],
        ]
        self.add(grid_table(["Integrator", "Capacitor", "fF", "Coefficient", "Value"], rows,
                            [10, 10, 8, 22, 8]) + "\n")
        self.add(paragraph(
            "Cf1 is the wiring capacitance from the DAC bottom plates to INT1's summing nodes, "
            "crossed pairs less direct pairs, in the extracted INT1 (none in the schematic). "
            "At the end of phi1, where INT2 samples it, y1 carries f v of the bit that the DAC "
            "holds, f = 0.25 V x Cf1/Ci1; the charge returns in phi2, and the model carries the "
            "term."))
        self.add(paragraph("The SPEED pin selects one of the two modes below. Both run at an "
                           "oversampling ratio of 32."))
        self.add(grid_table(
            ["SPEED", "Mode", "Sample rate", "Band", "Bias currents"],
            [["1", "fast", "10 MS/s", "156.25 kHz", "full"],
             ["0", "slow", "2.5 MS/s", "39.06 kHz", "a quarter"]],
            [6, 5, 12, 11, 14]) + "\n")

    # 2 Pins
    def pins(self):
        self.add(heading("2. Pins"))
        self.add(paragraph("The macro has the pins below."))
        self.add(grid_table(["Pin", "Direction", "Function"], PINS, [14, 9, 60]) + "\n")

    # 3 Operating conditions
    def conditions(self):
        corners = self.sheet.configs["jasrez"]["corners"]
        self.add(heading("3. Operating conditions"))
        self.add(paragraph("The modulator is specified over the conditions below. There is no "
                           "trim, so offset is reported untrimmed."))
        self.add(grid_table(["Condition", "Value"], [
            ["Supply", "1.62 to 1.98 V"],
            ["Temperature", "-40 to 85 C"],
            ["Clock", "10 MHz fast, 2.5 MHz slow, 50 % duty"],
            ["References", "VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V"],
            ["Full scale", "1 V differential peak"],
            ["Bias", "10 uA into IBIAS"],
        ], [12, 40]) + "\n")
        self.add(paragraph("Every result in this datasheet comes from the corners below. The "
                           "passives (resistors and capacitors of the kit) follow the "
                           "transistors. The short benches (int1, ota1 and ota2) also run at both "
                           "ends of temperature at every corner."))
        rows = []
        for corner in corners:
            passives = corner.get("res", "typical")
            if corner.get("cap", passives) != passives:
                passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V",
                         f"{corner['temp']:g} C", passives])
        self.add(grid_table(["Corner", "Transistors", "Supply", "Temperature", "Passives"], rows,
                            [6, 11, 7, 11, 14]) + "\n")
        self.add(paragraph("Every input is driven in the benches through the source impedance "
                           "below, with real edges."))
        self.add(grid_table(["Pin", "Level", "Bench source"], SOURCES, [18, 28, 40]) + "\n")

    # 4 Performance
    def performance(self):
        sheet = self.sheet
        header = ["Row", "Description", "Limit", "Min", "Typ", "Max", "Unit", "Netlist", "Status"]
        widths = [18, 30, 11, 7, 7, 7, 6, 16, 30]
        self.add(heading("4. Performance"))
        self.add(paragraph(
            "Min and max are taken over every run of a row in the sign-off run (corners, "
            "speeds, inputs, temperatures and mismatch samples). Typ is the figure at tt, the "
            "worse one where a row has several runs there, and is blank where the row has no "
            "run at tt. The Netlist column says what was simulated. A pending row stands in the "
            "project's pending list with the reason given, and a stretch row gates nothing."))
        limits = sheet.configs["jasrez"]["limits"]
        extracted = {row["name"]: row for row in sheet.configs["int1"]["limits"]}
        self.add(heading("4.1 Rows of the specification", "-"))
        self.add(paragraph(
            f"The table below gives every row of the specification. The extracted settling rows "
            f"come from the int1 configuration's run, every other row from the jasrez "
            f"configuration's run ({display(sheet.build)}). The startup row counts cycles "
            f"after the start-up bench's supply ramp of "
            f"{fmt(deck_parameter(STARTUP_DECK, 'tramp') * 1e6)} us, in which the references, "
            f"VCM, inputs, clock and bias rise with the supply; its figures are for that "
            f"ramp, and no other ramp is judged."))
        rows = []
        for row in limits:
            rows.append(sheet.row_line("jasrez", row))
            if row["name"] in extracted:
                rows.append(sheet.row_line("int1", extracted.pop(row["name"])))
        rows += [sheet.row_line("int1", row) for row in extracted.values()]
        self.add(grid_table(header, rows, widths) + "\n")
        self.add(heading("4.2 Rows of the project", "-"))
        self.add(paragraph("The project adds the rows below for the overload detector, the bit "
                           "timing, the model's residual against the transistors and INT1's "
                           "extracted coefficients, from the jasrez configuration's run, and "
                           "each drawn block's own rows from its configuration's run."))
        own = [sheet.row_line("jasrez", row) for row in sheet.configs["jasrez"]["own"]]
        for name in ("int1", "int2", "comparator"):
            own += [sheet.row_line(name, row) for row in sheet.configs[name]["own"]]
        self.add(grid_table(header, own, widths) + "\n")

    def offsets(self, rows):
        self.add(heading("4.3 Offset and gain error", "-"))
        self.add(paragraph(
            "The modulator has no trim, so the offset below is untrimmed. It is referred to the "
            "input and taken from the dc_typical runs (tt, fast speed, 256-cycle average) of "
            "each mismatch sample as the mean of the reading errors at +0.3 and -0.3 FS. The "
            "gain error follows from the difference of the two readings. One FS is 1 V "
            "differential, and one step of the 256-cycle reading is 1/128 FS (7.8 mV), which "
            "bounds the resolution of both figures. The table below gives each sample."))
        header = ["Sample", "Reading at +0.3 FS", "Reading at -0.3 FS", "Offset (mV)",
                  "Gain error (%)", "Netlist"]
        lines = [[str(sample), f"{high:.5f}", f"{low:.5f}", f"{1e3 * offset:.2f}",
                  f"{100 * gain:.2f}", netlist]
                 for sample, high, low, offset, gain, netlist in rows]
        self.add(grid_table(header, lines, [8, 20, 20, 13, 16, 44]) + "\n")

    # 5 Model
    def model(self, models, studies, spectra):
        sheet = self.sheet
        self.add(heading("5. Model"))
        self.add(paragraph(
            "The Python model runs the loop equations with finite OTA gain, settling with slew, "
            "output limits, the overload reset, comparator offset and hysteresis, and noise. "
            "Its block figures come from block simulations at the same corner and speed, made "
            "by the model bench of the jasrez sign-off run: settling, slew and limits of both "
            "integrators with the extracted INT1, OTA1's DC gain and .noise on its schematic "
            "(whose devices the merged extraction holds unchanged), and the comparator offset "
            "as |mean| + 3 sigma of twelve seeded mismatch samples, run at both signs with the "
            "worse one judged. Its capacitors come from the same netlist, the extracted INT1 "
            "with the wiring between each capacitor's plates. SNDR is measured over 65536 samples of a -6 dBFS tone in bin "
            "341 with a Hann window, and the judged figure averages the noise power of 16 fixed "
            "start states."))
        stated = all(entry["noise_stated"] for entry in models.values())
        self.add(paragraph(
            "ngspice has no periodic noise analysis and its devices are silent in transient. "
            "The noise is therefore an estimate from .noise and the sampling capacitors, drawn as "
            "seeded white noise"
            + (", and every model run states so in its log." if stated else
               ". Not every model run's log states so.")))
        keys = sorted(models, key=lambda key: (["tt", "ss", "ff"].index(key[0])
                                               if key[0] in ("tt", "ss", "ff") else 9, -key[1]))
        self.add(heading("5.1 Block figures", "-"))
        self.add(paragraph(
            "The table below gives the block figures and the model's printed figures of each "
            "model run (" + ", ".join(models[key]["name"] for key in keys) + "). The noise is per "
            "sample over the whole Nyquist band, so 1/32 of its power falls in band."))
        header = ["Figure", "Unit"] + [f"{corner} {SPEED_NAMES[speed]}" for corner, speed in keys]
        rows = []
        for label, unit, source, key, scale in MODEL_FIGURES:
            rows.append([label, unit] + [fmt(scale(models[k][source][key])) for k in keys])
        self.add(grid_table(header, rows, [24, 6] + [8] * len(keys)) + "\n")

        self.add(heading("5.2 Start states", "-"))
        self.add(paragraph(
            f"One record is a chaotic draw, so a single record's SNDR moves from one start state "
            f"to another. This script ran the model from the block figures of the {TYPICAL} model "
            f"runs over start states 0 to {STUDY_STATES - 1}, one record each, with the same "
            f"tone, noise seeds and effects. The table below gives the spread."))
        rows = []
        for speed in SPEED_NAMES:
            low, mean, high = studies[speed]
            entry = models[(TYPICAL, speed)]
            rows.append([f"{TYPICAL} {SPEED_NAMES[speed]}", entry["name"], str(STUDY_STATES),
                         f"{low:.2f}", f"{mean:.2f}", f"{high:.2f}",
                         f"{entry['printed']['sndr_db']:.2f}"])
        self.add(grid_table(["Corner", "Run", "States", "Min (dB)", "Mean (dB)", "Max (dB)",
                             "Judged (dB)"], rows, [8, 24, 6, 8, 9, 8, 11]) + "\n")

        self.add(heading("5.3 Spectra", "-"))
        for speed in SPEED_NAMES:
            name, record_sndr, edge = spectra[speed]
            entry = models[(TYPICAL, speed)]
            self.add(figure_block(
                name,
                f"Model output spectrum at {TYPICAL}, {SPEED_NAMES[speed]} speed, from the block "
                f"figures and netlist of the jasrez run {entry['name']}: one record of 65536 "
                f"samples from start state 0 and noise seed 0, Hann window, -6 dBFS tone. The "
                f"dashed line is the band edge at fs/64 ({edge / 1e3:.2f} kHz). This record "
                f"reads {record_sndr:.1f} dB SNDR (model)."))

        self.add(heading("5.4 Agreement with the transistors", "-"))
        self.add(paragraph(
            "The agreement bench runs the whole modulator on transistors (the drawn blocks "
            "extracted, the others schematic) and the model on the same -6 dBFS sine, and "
            "compares the RMS swing of the first integrator. It also prints the RMS residual of "
            "each cycle's change of y1 against b x - a v - g y2, and the in-band power of what is "
            "left of that residual once its linear terms are fitted out, referred to the input, "
            "in dB below the signal: the error the transistors add where the loop does not shape "
            "it. Each bit is read against the y2 it was decided on. A bit that kept the previous "
            "one against the sign of y2 sets the comparator's hysteresis in the loop, the least "
            "full width that explains every such bit, and the model's SNDR is run again with it "
            "where it exceeds the comparator's own (row sndr_in_loop). The table below gives these "
            "figures from each run of the bench."))
        rows = []
        for corner, settings, path in sheet.runs["jasrez"].bench("agreement"):
            printed = read_figures(os.path.join(path, "command.log"))
            needed = ("int1_rms_model_v", "int1_rms_transistors_v", "int1_rms_error_pct",
                      "int1_residual_mv", "int1_inband_db", "decisions_toward_previous",
                      "decision_hysteresis_mv", "sndr_db")
            missing = [name for name in needed if name not in printed]
            if missing:
                raise DatasheetError(f"{path}/command.log: no {', '.join(missing)}")
            rows.append([sheet.runs["jasrez"].name(path),
                         f"{printed['int1_rms_model_v'] * 1e3:.1f}",
                         f"{printed['int1_rms_transistors_v'] * 1e3:.1f}",
                         f"{printed['int1_rms_error_pct']:.2f}",
                         f"{printed['int1_residual_mv']:.3f}",
                         f"{printed['int1_inband_db']:.1f}",
                         f"{printed['decisions_toward_previous']:.0f}",
                         f"{printed['decision_hysteresis_mv']:.2f}",
                         f"{printed['sndr_db']:.2f}"])
        self.add(grid_table(["Run", "Model y1 (mV rms)", "Transistor y1 (mV rms)",
                             "Difference (%)", "Residual (mV)", "INT1 in-band error (dB)",
                             "Bits kept against y2", "Hysteresis in the loop (mV)",
                             "Model SNDR with it (dB)"], rows,
                            [28, 10, 11, 10, 9, 10, 9, 11, 10]) + "\n")

    # 6 Layout
    def layout(self, images):
        self.add(heading("6. Layout of the drawn blocks"))
        self.add(paragraph(
            "Three blocks are drawn, each by a short script of its own. Each block's own "
            "configuration checks it with DRC in KLayout and Magic, LVS and extraction, and "
            "judges its own rows on the extracted block alone, fed by bench sources that stand "
            "for the other blocks. Magic's netlist of each, with parallel fingers and units "
            "merged, is what every whole-modulator bench simulates. The other blocks are "
            "schematics with estimated wire loads. The table below gives each drawn block's "
            "checks."))
        rows = []
        for name, title, _ in DRAWN:
            report = self.sheet.reports[name]
            figures = report["figures"]
            for key in (f"{name}.area_um2", f"{name}.wiring_fF"):
                if key not in figures:
                    raise DatasheetError(f"{name} report.json: no figure {key}")
            rows.append([title, "Area", f"{figures[f'{name}.area_um2']:.0f} um2, "
                         f"{figures[f'{name}.wiring_fF']:.0f} fF of wiring", ""])
            for check_name, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
                check = report["checks"].get(check_name)
                if check is None:
                    raise DatasheetError(f"{name} report.json: no {check_name} check")
                texts = [f"{item['name']}: {self.sheet.clean(item['text'])}"
                         for item in check.get("items", [])]
                rows.append(["", label, f"{check['status']}; " + "; ".join(texts),
                             "; ".join(self.sheet.clean(note) for note in check.get("notes", []))])
        self.add(grid_table(["Block", "Check", "Result", "Notes"], rows, [14, 10, 34, 34]) + "\n")
        for (name, title, matching), image in zip(DRAWN, images):
            self.add(paragraph(f"The {title} matches {matching}."))
            self.add(figure_block(
                image, f"The drawn {title} (extracted layout), as checked by the {name} "
                       f"configuration's sign-off run."))

    # 7 Decimation filter
    def decimator(self, image, layout):
        sheet = self.sheet
        logic = read_figures(os.path.join(sheet.build, "jasrez", "spec", "decimator", TYPICAL,
                                          "command.log"))
        flow = read_figures(os.path.join(sheet.build, "jasrez", "spec", "flow", TYPICAL,
                                         "command.log"))
        for name in DECIMATOR_FIGURES:
            if name not in logic:
                raise DatasheetError(f"decimator command.log: no figure {name}")
        for name in FLOW_FIGURES:
            if name not in flow:
                raise DatasheetError(f"flow command.log: no figure {name}")
        cosim = {name: [entry for suffix in ("", "_high_input", "_samples")
                        for entry in sheet.entries("jasrez", name + suffix)]
                 for name in ("cosim_words", "cosim_mismatches")}
        if not all(cosim.values()):
            raise DatasheetError("jasrez values.csv: no cosim_words or cosim_mismatches values")
        delay = decimator.group_delay_bits()
        self.add(heading("7. Decimation filter"))
        self.add(paragraph(
            "The decimation filter turns DOUT into 16-bit words at fs/16, 625 kS/s at fast speed "
            "and 156.25 kS/s at slow speed, so the band sits at a quarter of the output rate. It "
            "is synthesisable SystemVerilog (rtl/), clocked by the modulator's CLK, and the same "
            "design serves both speeds. A fourth-order CIC decimates by 8 in 14-bit registers, "
            "and a 19-tap half-band FIR decimates by 2 and rounds to 16 bits. The modulator's "
            "full scale (1 V differential peak) reads 24576 (0.75 x 2^15). There is no "
            "saturation, because no bitstream can drive a word past the chain's L1 bound."))
        self.add(paragraph("The filter has the ports below."))
        self.add(grid_table(["Port", "Width", "Direction", "Function"], DECIMATOR_PORTS,
                            [7, 5, 9, 60]) + "\n")
        self.add(paragraph(
            "The table below gives the chain's designed figures, from the generated taps "
            "(tools/halfband_taps.py) and model/decimator.py, and what the decimator bench of "
            "this run measured on the RTL in Icarus."))
        rows = [
            ["Passband droop at the band edge", f"{decimator.droop_db(1 / 64):.2f} dB",
             "designed response"],
            ["Half-band attenuation from 0.375 of fs/8",
             f"{decimator.load_taps_table()['stopband_db']:.2f} dB", "generated taps"],
            ["Group delay", f"{delay:g} periods ({delay * 0.1:.1f} us fast, "
                            f"{delay * 0.4:.1f} us slow)", "designed response"],
            ["First valid word after the release of rst_n",
             f"{fmt(logic['fill_periods_max'])} periods at most over "
             f"{fmt(logic['releases'])} releases", "decimator bench, reset record"],
            ["L1 bound of any word", f"{logic['l1_bound']:.0f} "
                                     f"({logic['l1_bound'] / 2 ** 15:.3f} x 2^15)",
             "designed response"],
            ["Largest word of the sign-following records", fmt(logic["largest_word"]),
             "decimator bench"],
            ["Settled full-scale words against +-24576", f"{fmt(logic['full_scale_error_lsb'])} LSB",
             "decimator bench"],
            ["Words against the bit-true reference",
             f"{fmt(logic['mismatched_words'])} of {fmt(logic['words_compared'])} differ",
             "decimator bench"],
            ["Words' SNDR below the bitstream's (16 model records)",
             f"{logic['sndr_loss_db']:.3f} dB ({logic['sndr_words_db']:.2f} against "
             f"{logic['sndr_bits_db']:.2f} dB)", "decimator bench"],
            ["Clock edges with X or Z on data or valid",
             f"{logic['unknown_outputs']:.0f} of {logic['edges_checked']:.0f}",
             "decimator bench, every record"],
            ["Words against the reference with the transistors",
             f"{fmt(max(e['value'] for e in cosim['cosim_mismatches']))} differ, "
             f"{fmt(min(e['value'] for e in cosim['cosim_words']))} or more a run over "
             f"{len(cosim['cosim_words'])} runs", "dc bench (extracted INT1)"],
            ["Standard cells", fmt(flow["cell_count"]), "flow (sky130hd)"],
            ["Area", f"{flow['area_um2']:.0f} um2", "flow (sky130hd)"],
            ["Worst slack, ss 1.60 V -40 C, 5 % derate", f"{flow['slack_slow_ns']:.2f} ns",
             "flow, routed"],
            ["Worst slack, ff 1.95 V -40 C, 5 % derate", f"{flow['slack_fast_ns']:.2f} ns",
             "flow, routed"],
            ["Routing DRC and antenna violations", fmt(flow["violations"]), "flow, routed"],
        ]
        self.add(grid_table(["Figure", "Value", "Source"], rows, [34, 30, 22]) + "\n")
        self.add(paragraph(
            "A half-band cannot correct the CIC droop, because its response and its mirror "
            "about a quarter of its rate add to one, so the droop stands as designed. The fast "
            "library is the kit's nearest to the 1.98 V maximum, and the 5 % derate covers the "
            "1.5 % of supply between them."))
        self.add(figure_block(
            image,
            "Designed response of the decimation filter (CIC and half-band) at fast speed; at "
            "slow speed every frequency is a quarter. Left, to the output rate with the band "
            "shaded and the output Nyquist frequency dotted; right, the band with its droop."))
        self.add(paragraph("The figure below shows the routed filter from the flow of this run."))
        self.add(figure_block(
            layout,
            f"The decimation filter routed by the stock OpenROAD flow on sky130hd (metal layers "
            f"only), {flow['die_area_um2']:.0f} um2 of die at {flow['utilisation_pct']:.0f} % "
            f"utilisation, from the flow bench of the jasrez run."))

    # 8 Verification status
    def status(self, pending):
        sheet = self.sheet
        self.add(heading("8. Verification status"))
        self.add(paragraph(
            "Each configuration's sign-off run ends in a verdict line, and only SIGNOFF PASS is "
            "signed off. The two runs ended as follows."))
        self.add("::\n")
        for name in CONFIGURATIONS:
            self.add("   " + verdict_line(sheet.reports[name]))
        self.add("")
        self.add(paragraph("The table below lists each check of both runs, with its notes on "
                           "what it did not cover."))
        rows = []
        for name in CONFIGURATIONS:
            report = sheet.reports[name]
            grouped = {}
            for check, result in report["checks"].items():
                items = result.get("items", [])
                passed = sum(item.get("status") == "pass" for item in items)
                summary = f"{passed} of {len(items)} passed" if items else ""
                notes = "; ".join(dict.fromkeys(sheet.clean(note)
                                                for note in result.get("notes", [])))
                key = (result.get("status", ""), summary, notes) if not items else (check,)
                if key in grouped:
                    grouped[key][1] += ", " + check
                else:
                    grouped[key] = [name, check, result.get("status", ""), summary, notes]
            rows += grouped.values()
            if report.get("not_run"):
                rows.append([name, "not run", "", ", ".join(map(str, report["not_run"])), ""])
        self.add(grid_table(["Run", "Check", "Status", "Items", "Notes"], rows,
                            [7, 16, 6, 10, 56]) + "\n")
        faults = [(name, item) for name in CONFIGURATIONS
                  for item in sheet.reports[name]["checks"].get("faults", {}).get("items", [])]
        if faults:
            self.add(paragraph("Each planted fault is a deliberate slip applied to a copy of the "
                               "design. The runs gave the results below."))
            self.add(grid_table(["Run", "Fault", "Status", "Result"],
                                [[name, item.get("name", ""), item.get("status", ""),
                                  sheet.clean(item.get("text", "")).split("; ")[0]]
                                 for name, item in faults],
                                [7, 22, 6, 56]) + "\n")
        failed = [[name, item.get("name", ""), item.get("status", ""),
                   sheet.clean(item.get("text", "")), sheet.open_item(name, item)]
                  for name in CONFIGURATIONS
                  for check in sheet.reports[name]["checks"].values()
                  for item in check.get("items", []) if item.get("status") != "pass"]
        if failed:
            self.add(paragraph("The items below did not pass in these runs."))
            self.add(grid_table(["Run", "Item", "Status", "Result", "Open item"], failed,
                                [7, 18, 6, 40, 36]) + "\n")
        self.add(paragraph(
            "The open items below stand in the project's pending list, with the reason given "
            "there and the state of the row in these runs. No release is cut while one stands."))
        self.add(grid_table(["Item", "Reason", "In these runs"],
                            [[key, reason, sheet.pending_state(key)]
                             for key, reason in pending.items()],
                            [22, 50, 30]) + "\n")


def verdict_line(report):
    parts = {}
    for name, result in report["checks"].items():
        parts.setdefault(result.get("status"), []).append(name)
    shown = [f"{len(parts.get('pass', []))} passed"]
    for status, words in (("fail", "failed"), ("error", "failed"), ("open", "open"),
                          ("n/a", "not applicable")):
        if parts.get(status):
            shown.append(f"{words}: {', '.join(parts[status])}")
    if report.get("not_run"):
        shown.append("not run: " + ", ".join(map(str, report["not_run"])))
    signed = "" if report["verdict"] == "PASS" else " (not signed off)"
    return f"SIGNOFF {report['verdict']} {report.get('name', '')}{signed}: {'; '.join(shown)}"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def generate(build, out):
    if not os.path.isdir(build):
        raise DatasheetError(f"{build}: no sign-off output; {RUN_FIRST}")
    sheet = Sheet(build)
    images = [require_file(os.path.join(out, f"{name}_layout.png"),
                           "make layout draws the drawn blocks' pictures")
              for name, _, _ in DRAWN]
    models = model_runs(sheet)

    step_place = (STEP_RUN[0], {key: float(value) for key, value in STEP_RUN[1].items()})
    settle = [entry for entry in sheet.entries("int1", "settle_fast")
              if parse_where(entry["where"]) == step_place]
    if len(settle) != 1:
        raise DatasheetError(f"int1 values.csv: no single settle_fast value at {STEP_RUN}")

    # plots
    spectra = {}
    for speed in SPEED_NAMES:
        name = f"plot_spectrum_{SPEED_NAMES[speed]}.png"
        spectra[speed] = (name, *plot_spectrum(models[(TYPICAL, speed)], speed,
                                               os.path.join(out, name)))
    plot_dc_error(sheet, os.path.join(out, "plot_dc_error.png"))
    step = plot_int1_step(sheet, os.path.join(out, "plot_int1_step.png"), settle[0]["value"])

    # start states
    studies = {speed: study(models[(TYPICAL, speed)]) for speed in SPEED_NAMES}

    writer = Writer(sheet, out)
    title = "Jasrez datasheet"
    writer.add("=" * len(title), title, "=" * len(title), "")
    writer.add(paragraph(f"doc/datasheet.py generated this datasheet from the sign-off run in "
                         f"{display(build)}, configurations jasrez and int1."))
    writer.description(models[(TYPICAL, 1)]["capacitors"])
    writer.pins()
    writer.conditions()
    writer.performance()

    # DC plot, after the table it illustrates
    quiet = sheet.entries("jasrez", "detector_quiet")
    writer.add(paragraph(
        "The figure below shows the DC rows. The sign-off values hold each run's reading "
        "error, not the reading itself, so the error is plotted against the input."))
    writer.add(figure_block(
        "plot_dc_error.png",
        "DC reading error in FS against the DC input, 256-cycle average, from the dc bench of "
        "the jasrez run (extracted INT1, other blocks schematic): dc_corners at every corner and speed (filled fast, open "
        "slow, spread sideways to stay legible) and dc_typical over five mismatch samples at tt "
        "fast. The runs at +-0.8 FS (detector_quiet) record overload resets, not an error: "
        + ", ".join(f"{fmt(entry['value'])} at {entry['where']}" for entry in quiet) + "."))
    worst = max(entry["value"] for entry in sheet.entries("int1", "settle_fast"))
    limit = next(row["max"] for row in sheet.configs["int1"]["limits"]
                 if row["name"] == "settle_fast")
    drawn = ", ".join(cell.upper() for cell in step["extracted"])
    simulated = (f"extracted {drawn}, alone with bench sources" if drawn else "schematic")
    writer.add(paragraph(
        "The figure below shows the settling step of INT1 in the int1 configuration at ss, "
        "fast speed and 85 C"
        + (", its worst settle_fast run." if settle[0]["value"] == worst else ".")))
    writer.add(figure_block(
        "plot_int1_step.png",
        f"INT1 step of 0.5 V differential in the int1 bench, from the int1 run {step['name']} "
        f"({simulated}). Left, y1 over the step cycle with phi2e; right, the distance from the "
        f"final value during phi2e, settling to 0.1 % in {settle[0]['value']:.1f} ns "
        f"(limit {limit:g} ns)."))
    writer.offsets(offset_rows(sheet))
    writer.model(models, studies, spectra)
    writer.layout([os.path.basename(image) for image in images])
    plot_decimator_response(os.path.join(out, "plot_decimator_response.png"))
    require_file(os.path.join(out, "decimator_layout.png"), "make flow draws the filter's picture")
    writer.decimator("plot_decimator_response.png", "decimator_layout.png")
    writer.status(sheet.pending)

    path = os.path.join(out, "datasheet.rst")
    with open(path, "w") as handle:
        handle.write(writer.text().rstrip() + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and plots from the last sign-off run")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"),
                        help="sign-off output folder (default build/signoff)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"),
                        help="folder for datasheet.rst and the plots (default doc)")
    args = parser.parse_args(argv)
    try:
        path = generate(args.build, args.out)
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
