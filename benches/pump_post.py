#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pump_post.py : worst UP/DN mismatch of the pump sweep
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dhow import pump, table  # noqa: E402

currents = table.read_table(Path(os.environ["SIGNOFF_DIR"]) / "pump_currents.dat")
worst = pump.mismatch_max_pct(currents["vcp"], currents["iup"], currents["idn"], vmin=0.4, vmax=1.3)
print(f"mismatch_max_pct = {worst:.4f}")
