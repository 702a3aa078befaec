# ---------------------------------------------------------------------------
# phase_noise.py : spectra, integration and modulator quantisation noise
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_number, as_vector


def loglog(freq, values, at):
    """Interpolation of a positive spectrum, straight on log-log axes, flat beyond its ends."""
    freq = as_vector(freq, "frequencies", least=2)
    values = as_vector(values, "spectrum", least=2)
    if freq.size != values.size:
        raise MeasureError("frequencies and spectrum differ in length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(values < 0):
        raise MeasureError("a spectrum can't be negative")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(np.asarray(at, dtype=float)), np.log(freq), np.log(floor)))


def integrate(freq, spectrum, low, high):
    """Integral of a one-sided spectrum from low to high, trapezoids on a log grid."""
    low, high = as_number(low, "low"), as_number(high, "high")
    if not 0 < low < high:
        raise MeasureError("the band must have 0 < low < high")
    freq = as_vector(freq, "frequencies", least=2)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError("the spectrum does not cover the band")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    values = loglog(freq, spectrum, grid)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def jitter_s(freq, phase_psd, carrier, low, high):
    """rms jitter in seconds from a one-sided phase spectrum in rad^2/Hz."""
    carrier = as_number(carrier, "carrier")
    if carrier <= 0:
        raise MeasureError("the carrier must be positive")
    return float(np.sqrt(integrate(freq, phase_psd, low, high)) / (2 * np.pi * carrier))


def dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase spectrum."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def mash_phase_psd(freq, f_ref, order=3):
    """One-sided divider phase spectrum of an order-m MASH, in rad^2/Hz of the oscillator.

    The quantisation error is taken as white and uniform over one step.
    """
    freq = as_vector(freq, "frequencies")
    f_ref = as_number(f_ref, "reference frequency")
    if f_ref <= 0 or order < 1:
        raise MeasureError("the reference frequency and the order must be positive")
    shaping = (2 * np.sin(np.pi * freq / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping
