# ---------------------------------------------------------------------------
# loop.py : closed-loop phase error, lock time and power
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_count, as_number, as_vector


# ---- Phase error -----------------------------------------------------------

def pair_edges(ref, fb):
    ref = as_vector(ref, "ref edges", least=2)
    fb = as_vector(fb, "fb edges")
    for name, edges in (("ref edges", ref), ("fb edges", fb)):
        if np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} are not strictly increasing")

    # Nearest ref edge for every fb edge
    above = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    later = np.abs(ref[above] - fb) < np.abs(fb - ref[above - 1])
    nearest = np.where(later, above, above - 1)
    distance = np.abs(fb - ref[nearest])

    # Drop fb edges that lie off either end of the ref record
    half_period = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    keep = distance <= half_period

    # Where two fb edges share one ref edge, only the nearer is kept
    order = np.lexsort((distance, nearest))
    first = np.ones(order.size, dtype=bool)
    first[1:] = nearest[order][1:] != nearest[order][:-1]
    unique = np.zeros(fb.size, dtype=bool)
    unique[order[first]] = True
    keep &= unique

    fb_k = np.flatnonzero(keep)
    ref_k = nearest[fb_k]
    if fb_k.size == 0:
        raise MeasureError("no fb edge lies within half a period of a ref edge")
    return ref_k, fb_k


def modulator_phase(ratios, n_mean, t_vco):
    ratios = as_vector(ratios, "ratios")
    n_mean = as_number(n_mean, "n_mean")
    t_vco = as_number(t_vco, "t_vco")
    if n_mean <= 0 or t_vco <= 0:
        raise MeasureError("n_mean and t_vco must be positive")
    return t_vco * np.concatenate(([0.0], np.cumsum(ratios - n_mean)))


def phase_errors(ref, fb, ratios, n_mean, last=128):
    ref = as_vector(ref, "ref edges", least=2)
    fb = as_vector(fb, "fb edges")
    ratios = as_vector(ratios, "ratios")
    last = as_count(last, "last")
    n_mean = as_number(n_mean, "n_mean")
    if n_mean <= 0:
        raise MeasureError("n_mean must be positive")

    ref_k, fb_k = pair_edges(ref, fb)
    if fb_k.size < last:
        raise MeasureError(f"{fb_k.size} paired cycles, at least {last} needed")
    if fb_k[-1] > ratios.size:
        raise MeasureError(f"{ratios.size} ratios do not cover {fb_k[-1]} fb periods")

    t_vco = (ref[-1] - ref[0]) / (ref.size - 1) / n_mean
    phase = modulator_phase(ratios, n_mean, t_vco)[fb_k]

    # The modulator phase starts from an arbitrary zero, so its mean over the
    # final cycles is put back. The static error then stays the mean offset
    # that the PFD really sees.
    phase -= np.mean(phase[-last:])
    return (fb[fb_k] - ref[ref_k]) - phase


# ---- Settling --------------------------------------------------------------

def lock_time(times, errors, window=8, tolerance=100e-12, final=128):
    window = as_count(window, "window")
    final = as_count(final, "final")
    tolerance = as_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    times = as_vector(times, "times", least=final + window)
    errors = as_vector(errors, "errors", least=final + window)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not strictly increasing")

    settled = np.mean(errors[-final:])
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - settled) > tolerance)
    if outside.size == 0:
        return float(times[0])

    locked = outside[-1] + window - 1
    if times.size - 1 - locked < final:
        raise MeasureError(f"only {times.size - 1 - locked} cycles follow the last "
                           f"window outside {tolerance:g}, {final} needed")
    return float(times[locked])


def static_error(errors, last=128):
    last = as_count(last, "last")
    errors = as_vector(errors, "errors", least=last)
    return float(abs(np.mean(errors[-last:])))


# ---- Power -----------------------------------------------------------------

def _window_integral(t, y, t_start, t_end):
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_end, t, y)]))
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))


def mean_power(t, supplies, t_start, t_end):
    t = as_vector(t, "t", least=2)
    t_start = as_number(t_start, "t_start")
    t_end = as_number(t_end, "t_end")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t runs backwards")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_end:g} s is not inside "
                           f"the run, {t[0]:g} to {t[-1]:g} s")
    if supplies is None or len(supplies) == 0:
        raise MeasureError("no supplies given")

    power = np.zeros_like(t)
    for number, supply in enumerate(supplies):
        try:
            volts, current = supply
        except (TypeError, ValueError) as error:
            raise MeasureError(f"supply {number} is not a (volts, current) pair") from error

        current = as_vector(current, f"supply {number} current", least=2)
        if np.ndim(volts) == 0:
            volts = np.full_like(t, as_number(volts, f"supply {number} volts"))
        else:
            volts = as_vector(volts, f"supply {number} volts", least=2)
        if volts.size != t.size or current.size != t.size:
            raise MeasureError(f"supply {number} does not match t ({t.size} samples)")

        # ngspice gives a source that delivers power a negative current
        power -= volts * current

    return float(_window_integral(t, power, t_start, t_end) / (t_end - t_start))


# ---- Operating state -------------------------------------------------------

def worst_deviation(t, values, nominal, t_start, t_end=None):
    """Largest relative deviation of a level from its nominal value within a window."""
    t = as_vector(t, "t", least=2)
    values = as_vector(values, "values", least=2)
    nominal = as_number(nominal, "nominal")
    t_start = as_number(t_start, "t_start")
    t_end = t[-1] if t_end is None else as_number(t_end, "t_end")
    if values.size != t.size:
        raise MeasureError(f"{values.size} values for {t.size} times")
    if nominal == 0:
        raise MeasureError("nominal must not be zero")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t runs backwards")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_end:g} s is not inside "
                           f"the run, {t[0]:g} to {t[-1]:g} s")

    inside = (t >= t_start) & (t <= t_end)
    window = np.concatenate(([np.interp(t_start, t, values)], values[inside], [np.interp(t_end, t, values)]))
    return float(np.max(np.abs(window / nominal - 1)))
