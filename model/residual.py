# =============================================================================
# residual.py
# In-band error that the transistors add at each integrator
# =============================================================================

import math

import numpy as np

OVERSAMPLING = 32
SIGNAL_POWER = 0.125       # V^2 differential, -6 dBFS tone of 0.5 V peak
MINIMUM_CYCLES = 128
NUMERICAL_FLOOR = 1e-9     # V rms, below which an error is rounding alone


class ResidualError(ValueError):
    pass


def check_cycles(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != count:
        raise ResidualError(f"{name} has shape {values.shape}, not ({count},)")
    if not np.all(np.isfinite(values)):
        raise ResidualError(f"{name} has non-finite values")
    return values


def cycles(x, v, y1, y2):
    """Per-cycle records as floats of one length, at least MINIMUM_CYCLES + 1."""
    count = np.asarray(x).size
    if count < MINIMUM_CYCLES + 1:
        raise ResidualError(f"{count} cycles, fewer than {MINIMUM_CYCLES + 1}")
    x, v, y1, y2 = (check_cycles(name, values, count)
                    for name, values in zip(("x", "v", "y1", "y2"), (x, v, y1, y2)))
    if not np.all(np.abs(v) == 1):
        raise ResidualError("bits must be +1 or -1")
    return x, v, y1, y2


# -----------------------------------------------------------------------------
# Residuals against the loop equations
# -----------------------------------------------------------------------------

def int1_residual(x, v, y1, y2, capacitors):
    """Change of y1 from cycle n to n+1 less b x - a v - g y2 + f (v[n+1] - v[n])."""
    x, v, y1, y2 = cycles(x, v, y1, y2)
    a, b, g, f = (capacitors[key] for key in ("a", "b", "g", "f"))
    return (y1[1:] - y1[:-1]) - (b * x[:-1] - a * v[:-1] - g * y2[:-1] + f * (v[1:] - v[:-1]))


def int2_residual(y1, v, y2, capacitors):
    """Change of y2 from cycle n to n+1 less c y1 - d v; y1 is sampled with its feedthrough."""
    _, v, y1, y2 = cycles(np.zeros(np.asarray(y1).size), v, y1, y2)
    c, d = capacitors["c"], capacitors["d"]
    return (y2[1:] - y2[:-1]) - (c * y1[:-1] - d * v[:-1])


def least_squares(residual, terms):
    """Coefficients of a constant and terms fitted to residual, and what is left."""
    residual = np.asarray(residual, dtype=float)
    columns = [np.ones(residual.size)] + [np.asarray(term, dtype=float) for term in terms]
    if any(column.shape != residual.shape for column in columns):
        raise ResidualError("fit terms do not match the residual's length")
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, residual, rcond=None)
    return solution, residual - matrix @ solution


def fit_out(residual, terms):
    """What is left of residual after a least-squares fit of a constant and terms."""
    return least_squares(residual, terms)[1]


def int1_error(x, v, y1, y2, capacitors):
    """INT1's residual with its linear terms fitted out, referred to the input.

    A coefficient on x, v, y2, y1 (finite-gain leak), the DAC feedthrough or a
    constant moves the noise transfer function or the offset but adds no
    noise, so only what no linear term explains is left. The next cycle's x
    is fitted too, because the circuit samples the input a little later than
    the record reads it, and a delay is linear. INT1 adds the rest where b x
    enters, so it is referred to the input by 1/b.
    """
    x, v, y1, y2 = cycles(x, v, y1, y2)
    residual = int1_residual(x, v, y1, y2, capacitors)
    remain = fit_out(residual, int1_linear_terms(x, v, y1, y2))
    return remain / capacitors["b"]


def int1_linear_terms(x, v, y1, y2):
    """The terms of cycle n's INT1 update that add no noise (see int1_error)."""
    return [x[:-1], x[1:], v[:-1], y2[:-1], y1[:-1], v[1:] - v[:-1]]


