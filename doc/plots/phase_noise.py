#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phase_noise.py : output phase noise by source from a budget table
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhow import table  # noqa: E402

LINES = (
    ("total",     "total",            "black",   "-"),
    ("ring",      "ring",             "C0",      "-"),
    ("bias",      "bias (ibias_vco)", "C1",      "-"),
    ("modulator", "modulator",        "C2",      "-"),
    ("pump",      "pump",             "C3",      "-"),
    ("filter",    "R1 and R3",        "C4",      "-"),
    ("reference", "reference, PFD",   "C5",      "-"),
    ("ring_free", "ring, open loop",  "C0",      ":"),
)

parser = argparse.ArgumentParser()
parser.add_argument("table", help="spectra table of model/jitter_budget.py --table")
parser.add_argument("png", help="image to write")
parser.add_argument("--title", default="")
parser.add_argument("--run", required=True, help='the run whose model.params made the table, e.g. "clean CI run of 85c4eed"')
arguments = parser.parse_args()

rows = table.read_table(arguments.table)
figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)

# one line a source
for column, label, colour, style in LINES:
    axes.semilogx(rows["freq"], rows[column], color=colour, linestyle=style,
                  linewidth=1.4 if column == "total" else 0.9, label=label)

axes.set_xlim(rows["freq"][0], rows["freq"][-1])
axes.set_ylim(-170, -40)
axes.set_xlabel("offset frequency (Hz)")
axes.set_ylabel("phase noise (dBc/Hz)")
axes.set_title("\n".join(filter(None, (arguments.title, arguments.run))), fontsize=9)
axes.legend(fontsize=6, ncol=2, loc="upper right")
axes.grid(linewidth=0.3, which="both")
figure.tight_layout()
figure.savefig(arguments.png)
