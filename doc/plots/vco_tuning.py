#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco_tuning.py : tuning curves of selected bands from a vco table
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dhow import table  # noqa: E402

BANDS = (0, 8, 16, 24, 32, 40, 48, 56, 63)

parser = argparse.ArgumentParser()
parser.add_argument("table", help="vco_table.dat from a vco bench run")
parser.add_argument("png", help="image to write")
parser.add_argument("--title", default="")
arguments = parser.parse_args()

rows = table.read_table(arguments.table)
figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=120)

# one line a band
for code in BANDS:
    chosen = rows["band"] == code
    volts = rows["vctrl"][chosen]
    order = volts.argsort()
    axes.plot(volts[order], rows["freq"][chosen][order] / 1e6, marker="o",
              markersize=3, linewidth=1, label=str(code))

# target range
for limit in (640, 800):
    axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")

axes.set_xlabel("vctrl (V)")
axes.set_ylabel("frequency (MHz)")
axes.set_title(arguments.title, fontsize=9)
axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=3, loc="upper left")
axes.grid(linewidth=0.3)
figure.tight_layout()
figure.savefig(arguments.png)
