#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py : loop model scenarios and their figures
# ---------------------------------------------------------------------------

"""Loop model scenarios on one parameter file, and their figures."""

import argparse
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhow import MeasureError, loop  # noqa: E402
from dhow import model as measure  # noqa: E402

# ---------------------------------------------------------------------------
# Operating points and run lengths
# ---------------------------------------------------------------------------

BINARY          = ROOT / "build" / "model" / "obj" / "Vmodel_tb"
F_REF           = 50e6
T_REF           = 1 / F_REF
RATIO_TYPICAL   = 14.4
RATIO_LOW       = 12.8                  # 640 MHz
RATIO_HIGH      = 16.0                  # 800 MHz
TEMP_COLD       = -40.0
TEMP_HOT        = 125.0
RAMP_RATE       = 1e4                   # C/s, 10 C/ms
STANDBY         = 100e-6
RELOCK_RUN      = 12e-6                 # after standby exit
CAL_SETTLE      = 5e-6                  # after cal_done, before the residual is read
CAL_CYCLES      = 1024                  # cycles of the residual on-time error
STEP_EDGE       = 500                   # reference edge of the phase and period steps
STEP_RUN        = 12e-6                 # after the step
PHASE_STEP      = 2e-9                  # the reference edge comes this much early
RELEASE_EDGE    = 50
SPUR_SETTLE     = 12e-6
SPUR_SAMPLE     = 5e-9
MISMATCHES      = (0.02, -0.02)         # total sink mismatch of the spur runs besides the calibration's
TIMEOUT         = 900                   # s of wall time for one run

# Fractions whose first spur lies between 50 kHz and 1 MHz, on both sides of an integer, then
# 14.4 and the quarters (FRAC in units of 2^-16).
SPUR_RATIOS = [(14, 66), (14, 131), (14, 262), (14, 655), (14, 1311), (13, 65536 - 131),
               (14, 26214), (14, 16384), (14, 32768), (14, 49152)]


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def read_params(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"parameter file {path} can't be read: {error}") from error
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not one key and one value: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            values[words[0]] = words[1]
    return values


def number(params, key):
    if key not in params:
        raise ModelError(f"parameter file has no {key}")
    if isinstance(params[key], str):
        raise ModelError(f"{key} is {params[key]!r}, not a number")
    return params[key]


def vector(params, prefix):
    values = []
    while f"{prefix}[{len(values)}]" in params:
        values.append(number(params, f"{prefix}[{len(values)}]"))
    if not values:
        raise ModelError(f"parameter file has no {prefix}[0]")
    return np.array(values)


def ring_table(params):
    """Frequency against band and vctrl at the corner's own temperature."""
    temps = vector(params, "ring_temp_c")
    volts = vector(params, "ring_vctrl_v")
    temp = number(params, "temp_c")
    table = np.array([[vector(params, f"ring_freq_hz[{t}][{band}]") for band in range(64)]
                      for t in range(temps.size)])
    if temps.size == 1:
        return volts, table[0]
    low = int(np.clip(np.searchsorted(temps, temp) - 1, 0, temps.size - 2))
    weight = float(np.clip((temp - temps[low]) / (temps[low + 1] - temps[low]), 0, 1))
    return volts, table[low] + weight * (table[low + 1] - table[low])


def preset(params, ratio):
    """Band nearest the target at 0.85 V and the control voltage that gives the target."""
    volts, table = ring_table(params)
    target = ratio * F_REF
    at_middle = np.array([np.interp(0.85, volts, row) for row in table])
    band = int(np.argmin(np.abs(at_middle - target)))
    if np.any(np.diff(table[band]) <= 0):
        raise ModelError(f"band {band} does not rise with vctrl")
    vctrl = float(np.interp(target, table[band], volts))
    return band, vctrl


