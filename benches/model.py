#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : loop model bench, fitted to this corner's block runs
# ---------------------------------------------------------------------------

import argparse
import resource
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# This file's own name would hide the model package, so the project root stands first and this
# folder is taken off the path.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]

from benches import blockruns  # noqa: E402
from benches.blockruns import BenchError  # noqa: E402
from dhow import MeasureError  # noqa: E402

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

REF_HZ          = 50e6
MODEL_JOBS      = 3                     # model runs at once


# ---------------------------------------------------------------------------
# Params file
# ---------------------------------------------------------------------------

def params_lines(params):
    lines = []
    for key, value in params.items():
        if isinstance(value, str):
            lines.append(f"{key} {value}")
            continue
        array = np.asarray(value, dtype=float)
        if array.ndim == 0:
            lines.append(f"{key} {float(array):.9g}")
        else:
            for index in np.ndindex(array.shape):
                lines.append(f"{key}{''.join(f'[{i}]' for i in index)} {array[index]:.9g}")
    return lines


def write_params(path, params, comments=()):
    text = [f"# {line}" for line in comments] + params_lines(params)
    Path(path).write_text("\n".join(text) + "\n")


# ---------------------------------------------------------------------------
# Flow: block runs, params, linear rows, jitter, model scenarios
# ---------------------------------------------------------------------------

def lock_and_noise(place, params, details, noise=True):
    """The lock-state ripple run and the jitter budget's noise runs, side by side."""
    from model import jitter_budget, loop_linear

    with ThreadPoolExecutor(2) as pool:
        ripple = pool.submit(blockruns.lock_ripple, place, params, details)
        if noise:
            folder = place.folder / "jitter"
            folder.mkdir(exist_ok=True)
            found = pool.submit(jitter_budget.measure, loop_linear.normalised(params), str(place.header),
                                str(place.netlist), folder, place.vdd, place.corner)
        return ripple.result(), found.result() if noise else {}


def block_params(place, noise=True, report=print, ripple=True):
    """Block runs, lock-state ripple and noise runs of one corner, as params. Without ripple the
    lock-state and noise runs are left out, and the ring's ripple is taken as zero."""
    params, details = blockruns.measure(place)
    if ripple:
        lock, found = lock_and_noise(place, params, details, noise)
        params["spur_wave_v"] = lock["spur_wave_v"]
        details.update({f"lock_{key}": value for key, value in lock.items()
                        if key in ("ref_spur_dbc", "trim_code", "charge_aligned_c", "fb_delay_s", "charge_residual_c", "cpu_s")})
    else:
        from benches.refspur import WAVE_POINTS
        params["spur_wave_v"], found = np.zeros(WAVE_POINTS), {}
    for key, value in details.items():
        report(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return params, found


def flow(folder=None, corner="typical", vdd=1.8, temp=27.0, report=print):
    """Block runs at one corner, then the linear loop, the jitter budget and the model's rows.
    Returns the params file and the model.* figures."""
    from model import jitter_budget, loop_linear
    try:
        from model.run import run_all
    except ImportError as error:
        raise BenchError(f"the loop model's model/run.py is missing or broken ({error})") from error

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    place = blockruns.Corner(folder, corner, vdd, temp)
    params, found = block_params(place, report=report)
    path = place.folder / "model.params"
    write_params(path, params, [f"block runs of corner {place.corner} at {place.temp:g} C, {place.vdd} V, by benches/model.py"])
    with open(path, "a") as stream:
        stream.write("\n".join(jitter_budget.params_lines(found)) + "\n")
    params = loop_linear.read_params(path)

    figures = {}
    linear = loop_linear.figures(params)
    for ratio, row in sorted(linear["rows"].items()):
        mhz = f"{ratio * REF_HZ / 1e6:.0f}"
        figures[f"bandwidth_mhz_{mhz}"] = row["bandwidth_mhz"]
        figures[f"phase_margin_deg_{mhz}"] = row["phase_margin_deg"]
    figures["bandwidth_mhz"] = linear["bandwidth_mhz"]
    figures["phase_margin_deg"] = linear["phase_margin_deg"]
    budget = jitter_budget.budget(params)
    jitter = {key: value for key, value in budget.items() if key.startswith("jitter_")}

    rows, _ = run_all(path, place.folder / "scenarios", jobs=MODEL_JOBS)
    figures.update(rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_cpu_s"] = round(usage.ru_utime + usage.ru_stime - before.ru_utime - before.ru_stime, 1)
    figures["bench_wall_s"] = round(time.time() - started, 1)
    return {"params": path, "figures": figures, "jitter": jitter, "notes": jitter_budget.notes()}


def step_flow(folder=None, corner="typical", vdd=1.8, temp=27.0, report=print):
    """Block runs and the model's calibration at one corner, for a bench that runs the model's step
    responses against its own. The lock-state ripple and the noise runs bear on no step response,
    so they are left out and the ring's ripple is taken as zero. Returns the params file and the
    calibration's figures."""
    from model.run import run_scenario

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    place = blockruns.Corner(folder, corner, vdd, temp)
    params, _ = block_params(place, report=report, ripple=False)
    path = place.folder / "model.params"
    write_params(path, params, [f"block runs of corner {place.corner} at {place.temp:g} C, {place.vdd} V, by benches/model.py,",
                                "without the lock-state ripple"])

    cal = run_scenario(path, "cal", place.folder / "scenarios")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"cal_code": cal["cal_code"], "cal_residual_ps": cal["cal_residual_ps"],
               "bench_cpu_s": round(usage.ru_utime + usage.ru_stime - before.ru_utime - before.ru_stime, 1),
               "bench_wall_s": round(time.time() - started, 1)}
    return {"params": path, "figures": figures}


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


# ---------------------------------------------------------------------------
# Bench, and the generator of the committed typical params
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--corner", default="typical", choices=["typical", "slow", "fast"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--params-only", metavar="FILE", help="write the block runs' params to FILE and stop")
    arguments = parser.parse_args()

    if arguments.params_only:
        started = time.time()
        place = blockruns.Corner(arguments.folder, arguments.corner, arguments.vdd, arguments.temp)
        params, _ = block_params(place, noise=False)
        command = "python3 benches/model.py --params-only " + arguments.params_only
        write_params(arguments.params_only, params, [f"Generated by `{command}` (corner {place.corner}, {place.temp:g} C,"
                                                     f" {place.vdd} V, schematic block runs); do not edit."])
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print_figures({"bench_cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "bench_wall_s": round(time.time() - started, 1)})
        return

    result = flow(arguments.folder, arguments.corner, arguments.vdd, arguments.temp)
    print(f"# params: {result['params']}")
    print("# bandwidth, phase margin: linear loop of the fitted params; ref_spur_dbc: lock-state vctrl ripple"
          " of PFD, pump and filter on transistors through the fitted Kvco; the rest: real-number model runs")
    print_figures(result["figures"])
    print("\n".join(result["notes"]))
    print_figures(result["jitter"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
