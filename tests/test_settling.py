# Settling tails of an integrator output: known answers on a synthetic
# waveform that settles exponentially in each phase.

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import settling  # noqa: E402

PERIOD = 100e-9
CYCLES = 64
POINTS = 400                 # a cycle


def waveform(x, steps, tau_of_x):
    """Each phase starts at 0 or 0.5 of its cycle and settles toward its step.

    Cycle n starts at PERIOD/4 + n PERIOD; the waveform starts one cycle
    earlier, at rest.
    """
    time = np.arange((CYCLES + 2) * POINTS) * PERIOD / POINTS - 0.75 * PERIOD
    values = np.zeros_like(time)
    level = 0.0
    for n in range(CYCLES + 1):
        for phase in (0, 1):
            begin = PERIOD / 4 + (n + 0.5 * phase) * PERIOD
            inside = (time >= begin) & (time < begin + PERIOD / 2)
            k = min(n, CYCLES - 1)
            step = steps[k, phase]
            tau = tau_of_x(x[k])
            values[inside] = level + step * (1 - np.exp(-(time[inside] - begin) / tau))
            level += step * (1 - math.exp(-0.5 * PERIOD / tau))
    values[time >= PERIOD / 4 + (CYCLES + 1) * PERIOD] = level
    return time, values


def record(tau_of_x, seed=3):
    rng = np.random.default_rng(seed)
    x = 0.5 * np.sin(2 * np.pi * 5 * np.arange(CYCLES) / CYCLES)
    steps = 0.1 * rng.choice((-1.0, 1.0), size=(CYCLES, 2)) * rng.uniform(0.5, 1.5, (CYCLES, 2))
    return x, steps, waveform(x, steps, tau_of_x)


def test_fixed_time_constant_reads_its_tail():
    tau = 12e-9
    x, steps, (time, values) = record(lambda _: tau)
    figures = settling.figures("y1", time, values, x, PERIOD, 0)
    # tail over the last tenth of a phase that ends at 0.48 of the cycle,
    # 0.48 of the cycle after the phase began
    fraction = math.exp(-0.38 * PERIOD / tau) - math.exp(-0.48 * PERIOD / tau)
    expected = 1e3 * fraction * np.sqrt(np.mean(steps[:, 0] ** 2))
    assert figures["y1_phi1_tail_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["y1_phi2_tail_mv"] == pytest.approx(
        1e3 * fraction * np.sqrt(np.mean(steps[:, 1] ** 2)), rel=0.01)
    assert figures["y1_phi1_tail_of_step"] == pytest.approx(fraction, rel=0.05)
    assert abs(figures["y1_phi1_tail_odd_at_peak"]) < 0.01 * fraction
    assert abs(figures["y1_phi1_tail_even_at_peak"]) < 0.01 * fraction


@pytest.mark.parametrize("sign", (1.0, -1.0))
def test_time_constant_that_follows_the_input_reads_as_odd(sign):
    # slower settling toward one end of the input: the fraction left grows
    # with sign * x
    x, _, (time, values) = record(lambda xi: 12e-9 * (1 + sign * 0.4 * xi))
    figures = settling.figures("y2", time, values, x, PERIOD, 0)
    odd = figures["y2_phi2_tail_odd_at_peak"]
    assert np.sign(odd) == sign
    assert abs(odd) > 5 * abs(figures["y2_phi2_tail_even_at_peak"])


def test_time_constant_that_follows_the_square_reads_as_even():
    x, _, (time, values) = record(lambda xi: 12e-9 * (1 + 1.2 * xi * xi))
    figures = settling.figures("y1", time, values, x, PERIOD, 0)
    assert figures["y1_phi1_tail_even_at_peak"] > 5 * abs(figures["y1_phi1_tail_odd_at_peak"])


def test_short_waveform_fails():
    x, _, (time, values) = record(lambda _: 12e-9)
    keep = time < 30 * PERIOD
    with pytest.raises(settling.SettlingError):
        settling.figures("y1", time[keep], values[keep], x, PERIOD, 0)


def test_garbled_waveform_fails():
    x, _, (time, values) = record(lambda _: 12e-9)
    values = values.copy()
    values[100] = np.nan
    with pytest.raises(settling.SettlingError):
        settling.figures("y1", time, values, x, PERIOD, 0)
    with pytest.raises(settling.SettlingError):
        settling.figures("y1", time[::-1], values[::-1], x, PERIOD, 0)


def test_still_node_fails():
    x, _, (time, _) = record(lambda _: 12e-9)
    with pytest.raises(settling.SettlingError):
        settling.figures("y1", time, np.zeros_like(time), x, PERIOD, 0)
