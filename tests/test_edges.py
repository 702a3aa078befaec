# ---------------------------------------------------------------------------
# test_edges.py : crossings, periods, frequency and edge counts
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.edges import count_between, crossings, frequency, periods

FREQUENCY = 50e6
PERIOD = 1 / FREQUENCY
PHASE = 0.7


def sampled_sine(cycles=20, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, 200 * cycles) * PERIOD / 200
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def sine_times(angle, t_end):
    first = (angle - PHASE) / (2 * np.pi) % 1 * PERIOD
    return np.arange(first, t_end, PERIOD)


# ---- Crossings -------------------------------------------------------------

def test_crossings_at_mid_level():
    t, v = sampled_sine()
    rise = crossings(t, v, 0.9, "rise")
    fall = crossings(t, v, 0.9, "fall")

    assert np.allclose(rise, sine_times(0, t[-1]), rtol=0, atol=1e-14)
    assert np.allclose(fall, sine_times(np.pi, t[-1]), rtol=0, atol=1e-14)

    # Fall follows rise by half a period
    offset = fall[0] - rise[0] if fall[0] > rise[0] else fall[1] - rise[0]
    assert offset == pytest.approx(PERIOD / 2, abs=1e-14)


def test_crossings_off_mid_level():
    t, v = sampled_sine()
    level = 0.9 + 0.9 * 0.3
    rise = crossings(t, v, level)
    fall = crossings(t, v, level, edge="fall")

    assert np.allclose(rise, sine_times(np.arcsin(0.3), t[-1]), rtol=0, atol=1e-12)
    assert np.allclose(fall, sine_times(np.pi - np.arcsin(0.3), t[-1]), rtol=0, atol=1e-12)


def test_sample_on_the_level():
    t = np.arange(7.0)
    v = np.array([0, 1, 2, 1, 0, 1, 2.0])
    assert np.array_equal(crossings(t, v, 1), [1, 5])
    assert np.array_equal(crossings(t, v, 1, "fall"), [3])


def test_crossings_bad_input():
    t, v = sampled_sine(cycles=2)
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, v, 0.9, "up")
    with pytest.raises(MeasureError):
        crossings(t[:-1], v, 0.9)
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.9)
    with pytest.raises(MeasureError):
        crossings([], [], 0.9)
    with pytest.raises(MeasureError):
        crossings(t, v, float("nan"))

    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        crossings(t, broken, 0.9)


# ---- Periods and frequency -------------------------------------------------

def test_periods():
    assert np.allclose(periods([1e-9, 3e-9, 4e-9, 8e-9]), [2e-9, 1e-9, 4e-9])
    for times in ([1e-9], [1e-9, 1e-9, 2e-9], [2e-9, 1e-9], None, ["a", "b"]):
        with pytest.raises(MeasureError):
            periods(times)


def test_frequency_skips_start():
    # Two short start-up cycles ahead of a steady 720 MHz
    fast, steady = 1 / 1.5e9, 1 / 720e6
    edges = np.concatenate(([0, fast], 2 * fast + steady * np.arange(30)))
    t = np.sort(np.concatenate((edges, edges + 0.25e-9, edges + 0.26e-9)))
    v = np.tile([0.0, 1.8, 0.0], edges.size)

    start = t[0] - 0.1e-9
    t = np.concatenate(([start], t + 0.05e-9))
    v = np.concatenate(([0.0], v))

    assert frequency(t, v, 0.9) == pytest.approx(720e6, rel=1e-9)
    assert frequency(t, v, 0.9, skip=0) > 740e6


def test_frequency_too_few_edges():
    t, v = sampled_sine(cycles=3)
    assert frequency(t, v, 0.9, skip=1) == pytest.approx(FREQUENCY, rel=1e-6)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9, skip=2)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 0.2), 0.9)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9, skip=-1)


# ---- Counts ----------------------------------------------------------------

def test_count_between():
    starts = np.array([0, 20, 40, 60]) * 1e-9
    edges = np.concatenate((
        np.linspace(0.5, 19.5, 14),
        np.linspace(20.0, 39.0, 15),
        np.linspace(40.5, 59.5, 13),
        [60.0, 61.0],
    )) * 1e-9
    assert np.array_equal(count_between(edges, starts), [14, 15, 13])
    assert np.array_equal(count_between(edges, starts[::2]), [29])


def test_count_between_bad_input():
    starts = np.array([0, 20, 40]) * 1e-9
    with pytest.raises(MeasureError):
        count_between([], starts)
    with pytest.raises(MeasureError):
        count_between([1e-9, 2e-9], [0.0])
    with pytest.raises(MeasureError):
        count_between([3e-9, 1e-9], starts)
    with pytest.raises(MeasureError):
        count_between([1e-9], starts[::-1])
