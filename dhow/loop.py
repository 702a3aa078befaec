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
    if np.ndim(t_vco) == 0:
        t_vco = as_number(t_vco, "t_vco")
    else:
        t_vco = as_vector(t_vco, "t_vco")
        if t_vco.size != ratios.size:
            raise MeasureError(f"{t_vco.size} oscillator periods for {ratios.size} ratios")
    if n_mean <= 0 or np.any(t_vco <= 0):
        raise MeasureError("n_mean and t_vco must be positive")
    return np.concatenate(([0.0], np.cumsum((ratios - n_mean) * t_vco)))


MASH_LATENCY = 2                        # pipeline clocks of rtl/mash111.sv


def mash111_offsets(fraction, count):
    """Ratio offsets of rtl/mash111.sv from reset, one for each clock: those of the chained
    accumulators, two clocks later."""
    fraction = as_count(fraction, "fraction", least=0)
    count = as_count(count, "count")
    if fraction >= 1 << 16:
        raise MeasureError("fraction must be below 2^16")
    first, second, third = 1, 0, 0
    carry2, carry3, carry33, offset = 0, 0, 0, 0
    offsets = np.zeros(count, dtype=int)
    for index in range(MASH_LATENCY, count):
        offsets[index] = offset
        sum1 = first + fraction
        sum2 = second + (sum1 & 0xFFFF)
        sum3 = third + (sum2 & 0xFFFF)
        c1, c2, c3 = sum1 >> 16, sum2 >> 16, sum3 >> 16
        offset = c1 + c2 - carry2 + c3 - 2 * carry3 + carry33
        first, second, third = sum1 & 0xFFFF, sum2 & 0xFFFF, sum3 & 0xFFFF
        carry2, carry33, carry3 = c2, carry3, c3
    return offsets


def phase_errors(ref, fb, ratios, n_mean, last=128, local_period=False):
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

    # With local_period, each fb period takes the oscillator period that locks
    # to the reference period around it, so a step of the reference period
    # leaves the modulator's phase out of the error.
    if local_period:
        spans = np.diff(ref)
        starts = fb[:min(fb.size, ratios.size)]
        above = np.clip(np.searchsorted(ref, starts), 1, ref.size - 1)
        nearest = np.where(np.abs(ref[above] - starts) < np.abs(starts - ref[above - 1]), above, above - 1)
        index = np.clip(nearest, 0, spans.size - 1)
        t_vco = np.full(ratios.size, spans[index[-1]] / n_mean)
        t_vco[:index.size] = spans[index] / n_mean
    else:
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


# ---- Step response ---------------------------------------------------------

STEP_KINDS = ("phase", "frequency")


def step_figures(times, errors, step_time, kind, band=0.1, final=64):
    """Peak excursion and settling time of the phase error after a step.

    The response is the error from the step on, less the mean of its final
    cycles. A phase step starts at its full size, so its peak is the overshoot
    divided by the magnitude of that size. A frequency step starts at zero, so
    its peak is the largest departure, in seconds. Settling ends at the first
    cycle after which the response stays within band times the size (phase)
    or the peak (frequency).
    """
    if kind not in STEP_KINDS:
        raise MeasureError(f"kind must be one of {STEP_KINDS}, not {kind!r}")
    final = as_count(final, "final")
    band = as_number(band, "band")
    step_time = as_number(step_time, "step_time")
    if not 0 < band < 1:
        raise MeasureError("band must lie between 0 and 1")
    times = as_vector(times, "times", least=2)
    errors = as_vector(errors, "errors", least=2)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not strictly increasing")

    after = times >= step_time
    times, errors = times[after] - step_time, errors[after]
    if times.size < 2 * final:
        raise MeasureError(f"{times.size} cycles after the step, at least {2 * final} needed")
    response = errors - np.mean(errors[-final:])

    if kind == "phase":
        size = float(response[0])
        if abs(size) < 1e-15:
            raise MeasureError("the phase step has no size at its first cycle")
        overshoot = max(float(np.max(-np.sign(size) * response)), 0.0)
        peak = -np.sign(size) * overshoot / abs(size)
        limit = band * abs(size)
    else:
        size = float(response[np.argmax(np.abs(response))])
        if abs(size) < 1e-15:
            raise MeasureError("the frequency step moves the phase error nowhere")
        peak = size
        limit = band * abs(size)

    outside = np.flatnonzero(np.abs(response) > limit)
    settled = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - settled < final:
        raise MeasureError(f"only {times.size - settled} cycles follow the last one outside "
                           f"{limit:g}, {final} needed")
    return {"peak": float(peak), "size_s": size, "settling_s": float(times[settled])}


