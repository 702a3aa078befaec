#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco_post.py : band range, overlap and step of the oscillator table
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dhow import table, tuning  # noqa: E402

rows = table.read_table(Path(os.environ["SIGNOFF_DIR"]) / "vco_table.dat")
for name in ("margin_ns", "steps"):
    if name not in rows:
        sys.exit(f"vco_table.dat has no column {name}")
tuning.check_windows(rows["margin_ns"], rows["steps"])

figures = tuning.band_figures(rows["band"], rows["vctrl"], rows["freq"])
for name in ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "step_max_pct"):
    print(f"{name} = {figures[name]:.4f}")
