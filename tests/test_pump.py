# ---------------------------------------------------------------------------
# test_pump.py : charge-pump mismatch over the output range
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.pump import mismatch_max_pct

I_DN = 16e-6


def sweep(low_error, high_error):
    # Up current off by the given fractions at 0.4 and 1.3 V, 0.5 % between
    # and 20 % beyond the range, where it must not count
    vout = np.round(np.arange(0.2, 1.6001, 0.05), 6)
    error = np.where((vout < 0.4) | (vout > 1.3), 0.2, 0.005)
    error[vout == 0.4] = low_error
    error[vout == 1.3] = high_error
    return vout, I_DN * (1 + error), np.full(vout.size, I_DN)


def mismatch(error):
    return abs(error) / (1 + error / 2) * 100


# ---- Worst point -----------------------------------------------------------

def test_worst_at_low_end():
    assert mismatch_max_pct(*sweep(0.03, 0.01)) == pytest.approx(mismatch(0.03), rel=1e-9)


def test_worst_at_high_end():
    assert mismatch_max_pct(*sweep(0.01, -0.03)) == pytest.approx(mismatch(-0.03), rel=1e-9)


def test_worst_in_middle():
    vout, iup, idn = sweep(0.01, 0.01)
    iup[vout == 0.85] = 0.96 * I_DN
    assert mismatch_max_pct(vout, iup, idn) == pytest.approx(mismatch(-0.04), rel=1e-9)


def test_range_is_honoured():
    vout, iup, idn = sweep(0.01, 0.01)
    assert mismatch_max_pct(vout, iup, idn, vmin=0.3, vmax=1.3) == pytest.approx(mismatch(0.2), rel=1e-9)


# ---- Sweeps that must fail -------------------------------------------------

def test_short_sweep():
    vout, iup, idn = sweep(0.03, 0.01)
    for keep in (vout <= 1.2, vout >= 0.5):
        with pytest.raises(MeasureError, match="sweep"):
            mismatch_max_pct(vout[keep], iup[keep], idn[keep])


def test_garbled_sweep():
    vout, iup, idn = sweep(0.03, 0.01)
    with pytest.raises(MeasureError):
        mismatch_max_pct(vout, iup[:-1], idn)
    with pytest.raises(MeasureError):
        mismatch_max_pct([], [], [])
    with pytest.raises(MeasureError):
        mismatch_max_pct(vout, np.zeros(vout.size), np.zeros(vout.size))

    broken = iup.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        mismatch_max_pct(vout, broken, idn)
