# ---------------------------------------------------------------------------
# test_isf.py : impulse sensitivity from kicked edges
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.isf import kick_response, periodic

PERIOD = 1.4e-9
CHARGE = 2e-15


def sensitivity(phase):
    # rad per coulomb, unequal lobes so that a sign or phase slip shows
    return 2.5e12 * np.sin(2 * np.pi * phase) + 0.6e12 * np.cos(4 * np.pi * phase)


def kicked_edges(kick_phases, spacing=5.618, drift=2e-15, charge=CHARGE):
    """An oscillator whose period drifts slowly; a kick moves the next edge and every later one."""
    cycles = {int(5 + spacing * index): phase for index, phase in enumerate(kick_phases)}
    edges, kicks, time = [0.0], [], 0.0
    for cycle in range(max(cycles) + 10):
        period = PERIOD + drift * cycle
        step = period
        if cycle in cycles:
            kicks.append(time + cycles[cycle] * period)
            step -= sensitivity(cycles[cycle]) * charge / (2 * np.pi) * period
        time += step
        edges.append(time)
    return np.array(edges), np.array(kicks)


def test_recovers_the_sensitivity():
    phases = (0.01 + 0.618 * np.arange(30)) % 1
    edges, kicks = kicked_edges(phases)
    found_phase, found = kick_response(edges, kicks, CHARGE)
    assert np.allclose(found_phase, np.sort(phases), atol=2e-3)
    assert np.allclose(found, sensitivity(found_phase), rtol=0, atol=0.05e12)


def test_sign_follows_the_charge():
    phases = np.array([0.25, 0.75])
    edges, kicks = kicked_edges(phases, charge=-CHARGE)
    _, found = kick_response(edges, kicks, -CHARGE)
    assert found[0] == pytest.approx(sensitivity(0.25), rel=0.02)
    assert found[1] == pytest.approx(sensitivity(0.75), rel=0.02)
    assert found[0] > 0 > found[1]


def test_kicks_too_close_fail():
    edges, kicks = kicked_edges(np.array([0.1, 0.5]), spacing=5.618)
    with pytest.raises(MeasureError):
        kick_response(edges, np.array([kicks[0], kicks[0] + 1.5 * PERIOD]), CHARGE)
    with pytest.raises(MeasureError):
        kick_response(edges[:3], kicks, CHARGE)
    with pytest.raises(MeasureError):
        kick_response(edges, kicks, 0.0)


def test_periodic_wraps():
    phases = np.array([0.1, 0.4, 0.7])
    values = np.array([1.0, 4.0, 7.0])
    assert periodic(phases, values, 0.25) == pytest.approx(2.5)
    assert periodic(phases, values, 0.9) == pytest.approx(7.0 - 6.0 * 0.2 / 0.4)
    assert periodic(phases, values, 1.25) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        periodic(phases[::-1], values, 0.2)
