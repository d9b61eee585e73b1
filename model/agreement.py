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
from model import characterise, loop, netlist, residual, run  # noqa: E402

WINDOW = 256
DECK = os.path.join(ROOT, "benches", "agreement.sp")


def cycle_starts(waves, window=WINDOW):
    """Time, period, lead-in and the start of every cycle, at the rising
    clock edge, period/4 + n period."""
    time = measure.column(waves, "time")
    period = measure.parameter(waves, "ptper")
    lead = int(round(measure.parameter(waves, "plead")))
    return time, period, lead, period / 4 + np.arange(lead + window) * period


def cycle_samples(waves, window=WINDOW):
    """Input, bit, y1 and y2 of every cycle, as the loop equations number them.

    A cycle's bit is read 0.28 of a cycle after its start, once the comparator
    has decided on y2[n], and x, y1 and y2 at 0.48, just before phi1 falls and
    the input is sampled.
    """
    time, period, lead, start = cycle_starts(waves, window)
    vdd = measure.parameter(waves, "pvdd")
    bits = measure.sample(time, measure.column(waves, "dout"), start + 0.28 * period) > vdd / 2
    state = start + 0.48 * period
    x = measure.sample(time, measure.column(waves, "vinp") - measure.column(waves, "vinn"), state)
    y1 = measure.sample(time, measure.differential(waves, "xdut.y1"), state)
    y2 = measure.sample(time, measure.differential(waves, "xdut.y2"), state)
    return lead, x, np.where(bits, 1.0, -1.0), y1, y2


def decided_y2(waves, window=WINDOW):
    """y2 of every cycle as CLK starts to rise, just before phi2 falls and the
    comparator evaluates it."""
    time, _, _, start = cycle_starts(waves, window)
    return measure.sample(time, measure.differential(waves, "xdut.y2"), start)


def decisions(lead, v, y2):
    """Each bit of the window against the y2 it was decided on.

    A bit that follows the previous one against the sign of y2 is what a
    threshold shifted toward the previous bit gives; the hysteresis is the
    least full width of such a shift that explains every one of them. A bit
    against both y2 and the previous bit has no such explanation and is
    counted apart.
    """
    v, y2 = np.asarray(v, dtype=float), np.asarray(y2, dtype=float)
    if v.shape != y2.shape or v.ndim != 1 or not 0 < lead < len(v):
        raise measure.WaveError("bits and y2 differ in length, or the lead-in leaves no window")
    if not (np.all(np.isfinite(y2)) and np.all(np.abs(v) == 1)):
        raise measure.WaveError("y2 not finite, or a bit other than +-1")
    bit, previous, level = v[lead:], v[lead - 1:-1], y2[lead:]
    against = bit * level < 0
    toward = against & (bit == previous)
    return {
        "decision_hysteresis_mv": 2e3 * float(np.max(np.abs(level[toward]), initial=0.0)),
        "decisions_toward_previous": int(np.count_nonzero(toward)),
        "decisions_against_both": int(np.count_nonzero(against & ~toward)),
    }


def in_loop_model(env, capacitors, hysteresis_mv):
    """The sndr row's model with the comparator's hysteresis raised to what
    its decisions in the loop show, where that is the larger."""
    params, _ = characterise.characterise(env)
    params["comparator_hysteresis_v"] = max(params["comparator_hysteresis_v"], 1e-3 * hysteresis_mv)
    figures = run.judged(params, capacitors)
    return {"sndr_db": figures["sndr_db"], "comparator_hysteresis_v": params["comparator_hysteresis_v"]}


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
    try:
        env = characterise.environment()
        with open(DECK) as handle:
            characterise.simulate("run", handle.read().replace("$ROOT", ROOT), env)
        waves = measure.read_waves(os.path.join(env["folder"], "waves.txt"))
        settled = measure.require_lead_in(waves, round(measure.parameter(waves, "plead")))
        capacitors = netlist.read_capacitors(env["netlist"])
        lead, x, v, y1, y2 = cycle_samples(waves)
        figures = agreement(lead, x, v, y1, y2, capacitors) | {"lead_in_settled_cycles": settled}
        figures |= decisions(lead, v, decided_y2(waves))
        figures |= in_loop_model(env, capacitors, figures["decision_hysteresis_mv"])
    except (measure.WaveError, loop.ModelError, netlist.NetlistError, residual.ResidualError,
            characterise.CharacterisationError, OSError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
