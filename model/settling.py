# =============================================================================
# settling.py
# How far each integrator is from settled at the end of each phase
# =============================================================================
#
# Cycle n starts at the rising clock edge, period/4 + n period; phi1 ends just
# before 0.5 of the cycle and phi2 just before 1.0, where the loop reads its
# state (0.48 and 0.98). An output still moving there carries an error into the
# next phase. The tail is the change over the last tenth of the cycle before
# that instant; the step is the change over the whole phase. A tail that
# follows the signal (or its square, for an even-order error) is what costs
# SNDR; a tail that is a fixed fraction of the step is a linear gain error.

import numpy as np

PHASE_ENDS = (0.48, 0.98)    # of a cycle, where the loop reads the state
PHASE_LENGTH = 0.5           # of a cycle
TAIL = 0.1                   # of a cycle, before each phase end
MINIMUM_CYCLES = 16


class SettlingError(ValueError):
    pass


def values_at(time, values, instants):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SettlingError("time and values must be records of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettlingError("waveform has non-finite values")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise SettlingError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, "
                            f"not {instants.min():.4g} to {instants.max():.4g} s")
    return np.interp(instants, time, values)


def tails(time, values, period, first, count):
    """Tail and step of every phase of cycles first .. first + count - 1.

    Returns {phase: (tail, step)} for phases 1 and 2, each an array of count.
    """
    if count < MINIMUM_CYCLES:
        raise SettlingError(f"{count} cycles, fewer than {MINIMUM_CYCLES}")
    if not period > 0:
        raise SettlingError(f"period {period} is not positive")
    start = period / 4 + (first + np.arange(count)) * period
    result = {}
    for phase, end in enumerate(PHASE_ENDS, start=1):
        at_end = values_at(time, values, start + end * period)
        before = values_at(time, values, start + (end - TAIL) * period)
        previous = values_at(time, values, start + (end - PHASE_LENGTH) * period)
        result[phase] = (at_end - before, at_end - previous)
    return result


def figures(name, time, values, x, period, first):
    """Tail figures of one node over the cycles of x (its input at each cycle).

    Per phase, the tail's rms (mV), then a fit of the tail to a constant, the
    step, the step times x, the step times x^2 and x: the fraction of the
    step still to settle, how far that fraction moves at the input's peak by
    the odd and by the even term, and what none of them explains (mV). A
    fraction that follows the signal is a signal-dependent gain: distortion.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise SettlingError("input record is not a finite vector")
    peak = float(np.max(np.abs(x)))
    if peak <= 0:
        raise SettlingError("the input does not move")
    result = {}
    for phase, (tail, step) in tails(time, values, period, first, x.size).items():
        if not np.sqrt(np.mean(step ** 2)) > 0:
            raise SettlingError(f"{name} does not move in phase {phase}")
        matrix = np.column_stack((np.ones(x.size), step, step * x, step * x * x, x))
        solution, *_ = np.linalg.lstsq(matrix, tail, rcond=None)
        left = tail - matrix @ solution
        key = f"{name}_phi{phase}"
        result[f"{key}_tail_mv"] = 1e3 * float(np.sqrt(np.mean(tail ** 2)))
        result[f"{key}_tail_of_step"] = float(solution[1])
        result[f"{key}_tail_odd_at_peak"] = float(solution[2] * peak)
        result[f"{key}_tail_even_at_peak"] = float(solution[3] * peak ** 2)
        result[f"{key}_tail_left_mv"] = 1e3 * float(np.sqrt(np.mean(left ** 2)))
    return result
