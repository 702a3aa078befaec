# ---------------------------------------------------------------------------
# test_standby.py : entry and exit order, first error and relock time
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from dhow import MeasureError
from dhow.standby import divider_release, entry_order, first_error, modulator_phase_mean, release_order, relock_time

T_REF = 20e-9
N_MEAN = 14.4
T_VCO = T_REF / N_MEAN


# ---- Phase error after release ---------------------------------------------

def alternating(count):
    # 14 and 15 in a 3:2 pattern average 14.4
    return np.array([14, 15, 14, 15, 14] * (count // 5 + 1))[:count]


def test_modulator_phase_mean():
    # the phase runs +0.6, +0.2, -0.2, +0.4, 0 periods and repeats
    ratios = np.array([15, 14, 14, 15, 14] * 128)
    assert modulator_phase_mean(ratios, N_MEAN, T_VCO, last=640) == pytest.approx(0.2 * T_VCO, abs=1e-16)
    assert modulator_phase_mean(ratios, N_MEAN, 2 * T_VCO, last=640) == pytest.approx(0.4 * T_VCO, abs=1e-16)
    assert modulator_phase_mean(alternating(640), N_MEAN, T_VCO, last=640) == pytest.approx(0.0, abs=1e-16)
    assert modulator_phase_mean(np.full(200, 15), N_MEAN, T_VCO, last=10) > 0
    with pytest.raises(MeasureError):
        modulator_phase_mean(ratios[:50], N_MEAN, T_VCO, last=128)


def test_first_error():
    ref = T_REF * np.arange(20)
    ratios = alternating(19)
    phase = np.concatenate(([0.0], np.cumsum((ratios - N_MEAN) * T_VCO)))
    fb = ref + phase + 3e-9
    # fb late by 3 ns beside the modulator's own phase, whose zero lies 0.5 ns below its start
    assert first_error(ref, fb, ratios, N_MEAN, T_VCO, -0.5e-9) == pytest.approx(2.5e-9, abs=1e-15)
    assert first_error(ref, ref + phase - 3e-9, ratios, N_MEAN, T_VCO, 0.0) == pytest.approx(-3e-9, abs=1e-15)

    # a first fb edge past half a period from every ref edge is not compared
    late = fb.copy()
    late[0] = ref[0] - 12e-9
    assert first_error(ref, late, ratios, N_MEAN, T_VCO, 0.0) == pytest.approx(fb[1] - ref[1] - phase[1], abs=1e-15)


def test_first_error_fails():
    ref = T_REF * np.arange(20)
    with pytest.raises(MeasureError):
        first_error(ref, ref[::-1], alternating(19), N_MEAN, T_VCO, 0.0)
    with pytest.raises(MeasureError):
        first_error(ref, ref + 1e-9, alternating(19), N_MEAN, T_VCO, "zero")
    with pytest.raises(MeasureError):
        first_error(ref, None, alternating(19), N_MEAN, T_VCO, 0.0)
    with pytest.raises(MeasureError):
        first_error(ref, ref + 15e-9 + T_REF * 40, alternating(19), N_MEAN, T_VCO, 0.0)


# ---- Relock ----------------------------------------------------------------

def relock_series(start_error, held, tau_cycles=40, count=600, exit_time=-1e-6):
    times = T_REF * np.arange(count)
    errors = held + start_error * np.exp(-np.arange(count) / tau_cycles)
    return times, errors, exit_time


def test_relock_time():
    times, errors, exit_time = relock_series(5e-9, 3e-12)
    # the 8-cycle mean enters 100 ps after about ln(5000 / 100) tau, and the exit lies 1 us before the first cycle
    expected = 1e-6 + 40 * math.log(5000 / 100) * T_REF
    assert relock_time(times, errors, exit_time, 3e-12) == pytest.approx(expected, abs=8 * T_REF)
    assert relock_time(times, errors, exit_time, 3e-12) < relock_time(*relock_series(5e-9, 3e-12, tau_cycles=80), 3e-12)
    assert relock_time(times, errors, -2e-6, 3e-12) == pytest.approx(expected + 1e-6, abs=8 * T_REF)


def test_relock_time_fails():
    # the first error kept, as with the pump left off, is no relock
    times, _, exit_time = relock_series(5e-9, 0.0)
    assert relock_time(times, np.full(times.size, 5e-9), exit_time, 0.0) == math.inf
    times, errors, exit_time = relock_series(5e-9, 3e-12)
    with pytest.raises(MeasureError):
        relock_time(times, errors, 1e-6, 3e-12)
    with pytest.raises(MeasureError):
        relock_time(times[:100], errors[:100], exit_time, 3e-12)
    with pytest.raises(MeasureError):
        relock_time(times, errors[:-1], exit_time, 3e-12)
    with pytest.raises(MeasureError):
        relock_time(times, errors, None, 3e-12)


# ---- Order of the exit -----------------------------------------------------

REF_RISE = T_REF * np.arange(-60, 20)
REF_FALL = REF_RISE + 0.5 * T_REF


def exit_times(**changes):
    # bias 50 cycles before the ring, ring 3 cycles before div_rst, pfd_rst on the next falling edge
    times = {"bias_en": -53 * T_REF + 0.1e-9, "vco_en": -3 * T_REF + 0.1e-9, "div_rst": 0.1e-9, "pfd_rst": 0.5 * T_REF + 0.1e-9}
    times.update(changes)
    return times


def test_release_order():
    figures = release_order(REF_RISE, REF_FALL, **exit_times(), period=T_REF)
    assert figures["order_ok"] == 1 and figures["failed"] == []
    assert figures["ring_lead_s"] == pytest.approx(60e-9)
    assert figures["bias_lead_s"] == pytest.approx(1e-6)
    assert figures["pfd_after_fall_s"] == pytest.approx(0.1e-9)


@pytest.mark.parametrize("changes, failed", [
    ({"pfd_rst": -0.1e-9}, ["pfd_on_fall"]),                                   # PFD released before the divider
    ({"pfd_rst": 1.5 * T_REF + 0.1e-9}, ["pfd_on_fall"]),                      # PFD a whole cycle late
    ({"vco_en": -2 * T_REF + 0.1e-9, "bias_en": -52 * T_REF + 0.1e-9}, ["ring_lead"]),   # ring two cycles ahead
    ({"bias_en": -20 * T_REF}, ["bias_lead"]),                                 # bias short of its microsecond
    # everything half a period late, so the divider leaves on a falling edge and the PFD on a rising one
    ({name: value + 0.5 * T_REF for name, value in exit_times().items()}, ["div_on_rise", "pfd_on_fall", "pfd_next_fall"]),
])
def test_release_order_caught(changes, failed):
    figures = release_order(REF_RISE, REF_FALL, **exit_times(**changes), period=T_REF)
    assert figures["order_ok"] == 0 and figures["failed"] == failed


def test_release_order_fails():
    with pytest.raises(MeasureError):
        release_order(REF_RISE[::-1], REF_FALL, **exit_times(), period=T_REF)
    with pytest.raises(MeasureError):
        release_order(REF_RISE, REF_FALL, **exit_times(div_rst=None), period=T_REF)
    with pytest.raises(MeasureError):
        release_order(REF_RISE[REF_RISE > 1e-9], REF_FALL, **exit_times(), period=T_REF)
    with pytest.raises(MeasureError):
        release_order(REF_RISE, REF_FALL, **exit_times(), period=-T_REF)


def divider_edges(delay_first=0.45e-9, start=14e-9, edges_to_fb=4):
    # ring from 14 ns after vco_en at -60 ns, div_clr at 0.2 ns, every fb edge 0.45 ns after its
    # ring edge but the first, which follows the fourth ring edge after the release by delay_first
    ring = -60e-9 + start + T_VCO * np.arange(400)
    first = ring[ring > 0.2e-9][edges_to_fb - 1]
    later = first + 14 * T_VCO * np.arange(1, 5) + 0.45e-9
    return ring, np.concatenate([[first + delay_first], later])


def test_divider_release():
    ring, fb = divider_edges()
    figures = divider_release(ring, fb, -60e-9, 0.2e-9, 10.2e-9)
    assert figures["order_ok"] == 1
    assert figures["ring_edges_to_fb"] == 4
    assert figures["ring_start_s"] == pytest.approx(14e-9)
    assert figures["fb_delay_s"] == pytest.approx(figures["fb_delay_later_s"], abs=1e-15)


@pytest.mark.parametrize("changes, pfd_early, failed", [
    ({"delay_first": 0.45e-9 + 0.4 * T_VCO}, False, ["fb_retimed"]),     # first edge off the divider's delay
    ({"start": 62e-9}, False, ["ring_first"]),                             # ring starts only after the release
    ({}, True, ["fb_before_pfd"]),                                         # PFD released before the first edge
])
def test_divider_release_caught(changes, pfd_early, failed):
    ring, fb = divider_edges(**changes)
    figures = divider_release(ring, fb, -60e-9, 0.2e-9, fb[0] - 0.1e-9 if pfd_early else 10.2e-9)
    assert figures["order_ok"] == 0 and figures["failed"] == failed


def test_divider_release_fails():
    ring, fb = divider_edges()
    with pytest.raises(MeasureError):
        divider_release(ring, fb[:2], -60e-9, 0.2e-9, 10.2e-9)
    with pytest.raises(MeasureError):
        divider_release(ring[::-1], fb, -60e-9, 0.2e-9, 10.2e-9)
    with pytest.raises(MeasureError):
        divider_release(ring, fb, 1e-6, 0.2e-9, 10.2e-9)


# ---- Order of the entry ----------------------------------------------------

def entry_times(**changes):
    # standby 1 ns after a falling edge, out_en on the fourth rising edge, holds on the next fall
    times = {"standby": -3.5 * T_REF + 1e-9, "out_en": 0.1e-9, "pfd_rst": 0.5 * T_REF + 0.1e-9, "div_rst": 0.5 * T_REF + 0.12e-9}
    stops = {"bias": T_REF + 0.1e-9, "vco": T_REF + 0.1e-9, "pump": T_REF + 0.15e-9}
    for key, value in changes.items():
        (stops if key in stops else times)[key] = value
    return times, stops


def test_entry_order():
    times, stops = entry_times()
    figures = entry_order(REF_RISE, REF_FALL, stops=stops, period=T_REF, **times)
    assert figures["order_ok"] == 1 and figures["failed"] == []
    assert figures["hold_after_out_s"] == pytest.approx(10e-9)
    assert figures["bias_after_hold_s"] == pytest.approx(T_REF + 0.1e-9 - (0.5 * T_REF + 0.12e-9))


@pytest.mark.parametrize("changes, failed", [
    ({"vco": 0.5 * T_REF + 0.05e-9}, ["vco_on_rise"]),                    # ring stopped before the divider is held
    ({"div_rst": 1.5 * T_REF + 0.1e-9}, ["div_on_fall"]),                 # divider held a cycle late
    ({"pump": 2 * T_REF + 0.1e-9}, ["pump_on_rise"]),                     # pump left on a cycle more
    ({"standby": 0.5e-9}, ["out_after_standby"]),                         # out_en before standby
])
def test_entry_order_caught(changes, failed):
    times, stops = entry_times(**changes)
    figures = entry_order(REF_RISE, REF_FALL, stops=stops, period=T_REF, **times)
    assert figures["order_ok"] == 0 and figures["failed"] == failed


def test_entry_order_fails():
    times, stops = entry_times()
    with pytest.raises(MeasureError):
        entry_order(REF_RISE, REF_FALL, stops={}, period=T_REF, **times)
    with pytest.raises(MeasureError):
        entry_order(REF_RISE, REF_FALL, stops={"bias": "late"}, period=T_REF, **times)
    with pytest.raises(MeasureError):
        entry_order(REF_RISE, REF_FALL[::-1], stops=stops, period=T_REF, **times)


# ---- Reference times after 100 us of standby --------------------------------

def test_reference_wave_digits():
    # at 200 us six digits resolve 100 ps, so an edge 60 ps past the grid and its top 60 ps
    # later both round to 200.0001 us
    from benches.loop import reference_wave
    edges_at = 200e-6 + 60e-12 + T_REF * np.arange(4)

    def times(text):
        return [float(point.split()[0]) for point in text.split("pwl(")[1].rstrip(")").split("\n+ ")]

    assert np.all(np.diff(times(reference_wave(1.8, edges_at, 10))) > 0)
    assert not np.all(np.diff(times(reference_wave(1.8, edges_at))) > 0)
