# ---------------------------------------------------------------------------
# tail_noise.py : relative noise of the ring's tail current, vco_vi and tails
# ---------------------------------------------------------------------------
# Runs the ring-current half of benches/ring_noise.sp (vco_vi from a
# noiseless 50 uA, the three stages' tails held at their mean drain voltages)
# at each corner point given, and prints the tail current's relative noise
# at 100 kHz, 1 MHz and 2 MHz, the tail currents and K' of the current, with
# the change against the ring bias of commit 70c44d1 (REFERENCE below, the
# same bench run on that commit's netlist).
#
#     python3 benches/tail_noise.py --folder build/tail_noise [tt:27 ss:125 ...]
#
# The cells come from build/netlist (make netlists); one ngspice run a point,
# one thread a run, the points side by side.

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
# benches/model.py would hide the model folder, so the bench folder leaves the path
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]

from model.jitter_budget import (VCTRL_STEP, BudgetError, Runner, kprime_of_current, own_files,  # noqa: E402
                                 probe_cells, read_spectrum, tail_currents)

POINTS = {"tt:27": ("typical", 27, 1.80), "ss:125": ("slow", 125, 1.71), "ss:-40": ("slow", -40, 1.71),
          "ff:-40": ("fast", -40, 1.89), "ff:125": ("fast", 125, 1.89)}
FREQS = (1e5, 1e6, 2e6)
VCTRL = 0.85
TAIL_P, TAIL_N = 1.4, 0.3               # mean tail drain voltages of the ring at 720 MHz, typical

# Relative noise in dB re 1/Hz at 100 kHz, 1 MHz and 2 MHz, from this bench on the ring bias of 70c44d1.
REFERENCE = {"tt:27": (-121.3, -129.2, -131.4), "ss:125": (-123.0, -130.6, -132.6), "ss:-40": (-120.5, -128.6, -130.9),
             "ff:-40": (-120.1, -128.2, -130.4), "ff:125": (-122.4, -130.1, -132.1)}


def control():
    lines = [".control", "set wr_singlescale", "op",
             "let gain_p = 0.5 / i(vtpq)", "let gain_n = 0.5 / i(vtnq)",
             "alter erpq gain = $&gain_p", "alter ernq gain = $&gain_n",
             "let tail_p_mid = i(vtpq)", "let tail_n_mid = i(vtnq)", "print tail_p_mid tail_n_mid"]
    for sign, label in ((1, "high"), (-1, "low")):
        lines += [f"alter vctl dc = {VCTRL + sign * VCTRL_STEP:.6g}", "op",
                  f"let tail_p_{label} = i(vtpq)", f"let tail_n_{label} = i(vtnq)", f"print tail_p_{label} tail_n_{label}"]
    lines += [f"alter vctl dc = {VCTRL:.6g}", "noise v(relq) vin dec 20 10k 10meg", "setplot previous",
              "wrdata tail_rel.dat onoise_spectrum", ".endc"]
    return "\n".join(lines)


def figures(text, spectrum):
    """Tail currents, K' of the current and the relative noise in dB at FREQS, from the log and the spectrum."""
    tails = {key: abs(value) for key, value in tail_currents(text, "tail_noise").items()}
    kprime = kprime_of_current(tails)
    freq, psd = spectrum
    if freq[0] > FREQS[0] or freq[-1] < FREQS[-1]:
        raise BudgetError("the noise sweep does not span 100 kHz to 2 MHz")
    rel_db = [10 * math.log10(float(np.interp(math.log(f), np.log(freq), psd))) for f in FREQS]
    return {"tail_p_ua": tails["p", "mid"] * 1e6, "tail_n_ua": tails["n", "mid"] * 1e6, "kprime_per_v": kprime, "rel_db": rel_db}


def run_point(folder, name):
    corner, temp, vdd = POINTS[name]
    here = folder / name.replace(":", "_")
    here.mkdir(parents=True, exist_ok=True)
    header, netlist = own_files(here, corner, temp, vdd)
    runner = Runner(header, netlist, here, vdd, corner)
    cells = probe_cells(runner.netlist.read_text(), (ROOT / "spice" / "vco.spice").read_text())
    settings = {"vctrl": VCTRL, "band": 22, "tail_p": TAIL_P, "tail_n": TAIL_N}
    text = runner.run("tail_noise", runner.deck("tail_noise", "ring_noise.sp", settings, cells, control()))
    return figures(text, read_spectrum(here / "tail_rel.dat"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="*", default=list(POINTS), help=f"corner points, of {', '.join(POINTS)}")
    parser.add_argument("--folder", default="build/tail_noise")
    parser.add_argument("--jobs", type=int, default=5)
    arguments = parser.parse_args()
    unknown = [name for name in arguments.points if name not in POINTS]
    if unknown:
        raise BudgetError(f"unknown corner points {unknown}")
    folder = Path(arguments.folder).resolve()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(zip(arguments.points, pool.map(lambda name: run_point(folder, name), arguments.points)))
    print("point     tail_p_uA tail_n_uA  K'/V   rel dB/Hz 100k   1M     2M   change dB 100k  1M    2M")
    for name, found in results.items():
        change = [now - was for now, was in zip(found["rel_db"], REFERENCE[name])]
        print(f"{name:8s} {found['tail_p_ua']:9.1f} {found['tail_n_ua']:9.1f} {found['kprime_per_v']:6.3f}  "
              + " ".join(f"{value:7.1f}" for value in found["rel_db"]) + "   "
              + " ".join(f"{value:6.1f}" for value in change))


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
