#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# div23_post.py : last input frequency counted correctly by the first cell
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dhow import MeasureError, edges, table  # noqa: E402

SETTLE = 2


def reached(t, clock_wave, modout_wave, ratio, level):
    clock = edges.crossings(t, clock_wave, level, "rise")
    starts = edges.crossings(t, modout_wave, level, "rise")[SETTLE:]
    counts = edges.count_between(clock, starts)
    if counts.size < 10:
        raise MeasureError(f"ratio {ratio}: only {counts.size} output periods")
    frequency = counts / np.diff(starts)

    wrong = np.flatnonzero(counts != ratio)
    if wrong.size == 0:
        print(f"# ratio {ratio}: every period right up to the end of the sweep")
        return frequency[-1]
    if wrong[0] == 0:
        raise MeasureError(f"ratio {ratio}: the first period checked already miscounts")
    return frequency[wrong[0] - 1]


waves = table.read_table(Path(os.environ["SIGNOFF_DIR"]) / "div23_sweep.txt")
t = waves["time"]
vdd = float(os.environ.get("SIGNOFF_VDD", np.max(waves["v(in6)"])))

highest = min(reached(t, waves["v(in6)"], waves["v(o6)"], 6, vdd / 2),
              reached(t, waves["v(in7)"], waves["v(o7)"], 7, vdd / 2))
print(f"max_input_ghz = {highest / 1e9:.3f}")