def int2_error(x, v, y1, y2, capacitors):
    """INT2's residual with its linear terms fitted out, as y2 sees it."""
    x, v, y1, y2 = cycles(x, v, y1, y2)
    residual = int2_residual(y1, v, y2, capacitors)
    return fit_out(residual, int2_linear_terms(v, y1, y2))


def int2_linear_terms(v, y1, y2):
    """The terms of cycle n's INT2 update that add no noise (see int2_error)."""
    return [y1[:-1], v[:-1], y2[:-1]]


# -----------------------------------------------------------------------------
# In-band power
# -----------------------------------------------------------------------------

def inband_power(error, weight=None):
    """Power of error in the band (V^2), from a Hann-windowed periodogram.

    The bins from 0 to the band edge (length / 64) are summed, one-sided, and
    scaled so that white noise of variance s^2 reads s^2 / 32 and a tone of
    amplitude A in band reads A^2 / 2. weight, given per bin, multiplies each
    bin's power first.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < MINIMUM_CYCLES:
        raise ResidualError(f"error record of {error.size} samples, fewer than {MINIMUM_CYCLES}")
    if not np.all(np.isfinite(error)):
        raise ResidualError("error record has non-finite values")
    length = error.size
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft(error * window)) ** 2 / (length ** 2 * np.mean(window ** 2))
    edge = int(math.floor(length / (2 * OVERSAMPLING) + 1e-9))
    band = power[:edge + 1].copy()
    band[1:] *= 2.0
    if weight is not None:
        band *= np.asarray(weight, dtype=float)[:edge + 1]
    return float(band.sum())


def int2_weight(length, capacitors):
    """Per-bin gain from an error at y2 to the input: |1 - z^-1|^2 / (b c)^2."""
    bins = np.arange(length // 2 + 1)
    return (2.0 * np.sin(np.pi * bins / length)) ** 2 / (capacitors["b"] * capacitors["c"]) ** 2


def below_signal_db(power):
    if power <= 0:
        raise ResidualError("no in-band error power")
    return 10.0 * math.log10(SIGNAL_POWER / power)


def figures(x, v, y1, y2, capacitors):
    """In-band error of each integrator, referred to the input, in dB below -6 dBFS."""
    error1 = int1_error(x, v, y1, y2, capacitors)
    error2 = int2_error(x, v, y1, y2, capacitors)
    return {
        "int1_inband_db": below_signal_db(inband_power(error1)),
        "int2_inband_db": below_signal_db(
            inband_power(error2, int2_weight(error2.size, capacitors))),
        "int1_error_rms_mv": 1e3 * capacitors["b"] * float(np.sqrt(np.mean(error1 ** 2))),
    }


# -----------------------------------------------------------------------------
# What the remaining error follows
# -----------------------------------------------------------------------------

def int1_term_shares(x, v, y1, y2, capacitors):
    """Share of INT1's remaining error that each candidate term explains.

    The share is the fraction of the variance left after int1_error's linear
    fit that the same fit with the candidate added removes (a partial R^2).
    Even-order input terms (x^2, |x|) point at an asymmetry, x^3 at a
    compressive gain, x v at a signal-dependent DAC charge, the previous bit
    at DAC or reference memory, y1^2 at the OTA's gain over its swing.
    """
    x, v, y1, y2 = cycles(x, v, y1, y2)
    now = slice(1, -1)           # cycles that have a previous bit
    residual = int1_residual(x, v, y1, y2, capacitors)[1:]
    linear = [term[1:] for term in int1_linear_terms(x, v, y1, y2)]
    base = float(np.var(fit_out(residual, linear)))
    if not base > (NUMERICAL_FLOOR * capacitors["b"]) ** 2:
        raise ResidualError("no remaining error to explain")
    candidates = {
        "x2": x[now] ** 2,
        "x_abs": np.abs(x[now]),
        "x3": x[now] ** 3,
        "xv": x[now] * v[now],
        "v_prev": v[:-2],
        "y1_2": y1[now] ** 2,
    }
    return {f"int1_share_{name}": 1.0 - float(np.var(fit_out(residual, linear + [term]))) / base
            for name, term in candidates.items()}
