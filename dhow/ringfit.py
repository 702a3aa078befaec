# ---------------------------------------------------------------------------
# ringfit.py : ring frequency table from band and control voltage runs
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_number, as_vector

BAND_BITS = 6
SINGLE_BITS = tuple(1 << bit for bit in range(BAND_BITS))


def segment_frequency(rising, start, end, skip):
    """Mean frequency over whole pairs of periods between start and end, after skipping the first
    edges there. Pairs, because the ring's loads make alternate periods differ slightly."""
    rising = as_vector(rising, "rising edges")
    found = rising[(rising > as_number(start, "start")) & (rising <= as_number(end, "end"))][int(skip):]
    periods = (len(found) - 1) // 2 * 2
    if periods < 2:
        raise MeasureError(f"{len(found)} edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns after skipping {skip}, at least 3 needed")
    return periods / (found[periods] - found[0])


def spline(x, y):
    """Natural cubic spline through (x, y), returned as a function."""
    x, y = as_vector(x, "x", 2), as_vector(y, "y", 2)
    if x.size != y.size or np.any(np.diff(x) <= 0):
        raise MeasureError("spline points must be ascending in x, one y each")
    n = x.size
    h = np.diff(x)
    system = np.zeros((n, n))
    right = np.zeros(n)
    system[0, 0] = system[-1, -1] = 1
    for i in range(1, n - 1):
        system[i, i - 1:i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        right[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    second = np.linalg.solve(system, right)

    def value(at):
        at = np.asarray(at, dtype=float)
        if np.any(at < x[0] - 1e-9) or np.any(at > x[-1] + 1e-9):
            raise MeasureError(f"spline asked outside {x[0]:g} to {x[-1]:g}")
        k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, n - 2)
        a, b = x[k + 1] - at, at - x[k]
        return (second[k] * a ** 3 + second[k + 1] * b ** 3) / (6 * h[k]) \
            + (y[k] / h[k] - second[k] * h[k] / 6) * a + (y[k + 1] / h[k] - second[k + 1] * h[k] / 6) * b
    return value


def _points(points):
    found = {}
    for band, volts, hertz in points:
        if not 0 <= int(band) < 2 ** BAND_BITS or not np.isfinite(hertz) or hertz <= 0:
            raise MeasureError(f"ring point band {band} at {volts} V: {hertz} Hz is not a frequency")
        found[(int(band), round(float(volts), 6))] = float(hertz)
    return found


def bank_shape(points, volts):
    """Linear share a of the bank's period curve, (T / T0 - 1) / (T63 / T0 - 1) = a s + (1 - a) s^2
    with s = band / 63, fitted through band 0 to the single bits and band 63 at one voltage. The
    bank is binary, so s is its switched share of capacitance."""
    found = _points(points)
    key = round(float(volts), 6)
    bands = (0,) + SINGLE_BITS + (63,)
    missing = [band for band in bands if (band, key) not in found]
    if missing:
        raise MeasureError(f"no ring point of band {missing[0]} at {volts} V")
    share = np.array(bands) / 63
    added = np.array([found[(0, key)] / found[(band, key)] - 1 for band in bands])
    if np.any(np.diff(added) <= 0):
        raise MeasureError("the ring does not slow with every higher band bit")
    linear, square = np.linalg.lstsq(np.column_stack([share, share ** 2]), added, rcond=None)[0]
    return float(linear / (linear + square))


class BandFit:
    """Period = T0(v) (1 + W(v) g(band / 63)), g(s) = a s + (1 - a) s^2: band 0 and band 63 at each grid
    voltage, the bank's shape a from one voltage, and natural splines in v of ln T0 and W. Given the fit of another
    temperature as reference, the splines carry only the differences from it, so fewer voltages do."""

    def __init__(self, points, shape, reference=None):
        self.found = _points(points)
        self.linear = as_number(shape, "bank shape")
        grid = sorted({volts for band, volts in self.found if band == 0})
        if len(grid) < 3 or any((63, volts) not in self.found for volts in grid):
            raise MeasureError("band 0 and band 63 are needed at three or more common voltages")
        self.grid = np.array(grid)
        base = np.log([1 / self.found[(0, volts)] for volts in grid])
        added = np.array([self.found[(0, volts)] / self.found[(63, volts)] - 1 for volts in grid])
        if reference is None:
            self.log_base, self.added = spline(self.grid, base), spline(self.grid, added)
        else:
            base_change = spline(self.grid, base - reference.log_base(self.grid))
            added_change = spline(self.grid, added - reference.added(self.grid))
            self.log_base = lambda volts: reference.log_base(volts) + base_change(volts)
            self.added = lambda volts: reference.added(volts) + added_change(volts)

    def share(self, band):
        fraction = int(band) / 63
        return self.linear * fraction + (1 - self.linear) * fraction ** 2

    def frequency(self, band, volts):
        period = np.exp(self.log_base(volts)) * (1 + self.added(volts) * self.share(band))
        return 1 / period

    def table(self, bands, volts):
        volts = np.asarray(volts, dtype=float)
        return np.array([self.frequency(band, volts) for band in bands])

    def off_grid_points(self):
        """Measured points that the fit did not take: every band but 0, 63 and the single bits."""
        return [(band, volts, hertz) for (band, volts), hertz in sorted(self.found.items())
                if band not in (0, 63) + SINGLE_BITS]


def kprime_near(table, volts, target, search_volts):
    """Band nearest the target at the search voltage (a higher code is slower), K' there as
    (f(v + 0.05) - f(v - 0.05)) / (0.1 f(v)) per volt, and Kvco in Hz/V where that band reaches the target."""
    volts = as_vector(volts, "vctrl", 3)
    table = np.asarray(table, dtype=float)
    at_search = np.array([np.interp(search_volts, volts, row) for row in table])
    band = int(np.argmin(np.abs(at_search - target)))
    row = table[band]
    kprime = (np.interp(search_volts + 0.05, volts, row) - np.interp(search_volts - 0.05, volts, row)) / (0.1 * at_search[band])
    if np.any(np.diff(row) <= 0) or not row[0] <= target <= row[-1]:
        raise MeasureError(f"band {band} does not rise through {target / 1e6:.1f} MHz over the table's vctrl")
    lock = float(np.interp(target, row, volts))
    step = 0.025
    kvco = (np.interp(lock + step, volts, row) - np.interp(lock - step, volts, row)) / (2 * step)
    return band, float(kprime), float(kvco), lock
