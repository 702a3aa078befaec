#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_transient.py : loop_settle phase error and vctrl by corner
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhow import MeasureError  # noqa: E402
from dhow.lock_transient import CORNERS, corner_paths, read_lock_transient  # noqa: E402

COLOURS = {"typical": "C0", "slow": "C3", "fast": "C2"}
FINAL_CYCLES = 128

parser = argparse.ArgumentParser()
parser.add_argument("inputs", nargs="+", help="a signoff run folder, or the three lock_transient.csv of typical, slow and fast")
parser.add_argument("png", help="image to write")
parser.add_argument("--run", required=True, help='the run that made the tables, e.g. "clean CI run of 85c4eed"')
arguments = parser.parse_args()

try:
    if len(arguments.inputs) == 1:
        paths = corner_paths(arguments.inputs[0])
    elif len(arguments.inputs) == len(CORNERS):
        paths = dict(zip(CORNERS, arguments.inputs))
    else:
        raise MeasureError("give one run folder or three tables, typical, slow and fast")
    tables = {corner: read_lock_transient(path) for corner, path in paths.items()}
except MeasureError as error:
    print(f"Error: {error}", file=sys.stderr)
    sys.exit(1)

figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.2), dpi=100)

# one line a corner
for corner, table in tables.items():
    final = table["vctrl_v"][-FINAL_CYCLES:].mean()
    phase.plot(table["time_us"], table["phase_error_ps"], color=COLOURS[corner], linewidth=0.8, label=corner)
    control.plot(table["time_us"], (table["vctrl_v"] - final) * 1e3, color=COLOURS[corner], linewidth=0.8,
                 label=f"{corner}, {final:.4f} V")

phase.axhline(0, color="grey", linewidth=0.5)
phase.set_ylabel("phase error (ps)")
control.set_ylabel("vctrl less final (mV)")
control.set_xlabel("time from the first comparison (us)")
control.set_xlim(left=0)
phase.set_title(f"loop_settle, schematic with extracted pump\n{arguments.run}", fontsize=9)
for axes in (phase, control):
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(linewidth=0.3)
figure.tight_layout()
figure.savefig(arguments.png)
