# ---------------------------------------------------------------------------
# test_model.py : figures from the loop model's logs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dhow import MeasureError
from dhow.model import (headroom_mv, mismatch_pct, phase_tone_dbc, read_log, record_needed,
                        ref_spur_dbc, relock_time, spur_offsets)

CLOSING = "S assertions 0\nS done 1\n"


# ---- Log -------------------------------------------------------------------

def test_read_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("# model_tb direct\nR 1.0e-8\nR 3.0e-8\nF 1.1e-8 14\nF 3.2e-8 15\n"
                    "P 1e-9 0.5\nC 2e-8 3e-10 2e-10\nT 5e-6 33\nE locked 2e-6\nE slip 3e-6 2\n"
                    "S vctrl_v 0.85\n" + CLOSING)
    log = read_log(path)
    assert log.refs == [1.0e-8, 3.0e-8]
    assert log.fdivs == [1.1e-8, 3.2e-8] and log.counts == [14, 15]
    assert log.cycles == [(2e-8, 3e-10, 2e-10)]
    assert log.trims == [(5e-6, 33)]
    assert log.events["locked"] == [2e-6] and log.events["slip"] == [3e-6]
    assert log.summary["vctrl_v"] == 0.85


@pytest.mark.parametrize("text", [
    "R 1e-8\n",                                  # stopped before its summary
    "R 1e-8\nS assertions 2\nS done 1\n",        # an invariant failed
    "R one\n" + CLOSING,                         # garbled time
    "F 1e-8\n" + CLOSING,                        # count missing
    "Q 1e-8\n" + CLOSING,                        # unknown record
])
def test_read_log_bad(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_log(path)
    with pytest.raises(MeasureError):
        read_log(tmp_path / "absent.log")


# ---- Relock ----------------------------------------------------------------

def settling(final_ps, cycles=600, tau_cycles=40, start_ps=2000):
    times = 20e-9 * np.arange(cycles)
    errors = 1e-12 * (final_ps + (start_ps - final_ps) * np.exp(-np.arange(cycles) / tau_cycles))
    return times, errors


def test_relock_time():
    times, errors = settling(-15)
    # the 8-cycle mean enters 100 ps of the final value after about ln(2015 / 100) tau
    expected = 40 * math.log(2015 / 100) * 20e-9
    assert relock_time(times, errors, -15e-12) == pytest.approx(expected, abs=8 * 20e-9)
    assert relock_time(times, errors, -15e-12) < relock_time(*settling(-15, tau_cycles=80), -15e-12)


def test_relock_time_fails():
    # settles 400 ps away from the error held before standby, as with the pump off
    times, errors = settling(400)
    assert relock_time(times, errors, 0.0) == math.inf
    # still moving at the end of the record
    times = 20e-9 * np.arange(600)
    assert relock_time(times, 1e-12 * 5 * np.arange(600), 2.9e-9) == math.inf
    with pytest.raises(MeasureError):
        relock_time(times[:10], errors[:10], 0.0)
    with pytest.raises(MeasureError):
        relock_time(times, errors[:-1], 0.0)
    with pytest.raises(MeasureError):
        relock_time(times, errors, None)


# ---- Spurs -----------------------------------------------------------------

def test_spur_offsets():
    assert spur_offsets(0.4, 50e6) == [10e6, 20e6]
    assert spur_offsets(0.25, 50e6) == [12.5e6, 25e6]
    assert spur_offsets(0.002, 50e6, harmonics=2) == [100e3, 200e3]
    with pytest.raises(MeasureError):
        spur_offsets(3.0, 50e6)
    with pytest.raises(MeasureError):
        spur_offsets(0.4, -50e6)


def tone(beta, offset, span=100e-6, step=5e-9, second=0.0):
    times = np.arange(0, span, step)
    cycles = 720e6 * times + 0.3 + beta / (2 * np.pi) * np.sin(2 * np.pi * offset * times + 0.7)
    cycles += second / (2 * np.pi) * np.sin(2 * np.pi * 3.3 * offset * times)
    return times, cycles


def test_phase_tone_dbc():
    # beta 0.01 rad gives two sidebands of 0.005 each, -46.02 dBc
    times, cycles = tone(0.01, 200e3)
    assert phase_tone_dbc(times, cycles, 200e3) == pytest.approx(-46.02, abs=0.05)
    times, cycles = tone(0.02, 200e3, second=0.01)
    assert phase_tone_dbc(times, cycles, 200e3) == pytest.approx(-40.0, abs=0.1)
    assert phase_tone_dbc(times, cycles, 660e3) == pytest.approx(-46.02, abs=0.1)
    assert phase_tone_dbc(times, cycles, 450e3) < -90


def test_phase_tone_dbc_bad():
    times, cycles = tone(0.01, 200e3, span=30e-6)
    assert record_needed(200e3) == pytest.approx(40e-6)
    with pytest.raises(MeasureError):
        phase_tone_dbc(times, cycles, 200e3)
    times, cycles = tone(0.01, 200e3)
    with pytest.raises(MeasureError):
        phase_tone_dbc(times, cycles, 150e6)
    with pytest.raises(MeasureError):
        phase_tone_dbc(times, cycles[:-1], 200e3)
    uneven = times.copy()
    uneven[100:] += 2e-9
    with pytest.raises(MeasureError):
        phase_tone_dbc(uneven, cycles, 200e3)
    with pytest.raises(MeasureError):
        phase_tone_dbc(times, np.where(times > 50e-6, np.nan, cycles), 200e3)


def test_ref_spur_dbc():
    # 10 uV at 50 MHz through 400 MHz/V: 20 log10(400e6 x 1e-5 / 1e8) = -87.96 dBc
    turns = np.arange(100) / 100
    wave = 1e-5 * np.cos(2 * np.pi * turns + 1.1) + 3e-6 * np.cos(4 * np.pi * turns) + 0.85
    assert ref_spur_dbc(wave, 400e6) == pytest.approx(-87.96, abs=0.01)
    assert ref_spur_dbc(-wave, 400e6) == pytest.approx(-87.96, abs=0.01)
    assert ref_spur_dbc(2 * (wave - 0.85), 400e6) == pytest.approx(-87.96 + 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        ref_spur_dbc(wave[:2], 400e6)
    with pytest.raises(MeasureError):
        ref_spur_dbc(wave, 0.0)


# ---- Range and pump --------------------------------------------------------

def test_headroom_mv():
    assert headroom_mv(0.45, 1.20) == pytest.approx(50.0)
    assert headroom_mv(0.60, 1.28) == pytest.approx(20.0)
    assert headroom_mv(0.38, 1.00) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        headroom_mv(1.2, 0.6)
    with pytest.raises(MeasureError):
        headroom_mv(None, 1.0)


def test_mismatch_pct():
    assert mismatch_pct(16e-6, 16.32e-6) == pytest.approx(2.0)
    assert mismatch_pct(16.32e-6, 16e-6) == pytest.approx(-1.9608, abs=1e-4)
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 16e-6)
    with pytest.raises(MeasureError):
        mismatch_pct("x", 16e-6)
