# ---------------------------------------------------------------------------
# test_loop.py : phase error, lock time, static error and power
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow import MeasureError
from dhow.loop import (balance_code, balance_from_runs, tuning_fit, lock_time, mash111_offsets, mean_power, modulator_phase,
                       pair_edges, phase_errors, pulse_widths, static_error,
                       step_error_pct, step_figures, worst_deviation)

T_REF = 20e-9
INTEGER = 14
FRACTION = 26214
N_MEAN = INTEGER + FRACTION / 2**16


def mash_111(fraction, count):
    # Three 16-bit accumulators, the first reset to 1
    first, second, third = 1, 0, 0
    carry_2 = [0, 0]
    carry_3 = [0, 0, 0]
    output = []
    for _ in range(count):
        first += fraction
        carry_1, first = divmod(first, 2**16)
        second += first
        carry, second = divmod(second, 2**16)
        carry_2 = [carry_2[1], carry]
        third += second
        carry, third = divmod(third, 2**16)
        carry_3 = [carry_3[1], carry_3[2], carry]
        output.append(carry_1
                      + carry_2[1] - carry_2[0]
                      + carry_3[2] - 2 * carry_3[1] + carry_3[0])
    return np.array(output)


def fractional_edges(offset, cycles=400, lead=3):
    ratios = INTEGER + mash_111(FRACTION, cycles)
    t_vco = T_REF / N_MEAN
    fb = offset + np.concatenate(([0.0], np.cumsum(ratios * t_vco)))
    ref = T_REF * np.arange(-lead, cycles + 4)
    return ref, fb, ratios


# ---- Pairing and modulator phase -------------------------------------------

def test_mash_sequence():
    sequence = mash_111(FRACTION, 2**16)
    assert sequence.min() >= -3 and sequence.max() <= 4
    assert len(set(sequence[:400])) >= 5
    assert np.mean(sequence) == pytest.approx(FRACTION / 2**16, abs=1e-4)


def test_mash111_offsets():
    offsets = mash111_offsets(FRACTION, 2000)
    assert np.array_equal(offsets[:14], [0, 0, 0, 0, 1, 1, -1, 1, 0, 1, 0, 1, 0, 1])
    assert np.array_equal(offsets[3:], mash_111(FRACTION, 1997))
    assert np.mean(offsets) == pytest.approx(FRACTION / 2**16, abs=2e-3)
    with pytest.raises(MeasureError):
        mash111_offsets(2**16, 10)
    with pytest.raises(MeasureError):
        mash111_offsets(FRACTION, 0)


def test_pair_edges():
    ref = np.array([0, 20, 40, 60]) * 1e-9
    fb = np.array([-15, 2, 21, 23, 41, 59, 75]) * 1e-9
    ref_k, fb_k = pair_edges(ref, fb)
    assert np.array_equal(ref_k, [0, 1, 2, 3])
    assert np.array_equal(fb_k, [1, 2, 4, 5])


def test_pair_edges_bad_input():
    with pytest.raises(MeasureError):
        pair_edges([0.0], [1e-9])
    with pytest.raises(MeasureError):
        pair_edges([0.0, 20e-9], [])
    with pytest.raises(MeasureError):
        pair_edges([20e-9, 0.0], [1e-9])
    with pytest.raises(MeasureError):
        pair_edges([0.0, 20e-9], [100e-9, 200e-9])


def test_modulator_phase():
    phase = modulator_phase([15, 14, 14, 15, 14], 14.4, 1e-9)
    assert np.allclose(phase, np.array([0, 0.6, 0.2, -0.2, 0.4, 0]) * 1e-9, atol=1e-21)
    with pytest.raises(MeasureError):
        modulator_phase([], 14.4, 1e-9)
    with pytest.raises(MeasureError):
        modulator_phase([14, 15], 14.4, 0)


# ---- Phase error -----------------------------------------------------------

@pytest.mark.parametrize("offset", [0.7e-9, -1.3e-9])
def test_phase_errors_remove_modulator(offset):
    ref, fb, ratios = fractional_edges(offset)
    raw = fb - ref[3:3 + fb.size]
    assert np.ptp(raw) > 1e-9

    # What is left is the mean raw error over the final 128 cycles
    errors = phase_errors(ref, fb, ratios, N_MEAN)
    assert errors.size == fb.size
    assert np.allclose(errors, np.mean(raw[-128:]), rtol=0, atol=1e-15)
    assert np.mean(raw[-128:]) == pytest.approx(offset, abs=1.5e-9)


