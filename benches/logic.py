#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : logic bench, cases around the loop model and reset test
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Cases and files
# ---------------------------------------------------------------------------

CASES = ["cold_640", "cold_720", "cold_800", "retune", "path_offset", "ramp", "cal_fail", "standby",
         "loss", "bad_writes", "standby_open", "lock_timeout"]

PARAMS      = ROOT / "tests" / "cases" / "model_typical.params"
BENCH       = ROOT / "build" / "logic" / "logic_tb"
RESET_TEST  = ROOT / "build" / "logic" / "reset"
RTL_PACKAGE = "rtl/pll_regs_pkg.sv"
WORKERS     = 2
CASE_LIMIT  = 900                       # seconds of wall time for one case


class BenchError(RuntimeError):
    pass


def rtl_files():
    others = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv") if path.name != Path(RTL_PACKAGE).name)
    return [RTL_PACKAGE] + others


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

def build():
    done = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise BenchError("make logic failed")
    for path in (BENCH, RESET_TEST):
        if not path.exists():
            raise BenchError(f"{path} is missing after make logic")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_case(name, params, folder):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(BENCH), f"+params={params}", f"+case={name}"], cwd=folder,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=CASE_LIMIT)
            code = done.returncode
        except subprocess.TimeoutExpired:
            code = None
    text = log.read_text(errors="replace")
    verdict = re.search(rf"^case {name} (passed|failed), (\d+) failed checks, (\d+) model assertions", text, re.M)
    return name, code, verdict, text


def latch_count(folder):
    """Latches that Yosys infers from the RTL, or None when it can't tell."""
    script = (f"read_slang {' '.join(rtl_files())}; synth -top pll_logic; "
              "select -count t:$dlatch* t:$_DLATCH* t:$sr* t:$_SR_*")
    log = folder / "yosys.log"
    with open(log, "w") as stream:
        done = subprocess.run(["yosys", "-p", script], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    found = re.findall(r"(\d+) objects\.", log.read_text(errors="replace"))
    if done.returncode != 0 or not found:
        return None
    return int(found[-1])


def reset_unknowns(folder):
    log = folder / "reset.log"
    with open(log, "w") as stream:
        done = subprocess.run(["vvp", "-n", str(RESET_TEST)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    found = re.search(r"^reset_unknowns = (\d+)", log.read_text(errors="replace"), re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"the reset test did not run, see {log}")
    return int(found.group(1))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/logic/run")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file of the typical corner")
    parser.add_argument("--cases", default=",".join(CASES), help="cases to run, with commas")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params).resolve()
    if not params.is_file():
        raise BenchError(f"no model parameters at {params}")
    names = [name for name in arguments.cases.split(",") if name]
    for name in names:
        if name not in CASES:
            raise BenchError(f"unknown case {name}")
    started = time.time()

    build()
    failures = 0
    broken = []
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda name: run_case(name, params, folder), names))
    for name, code, verdict, text in results:
        for line in text.splitlines():
            if line.startswith(("FAIL", "ASSERT", "  ")):
                print(f"# {name}: {line.strip()}")
        if verdict is None or code != 0:
            broken.append(name)
            failures += 1
            print(f"# {name}: did not finish (exit {code}), see {folder / (name + '.log')}")
        elif verdict.group(1) != "passed" or int(verdict.group(2)) or int(verdict.group(3)):
            failures += 1
        print(f"# {name}: {verdict.group(0) if verdict else 'no verdict'}")

    # the synthesis check counts as one failure, and so does a check that could not run
    latches = latch_count(folder)
    if latches is None:
        failures += 1
        print("# yosys did not run, see yosys.log")
    elif latches:
        failures += 1
        print(f"# yosys inferred {latches} latches")

    unknowns = reset_unknowns(folder)
    print(f"# figures from the model parameters {params.name}, cases run in Verilator, reset test in Icarus")
    print(f"failures = {failures}")
    print(f"cases = {len(names) - len(broken)}")
    if latches is not None:
        print(f"latches = {latches}")
    print(f"reset_unknowns = {unknowns}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# wall {time.time() - started:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.stderr.write(f"logic bench: {error}\n")
        sys.exit(1)
