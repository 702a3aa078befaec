# ---------------------------------------------------------------------------
# test_ringfit.py : segment frequency, spline and band table fit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.ringfit import BandFit, bank_shape, kprime_near, segment_frequency, spline

GRID = (0.4, 0.625, 0.85, 1.075, 1.3)
SHAPE = 0.8


def base_period(volts, temp=27.0):
    return 1e-9 * (1.2 - 0.25 * volts + 0.05 * volts ** 2) * (1 + 2e-4 * (temp - 27))


def added(volts, temp=27.0):
    return 1.2 + 0.1 * volts - 1e-3 * (temp - 27)


def frequency(band, volts, temp=27.0):
    share = band / 63
    return 1 / (base_period(volts, temp) * (1 + added(volts, temp) * (SHAPE * share + (1 - SHAPE) * share ** 2)))


def points(temp=27.0, grid=GRID, bits=True):
    found = [(band, volts, frequency(band, volts, temp)) for volts in grid for band in (0, 63, 21)]
    if bits:
        found += [(1 << bit, 0.85, frequency(1 << bit, 0.85, temp)) for bit in range(6)]
    return found


# ---- Segment frequency -----------------------------------------------------

def test_segment_frequency_skips_settling_and_uses_pairs():
    settling = np.array([1.0, 2.2, 3.3]) * 1e-9
    steady = 4e-9 + np.arange(6) * 1.25e-9
    rising = np.concatenate([settling, steady])

    # three edges skipped after the start, five periods left, four of them used
    assert segment_frequency(rising, 0.5e-9, 20e-9, 3) == pytest.approx(0.8e9, rel=1e-12)
    assert segment_frequency(rising, 0.5e-9, 20e-9, 0) != pytest.approx(0.8e9, rel=1e-3)


def test_segment_frequency_needs_two_periods():
    with pytest.raises(MeasureError):
        segment_frequency([1e-9, 2e-9, 3e-9, 4e-9], 0, 5e-9, 2)
    with pytest.raises(MeasureError):
        segment_frequency([], 0, 5e-9, 0)


# ---- Spline ----------------------------------------------------------------

def test_spline_passes_its_points_and_follows_a_line():
    x = np.array([0.4, 0.7, 0.85, 1.3])
    line = spline(x, 2 * x + 1)
    assert np.allclose(line(x), 2 * x + 1)
    assert line(1.0) == pytest.approx(3.0, abs=1e-12)
    with pytest.raises(MeasureError):
        line(1.4)
    with pytest.raises(MeasureError):
        spline(x[::-1], x)


# ---- Band fit --------------------------------------------------------------

def test_bank_shape_recovers_the_linear_share():
    assert bank_shape(points(), 0.85) == pytest.approx(SHAPE, abs=1e-9)


def test_bank_shape_needs_every_bit():
    found = [point for point in points() if point[0] != 8]
    with pytest.raises(MeasureError):
        bank_shape(found, 0.85)


def test_band_fit_reproduces_the_table_within_the_spline_error():
    fit = BandFit(points(), bank_shape(points(), 0.85))
    for band, volts in ((21, 0.85), (40, 0.7), (5, 1.2), (63, 0.5)):
        assert fit.frequency(band, volts) == pytest.approx(frequency(band, volts), rel=2e-3)

    # a higher code is slower and a higher control voltage faster
    table = fit.table(range(64), np.linspace(0.4, 1.3, 10))
    assert np.all(np.diff(table, axis=0) < 0)
    assert np.all(np.diff(table, axis=1) > 0)


def test_band_fit_of_another_temperature_from_three_voltages():
    own = BandFit(points(), SHAPE)
    cold = BandFit(points(-40.0, (0.4, 0.85, 1.3), False), SHAPE, own)
    assert cold.frequency(21, 0.625) == pytest.approx(frequency(21, 0.625, -40.0), rel=1e-3)
    assert cold.frequency(0, 0.625) > own.frequency(0, 0.625)


def test_band_fit_checks_and_garbled_points():
    fit = BandFit(points(), SHAPE)
    assert [point[0] for point in fit.off_grid_points()] == [21] * len(GRID)
    with pytest.raises(MeasureError):
        BandFit([(0, 0.4, 1e9), (63, 0.4, 5e8)], SHAPE)
    with pytest.raises(MeasureError):
        BandFit(points() + [(64, 0.85, 1e9)], SHAPE)
    with pytest.raises(MeasureError):
        BandFit(points() + [(10, 0.85, -1.0)], SHAPE)


# ---- Gain near a target ----------------------------------------------------

def test_kprime_near_picks_the_nearest_band_and_its_slope():
    volts = np.round(np.arange(0.4, 1.3001, 0.05), 3)
    table = np.array([[frequency(band, v) for v in volts] for band in range(64)])
    target = frequency(30, 0.85)
    band, kprime, kvco, lock = kprime_near(table, volts, target, 0.85)
    assert band == 30
    assert lock == pytest.approx(0.85, abs=2e-3)
    slope = (frequency(30, 0.9) - frequency(30, 0.8)) / 0.1
    assert kprime == pytest.approx(slope / target, rel=1e-2)
    assert kvco == pytest.approx(slope, rel=2e-2)
    with pytest.raises(MeasureError):
        kprime_near(table, volts, 5 * target, 0.85)