def pump_mismatch(params, code, vcp):
    """Sink over source less one, at a trim code and vcp, from the pump table."""
    volts = vector(params, "pump_vcp_v")
    source = np.interp(vcp, volts, vector(params, "pump_iup_a"))
    sink = np.interp(vcp, volts, vector(params, f"pump_idn_a[{code}]"))
    return sink / source - 1


def ratio_words(ratio):
    integer = int(math.floor(ratio + 1e-9))
    fraction = int(round((ratio - integer) * 65536))
    if fraction == 65536:
        integer, fraction = integer + 1, 0
    return integer, fraction


# ---------------------------------------------------------------------------
# One simulation
# ---------------------------------------------------------------------------

def simulate(params_path, folder, name, options):
    """Runs model_tb once and returns its log and the CPU seconds it took."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing, run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{name}.log"
    arguments = [str(BINARY), f"+params={Path(params_path).resolve()}", f"+log={log_path}"]
    arguments += [f"+{key}={value}" for key, value in options.items()]
    (folder / f"{name}.cmd").write_text(" ".join(arguments) + "\n")

    # os.wait4 gives the child's own CPU time, so that side-by-side runs are timed apart.
    with open(folder / f"{name}.out", "w") as out:
        process = subprocess.Popen(arguments, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
        timer = threading.Timer(TIMEOUT, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        tail = (folder / f"{name}.out").read_text()[-2000:]
        raise ModelError(f"{name} exited with {process.returncode}:\n{tail}")
    return measure.read_log(log_path), cpu


def direct_options(params, ratio, trim, t_end, **extra):
    band, vctrl = preset(params, ratio)
    integer, fraction = ratio_words(ratio)
    options = {"mode": "direct", "band": band, "trim": trim, "int": integer, "frac": fraction,
               "vctrl0": f"{vctrl:.6f}", "release_edge": RELEASE_EDGE, "t_end": f"{t_end:.6e}"}
    options.update(extra)
    return options


def logic_options(ratio, t_end, **extra):
    integer, fraction = ratio_words(ratio)
    options = {"mode": "logic", "int": integer, "frac": fraction, "t_end": f"{t_end:.6e}"}
    options.update(extra)
    return options


def timed_errors(ref, fb, counts, n_mean, local_period=False):
    """Phase error of each paired cycle and the time of its reference edge."""
    ref_k, _ = loop.pair_edges(ref, fb)
    errors = loop.phase_errors(ref, fb, counts, n_mean, local_period=local_period)
    return ref[ref_k], errors


def check_ratio(log, ratio):
    """The logic must run the ratio asked for. A write lost in reset left the old one."""
    integer, fraction = ratio_words(ratio)
    if abs(log.summary["settled_ratio"] - (integer + fraction / 65536)) > 0.01:
        raise ModelError(f"the loop ran a mean ratio of {log.summary['settled_ratio']:.4f}, "
                         f"not {integer + fraction / 65536:.4f}")


def edges_after(log, start):
    ref = np.array(log.refs)
    fb = np.array(log.fdivs)
    counts = np.array(log.counts)
    keep_ref = ref >= start
    keep_fb = fb >= start - 0.5 * T_REF
    return ref[keep_ref], fb[keep_fb], counts[keep_fb]


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

def cold(params_path, folder, ratio=RATIO_TYPICAL, cal=True, name=None, **extra):
    """Cold start with band search, lock and, if asked, calibration."""
    name = name or f"cold_{ratio:g}"
    log, cpu = simulate(params_path, folder, name,
                        logic_options(ratio, 1e-6, **{"cal": int(cal), "log_from": 1, **extra}))
    check_ratio(log, ratio)
    start = measure.event(log, "start")
    figures = {"lock_us": (measure.event(log, "locked") - start) * 1e6,
               "band": int(log.summary["band"]), "trim": int(log.summary["trim"]),
               "vctrl_v": log.summary["vctrl_v"], "cpu_s": cpu}
    if cal:
        figures["cal_us"] = (measure.event(log, "cal_done") - start) * 1e6
    return figures


def cal(params_path, folder, ratio=RATIO_TYPICAL, **extra):
    """C2: the code the calibration ends on, the on-time error and current mismatch it leaves."""
    log, cpu = simulate(params_path, folder, "cal",
                        logic_options(ratio, 0.0, cal=1, settle=f"{CAL_SETTLE + CAL_CYCLES * T_REF:.6e}",
                                      log_cycles=1, **extra))
    check_ratio(log, ratio)
    cycles = np.array(log.cycles)
    if cycles.shape[0] < CAL_CYCLES:
        raise MeasureError(f"{cycles.shape[0]} PFD cycles logged, {CAL_CYCLES} needed")
    last = cycles[-CAL_CYCLES:]
    if last[0, 0] < measure.event(log, "cal_done"):
        raise MeasureError("the residual window starts before the calibration ended")
    return {"cal_code": int(log.summary["settled_trim"]),
            "cal_residual_ps": float(np.mean(last[:, 1] - last[:, 2]) * 1e12),
            "cal_mismatch_pct": measure.mismatch_pct(log.summary["iup_a"], log.summary["idn_a"]),
            "cal_vcp_v": log.summary["vcp_v"],
            "cal_us": (measure.event(log, "cal_done") - measure.event(log, "start")) * 1e6,
            "cpu_s": cpu}


def relock(params_path, folder, ratio=RATIO_TYPICAL, pump_stuck_off=False, name="relock", **extra):
    """R10 and C6: lock time from standby exit, by the lock_time criterion."""
    integer, fraction = ratio_words(ratio)
    n_mean = integer + fraction / 65536
    log, cpu = simulate(params_path, folder, name,
                        logic_options(ratio, RELOCK_RUN, cal=1, standby=f"{STANDBY:.6e}",
                                      pump_stuck_off=int(pump_stuck_off), **extra))
    check_ratio(log, ratio)
    entry = measure.event(log, "standby")
    wake = measure.event(log, "wake")

    # static error held before standby
    ref, fb, counts = edges_after(log, measure.event(log, "settled") - 4e-6)
    before = fb < entry
    errors = loop.phase_errors(ref[ref < entry], fb[before], counts[before], n_mean)
    locked_mean = float(np.mean(errors[-128:]))

    ref, fb, counts = edges_after(log, wake)
    times, errors = timed_errors(ref, fb, counts, n_mean)
    settled = measure.relock_time(times, errors, locked_mean)
    return {"relock_us": (settled - wake) * 1e6 if math.isfinite(settled) else math.inf,
            "first_error_ns": float(errors[0] * 1e9), "locked_mean_ps": locked_mean * 1e12,
            "cpu_s": cpu}


def ramp(params_path, folder, direction="up", ratio=RATIO_TYPICAL, **extra):
    """S1 and R3: temperature ramp across the range after a band search at its start."""
    start, stop = (TEMP_COLD, TEMP_HOT) if direction == "up" else (TEMP_HOT, TEMP_COLD)
    if direction not in ("up", "down"):
        raise ModelError(f"ramp direction {direction!r} is neither up nor down")
    log, cpu = simulate(params_path, folder, f"ramp_{direction}_{ratio:g}",
                        logic_options(ratio, 2e-6, **{"cal": 1, "temp": start, "temp_stop": stop,
                                                      "ramp_rate": RAMP_RATE, "log_from": 1, **extra}))
    measure.event(log, "ramp_end")
    check_ratio(log, ratio)
    return {"unlocks": int(log.summary["unlocks"] + log.summary["slips"]),
            "lock_losses": int(log.summary["unlocks"]), "slips": int(log.summary["slips"]),
            "headroom_mv": measure.headroom_mv(log.summary["vctrl_low"], log.summary["vctrl_high"]),
            "vctrl_low_v": log.summary["vctrl_low"], "vctrl_high_v": log.summary["vctrl_high"],
            "band": int(log.summary["band"]), "cpu_s": cpu}


def spur(params_path, folder, integer=14, fraction=26214, trim=None, mismatch=None, name=None, **extra):
    """Fractional spurs in the oscillator's phase, at a total sink mismatch or, with mismatch
    None, at the trim code alone (the calibration's mismatch)."""
    params = read_params(params_path)
    ratio = integer + fraction / 65536
    if trim is None:
        raise ModelError("spur needs the trim code (the calibration's)")
    band, vctrl = preset(params, ratio)
    added = 0.0 if mismatch is None else (1 + mismatch) / (1 + pump_mismatch(params, trim, vctrl)) - 1
    offsets = measure.spur_offsets(fraction / 65536, F_REF)
    record = measure.record_needed(min(offsets))
    start_s = RELEASE_EDGE * T_REF + SPUR_SETTLE
    t_end = start_s + record + 1e-6
    name = name or f"spur_{integer}_{fraction}_{'cal' if mismatch is None else f'{mismatch:+g}'}"
    log, cpu = simulate(params_path, folder, name,
                        direct_options(params, ratio, trim, t_end, mismatch=f"{added:.8f}",
                                       phase_sample_s=f"{SPUR_SAMPLE:g}", log_from=f"{start_s:.6e}",
                                       **extra))
    times = np.array(log.phase_times)
    cycles = np.array(log.phases)
    levels = {offset: measure.phase_tone_dbc(times, cycles, offset) for offset in offsets}
    worst = max(levels, key=levels.get)
    return {"spur_dbc": levels[worst], "offset_hz": worst, "levels": levels,
            "mismatch_add": added, "ratio": ratio, "cpu_s": cpu}


def step_series(log, n_mean, step_at, local_period):
    # Only a period step needs the local oscillator period. With it, a phase step's one short
    # period would move the modulator's phase for good.
    ref, fb, counts = edges_after(log, RELEASE_EDGE * T_REF + T_REF)
    times, errors = timed_errors(ref, fb, counts, n_mean, local_period)
    before = times < step_at
    if np.count_nonzero(before) < 128:
        raise MeasureError("fewer than 128 cycles before the step")
    before_mean = float(np.mean(errors[before][-128:]))
    after = times >= step_at - 0.5 * T_REF
    return {"times": times[after] - step_at, "errors": errors[after], "before_mean_s": before_mean}


def phase_step(params_path, folder, ratio=RATIO_TYPICAL, trim=None, step=PHASE_STEP, **extra):
    """A reference edge early by step once the preset loop has locked: fb minus ref jumps by +step."""
    params = read_params(params_path)
    if trim is None:
        raise ModelError("phase_step needs the trim code (the calibration's)")
    t_end = (STEP_EDGE + 1) * T_REF + STEP_RUN
    log, cpu = simulate(params_path, folder, "phase_step",
                        direct_options(params, ratio, trim, t_end, step_edge=STEP_EDGE,
                                       step_s=f"{step:g}", **extra))
    integer, fraction = ratio_words(ratio)
    series = step_series(log, integer + fraction / 65536, measure.event(log, "step"), False)
    series["cpu_s"] = cpu
    return series


def ref_step(params_path, folder, ratio=RATIO_TYPICAL, trim=None, new_ratio=14.5, **extra):
    """C8: the reference period steps from 20 ns to 20 ns x ratio / new_ratio at a known edge."""
    params = read_params(params_path)
    if trim is None:
        raise ModelError("ref_step needs the trim code (the calibration's)")
    t_end = (STEP_EDGE + 1) * T_REF + STEP_RUN
    period = T_REF * ratio / new_ratio
    log, cpu = simulate(params_path, folder, "ref_step",
                        direct_options(params, ratio, trim, t_end, period_edge=STEP_EDGE,
                                       period_new=f"{period:.12e}", **extra))
    integer, fraction = ratio_words(ratio)
    series = step_series(log, integer + fraction / 65536, measure.event(log, "period"), True)
    series["period_new_s"] = period
    series["cpu_s"] = cpu
    return series


SCENARIOS = {"cold": cold, "cal": cal, "relock": relock, "ramp": ramp, "spur": spur,
             "phase_step": phase_step, "ref_step": ref_step}


def run_scenario(params_path, scenario, folder, **options):
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario!r}, one of {', '.join(SCENARIOS)}")
    return SCENARIOS[scenario](params_path, folder, **options)


