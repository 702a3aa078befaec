#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : logic through the OpenROAD flow, timed at slow and fast
# ---------------------------------------------------------------------------

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhow import MeasureError  # noqa: E402
from dhow.flow import antenna_violations, design_area, drc_markers, logic_cells, worst_endpoint, worst_slacks  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT  = ROOT / "flow" / "sta.tcl"
CHECKS      = ROOT / "flow" / "checks.tcl"
SDC         = ROOT / "flow" / "pll_logic.sdc"
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME   = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY     = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS     = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STAGE       = Path("sky130hd") / "pll_logic" / "base"
STA_LIMIT   = 600                       # seconds of wall time for one OpenROAD session


class BenchError(RuntimeError):
    pass


def openroad(script, log, environment):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=ROOT,
                                  env={**os.environ, **environment}, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=STA_LIMIT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"openroad did not finish {script.name} in {STA_LIMIT} s, see {log}") from None
    if done.returncode != 0:
        raise BenchError(f"openroad failed on {script.name} (exit {done.returncode}), see {log}")
    return log.read_text(errors="replace")


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def run_flow(folder):
    # ORFS skips steps whose results look newer than their inputs, so every run starts empty
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    log = folder / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(["bash", str(FLOW_SCRIPT), str(folder)], cwd=ROOT, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow failed (exit {done.returncode}), see {log}")
    results = folder / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")
    return results


# ---------------------------------------------------------------------------
# Timing and checks
# ---------------------------------------------------------------------------

def timing(folder, results, corner):
    liberty = LIBERTY / CORNERS[corner]
    if not liberty.is_file():
        raise BenchError(f"no Liberty at {liberty}")
    text = openroad(STA_SCRIPT, folder / f"sta_{corner}.log",
                    {"STA_LIBERTY": str(liberty), "STA_ODB": str(results / "6_final.odb"),
                     "STA_SDC": str(SDC), "STA_SPEF": str(results / "6_final.spef")})
    return worst_slacks(text), {kind: worst_endpoint(text, kind) for kind in ("setup", "hold")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/flow")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").is_file():
        raise BenchError(f"no OpenROAD flow at {FLOW_HOME}")
    started = time.time()

    results = run_flow(folder)
    slacks = {}
    for corner in CORNERS:
        slacks[corner], worst = timing(folder, results, corner)
        for kind, (group, endpoint) in worst.items():
            print(f"# {corner} {kind}: worst {slacks[corner][kind]:.4f} ns at {endpoint} ({group})")

    checks = openroad(CHECKS, folder / "checks.log", {"STA_ODB": str(results / "6_final.odb")})
    reports = folder / "reports" / STAGE
    markers = drc_markers(reports / "5_route_drc.rpt", folder / "logs" / STAGE / "5_2_route.log")
    antennas = antenna_violations(checks)

    print("# routed pll_logic on sky130hd, OpenSTA with the flow's parasitics, 5 % derate, one corner at a time")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"drc_markers = {markers}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {markers + antennas}")
    print(f"cells = {logic_cells(checks)}")
    print(f"area_um2 = {design_area(checks):.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_wall_s = {time.time() - started:.0f}")
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        sys.stderr.write(f"flow bench: {error}\n")
        sys.exit(1)
