#!/usr/bin/env python3
# =============================================================================
# characterise.py
# Block figures for the loop model, then the model
# =============================================================================

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class CharacterisationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SPEED",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError("not set: " + ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "speed": float(os.environ["SIGNOFF_SPEED"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def compose(text, env, header=None):
    # the corner header and the cells go after the title line
    title, _, body = text.partition("\n")
    return "\n".join([
        title,
        f".include {header or env['header']}",
        f".include {env['netlist']}",
        f".param speed={env['speed']:g}",
        body,
    ])


def simulate(name, text, env, header=None):
    folder = env["folder"]
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(compose(text, env, header))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise CharacterisationError(f"{name}: ngspice failed ({log})")
    return result.stdout


def figures(log, names, deck):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"{deck}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header):
        raise CharacterisationError(f"{path}: rows do not match the header")
    return {name: data[:, column] for column, name in enumerate(header)}


# -----------------------------------------------------------------------------
# Step figures
# -----------------------------------------------------------------------------

def windows(time, phase, level):
    """(start, stop) of every interval in which phase is above level."""
    above = phase > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((time[rise + 1], time[later[0]]))
    return pairs


def settling(time, values, start, stop, guard=0.5e-9, tail=(0.1, 0.01)):
    """Time constant, slew rate and start of the approach in one window.

    The final value is read guard before the window closes. The output first
    kicks away from it when the top plates connect, then slews back: the slew
    rate is the mean slope from 80 % to 20 % of that swing, and the time
    constant comes from the error falling through the tail levels, 10 % to 1 %
    unless given.
    """
    inside = (time >= start) & (time <= stop - guard)
    t = time[inside]
    y = values[inside]
    if t.size < 20:
        raise CharacterisationError("integration window too short")
    final = y[-1]
    kick = int(np.argmax(np.abs(final - y)))
    swing = final - y[kick]
    if abs(swing) < 1e-3:
        raise CharacterisationError("no step in the integration window")
    error = np.abs(final - y) / abs(swing)
    error[:kick] = 1.0

    def last_above(level):
        above = np.nonzero(error > level)[0]
        if above.size == 0 or above[-1] + 1 >= t.size:
            raise CharacterisationError("settling not resolved")
        return above[-1]

    early, late = last_above(0.8), last_above(0.2)
    if t[late] <= t[early]:
        raise CharacterisationError("no slewing segment")
    slew = 0.6 * abs(swing) / (t[late] - t[early])
    high, low = tail
    tail = np.arange(last_above(high), t.size)
    tail = tail[(error[tail] <= high) & (error[tail] >= low)]
    if tail.size < 5:
        raise CharacterisationError("too few points in the settling tail")
    fit = np.polyfit(t[tail], np.log(error[tail]), 1)
    if fit[0] >= 0:
        raise CharacterisationError("settling tail does not decay")
    return -1.0 / fit[0], float(slew), float(t[kick] - start)


def step_figures(table):
    time = table["time"]
    period = float(table["v(ptper)"][-1])
    nstep = int(round(table["v(pstep)"][-1]))
    y1 = table["v(y1p)"] - table["v(y1n)"]
    y2 = table["v(y2p)"] - table["v(y2n)"]
    phase = table["v(phi2e)"]
    level = 0.5 * (phase.max() + phase.min())
    integration = windows(time, phase, level)
    step_start = period / 4 + nstep * period

    # the 0.5 V step of y1 in cycle nstep, and the large y2 step after it
    first = [w for w in integration if step_start <= w[0] < step_start + period]
    second = [w for w in integration if step_start + period <= w[0] < step_start + 2 * period]
    # y2 moves by c y1 - d v in the normal cycles before the step
    normal = [w for w in integration if step_start - 8 * period <= w[0] < step_start]
    if not first or not second or len(normal) < 3:
        raise CharacterisationError("integration windows not found")
    tau1, slew1, kick1 = settling(time, y1, *first[0])
    _, slew2, _ = settling(time, y2, *second[0])
    # The y2 steps of 0.1 to 0.2 V carry a slow tail near 2 % (ss, slow), so
    # their time constant is read from 30 % to 5 %, as the median over steps.
    taus = []
    for window in normal:
        try:
            taus.append(settling(time, y2, *window, tail=(0.3, 0.05))[0])
        except CharacterisationError:
            pass
    if len(taus) < 3:
        raise CharacterisationError("too few y2 steps to read OTA2's time constant from")
    tau2 = float(np.median(taus))
    late = time >= step_start + 2 * period
    # the time the phase leaves once the kick is over
    window = float(np.median([stop - start for start, stop in integration]))
    return {
        "settle_time_s": window - kick1,
        "period_s": period,
        "ota1_tau_s": tau1,
        "ota1_slew_v_per_s": slew1,
        "ota1_limit_v": float(np.max(np.abs(y1[late]))),
        "ota2_tau_s": tau2,
        "ota2_slew_v_per_s": slew2,
        "ota2_limit_v": float(np.max(np.abs(y2[late]))),
    }