def step_error_pct(model, transistor):
    """The larger relative difference, model against transistors, in peak and settling time."""
    differences = []
    for key in ("peak", "settling_s"):
        try:
            ours, theirs = as_number(model[key], f"model {key}"), as_number(transistor[key], f"transistor {key}")
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{key} is missing from a step response") from error
        if theirs == 0:
            raise MeasureError(f"the transistor {key} is zero, so no relative difference exists")
        differences.append(abs(ours - theirs) / abs(theirs))
    return float(100 * max(differences))


# ---- Pump on-time balance --------------------------------------------------

def pulse_widths(t, v, level):
    """Width of every whole high pulse, rising crossing to the next falling one."""
    t = as_vector(t, "t", least=2)
    v = as_vector(v, "v", least=2)
    level = as_number(level, "level")
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples, v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t runs backwards")

    above = v >= level
    rise = np.flatnonzero(~above[:-1] & above[1:])
    fall = np.flatnonzero(above[:-1] & ~above[1:])

    def cross(index):
        return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])

    rises, falls = cross(rise), cross(fall)
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count == 0:
        raise MeasureError("no whole pulse crosses the level")
    return falls[:count] - rises[:count], rises[:count]


def balance_code(iup, idn, code, difference, on_time):
    """Trim code at which the UP and DN on-times are equal, from one locked run.

    In lock Iup (t + d) = Idn t - Q, with t the DN on-time and d the UP
    on-time less the DN on-time, which is the signed static error where the
    PFD delays UP and DN alike. The run at one code gives Q, and the code
    sought has Idn = Iup + Q / t.
    """
    idn = as_vector(idn, "idn", least=2)
    iup = as_number(iup, "iup")
    code = as_count(code, "code", least=0)
    difference = as_number(difference, "difference")
    on_time = as_number(on_time, "on_time")
    if code >= idn.size:
        raise MeasureError(f"code {code} is outside the {idn.size} sink currents")
    if iup <= 0 or np.any(idn <= 0) or on_time <= 0:
        raise MeasureError("currents and on-time must be positive")

    wanted = idn[code] - difference * iup / on_time
    return int(np.argmin(np.abs(idn - wanted))), float(wanted)


def balance_from_runs(codes, differences):
    """Trim code at which the UP less DN on-time crosses zero, from locked runs at several codes.

    A stronger sink (a higher code) lengthens UP, so the difference rises
    with the code. A straight line through the runs gives the crossing and
    the on-time that one code moves, which the loop sets by its whole charge
    balance and not by the sink's DC step alone. Returns the crossing as a
    fractional code and the slope in seconds a code.
    """
    codes = as_vector(codes, "codes", least=2)
    differences = as_vector(differences, "differences", least=2)
    if codes.size != differences.size:
        raise MeasureError(f"{codes.size} codes for {differences.size} differences")
    if np.unique(codes).size < 2:
        raise MeasureError("fewer than two distinct codes")
    slope, intercept = np.polyfit(codes, differences, 1)
    if slope <= 0:
        raise MeasureError(f"the on-time difference falls with the code ({slope * 1e12:.3g} ps a code)")
    return float(-intercept / slope), float(slope)


# ---- Tuning curve ----------------------------------------------------------

def tuning_fit(volts, hertz, target):
    """Least-squares quadratic of frequency against control voltage through one band's runs, and
    the voltage where it meets the target, which must lie within the runs and on a rising part.
    Returns the voltage, the coefficients and the rms residual relative to the target."""
    volts = as_vector(volts, "volts", least=3)
    hertz = as_vector(hertz, "hertz", least=3)
    target = as_number(target, "target")
    if volts.size != hertz.size:
        raise MeasureError(f"{volts.size} voltages for {hertz.size} frequencies")
    if np.unique(np.round(volts, 9)).size < 3:
        raise MeasureError("fewer than three distinct voltages")
    if target <= 0 or np.any(hertz <= 0):
        raise MeasureError("frequencies must be positive")

    coefficients = np.polyfit(volts, hertz, 2)
    residual = float(np.sqrt(np.mean((hertz - np.polyval(coefficients, volts)) ** 2))) / target
    low, high = float(np.min(volts)), float(np.max(volts))
    roots = [float(np.real(root)) for root in np.roots(coefficients - np.array([0, 0, target]))
             if abs(np.imag(root)) < 1e-12 and low <= np.real(root) <= high]
    roots = [root for root in roots if np.polyval(np.polyder(coefficients), root) > 0]
    if not roots:
        raise MeasureError(f"the fit does not rise through {target:.6g} Hz between {low:.4f} and {high:.4f} V")
    return roots[0], coefficients, residual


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
