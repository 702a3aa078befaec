#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider_release_post.py : first periods after each release of the divider
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dhow import MeasureError, edges, table  # noqa: E402

RATIOS = (16, 15, 9, 20, 12, 17, 8, 19)
CHECKED_PERIODS = 2

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
level = vdd / 2

errors = 0
released = 0
cycles = []
delays = []
lags = []
leads = []

waves = table.read_table(folder / "divider_release.txt")
t = waves["time"]
for lane, ratio in enumerate(RATIOS):
    prefix = f"xl{lane}"
    clock = edges.crossings(t, waves[f"v({prefix}.in)"], level, "rise")
    release = edges.crossings(t, waves[f"v({prefix}.rst)"], level, "fall")
    clear = edges.crossings(t, waves[f"v({prefix}.xdut.clear)"], level, "fall")
    out = edges.crossings(t, waves[f"v({prefix}.out)"], level, "rise")
    if release.size != 1 or clear.size != 1:
        raise MeasureError(f"{prefix}: {release.size} releases and {clear.size} falls of clear, one each expected")
    release = release[0]
    clear = clear[0]

    # Held until the release, then every period checked counted as asked
    if np.any(out < release):
        print(f"# {prefix}: out rose before the release")
        errors += 1
        continue
    if out.size < CHECKED_PERIODS + 1:
        print(f"# {prefix}: {out.size} rising edges of out after the release")
        errors += 1
        continue
    counts = edges.count_between(clock, out[:CHECKED_PERIODS + 1])
    if np.any(counts != ratio):
        print(f"# {prefix}: periods of {', '.join(str(c) for c in counts)} input edges, ratio {ratio} asked")
        errors += 1
    released += 1

    # Input edges from the release to the first output edge, and where
    # clear falls between two input edges
    cycles.append(np.count_nonzero((clock > release) & (clock < out[0])))
    delays.append(out[0] - release)
    before = clock[clock < clear]
    after = clock[clock > clear]
    if not before.size or not after.size:
        raise MeasureError(f"{prefix}: clear fell outside the clock record")
    lags.append(clear - before[-1])
    leads.append(after[0] - clear)

if not cycles:
    raise MeasureError("no release was followed by the periods checked")
print(f"release_errors = {errors}")
print(f"releases_checked = {released}")
print(f"release_cycles_min = {min(cycles)}")
print(f"release_cycles_max = {max(cycles)}")
print(f"release_delay_min_ns = {min(delays) * 1e9:.4f}")
print(f"release_delay_max_ns = {max(delays) * 1e9:.4f}")
print(f"clear_after_edge_min_ps = {min(lags) * 1e12:.1f}")
print(f"clear_before_edge_min_ps = {min(leads) * 1e12:.1f}")
