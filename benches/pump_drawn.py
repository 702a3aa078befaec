#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pump_drawn.py : pump mismatch on the bias block's equivalent
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]

from benches import blockruns  # noqa: E402
from benches.blockruns import BenchError  # noqa: E402
from dhow import MeasureError, pump, table  # noqa: E402

# ---------------------------------------------------------------------------
# Bias feed by corner
# ---------------------------------------------------------------------------
# The bias block's ibias_cp output (build/netlist/bias.spice, nominal devices,
# ibias_vco and ibias_cmp loaded as in benches/pump.sp) into the pump's ibias
# pin, vcp at 0.85 V: its current and the pin's voltage at the operating
# point, and its output resistance from the slope 20 mV either side of it.
# .ac at 0.01 to 10 Hz gives the same resistance within 0.1 %.

BIAS = {
    #           process  vdd   temp  res     amps       volts    ohms
    "typical": ("tt",   1.80,  27,  "typ",  16.001e-6, 0.7793,  41.8e6),
    "slow":    ("ss",   1.71, 125,  "high", 13.830e-6, 0.7205,  44.6e6),
    "fast":    ("ff",   1.89, -40,  "low",  18.427e-6, 0.8168,  41.1e6),
}

VCP_MID   = 0.85
VCP_EDGE  = 0.35                        # sweep ends from the rails
VCP_RANGE = (0.4, 1.3)
TABLE     = "pump_currents.dat"


def bias_feed(corner, process, vdd, temp, res):
    """Norton current and resistance (from vdd into ibias) of the bias output at a corner it was measured at."""
    if corner not in BIAS:
        raise BenchError(f"no bias feed is measured for corner {corner!r}, only for {', '.join(BIAS)}")
    known_process, known_vdd, known_temp, known_res, amps, volts, ohms = BIAS[corner]
    asked = (process, float(vdd), float(temp), res or known_res)
    if asked[0] != known_process or abs(asked[1] - known_vdd) > 1e-6 or abs(asked[2] - known_temp) > 1e-6 or asked[3] != known_res:
        raise BenchError(f"corner {corner} is {asked[0]} {asked[1]:g} V {asked[2]:g} C res {asked[3]}, but its bias feed "
                         f"was measured at {known_process} {known_vdd:g} V {known_temp:g} C res {known_res}")
    return amps - (known_vdd - volts) / ohms, ohms


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The drivers' inputs with the UP switch alone on, then the DN switch alone
UP_ALONE = "alter vupin dc = $high\nalter vupbin dc = 0\nalter vdnin dc = 0\nalter vdnbin dc = $high"
DN_ALONE = "alter vupin dc = 0\nalter vupbin dc = $high\nalter vdnin dc = $high\nalter vdnbin dc = 0"
UP_ALONE_INDENTED = "\n".join("  " + line for line in UP_ALONE.split("\n"))
DN_ALONE_INDENTED = "\n".join("  " + line for line in DN_ALONE.split("\n"))

def deck(common, amps, ohms):
    return f"""{common}

vdd   vdd   0 {{vdd}}
vdda  vdda  0 {{vdd}}

* Bias feed
ifeed vdd ibias dc {amps:.6e}
rfeed vdd ibias {ohms:.6e}

* Logic drivers
vupin  upin  0 0
vupbin upbin 0 {{vdd}}
vdnin  dnin  0 0
vdnbin dnbin 0 {{vdd}}
vt5    t5in  0 0
vt4    t4in  0 0
vt3    t3in  0 0
vt2    t2in  0 0
vt1    t1in  0 0
vt0    t0in  0 0
venin  enin  0 {{vdd}}

xbu   upin  0 0 vdd vdd up    sky130_fd_sc_hd__buf_2
xbub  upbin 0 0 vdd vdd upb   sky130_fd_sc_hd__buf_2
xbd   dnin  0 0 vdd vdd dn    sky130_fd_sc_hd__buf_2
xbdb  dnbin 0 0 vdd vdd dnb   sky130_fd_sc_hd__buf_2
xbt5  t5in  0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbt4  t4in  0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3  t3in  0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2  t2in  0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1  t1in  0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0  t0in  0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xben  enin  0 0 vdd vdd en    sky130_fd_sc_hd__buf_1

* Pump into a held output
x1    up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias vcp vdda 0 chargepump
vcp   vcp   0 {VCP_MID}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let supply = v(vdd)
set high = $&supply

* Trim search at {VCP_MID} V, most significant bit first
set code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $high

{UP_ALONE_INDENTED}
  op
  let source = abs(i(vcp))
  set upplot = $curplot

{DN_ALONE_INDENTED}
  op
  let excess = abs(i(vcp)) - {{$upplot}}.source

  if excess > 0
    alter vt$bit dc = 0
  else
    let weight = $code + 2^$bit
    set code = $&weight
  end
end

* Trimmed currents at {VCP_MID} V
{UP_ALONE}
op
let source = abs(i(vcp))
set upplot = $curplot

{DN_ALONE}
op
let sink = abs(i(vcp))
let source = {{$upplot}}.source
let trim_code = $code
let icp_ua = 1e6 * source
let mismatch_mid_pct = 100 * abs(source - sink) / ((source + sink) / 2)
print trim_code icp_ua mismatch_mid_pct

* Sweeps from {VCP_EDGE} V to vdd - {VCP_EDGE} V in 50 mV steps, UP alone then DN alone
let top = v(vdd) - {VCP_EDGE}
set top = $&top
{UP_ALONE}
dc vcp {VCP_EDGE} $top 0.05
let iup = abs(i(vcp))
set upplot = $curplot

{DN_ALONE}
dc vcp {VCP_EDGE} $top 0.05
let idn = abs(i(vcp))
let iup = {{$upplot}}.iup
let vcp = v(vcp)
setscale vcp
wrdata {TABLE} iup idn
.endc"""


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def measure(place):
    amps, ohms = bias_feed(place.corner, place.process, place.vdd, place.temp, os.environ.get("SIGNOFF_RES"))
    (place.folder / TABLE).unlink(missing_ok=True)
    text = blockruns.run_ngspice(place, "pump_drawn", deck(place.common(levels=()), amps, ohms))
    currents = table.read_table(place.folder / TABLE)
    figures = {name: blockruns.printed(text, name) for name in ("trim_code", "icp_ua", "mismatch_mid_pct")}
    figures["mismatch_max_pct"] = pump.mismatch_max_pct(currents["vcp"], currents["iup"], currents["idn"], *VCP_RANGE)
    return figures


def main():
    parser = argparse.ArgumentParser(description="pump mismatch on the bias block's equivalent, outside signoff")
    parser.add_argument("--folder", default="build/pump_drawn")
    parser.add_argument("--corner", default="typical", choices=sorted(BIAS))
    arguments = parser.parse_args()

    # An unknown corner gets typical's defaults here and fails in bias_feed
    corner = os.environ.get("SIGNOFF_CORNER") or arguments.corner
    _, vdd, temp, *_ = BIAS.get(corner, BIAS["typical"])
    try:
        place = blockruns.Corner(arguments.folder, corner, vdd, temp)
        figures = measure(place)
    except (BenchError, MeasureError, OSError) as error:
        print(f"pump_drawn: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"icp_ua = {figures['icp_ua']:.4f}")
    print(f"mismatch_mid_pct = {figures['mismatch_mid_pct']:.4f}")
    print(f"mismatch_max_pct = {figures['mismatch_max_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
