# ---------------------------------------------------------------------------
# pump.py : charge-pump current mismatch over the output range
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_number, as_vector

# Sweep ends match within 1 mV
VOLTS_MATCH = 1e-3


def mismatch_max_pct(vout, iup, idn, vmin=0.4, vmax=1.3):
    vout = as_vector(vout, "vout")
    iup = as_vector(iup, "iup")
    idn = as_vector(idn, "idn")
    vmin = as_number(vmin, "vmin")
    vmax = as_number(vmax, "vmax")
    if not vout.size == iup.size == idn.size:
        raise MeasureError(f"vout, iup and idn have {vout.size}, {iup.size} "
                           f"and {idn.size} values")
    if not vmin < vmax:
        raise MeasureError("vmin is not below vmax")
    if vout.min() > vmin + VOLTS_MATCH or vout.max() < vmax - VOLTS_MATCH:
        raise MeasureError(f"sweep covers {vout.min():g} to {vout.max():g} V, "
                           f"not {vmin:g} to {vmax:g} V")

    inside = (vout >= vmin - VOLTS_MATCH) & (vout <= vmax + VOLTS_MATCH)
    up, down = iup[inside], idn[inside]

    # Currents are magnitudes. A signed sink current is not folded back, so
    # that a reversed current shows as a large mismatch rather than none.
    mean = 0.5 * (np.abs(up) + np.abs(down))
    if np.any(mean == 0):
        raise MeasureError("both currents are zero at a point of the sweep")
    return float(np.max(np.abs(up - down) / mean * 100))
