#!/usr/bin/env python3
# =============================================================================
# gmid_tables.py
# gm/ID sizing tables from ngspice sweeps
# =============================================================================

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


def kit_models():
    """The kit's combined model folder, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        sys.exit(f"PDK_ROOT={root} holds no sky130A/libs.tech/combined")
    return path

DEVICES = {
    "nfet_01v8":     "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8":     "p",
    "pfet_01v8_lvt": "p",
}

# process, supply, temperature
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.62, -40), "ff": ("ff", 1.98, 85)}

WIDTH = 10.0              # um, one finger, inside every device's bins
DRAIN = (0.2, 0.9)        # |VDS|, V: a cascode's headroom and mid-supply
STEP = 0.005              # V, gate sweep

COLUMNS = ["l_um", "vds_v", "vgs_v", "id_a", "gm_id_per_v", "id_w_a_per_um",
           "gm_gds", "ft_hz", "cgg_w_f_per_um"]


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Lengths the cells use
# -----------------------------------------------------------------------------

def cell_lengths(folder=ROOT / "cells"):
    """{device: sorted channel lengths in um} of every kit MOSFET in the cells."""
    found = {device: set() for device in DEVICES}
    pattern = re.compile(r"sky130_fd_pr__(\w+)\b.*?\bl\s*=\s*([0-9.]+)", re.IGNORECASE)
    for path in sorted(pathlib.Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            match = pattern.search(line)
            if match and match.group(1).lower() in found:
                found[match.group(1).lower()].add(float(match.group(2)))
    missing = [device for device, lengths in found.items() if not lengths]
    if missing:
        raise TableError(f"no {', '.join(missing)} in {folder}")
    return {device: sorted(lengths) for device, lengths in found.items()}


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def header(process):
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{process}.spice"]
    kit = kit_models()
    return "\n".join(lines + [f".include {kit / part}" for part in parts])


def instances(lengths):
    """(instance, length, |VDS|) of each device in one deck."""
    return [(f"xm{k}_{j}", length, vds)
            for k, length in enumerate(lengths) for j, vds in enumerate(DRAIN)]


def deck(device, lengths, corner, data):
    """One gate sweep for gm, gds and ID, then an AC point at each gate step
    for the whole gate capacitance: the simulator's own cgg leaves out the
    overlap capacitance. Each gate hangs on a 0 V source that carries the AC
    drive, so its current is that device's alone."""
    process, vdd, temp = CORNERS[corner]
    sign = 1 if DEVICES[device] == "n" else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    points = int(round(vdd / STEP)) + 1
    lines = [f"gm/ID sweep {device} at {corner}", header(process), f".temp {temp}",
             "vg g 0 0"]
    vectors, charges = [], []
    for name, length, vds in instances(lengths):
        lines.append(f"vd{name} d{name} 0 {sign * vds}")
        lines.append(f"va{name} g{name} g 0 ac 1")
        lines.append(f"{name} d{name} g{name} 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        inner = f"@m.{name}.msky130_fd_pr__{device}"
        vectors += [f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds")]
        charges.append(name)
    loop = ["let step = 0",
            f"while step < {points}",
            f"  let gate = {sign} * step * {STEP}",
            "  alter vg dc = $&gate",
            "  ac lin 1 1e6 1e6"]
    loop += [f"  let c{name} = abs(imag(i(va{name}))) / (2 * pi * 1e6)" for name in charges]
    loop += ["  echo cgg $&gate " + " ".join(f"$&c{name}" for name in charges),
             "  destroy", "  let step = step + 1", "end"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vg 0 {sign * vdd} {sign * STEP}",
              f"wrdata {data} " + " ".join(vectors),
              "destroy all", "delete all", *loop, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, lengths, corner, folder):
    """Rows of COLUMNS for one device type at one corner."""
    name = f"{device}_{corner}"
    data = folder / f"{name}.dat"
    path = folder / f"{name}.sp"
    path.write_text(deck(device, lengths, corner, data))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or not data.exists():
        raise TableError(f"ngspice failed on {path}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    gates = np.array([[float(word) for word in line.split()[1:]]
                      for line in result.stdout.splitlines() if line.startswith("cgg ")], ndmin=2)
    gate = np.abs(table[:, 0])
    if gates.shape[0] != gate.size or not np.allclose(np.abs(gates[:, 0]), gate, atol=1e-6):
        raise TableError(f"{path}: the AC points do not follow the gate sweep")
    rows = []
    for k, (_, length, vds) in enumerate(instances(lengths)):
        current, gm, gds = (np.abs(table[:, 1 + 3 * k + q]) for q in range(3))
        cgg = gates[:, 1 + k]
        for point in range(len(gate)):
            if current[point] < 1e-12 * WIDTH or cgg[point] <= 0 or gds[point] <= 0:
                continue
            rows.append([length, vds, gate[point], current[point], gm[point] / current[point],
                         current[point] / WIDTH, gm[point] / gds[point],
                         gm[point] / (2 * math.pi * cgg[point]), cgg[point] / WIDTH])
    return rows


def write_table(path, device, corner, rows):
    process, vdd, temp = CORNERS[corner]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid_tables.py: sky130_fd_pr__{device}, {process}, "
                     f"{vdd} V, {temp} C, W = {WIDTH} um, source and bulk at the rail\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_table(path):
    """{column: array} of one table, checked column by column and sweep by sweep."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty")
    reader = csv.reader(lines)
    names = next(reader)
    if names != COLUMNS:
        raise TableError(f"{path}: columns {names}, expected {COLUMNS}")
    values = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: row {number} has {len(row)} fields")
        try:
            values.append([float(text) for text in row])
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric: {row}") from None
    data = np.array(values, dtype=float)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: no rows or a non-finite value")
    table = {name: data[:, k] for k, name in enumerate(COLUMNS)}
    for length, vds in sorted(set(zip(table["l_um"], table["vds_v"]))):
        gate = table["vgs_v"][(table["l_um"] == length) & (table["vds_v"] == vds)]
        if np.any(np.diff(gate) <= 0):
            raise TableError(f"{path}: gate voltage does not rise in the sweep L={length}, VDS={vds}")
    return table


def sweep_of(table, length, vds):
    chosen = (table["l_um"] == length) & (table["vds_v"] == vds)
    if not np.any(chosen):
        raise TableError(f"no sweep at L={length} um, VDS={vds} V")
    return {name: values[chosen] for name, values in table.items()}


def width_for(table, length, vds, gm_id, current):
    """Width (um) that carries current (A) at gm_id (1/V), from the inversion branch.

    ID/W is interpolated in its logarithm against gm/ID between the peak of
    gm/ID and strong inversion, where gm/ID must fall as VGS rises.
    """
    if current <= 0:
        raise TableError("current must be positive")
    found = sweep_of(table, length, vds)
    ratio, density = found["gm_id_per_v"], found["id_w_a_per_um"]
    branch = slice(int(np.argmax(ratio)), None)
    ratio, density = ratio[branch], density[branch]
    if ratio.size < 2 or np.any(np.diff(ratio) >= 0):
        raise TableError(f"gm/ID does not fall steadily above its peak at L={length}, VDS={vds}")
    if not ratio[-1] <= gm_id <= ratio[0]:
        raise TableError(f"gm/ID {gm_id} outside {ratio[-1]:.3g} to {ratio[0]:.3g}")
    log_density = np.interp(gm_id, ratio[::-1], np.log(density[::-1]))
    return current / math.exp(log_density)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    work = out / "decks"
    work.mkdir(parents=True, exist_ok=True)
    lengths = cell_lengths()

    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(sweep, job[0], lengths[job[0]], job[1], work) for job in jobs}
        for (device, corner), future in futures.items():
            try:
                rows = future.result()
            except TableError as error:
                print(f"gmid_tables.py: {error}", file=sys.stderr)
                return 1
            path = out / f"{device}_{corner}.csv"
            write_table(path, device, corner, rows)
            read_table(path)
            print(f"wrote {path}: L = {', '.join(f'{length:g}' for length in lengths[device])} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
