# ---------------------------------------------------------------------------
# isf.py : impulse sensitivity from charge kicks in one transient
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_number, as_vector


def kick_response(edges, kicks, charge, settle=2.5, least=2):
    """Phase of each kick within the cycle and the phase it adds per coulomb.

    edges are the oscillator's reference crossings, kicks the times of equal charge pulses.
    The phase reference is the crossing before each kick. The edges after a kick are
    compared with the ones before it, projected on at the mean of the local periods.
    """
    edges = as_vector(edges, "edges", least=4)
    kicks = as_vector(kicks, "kicks")
    charge = as_number(charge, "charge")
    if charge == 0:
        raise MeasureError("the kick charge is zero")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges and kicks must be strictly increasing")

    phases, shifts = [], []
    bounds = np.append(kicks, np.inf)
    for index, kick in enumerate(kicks):
        before = edges[edges < kick][-(least + 1):]
        if before.size < least + 1:
            raise MeasureError(f"kick {index} at {kick:.4g} s has fewer than {least + 1} edges before it")
        period = np.mean(np.diff(before))
        after = edges[(edges > kick + settle * period) & (edges < bounds[index + 1])]
        if after.size < least:
            raise MeasureError(f"kick {index} at {kick:.4g} s has fewer than {least} settled edges after it")

        # Local period from both sides, so that a slow drift of the ring cancels
        period = 0.5 * (period + np.mean(np.diff(after)))
        count = np.round((after - before[-1]) / period)
        delay = np.mean(after - before[-1] - count * period)
        phases.append(((kick - before[-1]) / period) % 1.0)
        shifts.append(-2 * np.pi * delay / period / charge)

    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order]


def periodic(phases, values, at):
    """Linear interpolation of a function of phase (cycles) that repeats every cycle."""
    phases = as_vector(phases, "phases", least=2)
    values = as_vector(values, "values", least=2)
    if phases.size != values.size:
        raise MeasureError("phases and values differ in length")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise MeasureError("phases must rise strictly within one cycle")
    wrapped = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.tile(values, 3))
