# ---------------------------------------------------------------------------
# test_spur.py : reference-rate tone, period ripple and FM sideband
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.spur import fm_spur_dbc, period_wave, tone_amplitude, wave_amplitude

PERIOD = 20e-9
START = 100e-9
COUNT = 12


def record(amplitude, second=0.0, ramp=2e3, phase=0.3):
    # Uneven steps as a simulator gives, a 0.85 V level, a slow ramp and a second harmonic
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 30e-12, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= START + (COUNT + 1) * PERIOD]
    angle = 2 * np.pi * time / PERIOD
    values = (0.85 + ramp * time + amplitude * np.sin(angle + phase)
              + second * np.sin(2 * angle - 1.1))
    return time, values


# ---- Tone amplitude --------------------------------------------------------

def test_known_amplitude():
    time, values = record(3e-6, second=5e-6)
    assert tone_amplitude(time, values, PERIOD, START, COUNT) == pytest.approx(3e-6, rel=0.01)


def test_twice_the_amplitude():
    time, values = record(6e-6, second=5e-6)
    assert tone_amplitude(time, values, PERIOD, START, COUNT) == pytest.approx(6e-6, rel=0.01)


def test_second_harmonic():
    time, values = record(3e-6, second=5e-6)
    assert tone_amplitude(time, values, PERIOD, START, COUNT, harmonic=2) == pytest.approx(5e-6, rel=0.01)


def test_ramp_alone_gives_no_tone():
    time, values = record(0.0, ramp=5e4)
    assert tone_amplitude(time, values, PERIOD, START, COUNT) < 1e-9


# ---- Period ripple ---------------------------------------------------------

def test_wave_shape():
    time, values = record(3e-6, ramp=5e4)
    wave = period_wave(time, values, PERIOD, START, COUNT, 200)
    centres = 2 * np.pi * (np.arange(200) + 0.5) / 200
    expected = 3e-6 * np.sin(centres + 0.3)
    assert wave.size == 200
    assert np.max(np.abs(wave - expected)) < 0.02 * 3e-6


def test_wave_keeps_its_sign():
    time, values = record(3e-6)
    flipped = period_wave(time, 1.7 - values, PERIOD, START, COUNT, 100)
    wave = period_wave(time, values, PERIOD, START, COUNT, 100)
    assert np.allclose(flipped, -wave, atol=1e-9)
    assert wave[np.argmax(wave)] > 0 and np.argmax(wave) < 25


def test_wave_amplitude():
    time, values = record(3e-6, second=5e-6, ramp=5e4)
    wave = period_wave(time, values, PERIOD, START, COUNT, 40)
    assert wave_amplitude(wave) == pytest.approx(3e-6, rel=0.01)
    assert wave_amplitude(2 * wave) == pytest.approx(6e-6, rel=0.01)
    assert wave_amplitude(wave, harmonic=2) == pytest.approx(5e-6, rel=0.01)
    with pytest.raises(MeasureError):
        wave_amplitude(wave, harmonic=20)
    with pytest.raises(MeasureError):
        wave_amplitude(wave[:4])


# ---- FM sideband -----------------------------------------------------------

def test_sideband_known_answer():
    # 380 MHz/V and 1 mV at 50 MHz: index 7.6e-3, sideband 3.8e-3
    assert fm_spur_dbc(380e6, 1e-3, 50e6) == pytest.approx(20 * np.log10(3.8e-3), abs=1e-9)


def test_sideband_doubles():
    assert fm_spur_dbc(380e6, 2e-3, 50e6) - fm_spur_dbc(380e6, 1e-3, 50e6) == pytest.approx(6.0206, abs=1e-3)


def test_sideband_refuses_bad_input():
    with pytest.raises(MeasureError):
        fm_spur_dbc(380e6, 0.0, 50e6)
    with pytest.raises(MeasureError):
        fm_spur_dbc(-380e6, 1e-6, 50e6)
    with pytest.raises(MeasureError):
        fm_spur_dbc(380e6, 0.1, 50e6)
    with pytest.raises(MeasureError):
        fm_spur_dbc(None, 1e-6, 50e6)


# ---- Records that must fail ------------------------------------------------

def test_missing_or_garbled_record():
    time, values = record(3e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(None, values, PERIOD, START, COUNT)
    with pytest.raises(MeasureError):
        tone_amplitude(time, values[:-1], PERIOD, START, COUNT)
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], values, PERIOD, START, COUNT)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, broken, PERIOD, START, COUNT)
    with pytest.raises(MeasureError):
        period_wave(time, ["x"] * time.size, PERIOD, START, COUNT, 100)


def test_window_outside_record():
    time, values = record(3e-6)
    with pytest.raises(MeasureError, match="record"):
        tone_amplitude(time, values, PERIOD, START, COUNT + 2)
    with pytest.raises(MeasureError):
        tone_amplitude(time, values, PERIOD, -1e-9, COUNT)
    with pytest.raises(MeasureError):
        period_wave(time, values, PERIOD, START, 0, 100)
    with pytest.raises(MeasureError):
        period_wave(time, values, -PERIOD, START, COUNT, 100)