def test_phase_errors_extra_ratio():
    ref, fb, ratios = fractional_edges(0.5e-9)
    longer = np.append(ratios, INTEGER + 4)
    assert np.array_equal(phase_errors(ref, fb, longer, N_MEAN),
                          phase_errors(ref, fb, ratios, N_MEAN))


@pytest.mark.parametrize("offset", [1.5e-9, -1.5e-9])
def test_phase_error_sign(offset):
    ratios = np.full(300, 14)
    ref = T_REF * np.arange(301)
    fb = ref + offset
    assert np.allclose(phase_errors(ref, fb, ratios, 14), offset, rtol=0, atol=1e-15)


def test_phase_errors_bad_input():
    ref, fb, ratios = fractional_edges(0.5e-9)
    with pytest.raises(MeasureError, match="ratios"):
        phase_errors(ref, fb, ratios[:-1], N_MEAN)
    with pytest.raises(MeasureError, match="paired"):
        phase_errors(ref[:100], fb[:100], ratios, N_MEAN)
    with pytest.raises(MeasureError):
        phase_errors(ref, [], ratios, N_MEAN)
    with pytest.raises(MeasureError):
        phase_errors(ref, fb, ratios, float("nan"))


def stepped_edges(offset, cycles=400, step_at=150, ratio_after=14.5):
    ratios = INTEGER + mash_111(FRACTION, cycles)
    periods = np.where(np.arange(cycles) < step_at, T_REF, T_REF * N_MEAN / ratio_after)
    t_vco = periods / N_MEAN
    fb = offset + np.concatenate(([0.0], np.cumsum(ratios * t_vco)))
    ref = np.concatenate(([0.0], np.cumsum(periods)))
    return ref, fb, ratios


def test_modulator_phase_local_periods():
    phase = modulator_phase([15, 14, 14], 14.4, [1e-9, 2e-9, 1e-9])
    assert np.allclose(phase, np.array([0, 0.6, -0.2, -0.6]) * 1e-9, atol=1e-21)
    with pytest.raises(MeasureError):
        modulator_phase([15, 14, 14], 14.4, [1e-9, 2e-9])


@pytest.mark.parametrize("offset", [0.4e-9, -0.9e-9])
def test_phase_errors_period_step(offset):
    ref, fb, ratios = stepped_edges(offset)
    local = phase_errors(ref, fb, ratios, N_MEAN, local_period=True)
    assert np.allclose(local, np.mean(local[-128:]), rtol=0, atol=1e-15)
    assert np.mean(local) == pytest.approx(offset, abs=1.5e-9)

    # One mean period leaves the modulator's phase in the error after the step
    assert np.ptp(phase_errors(ref, fb, ratios, N_MEAN)) > 5e-12


# ---- Lock time -------------------------------------------------------------

START = 1e-6
CYCLES = 1000
AMPLITUDE = 2e-9
TAU = 1e-6
SETTLED = 30e-12


def cycle_times():
    return START + T_REF * np.arange(CYCLES)


def expected_lock_time():
    # Last 8-cycle window of A r^k whose mean is over 100 ps, then its last cycle
    r = np.exp(-T_REF / TAU)
    gain = (1 - r**8) / (8 * (1 - r))
    index = int(np.floor(np.log(100e-12 / (AMPLITUDE * gain)) / np.log(r)))
    margin = AMPLITUDE * gain * r**index / 100e-12 - 1
    assert 1e-4 < margin < r**-1 - 1 - 1e-4
    return START + (index + 7) * T_REF


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_decay(sign):
    k = np.arange(CYCLES)
    errors = SETTLED + sign * AMPLITUDE * np.exp(-k * T_REF / TAU)
    assert lock_time(cycle_times(), errors) == pytest.approx(expected_lock_time(), rel=1e-12)


