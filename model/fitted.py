#!/usr/bin/env python3
# =============================================================================
# fitted.py
# The loop with the linear equations fitted to a transistor record
# =============================================================================
#
# A record's cycles are x, v, y1 (read at the end of phi1, with the DAC
# feedthrough of the bit that the plates hold) and y2 (at the decision). Both
# updates are fitted by least squares with the terms that add no noise
# (model/residual.py):
#
#     y1[n+1] - y1[n] = k0 + kx x[n] + kx' x[n+1] + kv v[n] + k2 y2[n]
#                       + k1 y1[n] + kf (v[n+1] - v[n])
#     y2[n+1] - y2[n] = m0 + mc y1[n] + mv v[n] + m2 y2[n]
#
# Run with v[n] = sign(y2[n]), this is the loop the transistors made, less
# what no linear term explains (the record's fit residual). A single record
# of a chaotic loop is one draw; this loop's records over many start states
# give the spread that such a draw belongs to, with the record's own
# coefficients in place of the netlist's.

import math

import numpy as np

from model import residual

INT1_TERMS = ("k0", "kx", "kx_next", "kv", "k2", "k1", "kf")
INT2_TERMS = ("m0", "mc", "mv", "m2")
MIN_CYCLES = 64


class FitError(ValueError):
    """A record that cannot be fitted."""


def read_cycles(path, record):
    """The last record rows of x, v, y1, y2 from a record's cycles.txt."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[1] != 4:
        raise FitError(f"{path}: {table.shape[1]} columns, not x v y1 y2")
    if table.shape[0] < record:
        raise FitError(f"{path}: {table.shape[0]} cycles, fewer than the record's {record}")
    return tuple(table[-record:].T)


def check_cycles(x, v, y1, y2):
    columns = [np.asarray(value, dtype=float) for value in (x, v, y1, y2)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise FitError("x, v, y1 and y2 must be records of one length")
    if columns[0].size < MIN_CYCLES:
        raise FitError(f"{columns[0].size} cycles, fewer than {MIN_CYCLES}")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise FitError("a sample is not a number")
    if not np.all(np.abs(columns[1]) == 1.0):
        raise FitError("bits must be +1 or -1")
    return columns


def fit(x, v, y1, y2):
    """Both updates' coefficients and the rms of what they leave (V)."""
    x, v, y1, y2 = check_cycles(x, v, y1, y2)
    int1, left1 = residual.least_squares(y1[1:] - y1[:-1], residual.int1_linear_terms(x, v, y1, y2))
    int2, left2 = residual.least_squares(y2[1:] - y2[:-1], residual.int2_linear_terms(v, y1, y2))
    coefficients = dict(zip(INT1_TERMS, int1.tolist())) | dict(zip(INT2_TERMS, int2.tolist()))
    coefficients["int1_left_rms_v"] = float(np.sqrt(np.mean(left1 ** 2)))
    coefficients["int2_left_rms_v"] = float(np.sqrt(np.mean(left2 ** 2)))
    return coefficients


def nominal(capacitors):
    """The netlist's loop in the same terms (model/loop.py, no block effect)."""
    a, b, g, c, d, f = (capacitors[key] for key in ("a", "b", "g", "c", "d", "f"))
    return {"k0": 0.0, "kx": b, "kx_next": 0.0, "kv": -a, "k2": -g, "k1": 0.0, "kf": f,
            "m0": 0.0, "mc": c, "mv": -d, "m2": 0.0}


def simulate(x, coefficients, start):
    """Bits of the fitted loop on input x from start (y1, y2, previous bit).

    start's y1 is the state without feedthrough, as model/loop.py takes it.
    """
    missing = [key for key in INT1_TERMS + INT2_TERMS if key not in coefficients]
    if missing:
        raise FitError("coefficients lack " + ", ".join(missing))
    k0, kx, kx_next, kv, k2, k1, kf = (float(coefficients[key]) for key in INT1_TERMS)
    m0, mc, mv, m2 = (float(coefficients[key]) for key in INT2_TERMS)
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise FitError("the input must be a finite record of two samples or more")
    y1, y2 = float(start[0]), float(start[1])
    if not (math.isfinite(y1) and math.isfinite(y2)):
        raise FitError(f"start state {start} is not finite")
    bit = 1.0 if y2 >= 0.0 else -1.0
    y1 += kf * bit
    inputs = x.tolist() + [0.0]
    bits = [0.0] * x.size
    for n in range(x.size):
        bits[n] = bit
        y2_next = y2 + m0 + mc * y1 + mv * bit + m2 * y2
        bit_next = 1.0 if y2_next >= 0.0 else -1.0
        y1 += (k0 + kx * inputs[n] + kx_next * inputs[n + 1] + kv * bit + k2 * y2 + k1 * y1
               + kf * (bit_next - bit))
        y2, bit = y2_next, bit_next
    return np.array(bits)
