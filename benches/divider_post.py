#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider_post.py : input edges in each divider period against the ratio asked
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dhow import MeasureError, edges, table  # noqa: E402

LOW_FREQUENCY = 720e6
BITS = ("v(r4)", "v(r3)", "v(r2)", "v(r1)", "v(r0)")

# The bus is read this long before the output edge that starts the period it sets,
# well inside the window where the modulator holds it.
BUS_LEAD = 50e-12


def ratio_at(time, t, waves, level):
    value = 0
    for name in BITS:
        value = 2 * value + int(np.interp(time, t, waves[name]) > level)
    return value


def first_after(times, start):
    index = np.searchsorted(times, start, side="right")
    if index == times.size:
        raise MeasureError(f"no edge after {start:.4e} s")
    return times[index]


waves = table.read_table(Path(os.environ["SIGNOFF_DIR"]) / "divider_edges.txt")
t = waves["time"]
vdd = float(os.environ.get("SIGNOFF_VDD", np.max(waves["v(in)"])))
level = vdd / 2

# Counts
clock = edges.crossings(t, waves["v(in)"], level, "rise")
out = edges.crossings(t, waves["v(out)"], level, "rise")
counts = edges.count_between(clock, out)
asked = np.array([ratio_at(edge - BUS_LEAD, t, waves, level) for edge in out[:-1]])
errors = np.flatnonzero(counts != asked)

# Input frequency in each period
frequency = counts / np.diff(out)
top = frequency > 1.1 * LOW_FREQUENCY

# Fourth cell on every step from 15 to 16: delay from the input edge behind the
# output edge to the fourth cell's first rising out, spread at each frequency
fourth = edges.crossings(t, waves["v(xdut.q3)"], level, "rise")
steps = [k for k in range(1, asked.size) if asked[k - 1] == 15 and asked[k] == 16]
spread = 0.0
for group in (top, ~top):
    chosen = [k for k in steps if group[k]]
    if chosen:
        behind = [clock[np.searchsorted(clock, out[k]) - 1] for k in chosen]
        delay = [first_after(fourth, start) - start for start in behind]
        spread = max(spread, max(delay) - min(delay))

# Bus delay after each output edge, and the margins of the load register,
# which takes the bus on the rising edge of its clock
changes = np.sort(np.concatenate([edges.crossings(t, waves[name], level, edge)
                                  for name in BITS for edge in ("rise", "fall")]))
if changes.size == 0:
    raise MeasureError("the ratio bus never changed")
delays = []
for start, end in zip(out[:-1], out[1:]):
    inside = changes[(changes > start) & (changes < end)]
    if inside.size:
        delays.append(inside[0] - start)

loads = edges.crossings(t, waves["v(xdut.load)"], level, "rise")
loads = loads[loads > changes[0]]
setup = [load - changes[changes < load][-1] for load in loads]
hold = [changes[changes > load][0] - load for load in loads if np.any(changes > load)]

# Power at 720 MHz, over whole periods
low = np.flatnonzero(~top)
window = (t >= out[low[1]]) & (t <= out[low[-1] + 1])
supply = -vdd * waves["i(vdiv)"][window]
span = t[window]
power = np.sum((supply[1:] + supply[:-1]) / 2 * np.diff(span)) / (span[-1] - span[0])

for k in errors:
    print(f"# period {k}: {counts[k]} input edges, ratio {asked[k]} asked")
print(f"count_errors = {errors.size}")
print(f"periods_checked = {counts.size}")
print(f"top_periods_checked = {np.count_nonzero(top)}")
print(f"ratios_covered = {np.unique(asked).size}")
if np.any(top):
    print(f"top_input_ghz = {np.median(frequency[top]) / 1e9:.4f}")
print(f"fourth_cell_steps = {len(steps)}")
print(f"fourth_cell_spread_ps = {spread * 1e12:.2f}")
print(f"bus_delay_min_ns = {min(delays) * 1e9:.4f}")
print(f"bus_delay_max_ns = {max(delays) * 1e9:.4f}")
print(f"load_setup_min_ns = {min(setup) * 1e9:.4f}")
print(f"load_hold_min_ns = {min(hold) * 1e9:.4f}")
print(f"power_mw = {power * 1e3:.4f}")
