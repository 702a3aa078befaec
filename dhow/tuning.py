# ---------------------------------------------------------------------------
# tuning.py : oscillator band range, overlap and step
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_number, as_vector

# Control voltages match within 1 mV
VOLTS_MATCH = 1e-3


def _frequency_at(vctrl, freq, volts, code):
    match = np.flatnonzero(np.abs(vctrl - volts) <= VOLTS_MATCH)
    if match.size == 0:
        raise MeasureError(f"band {code} has no point at {volts:g} V")
    return float(freq[match[0]])


def band_figures(band, vctrl, freq, vmin=0.4, vmax=1.3, vmid=0.85):
    band = as_vector(band, "band")
    vctrl = as_vector(vctrl, "vctrl")
    freq = as_vector(freq, "freq")
    vmin, vmax, vmid = (as_number(value, name) for value, name in
                        ((vmin, "vmin"), (vmax, "vmax"), (vmid, "vmid")))
    if not band.size == vctrl.size == freq.size:
        raise MeasureError(f"band, vctrl and freq have {band.size}, {vctrl.size} "
                           f"and {freq.size} values")
    if not vmin < vmid < vmax:
        raise MeasureError("vmin, vmid and vmax are not in order")
    if np.any(freq <= 0):
        raise MeasureError("freq holds a value that is not positive")

    # Band codes
    codes = np.rint(band)
    if np.any(np.abs(band - codes) > 1e-9):
        raise MeasureError("band holds a code that is not a whole number")
    present = np.unique(codes).astype(int)
    if present.size < 2:
        raise MeasureError("at least two bands are needed")
    missing = sorted(set(range(present[0], present[-1] + 1)) - set(present))
    if missing:
        raise MeasureError(f"bands {missing} are missing")

    # Band ends and centre
    low, high, middle = [], [], []
    for code in present:
        rows = codes == code
        volts = vctrl[rows]
        hertz = freq[rows]
        if np.any(np.diff(np.sort(volts)) <= VOLTS_MATCH):
            raise MeasureError(f"band {code} has a control voltage twice")
        low.append(_frequency_at(volts, hertz, vmin, code))
        high.append(_frequency_at(volts, hertz, vmax, code))
        middle.append(_frequency_at(volts, hertz, vmid, code))
    low, high, middle = np.array(low), np.array(high), np.array(middle)

    rising = np.flatnonzero(middle[1:] >= middle[:-1])
    if rising.size:
        code = present[rising[0]]
        raise MeasureError(f"frequency at {vmid:g} V does not fall from band {code} "
                           f"to band {code + 1}")

    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    step = (middle[:-1] - middle[1:]) / middle[1:] * 100
    return {
        "f_low_mhz":       float(np.min(low) / 1e6),
        "f_high_mhz":      float(np.max(high) / 1e6),
        "overlap_min_pct": float(np.min(overlap)),
        "step_max_pct":    float(np.max(step)),
    }


def check_windows(margin_ns, steps, least_steps=50):
    margin_ns = as_vector(margin_ns, "margin_ns")
    steps = as_vector(steps, "steps")
    least_steps = as_number(least_steps, "least_steps")
    if margin_ns.size != steps.size:
        raise MeasureError(f"margin_ns and steps have {margin_ns.size} and {steps.size} values")

    # Window inside its segment
    late = np.flatnonzero(margin_ns <= 0)
    if late.size:
        raise MeasureError(f"{late.size} measurements ran past the end of their segment, "
                           f"the first at row {late[0]}")

    # Time steps a cycle
    coarse = np.flatnonzero(steps < least_steps)
    if coarse.size:
        raise MeasureError(f"row {coarse[0]} ran at {steps[coarse[0]]:.1f} steps a cycle, "
                           f"under {least_steps:g}")