# -----------------------------------------------------------------------------
# Comparator offset
# -----------------------------------------------------------------------------

# Mismatch seeds of the offset samples. They were fixed before the first run
# and are not to be tuned, because tuning would pick a lucky draw.
OFFSET_SEEDS = tuple(range(1, 13))

SAMPLE_COLUMNS = ("time", "v(phi2)", "v(bit)", "v(inp)", "v(inn)")


def sample_header(text, seed):
    """The corner header with the kit's mismatch switched on and drawn from seed."""
    if not isinstance(seed, int) or seed < 1:
        raise CharacterisationError(f"mismatch seed {seed!r} is not a positive integer")
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$",
                             ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise CharacterisationError("corner header: expected one MC_MM_SWITCH=0 and one "
                                    f".option seed line, found {switched} and {seeded}")
    return text


def ramp_threshold(time, clock, bit, differential):
    """Differential input at which the bit turns high on a rising ramp.

    The comparator decides on the input at each fall of the clock, and the bit
    is read just before the next rise. The threshold is the midpoint between
    the last low and the first high decision.
    """
    try:
        columns = [np.asarray(values, dtype=float) for values in (time, clock, bit, differential)]
    except (TypeError, ValueError):
        raise CharacterisationError("ramp record holds a value that is not a number") from None
    if any(column.ndim != 1 or column.shape != columns[0].shape for column in columns):
        raise CharacterisationError("ramp record columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise CharacterisationError("ramp record holds a value that is not finite")
    time, clock, bit, differential = columns
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise CharacterisationError("ramp record time does not increase")

    level = 0.5 * (clock.max() + clock.min())
    above = clock > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    inputs, high = [], []
    for fall in falls:
        later = rises[rises > fall]
        if not later.size:
            break
        share = (clock[fall] - level) / (clock[fall] - clock[fall + 1])
        instant = time[fall] + share * (time[fall + 1] - time[fall])
        inputs.append(float(np.interp(instant, time, differential)))
        high.append(bool(bit[later[0]] > level))

    if len(inputs) < 2:
        raise CharacterisationError(f"ramp record holds {len(inputs)} decisions, not two or more")
    if np.any(np.diff(inputs) <= 0):
        raise CharacterisationError("ramp input does not rise from one decision to the next")
    if high[0] or not high[-1]:
        raise CharacterisationError("threshold outside the ramp: the bit is "
                                    + ("high at the start" if high[0] else "low at the end"))
    changes = sum(1 for before, after in zip(high, high[1:]) if before != after)
    if changes != 1:
        raise CharacterisationError(f"bit changes {changes} times on a rising ramp")
    first = high.index(True)
    return 0.5 * (inputs[first - 1] + inputs[first])


def sample_threshold(path):
    """Threshold from the ramp record that one sample run wrote."""
    if not os.path.isfile(path):
        raise CharacterisationError(f"{path}: the sample run wrote no ramp record")
    with open(path) as handle:
        if sum(1 for line in handle if line.strip()) < 2:
            raise CharacterisationError(f"{path}: the ramp record has no rows")
    try:
        table = read_table(path)
    except ValueError as error:
        raise CharacterisationError(f"{path}: garbled ramp record ({error})") from None
    missing = [name for name in SAMPLE_COLUMNS if name not in table]
    if missing:
        raise CharacterisationError(f"{path}: no column {', '.join(missing)}")
    return ramp_threshold(table["time"], table["v(phi2)"], table["v(bit)"],
                          table["v(inp)"] - table["v(inn)"])


def offset_spread(thresholds, hysteresis):
    """Offset figures of the model from the rising thresholds of the samples.

    The model decides on y2 + offset + hysteresis/2 x previous bit, so a rising
    ramp turns the bit high at hysteresis/2 - offset. Sigma is the sample
    standard deviation, taken about the mean. The judged offset is
    |mean| + 3 sigma, the conservative reading, so that a systematic offset
    adds to the spread instead of hiding in it.
    """
    try:
        values = np.array([float(value) for value in thresholds])
        hysteresis = float(hysteresis)
    except (TypeError, ValueError):
        raise CharacterisationError("offset samples hold a value that is not a number") from None
    if values.size < 2:
        raise CharacterisationError(f"{values.size} offset samples, not two or more")
    if not (np.all(np.isfinite(values)) and math.isfinite(hysteresis) and hysteresis >= 0):
        raise CharacterisationError("offset samples or hysteresis not finite, or hysteresis negative")
    offsets = 0.5 * hysteresis - values
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    return {
        "comparator_offset_v": abs(mean) + 3 * sigma,
        "comparator_offset_mean_v": mean,
        "comparator_offset_sigma_v": sigma,
        "comparator_offset_samples": int(values.size),
    }


def offset_samples(env, hysteresis, seeds=OFFSET_SEEDS):
    with open(env["header"]) as handle:
        corner = handle.read()
    with open(os.path.join(ROOT, "model", "decks", "comparator_sample.sp")) as handle:
        deck = handle.read()
    written = os.path.join(env["folder"], "comparator_sample.txt")
    thresholds = []
    for seed in seeds:
        name = f"comparator_sample_{seed}"
        header = os.path.join(env["folder"], f"header_seed_{seed}.spice")
        record = os.path.join(env["folder"], name + ".txt")
        with open(header, "w") as handle:
            handle.write(sample_header(corner, seed))

        # Every sample run writes the same record, so the last one is removed
        # first to avoid reading it again when a run writes nothing.
        for stale in (written, record):
            if os.path.exists(stale):
                os.remove(stale)
        simulate(name, deck, env, header)
        if os.path.exists(written):
            os.replace(written, record)
        thresholds.append(sample_threshold(record))
    return offset_spread(thresholds, hysteresis)


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def bit_drive(folder, speed, nstep=20, cycles=30):
    # +-50 mV on the comparator, alternating 10 ns into each cycle until the
    # step cycle, then low for good
    period = 100e-9 + 300e-9 * (1 - speed)
    points = [(0.0, 0.95)]
    level = 0.95
    for cycle in range(1, cycles):
        edge = period / 4 + cycle * period + 10e-9
        target = 0.85 if (cycle >= nstep or level == 0.95) else 0.95
        if target != level:
            points += [(edge, level), (edge + 1e-9, target)]
            level = target
    def source(name, invert):
        pairs = " ".join(f"{t:.6g} {1.8 - v if invert else v:.4g}" for t, v in points)
        return f"{name} {'scmpn' if invert else 'scmpp'} 0 pwl({pairs})\n"
    with open(os.path.join(folder, "bit_drive.spice"), "w") as handle:
        handle.write(source("Vcmpp", False))
        handle.write(source("Vcmpn", True))


# copies a (integrating loop) and g (open-loop gain) of the OTA benches, and
# the sources that every copy shares
OTA_KEEP = {"vsup", "vcmsrc", "rcm", "lcm", "ccm", "vphi1", "vphi1b", "vphi2", "vphi2b",
            "xia", "xa", "xra", "xna", "vja1", "vja2",
            "vgp", "vgn", "xig", "xg", "xrg", "rgp", "rgn", "cgp", "cgn"}

OTA_CONTROL = """.control
set num_threads=1
ac dec 10 10 1k
let gain0 = db(v(opg) - v(ong))
meas ac gain_db find gain0 at=100
noise v(opa,ona) vja1 dec 20 1k 3g
let output_noise_v = onoise_total
echo "output_noise_v = $&output_noise_v"
.endc

.end
"""


def ota_deck(text):
    """The OTA bench's netlist with only copies a and g, and a control of its own."""
    lines = []
    depth = 0
    dropped = False
    for line in text[:text.index(".control")].splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith("+"):
            if not dropped:
                lines.append(line)
            continue
        dropped = False
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and word[:1].isalpha() and word not in OTA_KEEP:
            dropped = True
            continue
        lines.append(line)
    if depth != 0:
        raise CharacterisationError("unbalanced .subckt in the OTA bench")
    return "\n".join(lines) + "\n" + OTA_CONTROL


def ota_figures(name, env):
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        text = ota_deck(handle.read())
    # DC gain of copy g; closed-loop output noise of the integrating copy a
    log = simulate(name, text, env)
    found = figures(log, ["gain_db", "output_noise_v"], name)
    return 10 ** (found["gain_db"] / 20), found["output_noise_v"]


def characterise(env):
    from model.netlist import read_capacitors

    caps = read_capacitors(env["netlist"])
    params = {}

    bit_drive(env["folder"], env["speed"])
    with open(os.path.join(ROOT, "model", "decks", "steps.sp")) as handle:
        simulate("steps", handle.read(), env)
    params.update(step_figures(read_table(os.path.join(env["folder"], "steps.txt"))))

    gain1, noise1 = ota_figures("ota1", env)
    gain2, noise2 = ota_figures("ota2", env)
    params["ota1_dc_gain"] = gain1
    params["ota2_dc_gain"] = gain2

    with open(os.path.join(ROOT, "model", "decks", "comparator_ramp.sp")) as handle:
        log = simulate("comparator_ramp", handle.read(), env)
    params.update(figures(log, ["comparator_hysteresis_v"], "comparator_ramp"))
    offset = offset_samples(env, params["comparator_hysteresis_v"])
    params["comparator_offset_v"] = offset.pop("comparator_offset_v")

    # Noise per cycle, differential, referred to each integrator's input. The
    # OTA's input noise vn, its closed-loop output noise from .noise divided by
    # the noise gain 1 + Cin/Ci, leaves Cin/Ci x vn on Ci when the phase ends.
    # Every capacitor sampled in the other phase adds its kT/C.
    kt = BOLTZMANN * (env["temp"] + 273.15)
    a, b, g = caps["a"], caps["b"], caps["g"]
    c, d = caps["c"], caps["d"]
    load1 = (caps["Cs1"] + caps["Cd1"] + caps["Cg"]) / caps["Ci1"]
    load2 = (caps["Cs2"] + caps["Cd2"]) / caps["Ci2"]
    params["int1_noise_v2"] = ((noise1 * load1 / (1 + load1) / b) ** 2
                               + 2 * kt / caps["Cs1"]
                               + (a / b) ** 2 * 2 * kt / caps["Cd1"]
                               + (g / b) ** 2 * 2 * kt / caps["Cg"])
    params["int2_noise_v2"] = ((noise2 * load2 / (1 + load2) / c) ** 2
                               + 2 * kt / caps["Cs2"]
                               + (d / c) ** 2 * 2 * kt / caps["Cd2"])
    return params, {"ota1_output_noise_v": noise1, "ota2_output_noise_v": noise2, **offset}


def main():
    try:
        env = environment()
        params, extra = characterise(env)
    except (CharacterisationError, OSError, ValueError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    path = os.path.join(env["folder"], "params.json")
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"),
                             "--params", path, "--netlist", env["netlist"]],
                            stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
