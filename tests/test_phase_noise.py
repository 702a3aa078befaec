# ---------------------------------------------------------------------------
# test_phase_noise.py : spectra, integration and modulator noise
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.phase_noise import dbc, integrate, jitter_s, loglog, mash_phase_psd

FREQ = np.logspace(3, 8, 51)


def test_flat_spectrum():
    assert integrate(FREQ, np.full(FREQ.size, 1e-12), 1e4, 1e6) == pytest.approx(1e-12 * 990e3, rel=1e-6)


def test_falling_spectrum():
    # A / f^2 integrates to A (1/low - 1/high)
    spectrum = 1e-2 / FREQ ** 2
    assert integrate(FREQ, spectrum, 1e4, 25e6) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 25e6), rel=1e-3)


def test_jitter_of_a_known_spectrum():
    spectrum = np.full(FREQ.size, 1e-12)
    expected = np.sqrt(1e-12 * 990e3) / (2 * np.pi * 720e6)
    assert jitter_s(FREQ, spectrum, 720e6, 1e4, 1e6) == pytest.approx(expected, rel=1e-6)


def test_loglog_between_points():
    assert loglog([1e3, 1e5], [1e-10, 1e-14], 1e4) == pytest.approx(1e-12, rel=1e-9)


def test_dbc_is_half_the_one_sided_spectrum():
    assert dbc(2e-15) == pytest.approx(-150.0)


def test_mash_shaping():
    # 2 sin(pi f / fref) is one at fref / 6, and the third order rises as f^4 below
    at = mash_phase_psd([50e6 / 6], 50e6)[0]
    assert at == pytest.approx(2 * (2 * np.pi) ** 2 / (12 * 50e6), rel=1e-9)
    low, high = mash_phase_psd([1e5, 2e5], 50e6)
    assert high / low == pytest.approx(16, rel=1e-3)
    assert mash_phase_psd([1e5], 50e6, order=2)[0] < mash_phase_psd([1e5], 50e6, order=1)[0]


def test_bad_input_fails():
    with pytest.raises(MeasureError):
        integrate(FREQ, np.full(FREQ.size, 1e-12), 1e6, 1e4)
    with pytest.raises(MeasureError):
        integrate(FREQ, np.full(FREQ.size, 1e-12), 1e2, 1e6)
    with pytest.raises(MeasureError):
        loglog(FREQ[::-1], np.ones(FREQ.size), 1e4)
    with pytest.raises(MeasureError):
        loglog(FREQ, -np.ones(FREQ.size), 1e4)
    with pytest.raises(MeasureError):
        jitter_s(FREQ, [np.nan] * FREQ.size, 720e6, 1e4, 1e6)
