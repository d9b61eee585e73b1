# =============================================================================
# loop.py
# Modulator difference equations with block effects
# =============================================================================

import math

import numpy as np

PARAMETERS = (
    "period_s",
    "settle_time_s",
    "ota1_dc_gain",
    "ota1_tau_s",
    "ota1_slew_v_per_s",
    "ota1_limit_v",
    "ota2_dc_gain",
    "ota2_tau_s",
    "ota2_slew_v_per_s",
    "ota2_limit_v",
    "comparator_offset_v",
    "comparator_hysteresis_v",
    "int1_noise_v2",
    "int2_noise_v2",
)

POSITIVE = {
    "period_s", "settle_time_s",
    "ota1_dc_gain", "ota1_tau_s", "ota1_slew_v_per_s", "ota1_limit_v",
    "ota2_dc_gain", "ota2_tau_s", "ota2_slew_v_per_s", "ota2_limit_v",
}
NOT_NEGATIVE = {"comparator_hysteresis_v", "int1_noise_v2", "int2_noise_v2"}

EFFECTS = (
    "finite_gain",
    "settling",
    "clipping",
    "overload_reset",
    "comparator",
    "noise",
)

# effects that take their figures from the netlist only
NETLIST_EFFECTS = {"overload_reset"}

CAPACITOR_KEYS = ("Ci1", "Cs1", "Cd1", "Cg", "Ci2", "Cs2", "Cd2",
                  "a", "b", "g", "c", "d", "detector_threshold_v")


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def check_parameters(params):
    """Block figures as floats; every name present, finite and in range."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a dict of name: number")
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    checked = {}
    for name in PARAMETERS:
        if name not in params:
            raise ModelError(f"missing parameter {name}")
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"parameter {name} must be positive: {value}")
        if name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"parameter {name} must not be negative: {value}")
        checked[name] = value
    if checked["settle_time_s"] > checked["period_s"]:
        raise ModelError("settle_time_s is longer than period_s")
    return checked


def check_capacitors(capacitors):
    for key in CAPACITOR_KEYS:
        value = capacitors.get(key) if isinstance(capacitors, dict) else None
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"capacitor dict lacks a positive {key}")
    # the DAC feedthrough may be zero or of either sign
    value = capacitors.get("f")
    if value is None or not math.isfinite(value):
        raise ModelError("capacitor dict lacks a finite f")


def check_effects(effects):
    effects = set(effects)
    unknown = sorted(effects - set(EFFECTS))
    if unknown:
        raise ModelError(f"unknown effect {', '.join(unknown)}")
    return effects


def check_record(values, name, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"{name} must be a non-empty 1-D array")
    if count is not None and values.size != count:
        raise ModelError(f"{name} has {values.size} samples, not {count}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} has non-finite values")
    return values


# -----------------------------------------------------------------------------
# Block effects
# -----------------------------------------------------------------------------

def gain_factors(dc_gain, integrating, branches):
    """Leak and branch gain of a delaying integrator around an OTA of gain A.

    Charge at the summing node from the end of phi1 to the end of phi2, with the
    virtual ground at -y/A, the branch top plates at 0 in phi1, and D the ideal
    step (branch charge over Ci):

        Ci (-y'/A - y') + Cbr (-y'/A) = Ci (-y/A - y) - Ci D
        y' = leak y + gain D
        leak = (1 + 1/A) / mu,   gain = 1 / mu,   mu = 1 + (1 + Cbr/Ci) / A

    Cbr is every branch capacitor whose top plate joins the summing node in phi2.
    """
    mu = 1.0 + (1.0 + branches / integrating) / dc_gain
    return (1.0 + 1.0 / dc_gain) / mu, 1.0 / mu


def settled_step(step, tau, slew, time):
    """Part of an ideal output step reached after time, slewing while large.

    Above |step| = SR tau the output slews at SR until SR tau is left, then
    settles with tau; below it, it settles exponentially from the start.
    """
    size = abs(step)
    knee = slew * tau
    if size <= knee:
        return step * (1.0 - math.exp(-time / tau))
    slewing = (size - knee) / slew
    if slewing >= time:
        return math.copysign(slew * time, step)
    return math.copysign(size - knee * math.exp(-(time - slewing) / tau), step)


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def simulate(x, params, capacitors, seed, start=(0.0, 0.0, 1), effects=EFFECTS,
             forced_bits=None):
    """Run the loop over input x (V differential) and return bits v, y1 and y2.

    start is (y1, y2, previous bit). y1[n] and y2[n] are the states before the
    update of cycle n; v[n] decides on y2[n]. At the end of phi1, where INT2
    samples it and the y1 record is read, y1 carries f v[n] of the bit that
    the DAC plates hold then; the charge returns in phi2, so the state does
    not keep it:
        y1[n+1] = y1[n] + b x[n] - a v[n] - g y2[n]
        y2[n+1] = y2[n] + c (y1[n] + f v[n]) - d v[n]
    with the block effects around both.
    forced_bits (+1/-1 per cycle) replaces the comparator when given. params
    may be None when the effects need no block figure (NETLIST_EFFECTS).
    """
    check_capacitors(capacitors)
    effects = check_effects(effects)
    if params is None:
        # the netlist alone: no effect that needs a block figure
        if effects - NETLIST_EFFECTS:
            raise ModelError("block figures are needed for " + ", ".join(sorted(effects - NETLIST_EFFECTS)))
        params = dict.fromkeys(PARAMETERS, math.nan)
    else:
        params = check_parameters(params)
    x = check_record(x, "input")
    count = x.size

    y1, y2, previous = (float(value) for value in start)
    if not (math.isfinite(y1) and math.isfinite(y2)) or previous not in (1.0, -1.0):
        raise ModelError(f"start state {start} must be finite y1, y2 and a bit of +1 or -1")

    bits = None
    if forced_bits is not None:
        forced = check_record(forced_bits, "forced bits", count)
        if not np.all(np.abs(forced) == 1):
            raise ModelError("forced bits must be +1 or -1")
        bits = forced.tolist()

    a = capacitors["a"]
    b = capacitors["b"]
    g = capacitors["g"]
    c = capacitors["c"]
    d = capacitors["d"]
    f = capacitors["f"]

    # finite OTA gain
    leak1 = gain1 = leak2 = gain2 = 1.0
    if "finite_gain" in effects:
        leak1, gain1 = gain_factors(params["ota1_dc_gain"], capacitors["Ci1"],
                                    capacitors["Cs1"] + capacitors["Cd1"] + capacitors["Cg"])
        leak2, gain2 = gain_factors(params["ota2_dc_gain"], capacitors["Ci2"],
                                    capacitors["Cs2"] + capacitors["Cd2"])

    # settling with slew
    settling = "settling" in effects
    settle_time = params["settle_time_s"]
    tau1, slew1 = params["ota1_tau_s"], params["ota1_slew_v_per_s"]
    tau2, slew2 = params["ota2_tau_s"], params["ota2_slew_v_per_s"]

    # output limits
    clipping = "clipping" in effects
    limit1, limit2 = params["ota1_limit_v"], params["ota2_limit_v"]

    # overload detector
    resetting = "overload_reset" in effects
    threshold = capacitors["detector_threshold_v"]

    # comparator offset and hysteresis
    offset = hysteresis = 0.0
    if "comparator" in effects:
        offset = params["comparator_offset_v"]
        hysteresis = 0.5 * params["comparator_hysteresis_v"]

    # Noise variances are per sample over the whole Nyquist band, so 1/32 of
    # each falls in band. Both draws are made whatever the variances, so one
    # seed gives the same sequences in every run.
    noise1 = np.zeros(count)
    noise2 = np.zeros(count)
    if "noise" in effects:
        rng = np.random.default_rng(seed)
        noise1 = rng.standard_normal(count) * math.sqrt(params["int1_noise_v2"])
        noise2 = rng.standard_normal(count) * math.sqrt(params["int2_noise_v2"])
    drive1 = (b * (x + noise1)).tolist()
    drive2 = (c * noise2).tolist()

    out_v = [0.0] * count
    out_y1 = [0.0] * count
    out_y2 = [0.0] * count

    for n in range(count):
        # decision
        if bits is None:
            bit = 1.0 if y2 + offset + hysteresis * previous >= 0.0 else -1.0
        else:
            bit = bits[n]
        out_v[n] = bit
        previous = bit

        # y1 at the end of phi1, with the DAC feedthrough
        sampled1 = y1 + f * bit
        out_y1[n] = sampled1
        out_y2[n] = y2

        # overload reset replaces the integration
        if resetting and (y2 > threshold or y2 < -threshold):
            y1 = 0.0
            y2 = 0.0
            continue

        target1 = leak1 * y1 + gain1 * (drive1[n] - a * bit - g * y2)
        target2 = leak2 * y2 + gain2 * (c * sampled1 + drive2[n] - d * bit)

        if settling:
            next1 = y1 + settled_step(target1 - y1, tau1, slew1, settle_time)
            next2 = y2 + settled_step(target2 - y2, tau2, slew2, settle_time)
        else:
            next1 = target1
            next2 = target2

        if clipping:
            next1 = min(max(next1, -limit1), limit1)
            next2 = min(max(next2, -limit2), limit2)

        y1 = next1
        y2 = next2

    return np.array(out_v), np.array(out_y1), np.array(out_y2)
