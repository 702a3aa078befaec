# ---------------------------------------------------------------------------
# test_pump_drawn.py : drawn pump bench around a stand-in simulator
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import pump_drawn
from benches.blockruns import BenchError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pump_drawn.py"
I_DN = 16e-6

# Writes the sweep and the printed values that the bench's deck would give, or
# fails as STAND_IN says
STAND_IN = """#!/usr/bin/env python3
import os
import sys

mode = os.environ["STAND_IN"]
if mode == "crash":
    print("Error: no such subcircuit")
    sys.exit(1)

rows = ["vcp iup idn"]
for step in range(23):
    vcp = round(0.35 + 0.05 * step, 3)
    error = 0.2 if vcp < 0.4 else 0.01 if vcp == 0.4 else 0.005
    rows.append(f"{vcp:.4e} {16e-6 * (1 + error):.10e} {16e-6:.10e}")
if mode == "garbled":
    rows[5] = "0.5 1.6e-05"
with open("pump_currents.dat", "w") as table:
    table.write("\\n".join(rows) + "\\n")
print("trim_code = 3.200000e+01")
print("icp_ua = 1.608000e+01")
print("mismatch_mid_pct = 4.987531e-01")
"""


def run_bench(tmp_path, mode, corner="typical"):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(parents=True, exist_ok=True)
    stand_in = bin_folder / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    process, vdd, temp, res = pump_drawn.BIAS.get(corner, pump_drawn.BIAS["typical"])[:4]
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", STAND_IN=mode,
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_RES=res,
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def printed(text):
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in text.splitlines()))


# ---- Bias feed -------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(pump_drawn.BIAS))
def test_feed_gives_the_measured_current(corner):
    process, vdd, temp, res, amps, volts, ohms = pump_drawn.BIAS[corner]
    norton, resistance = pump_drawn.bias_feed(corner, process, vdd, temp, res)
    assert resistance == ohms
    assert norton + (vdd - volts) / ohms == pytest.approx(amps, rel=1e-12)
    assert norton < amps


def test_feed_refuses_other_conditions():
    with pytest.raises(BenchError, match="no bias feed"):
        pump_drawn.bias_feed("slow_cold", "ss", 1.71, -40, "high")
    with pytest.raises(BenchError, match="measured at"):
        pump_drawn.bias_feed("typical", "tt", 1.62, 27, "typ")
    with pytest.raises(BenchError, match="measured at"):
        pump_drawn.bias_feed("slow", "ss", 1.71, 125, "low")


# ---- Bench around the stand-in ---------------------------------------------

def test_known_sweep(tmp_path):
    done = run_bench(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["trim_code"] == 32
    assert figures["mismatch_max_pct"] == pytest.approx(1 / 1.005, abs=1e-4)

    deck = (tmp_path / "pump_drawn.sp").read_text()
    assert "set num_threads=1" in deck
    assert "ifeed vdd ibias" in deck and "rfeed vdd ibias" in deck


def test_failures_exit_nonzero(tmp_path):
    for mode in ("crash", "garbled"):
        done = run_bench(tmp_path / mode, mode)
        assert done.returncode != 0, mode
        assert "mismatch_max_pct" not in done.stdout

    done = run_bench(tmp_path / "corner", "good", corner="slow_cold")
    assert done.returncode != 0
    assert "no bias feed" in done.stderr
    assert not (tmp_path / "corner" / "pump_drawn.sp").exists()