def test_lock_time_after_late_glitch():
    errors = np.full(CYCLES, SETTLED)
    errors[700] += 1e-9
    assert lock_time(cycle_times(), errors) == pytest.approx(START + 707 * T_REF, rel=1e-12)


def test_lock_time_already_settled():
    errors = SETTLED + 90e-12 * np.cos(np.pi * np.arange(CYCLES))
    assert lock_time(cycle_times(), errors) == START


def test_lock_time_never_settles():
    k = np.arange(CYCLES)
    late_step = SETTLED + 500e-12 * (k >= CYCLES - 100)
    for errors in (1e-9 * np.sin(2 * np.pi * k / 50), 5e-12 * k, late_step):
        with pytest.raises(MeasureError, match="follow"):
            lock_time(cycle_times(), errors)


def test_lock_time_bad_input():
    times = cycle_times()
    errors = np.full(CYCLES, SETTLED)
    with pytest.raises(MeasureError):
        lock_time(times[:135], errors[:135])
    with pytest.raises(MeasureError):
        lock_time(times[:-1], errors)
    with pytest.raises(MeasureError):
        lock_time(times[::-1], errors)
    broken = errors.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        lock_time(times, broken)


# ---- Static error ----------------------------------------------------------

@pytest.mark.parametrize("offset", [25e-12, -25e-12])
def test_static_error(offset):
    ripple = 50e-12 * np.cos(np.pi * np.arange(128))
    errors = np.concatenate((np.full(200, 1e-9), offset + ripple))
    assert static_error(errors) == pytest.approx(25e-12, rel=1e-9)
    assert static_error(errors, last=328) == pytest.approx((200e-9 + 128 * offset) / 328, rel=1e-9)


def test_static_error_bad_input():
    with pytest.raises(MeasureError):
        static_error(np.zeros(127))
    with pytest.raises(MeasureError):
        static_error([])
    with pytest.raises(MeasureError):
        static_error(np.full(200, np.nan))


# ---- Step response ---------------------------------------------------------

PHASE_STEP = np.array([2.0, 1.0, 0.5, -0.3, -0.1, 0.15, 0.05])
FREQUENCY_STEP = np.array([0.0, 0.5, 1.0, 0.8, 0.3, 0.05, -0.12, -0.02])


def response(shape, scale=1e-9, final=10e-12, lead=5, cycles=300):
    errors = np.full(lead + cycles, final)
    errors[lead:lead + shape.size] += scale * shape
    times = 1e-6 + T_REF * np.arange(errors.size)
    return times, errors, times[lead] - 1e-12


@pytest.mark.parametrize("scale", [1e-9, 2e-9, -1e-9])
def test_step_figures_phase(scale):
    times, errors, step = response(PHASE_STEP, scale)
    figures = step_figures(times, errors, step, "phase")
    assert figures["peak"] == pytest.approx(-0.15 * np.sign(scale), rel=1e-9)
    assert figures["size_s"] == pytest.approx(2 * scale, rel=1e-9)
    assert figures["settling_s"] == pytest.approx(4 * T_REF + 1e-12, rel=1e-9)


@pytest.mark.parametrize("scale", [1e-9, 2e-9, -1e-9])
def test_step_figures_frequency(scale):
    times, errors, step = response(FREQUENCY_STEP, scale)
    figures = step_figures(times, errors, step, "frequency")
    assert figures["peak"] == pytest.approx(scale, rel=1e-9)
    assert figures["settling_s"] == pytest.approx(7 * T_REF + 1e-12, rel=1e-9)


def test_step_figures_overshoot_doubled():
    doubled = PHASE_STEP.copy()
    doubled[3] = -0.6
    times, errors, step = response(doubled)
    assert step_figures(times, errors, step, "phase")["peak"] == pytest.approx(-0.3, rel=1e-9)


def test_step_figures_without_overshoot():
    times, errors, step = response(np.array([2.0, 1.0, 0.5, 0.1]))
    assert step_figures(times, errors, step, "phase")["peak"] == pytest.approx(0, abs=1e-9)


