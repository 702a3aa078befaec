# ---------------------------------------------------------------------------
# spur.py : reference-rate tone and one period of control ripple
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_count, as_number, as_vector


def _window(time, values, period, start, count):
    time = as_vector(time, "time", least=2)
    values = as_vector(values, "values", least=2)
    period = as_number(period, "period")
    start = as_number(start, "start")
    count = as_count(count, "count")
    if time.size != values.size:
        raise MeasureError(f"time and values have {time.size} and {values.size} points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if period <= 0:
        raise MeasureError("period is not positive")
    end = start + count * period
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasureError(f"{count} periods from {start:g} s leave the record of {time[0]:g} to {time[-1]:g} s")
    return time, values, period, start, count


def _drift(time, values, period, start, count):
    """Straight line through the values at the period boundaries, exact for a periodic wave on a ramp."""
    bounds = start + period * np.arange(count + 1)
    slope, offset = np.polyfit(bounds - start, np.interp(bounds, time, values), 1)
    return slope, offset


def tone_amplitude(time, values, period, start, count, harmonic=1):
    """Peak amplitude of one harmonic of the period over whole periods, the ramp of the record removed."""
    time, values, period, start, count = _window(time, values, period, start, count)
    harmonic = as_count(harmonic, "harmonic")
    slope, offset = _drift(time, values, period, start, count)

    # Fine even grid, so that the integral does not lean on the simulator's steps
    steps = max(4096, 64 * harmonic) * count
    grid = start + count * period * np.arange(steps) / steps
    ripple = np.interp(grid, time, values) - (offset + slope * (grid - start))
    phase = 2 * np.pi * harmonic * (grid - start) / period
    return float(2 * abs(np.mean(ripple * np.exp(-1j * phase))))


def period_wave(time, values, period, start, count, points):
    """Mean ripple over whole periods on an even grid of one period, zero mean and the ramp removed."""
    time, values, period, start, count = _window(time, values, period, start, count)
    points = as_count(points, "points", least=8)
    slope, offset = _drift(time, values, period, start, count)

    # Each output point is the mean over its own slot, not one sample of it
    fine = 16
    grid = start + period * (np.arange(count * points * fine) + 0.5) / (points * fine)
    ripple = np.interp(grid, time, values) - (offset + slope * (grid - start))
    wave = ripple.reshape(count, points, fine).mean(axis=(0, 2))
    return wave - wave.mean()


def wave_amplitude(wave, harmonic=1):
    """Peak amplitude of one harmonic of a one-period wave given as slot means."""
    wave = as_vector(wave, "wave", least=8)
    harmonic = as_count(harmonic, "harmonic")
    if 2 * harmonic >= wave.size:
        raise MeasureError(f"{wave.size} points cannot hold harmonic {harmonic}")
    phase = 2 * np.pi * harmonic * (np.arange(wave.size) + 0.5) / wave.size

    # A slot mean lowers a harmonic by sinc of its slot width
    slot = np.pi * harmonic / wave.size
    return float(2 * abs(np.mean(wave * np.exp(-1j * phase))) * slot / np.sin(slot))


def fm_spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """First sideband of narrowband FM, the control ripple's fundamental times the oscillator gain."""
    gain = as_number(gain_hz_per_v, "oscillator gain")
    amplitude = as_number(amplitude_v, "ripple amplitude")
    reference = as_number(reference_hz, "reference frequency")
    if gain <= 0 or reference <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    if amplitude <= 0:
        raise MeasureError("ripple amplitude must be positive, a run with no ripple gives no spur figure")
    index = gain * amplitude / reference
    if index > 0.2:
        raise MeasureError(f"modulation index {index:.3g} is past the narrowband approximation")
    return float(20 * np.log10(index / 2))


__all__ = ["tone_amplitude", "period_wave", "wave_amplitude", "fm_spur_dbc"]