# ---------------------------------------------------------------------------
# Every figure of the model bench
# ---------------------------------------------------------------------------

def run_all(params_path, folder, jobs=2):
    """Every scenario at one corner. The calibration runs first, because the spur and step
    runs start from its code."""
    params = read_params(params_path)
    folder = Path(folder)
    results = {"cal": cal(params_path, folder)}
    code = results["cal"]["cal_code"]

    work = {"relock": (relock, {})}
    for ratio in (RATIO_LOW, RATIO_HIGH):
        for direction in ("up", "down"):
            work[f"ramp_{direction}_{ratio:g}"] = (ramp, {"direction": direction, "ratio": ratio})
    for integer, fraction in SPUR_RATIOS:
        for mismatch in (None,) + MISMATCHES:
            label = "cal" if mismatch is None else f"{mismatch:+g}"
            work[f"spur_{integer}_{fraction}_{label}"] = (
                spur, {"integer": integer, "fraction": fraction, "trim": code, "mismatch": mismatch})
    work["phase_step"] = (phase_step, {"trim": code})
    work["ref_step"] = (ref_step, {"trim": code})

    # the ramps are the long runs, so they start first
    order = sorted(work, key=lambda key: not key.startswith("ramp"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(work[key][0], params_path, folder, **work[key][1]) for key in order}
        for key in order:
            results[key] = futures[key].result()

    ramps = [results[key] for key in results if key.startswith("ramp")]
    spurs = {key: results[key] for key in results if key.startswith("spur")}
    worst = max(spurs, key=lambda key: spurs[key]["spur_dbc"])
    figures = {
        "relock_us": results["relock"]["relock_us"],
        "relock_first_error_ns": results["relock"]["first_error_ns"],
        "ramp_unlocks": sum(r["unlocks"] for r in ramps),
        "ramp_headroom_mv": min(r["headroom_mv"] for r in ramps),
        "frac_spur_dbc": spurs[worst]["spur_dbc"],
        "frac_spur_run": worst,
        "ref_spur_dbc": measure.ref_spur_dbc(vector(params, "spur_wave_v"),
                                             number(params, "spur_kvco_hz_per_v"), F_REF),
        "cal_code": code,
        "cal_residual_ps": results["cal"]["cal_residual_ps"],
        "cal_mismatch_pct": results["cal"]["cal_mismatch_pct"],
    }
    return figures, results


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _value(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return {"none": None, "true": True, "false": False}.get(text.lower(), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="parameter file")
    parser.add_argument("scenario", help=f"one of {', '.join(SCENARIOS)}, or all")
    parser.add_argument("--folder", default="build/model/runs", help="run folder")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="scenario option, for example ratio=12.8 or trim=35")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side for all")
    arguments = parser.parse_args()

    options = {}
    for item in arguments.set:
        key, _, text = item.partition("=")
        options[key] = _value(text)

    if arguments.scenario == "all":
        figures, results = run_all(arguments.params, arguments.folder, arguments.jobs)
        for key, value in figures.items():
            print(f"{key} {value:.6g}" if isinstance(value, float) else f"{key} {value}")
        for key, result in results.items():
            print(f"# {key}: cpu {result['cpu_s']:.2f} s")
        return

    result = run_scenario(arguments.params, arguments.scenario, arguments.folder, **options)
    for key, value in result.items():
        if isinstance(value, np.ndarray):
            print(f"{key} [{value.size} values]")
        elif isinstance(value, float):
            print(f"{key} {value:.6g}")
        else:
            print(f"{key} {value}")


if __name__ == "__main__":
    main()