def test_step_figures_bad_input():
    times, errors, step = response(PHASE_STEP)
    with pytest.raises(MeasureError):
        step_figures(times, errors, step, "ratio")
    with pytest.raises(MeasureError):
        step_figures(times[:-1], errors, step, "phase")
    with pytest.raises(MeasureError):
        step_figures(times, errors, times[-100], "phase")
    with pytest.raises(MeasureError):
        step_figures(times[::-1], errors, step, "phase")
    broken = errors.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        step_figures(times, broken, step, "phase")
    with pytest.raises(MeasureError, match="frequency step"):
        step_figures(times, np.full(times.size, 5e-12), step, "frequency")
    ramp = errors + 10e-12 * np.arange(errors.size)
    with pytest.raises(MeasureError, match="follow"):
        step_figures(times, ramp, step, "frequency")


def test_step_error_pct_worst_of_two():
    transistor = {"peak": -0.12, "settling_s": 2.0e-6}
    late = {"peak": -0.132, "settling_s": 2.6e-6}
    high = {"peak": -0.18, "settling_s": 2.2e-6}
    assert step_error_pct(late, transistor) == pytest.approx(30, rel=1e-9)
    assert step_error_pct(high, transistor) == pytest.approx(50, rel=1e-9)
    assert step_error_pct(transistor, transistor) == 0


def test_step_error_pct_sign():
    transistor = {"peak": 1e-9, "settling_s": 2e-6}
    assert step_error_pct({"peak": -1e-9, "settling_s": 2e-6}, transistor) == pytest.approx(200, rel=1e-9)


def test_step_error_pct_bad_input():
    transistor = {"peak": 1e-9, "settling_s": 2e-6}
    with pytest.raises(MeasureError):
        step_error_pct({"peak": 1e-9}, transistor)
    with pytest.raises(MeasureError):
        step_error_pct({"peak": 1e-9, "settling_s": "soon"}, transistor)
    with pytest.raises(MeasureError):
        step_error_pct(transistor, {"peak": 0.0, "settling_s": 2e-6})
    with pytest.raises(MeasureError):
        step_error_pct(None, transistor)


# ---- Pump on-time balance --------------------------------------------------

def test_pulse_widths():
    t = np.linspace(0, 100e-9, 100001)
    v = np.zeros_like(t)
    for start, width in ((10e-9, 0.8e-9), (30e-9, 0.6e-9), (50e-9, 1.6e-9)):
        v[(t >= start) & (t < start + width)] = 1.8
    widths, starts = pulse_widths(t, v, 0.9)
    assert np.allclose(widths, [0.8e-9, 0.6e-9, 1.6e-9], atol=2e-12)
    assert np.allclose(starts, [10e-9, 30e-9, 50e-9], atol=2e-12)


def test_pulse_widths_cut_ends():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t < 1e-9) | ((t > 4e-9) & (t < 5e-9)) | (t > 9e-9), 1.8, 0.0)
    widths, _ = pulse_widths(t, v, 0.9)
    assert np.allclose(widths, [1e-9], atol=2e-12)
    with pytest.raises(MeasureError):
        pulse_widths(t, np.zeros_like(t), 0.9)
    with pytest.raises(MeasureError):
        pulse_widths(t[:-1], v, 0.9)


SINK = 15.68e-6 + 0.064e-6 * np.arange(64)


@pytest.mark.parametrize("error, on_time, expected", [(6.4e-12, 0.8e-9, 30), (-6.4e-12, 0.8e-9, 34),
                                                      (6.4e-12, 1.6e-9, 31), (0.0, 0.8e-9, 32)])
def test_balance_code(error, on_time, expected):
    code, wanted = balance_code(16e-6, SINK, 32, error, on_time)
    assert code == expected
    assert wanted == pytest.approx(SINK[32] - error * 16e-6 / on_time, rel=1e-12)


def test_balance_code_bad_input():
    with pytest.raises(MeasureError):
        balance_code(16e-6, SINK, 64, 0.0, 0.8e-9)
    with pytest.raises(MeasureError):
        balance_code(16e-6, SINK, 32, 0.0, 0.0)
    with pytest.raises(MeasureError):
        balance_code(-16e-6, SINK, 32, 0.0, 0.8e-9)
    with pytest.raises(MeasureError):
        balance_code(16e-6, SINK, 32, float("nan"), 0.8e-9)
    with pytest.raises(MeasureError):
        balance_code(16e-6, ["a"] * 64, 32, 0.0, 0.8e-9)


