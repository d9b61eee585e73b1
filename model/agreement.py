#!/usr/bin/env python3
# =============================================================================
# agreement.py
# Loop model against the transistors on one sine
# =============================================================================

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import measure  # noqa: E402
from model import loop, netlist, residual  # noqa: E402

WINDOW = 256


def cycle_samples(waves, window=WINDOW):
    """Input, bit, y1 and y2 of every cycle, as the loop equations number them.

    Cycle n starts at the rising clock edge, period/4 + n period. Its bit is
    read 0.28 of a cycle later, once the comparator has decided on y2[n], and
    x, y1 and y2 at 0.48, just before phi1 falls and the input is sampled.
    """
    time = measure.column(waves, "time")
    period = measure.parameter(waves, "ptper")
    lead = int(round(measure.parameter(waves, "plead")))
    vdd = measure.parameter(waves, "pvdd")
    start = period / 4 + np.arange(lead + window) * period
    bits = measure.sample(time, measure.column(waves, "dout"), start + 0.28 * period) > vdd / 2
    state = start + 0.48 * period
    x = measure.sample(time, measure.column(waves, "vinp") - measure.column(waves, "vinn"), state)
    y1 = measure.sample(time, measure.differential(waves, "xdut.y1"), state)
    y2 = measure.sample(time, measure.differential(waves, "xdut.y2"), state)
    return lead, x, np.where(bits, 1.0, -1.0), y1, y2


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def agreement(lead, x, v, y1, y2, capacitors):
    a, b, g, f = capacitors["a"], capacitors["b"], capacitors["g"], capacitors["f"]

    # The model takes over from the transistors' state at the first sine cycle
    # and runs the loop equations with the netlist's capacitors and the
    # overload reset; it has no block figures here. Its state leaves out the
    # DAC feedthrough that the transistors' y1 carries at the end of phi1.
    start = (y1[lead] - f * v[lead], y2[lead], v[lead - 1])
    _, model_y1, _ = loop.simulate(x[lead:], None, capacitors, 0, start,
                                   effects=loop.NETLIST_EFFECTS)
    rms_model = rms(model_y1)
    rms_transistors = rms(y1[lead:])
    if rms_transistors <= 0:
        raise measure.WaveError("y1 does not move")

    # per-cycle change of y1 against b x - a v - g y2 and the change of the
    # DAC feedthrough f v, fed the transistors' input, bit and y2
    window = np.arange(lead, lead + WINDOW - 1)
    change = y1[window + 1] - y1[window]
    per_cycle = change - (b * x[window] - a * v[window] - g * y2[window]
                          + f * (v[window + 1] - v[window]))

    # What no linear term explains, in band, from the last lead-in cycle on
    # (x is zero there), so that the record holds 256 changes
    span = slice(lead - 1, lead + WINDOW)
    errors = residual.figures(x[span], v[span], y1[span], y2[span], capacitors)
    return {
        "int1_rms_error_pct": 100 * abs(rms_model / rms_transistors - 1),
        "int1_rms_model_v": rms_model,
        "int1_rms_transistors_v": rms_transistors,
        "int1_residual_mv": 1e3 * rms(per_cycle),
        "int1_feedthrough_mv": 1e3 * f,
        # what a second Cg unit would add to the residual
        "int1_residual_double_cg_mv": 1e3 * g * rms(y2[window]),
        "int1_inband_db": errors["int1_inband_db"],
        "int2_inband_db": errors["int2_inband_db"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = measure.read_waves(os.path.join(folder, "waves.txt"))
        settled = measure.require_lead_in(waves, round(measure.parameter(waves, "plead")))
        capacitors = netlist.read_capacitors(os.path.join(folder, "cells.spice"))
        figures = agreement(*cycle_samples(waves), capacitors) | {"lead_in_settled_cycles": settled}
    except (measure.WaveError, loop.ModelError, netlist.NetlistError, residual.ResidualError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
