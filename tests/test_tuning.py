# ---------------------------------------------------------------------------
# test_tuning.py : band range, overlap and step from a tuning table
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.tuning import band_figures, check_windows

VOLTS = (0.4, 0.85, 1.3)

# Frequency in MHz at 0.4, 0.85 and 1.3 V for bands 0 to 3
WORST_FIRST = [
    (800, 1000, 1200),
    (760,  950, 1100),
    (720,  910, 1080),
    (690,  860, 1030),
]
WORST_LAST = [
    (810, 1000, 1190),
    (770,  950, 1200),
    (720,  915, 1080),
    (725,  880,  940),
]


def table(bands, extra=True):
    rows = []
    for code, frequencies in enumerate(bands):
        for volts, mhz in zip(VOLTS, frequencies):
            rows.append((code, volts, mhz * 1e6))
        if extra:
            rows.append((code, 0.6, np.mean(frequencies[:2]) * 1e6))
            rows.append((code, 1.0, np.mean(frequencies[1:]) * 1e6))

    # Shuffled, so that nothing relies on the row order
    rows = np.array(rows)[np.random.default_rng(5).permutation(len(rows))]
    return rows[:, 0], rows[:, 1], rows[:, 2]


# ---- Figures ---------------------------------------------------------------

def test_worst_in_first_pair():
    figures = band_figures(*table(WORST_FIRST))
    assert figures["f_low_mhz"] == pytest.approx(690)
    assert figures["f_high_mhz"] == pytest.approx(1200)
    assert figures["overlap_min_pct"] == pytest.approx((1100 - 800) / 800 * 100)
    assert figures["step_max_pct"] == pytest.approx((910 - 860) / 860 * 100)


def test_worst_in_last_pair():
    figures = band_figures(*table(WORST_LAST))
    assert figures["f_low_mhz"] == pytest.approx(720)
    assert figures["f_high_mhz"] == pytest.approx(1200)
    assert figures["overlap_min_pct"] == pytest.approx((940 - 720) / 720 * 100)
    assert figures["step_max_pct"] == pytest.approx((1000 - 950) / 950 * 100)


def test_high_end_from_first_band():
    bands = [list(row) for row in WORST_LAST]
    bands[0][2] = 1250
    assert band_figures(*table(bands))["f_high_mhz"] == pytest.approx(1250)


def test_other_voltages():
    band, vctrl, freq = table(WORST_FIRST)
    figures = band_figures(band, vctrl, freq, vmin=0.6, vmax=1.0)
    assert figures["f_low_mhz"] == pytest.approx((690 + 860) / 2)
    assert figures["f_high_mhz"] == pytest.approx((1000 + 1200) / 2)


# ---- Tables that must fail -------------------------------------------------

def test_missing_band():
    band, vctrl, freq = table(WORST_FIRST)
    keep = band != 2
    with pytest.raises(MeasureError, match="missing"):
        band_figures(band[keep], vctrl[keep], freq[keep])


def test_missing_voltage():
    band, vctrl, freq = table(WORST_FIRST)
    for volts in VOLTS:
        keep = ~((band == 1) & (vctrl == volts))
        with pytest.raises(MeasureError, match="no point"):
            band_figures(band[keep], vctrl[keep], freq[keep])


def test_band_not_falling():
    bands = [list(row) for row in WORST_FIRST]
    bands[2][1] = 960
    with pytest.raises(MeasureError, match="fall"):
        band_figures(*table(bands))


def test_garbled_table():
    band, vctrl, freq = table(WORST_FIRST)
    with pytest.raises(MeasureError):
        band_figures(band + 0.5, vctrl, freq)
    with pytest.raises(MeasureError):
        band_figures(band[:-1], vctrl, freq)
    with pytest.raises(MeasureError):
        band_figures(np.append(band, 0), np.append(vctrl, 0.85), np.append(freq, 1e9))
    with pytest.raises(MeasureError):
        band_figures(*table(WORST_FIRST[:1]))
    with pytest.raises(MeasureError):
        band_figures([], [], [])

    broken = freq.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        band_figures(band, vctrl, broken)
    broken[3] = 0
    with pytest.raises(MeasureError):
        band_figures(band, vctrl, broken)


# ---- Measurement windows ---------------------------------------------------

def test_windows_inside():
    check_windows([0.4, 2.0, 0.01], [50.0, 80.0, 120.0])


def test_window_past_segment():
    with pytest.raises(MeasureError, match="row 2"):
        check_windows([0.4, 2.0, -0.01], [60.0, 60.0, 60.0])
    with pytest.raises(MeasureError, match="row 0"):
        check_windows([0.0, 2.0, 1.0], [60.0, 60.0, 60.0])


def test_coarse_steps():
    with pytest.raises(MeasureError, match="row 1"):
        check_windows([1.0, 1.0, 1.0], [60.0, 49.9, 25.0])
    check_windows([1.0, 1.0], [30.0, 40.0], least_steps=25)


def test_garbled_windows():
    with pytest.raises(MeasureError):
        check_windows([1.0, 1.0], [60.0])
    with pytest.raises(MeasureError):
        check_windows([1.0, np.nan], [60.0, 60.0])
    with pytest.raises(MeasureError):
        check_windows(None, [60.0])