# ---- Power -----------------------------------------------------------------

F_SUPPLY = 50e6


def supply_run():
    steps = np.random.default_rng(3).uniform(0.5, 1.5, 20000) * 50e-12
    t = np.concatenate(([0.0], np.cumsum(steps)))
    wave = np.sin(2 * np.pi * F_SUPPLY * t)
    return t, wave


def test_mean_power_whole_periods():
    t, wave = supply_run()
    core = (1.8, -(2e-3 + 1e-3 * wave))
    buffer = (1.8 + 0.1 * wave, -(1e-3 + 0.5e-3 * wave))

    expected = 1.8 * 2e-3 + 1.8 * 1e-3 + 0.1 * 0.5e-3 / 2
    assert mean_power(t, [core, buffer], 100e-9, 900e-9) == pytest.approx(expected, rel=1e-5)
    assert mean_power(t, [core], 100e-9, 900e-9) == pytest.approx(3.6e-3, rel=1e-5)


def test_mean_power_part_period():
    t, wave = supply_run()
    start, end = 101.3e-9, 433.7e-9
    omega = 2 * np.pi * F_SUPPLY
    sine_mean = (np.cos(omega * start) - np.cos(omega * end)) / (omega * (end - start))
    expected = 1.8 * (2e-3 + 1e-3 * sine_mean)
    assert abs(sine_mean) > 0.01
    assert mean_power(t, [(1.8, -(2e-3 + 1e-3 * wave))], start, end) == pytest.approx(expected, rel=1e-5)


def test_mean_power_absorbed():
    t, wave = supply_run()
    assert mean_power(t, [(1.8, np.full_like(t, 1e-3))], 0, 500e-9) == pytest.approx(-1.8e-3, rel=1e-9)


def test_mean_power_bad_input():
    t, wave = supply_run()
    current = -(2e-3 + 1e-3 * wave)
    with pytest.raises(MeasureError):
        mean_power(t, [], 0, 500e-9)
    with pytest.raises(MeasureError):
        mean_power(t, [(1.8, current)], 500e-9, 400e-9)
    with pytest.raises(MeasureError):
        mean_power(t, [(1.8, current)], 500e-9, 2e-6)
    with pytest.raises(MeasureError):
        mean_power(t, [(1.8, current[:-1])], 0, 500e-9)
    with pytest.raises(MeasureError):
        mean_power(t, [(np.ones(10), current)], 0, 500e-9)
    with pytest.raises(MeasureError):
        mean_power(t, [(1.8,)], 0, 500e-9)
    with pytest.raises(MeasureError):
        mean_power(t, [(None, current)], 0, 500e-9)
    broken = current.copy()
    broken[5000] = np.inf
    with pytest.raises(MeasureError):
        mean_power(t, [(1.8, broken)], 0, 500e-9)


# ---- Operating state -------------------------------------------------------

def level_run():
    t = np.linspace(0, 100e-9, 1001)
    level = np.full_like(t, 0.856)
    level[(t > 60e-9) & (t < 61e-9)] = 0.856 * 1.05
    level[t < 10e-9] = 1.2
    return t, level


def test_worst_deviation_window():
    t, level = level_run()
    assert worst_deviation(t, level, 0.856, 20e-9, 50e-9) == pytest.approx(0, abs=1e-12)
    assert worst_deviation(t, level, 0.856, 20e-9) == pytest.approx(0.05, rel=1e-6)
    assert worst_deviation(t, level, 0.856, 5e-9, 50e-9) == pytest.approx(1.2 / 0.856 - 1, rel=1e-6)


def test_worst_deviation_low_and_high():
    t = np.linspace(0, 10e-9, 101)
    low_first = np.where(t < 5e-9, 0.80, 0.88)
    high_first = low_first[::-1]
    for level in (low_first, high_first):
        assert worst_deviation(t, level, 0.85, 0) == pytest.approx(0.05 / 0.85, rel=1e-6)


def test_worst_deviation_bad_input():
    t, level = level_run()
    with pytest.raises(MeasureError):
        worst_deviation(t, level[:-1], 0.856, 20e-9)
    with pytest.raises(MeasureError):
        worst_deviation(t, level, 0, 20e-9)
    with pytest.raises(MeasureError):
        worst_deviation(t, level, 0.856, 50e-9, 20e-9)
    with pytest.raises(MeasureError):
        worst_deviation(t, ["a"] * t.size, 0.856, 20e-9)
    with pytest.raises(MeasureError):
        worst_deviation(None, level, 0.856, 20e-9)


# ---- Tuning fit --------------------------------------------------------------

def test_tuning_fit_exact_quadratic():
    volts = np.array([0.72, 0.78, 0.82, 0.86, 0.92])
    hertz = 720e6 + 350e6 * (volts - 0.8) - 300e6 * (volts - 0.8) ** 2
    vctrl, coefficients, residual = tuning_fit(volts, hertz, 720e6)
    assert vctrl == pytest.approx(0.8, abs=1e-9)
    assert np.polyval(np.polyder(coefficients), 0.8) == pytest.approx(350e6, rel=1e-6)
    assert residual < 1e-12


def test_tuning_fit_averages_noise():
    volts = np.array([0.70, 0.76, 0.80, 0.80, 0.84, 0.90])
    hertz = 720e6 + 300e6 * (volts - 0.8) + np.array([1, -1, 1, -1, 1, -1]) * 0.7e6
    vctrl, coefficients, residual = tuning_fit(volts, hertz, 720e6)
    assert vctrl == pytest.approx(0.8, abs=4e-3)
    assert np.polyval(np.polyder(coefficients), 0.8) == pytest.approx(300e6, rel=0.1)
    assert residual == pytest.approx(0.7e6 / 720e6, rel=0.3)


def test_tuning_fit_falling_curve_refused():
    volts = np.array([0.7, 0.8, 0.9])
    with pytest.raises(MeasureError):
        tuning_fit(volts, 720e6 - 300e6 * (volts - 0.8), 720e6)


def test_tuning_fit_target_outside_refused():
    volts = np.array([0.7, 0.8, 0.9])
    with pytest.raises(MeasureError):
        tuning_fit(volts, 600e6 + 300e6 * (volts - 0.8), 720e6)


@pytest.mark.parametrize("volts, hertz", [
    ([0.7, 0.8], [700e6, 730e6]),
    ([0.8, 0.8, 0.9], [700e6, 700e6, 730e6]),
    ([0.7, 0.8, 0.9], [700e6, 730e6]),
    ([0.7, 0.8, 0.9], [700e6, float("nan"), 760e6]),
    (None, [700e6, 730e6, 760e6]),
    ([0.7, 0.8, 0.9], [-700e6, 730e6, 760e6]),
])
def test_tuning_fit_bad_input(volts, hertz):
    with pytest.raises(MeasureError):
        tuning_fit(volts, hertz, 720e6)


# ---- Balance from locked runs ------------------------------------------------

@pytest.mark.parametrize("slope", [1.8e-12, 5.0e-12])
def test_balance_from_runs(slope):
    codes = [27, 31, 35, 41]
    differences = [slope * (code - 33.4) for code in codes]
    balance, measured = balance_from_runs(codes, differences)
    assert balance == pytest.approx(33.4, abs=1e-6)
    assert measured == pytest.approx(slope, rel=1e-6)


def test_balance_from_runs_order_and_noise():
    codes = [41, 27, 35, 31]
    differences = [5e-12 * (code - 30.0) + noise for code, noise in zip(codes, [0.5e-12, -0.5e-12, 0.5e-12, -0.5e-12])]
    balance, _ = balance_from_runs(codes, differences)
    assert balance == pytest.approx(30.0, abs=0.2)


def test_balance_from_runs_falling():
    with pytest.raises(MeasureError):
        balance_from_runs([30, 34], [5e-12, -5e-12])


def test_balance_from_runs_bad_input():
    with pytest.raises(MeasureError):
        balance_from_runs([30], [1e-12])
    with pytest.raises(MeasureError):
        balance_from_runs([30, 30], [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        balance_from_runs([30, 34], [1e-12])
    with pytest.raises(MeasureError):
        balance_from_runs([30, 34], [1e-12, float("nan")])
    with pytest.raises(MeasureError):
        balance_from_runs([30, 34], ["a", 1e-12])
