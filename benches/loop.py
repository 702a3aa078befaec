#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : closed-loop bench, presets from this corner's block runs
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns  # noqa: E402
from benches.blockruns import BenchError, pump_balance, run_ngspice  # noqa: E402
from dhow import MeasureError, edges, loop, raw  # noqa: E402

# ---------------------------------------------------------------------------
# Operating point and run lengths
# ---------------------------------------------------------------------------

REF_HZ          = 50e6
INT_RATIO       = 14
FRAC            = 26214                 # 0.4 of 2^16
N_MEAN          = INT_RATIO + FRAC / 65536
TARGET_HZ       = REF_HZ * N_MEAN
STEPS           = 50                    # time steps an oscillator cycle
SETTLE_STEP     = 250e-12               # largest step where no oscillator runs (doc/notes/loop_settle_step.rst)
PHASE_ERROR     = 2e-9                  # first comparison, fb late, less the modulator phase
CHECK_ERROR     = 0.5e-9                # the same, for the short run on transistors
CHECK_CYCLES    = 10
FINAL_CYCLES    = 128
RATIO_LATENCY   = 1                     # the ratio asked in fb period k sets period k + 1
RELEASE         = 20e-9                 # divider and modulator leave reset
REF_STEP        = 8e-9                  # the start runs' one reference edge
VREF_TOLERANCE  = 0.02                  # vref in a loop run against the bias block's own run

BAND_VCTRL      = 0.85
BAND_PROBES     = (4, 32, 60)
VCTRL_PROBES    = (0.75, 0.95)
FIT_SPAN        = 0.1                   # fitted oscillator points, volts either side of the preset
FIT_NEAR        = 0.04                  # and nearer points, so the slope at lock is local
FIT_SPACING     = 0.015                 # a preset this far from the first guess reruns the pump there

LOOP_US         = 7.0
STEP_RATIO      = 14.5                  # the frequency step, as the ratio it would need
STEP_EDGE       = 50                    # reference cycles in lock before the period steps
STEP_US         = 5.0
STEP_BAND       = 0.1                   # settling band, relative to the step or its peak
STEP_FINAL      = 64

CAL_FIRST       = (-6, 6)               # first calibration runs, codes about the balance that loop_settle predicts
CAL_SIGN_OFFSET = 4                     # then the pair this far either side of the measured balance, which calibration_sign judges
CAL_AVERAGE_US  = 1.0                   # the averaging filter's time constant, counted into the decisions' window
CAL_ZERO_US     = 1.0                   # comparator auto-zero, both averages preset on UP
CAL_SETTLE_US   = 3.0                   # difference of the averages settles after zero falls
CAL_STROBES     = 16
CAL_SPACING     = 25                    # reference cycles between decisions, past the loop's phase wander
NGSPICE_AT_ONCE = 3

LOGIC_RESET     = 2e-9                  # rst_n of the logic rises
LOGIC_REF_FIRST = 5e-9                  # the reference runs from here, so the logic can release the loop
LOGIC_CTRL      = "16'h0035"            # enable, frac_en, band_force, trim_force

SPICE_FILES     = ["spice/vco.spice", "spice/divider.spice", "spice/pll.spice"]
BEHAVIOURAL     = ROOT / "spice" / "behavioural"
COSIM_OBJECT    = ROOT / "build" / "cosim" / "mash"

# The blocks that the settling run replaces by the fitted oscillator and counter.
SETTLE_REPLACED = ("xvco ", "xdiv ", "xout ", "cw_fvco ")


# ---------------------------------------------------------------------------
# Corner context
# ---------------------------------------------------------------------------

class Context:
    def __init__(self, arguments):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", arguments.vdd))
        self.corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
        # models and cells from signoff, or outside it as the model bench makes them
        place = blockruns.Corner(self.folder, self.corner, self.vdd, float(os.environ.get("SIGNOFF_TEMP") or arguments.temp))
        self.header = str(place.header)
        self.behavioural = [name for name in arguments.behavioural.split(",") if name]
        self.netlist = self._cells(Path(place.netlist))
        self.oscillator_runs = {}

    def _cells(self, netlist):
        """The cells as simulated: the netlist less any cell swapped for its behavioural model."""
        text = netlist.read_text()
        for name in self.behavioural:
            if name in [Path(spice).stem for spice in SPICE_FILES]:
                continue
            model = BEHAVIOURAL / f"{name}.spice"
            if not model.exists():
                raise BenchError(f"no behavioural model {model}")
            text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
            text += "\n" + model.read_text()
        path = self.folder / "cells_used.spice"
        path.write_text(text)
        return path

    def common(self, top=None):
        """Models, cells and the levels above them; a settling run's top stands alone."""
        includes = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if top:
            return "\n".join(includes + [f'.include "{top}"'])
        for name in SPICE_FILES:
            path = BEHAVIOURAL / Path(name).name if Path(name).stem in self.behavioural else ROOT / name
            includes.append(f'.include "{path}"')
        return "\n".join(includes)


def levels(prefix, code, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in reversed(range(width)))


# ---------------------------------------------------------------------------
# Block runs: band and control voltage
# ---------------------------------------------------------------------------

def oscillator_deck(context, points):
    """Bias, oscillator, divider at the integer ratio and output buffer, as in the loop, one
    transient a point."""
    step = 1 / TARGET_HZ / STEPS
    sweep = []
    for band, vctrl in points:
        # The upper bands run near 285 MHz at slow and 125 C, so their window is longer.
        stop = 25e-9 + 26 / 450e6 if band < 32 else 30e-9 + 26 / 200e6
        sweep += [f"alter vband{bit} dc = {context.vdd * ((band >> bit) & 1)}" for bit in range(6)]
        sweep += [f"alter vctl dc = {vctrl:.4f}",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"meas tran tstart when v(fvco)={context.vdd / 2} rise=8",
                  f"meas tran tend   when v(fvco)={context.vdd / 2} rise=24",
                  "let frequency = 16/(tend-tstart)",
                  "print frequency",
                  "destroy all"]
    sweep_text = "\n".join(sweep)
    band, vctrl = points[0]
    return f"""{context.common()}
vdd vdd 0 {context.vdd}
ven en 0 {context.vdd}
vring ring_en 0 pwl(0 0 1n 0 1.05n {context.vdd})
vctl vctrl 0 {vctrl}
{levels("band", band, 6, context.vdd)}
{levels("ratio", INT_RATIO, 5, context.vdd)}
vrst rst 0 0
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xvco vctrl ring_en ibias_vco band5 band4 band3 band2 band1 band0 fvco vdd 0 vco
xdiv fvco ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd 0 divider
xout fvco en clk_out vdd 0 outbuf
cload clk_out 0 200f
cw_fvco fvco 0 20f
xcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.option method=trap
.control
set num_threads=1
{sweep_text}
.endc"""


def point_key(band, vctrl):
    return band, round(vctrl, 4)


def oscillator_run(context, name, points):
    text = run_ngspice(context, name, oscillator_deck(context, points))
    values = re.findall(r"(?m)^frequency\s*=\s*(\S+)", text)
    if len(values) != len(points):
        raise BenchError(f"{name}: {len(values)} frequencies for {len(points)} oscillator points")
    for (band, vctrl), value in zip(points, values):
        if not np.isfinite(float(value)) or float(value) <= 0:
            raise BenchError(f"{name}: the oscillator did not run at band {band}, vctrl {vctrl:.3f} V")
        context.oscillator_runs[point_key(band, vctrl)] = float(value)


def oscillator_jobs(context, decks):
    """One deck for each list of points, sweeping them in turn; points already run are left out."""
    jobs = {}
    for points in decks:
        points = [point for point in points if point_key(*point) not in context.oscillator_runs]
        if points:
            band, vctrl = points[0]
            name = f"vco_b{band}_v{vctrl:.4f}"
            jobs[name] = (oscillator_run, context, name, points)
    return jobs


def frequency_at(context, band, vctrl):
    return context.oscillator_runs[point_key(band, vctrl)]


def band_bracket(context):
    """The first code at or below the target (a higher code is slower) and the one before it,
    once both are known."""
    known = {band: hertz for (band, volts), hertz in context.oscillator_runs.items() if volts == BAND_VCTRL}
    if known.get(0, 0) and known[0] <= TARGET_HZ:
        return [0]
    if known.get(63, 0) > TARGET_HZ:
        return [62, 63] if 62 in known else None
    for band in range(1, 64):
        if band in known and band - 1 in known and known[band] <= TARGET_HZ < known[band - 1]:
            return [band - 1, band]
    return None


def band_guess(context):
    """The period is close to linear in the code, so a fit through the nearest points places it."""
    known = sorted((band, 1 / hertz) for (band, volts), hertz in context.oscillator_runs.items() if volts == BAND_VCTRL)
    known.sort(key=lambda point: abs(point[1] * TARGET_HZ - 1))
    codes, periods = zip(*sorted(known[:3]))
    fit = np.polyfit(periods, codes, min(2, len(codes) - 1))
    return int(np.clip(np.rint(np.polyval(fit, 1 / TARGET_HZ)), 0, 63))


def find_band(context):
    parallel(oscillator_jobs(context, [[(band, BAND_VCTRL)] for band in BAND_PROBES]))
    for _ in range(4):
        bracket = band_bracket(context)
        if bracket:
            return min(bracket, key=lambda band: abs(frequency_at(context, band, BAND_VCTRL) - TARGET_HZ))
        guess = band_guess(context)
        codes = sorted({int(np.clip(guess + offset, 0, 63)) for offset in (-1, 0, 1)})
        jobs = oscillator_jobs(context, [[(band, BAND_VCTRL)] for band in codes])
        if not jobs:
            codes = [band for band in range(64) if point_key(band, BAND_VCTRL) not in context.oscillator_runs]
            jobs = oscillator_jobs(context, [[(band, BAND_VCTRL)] for band in codes[:NGSPICE_AT_ONCE]])
        parallel(jobs)
    raise BenchError("the band search found no code either side of the target")


def vctrl_guess(context, band):
    points = sorted((volts, hertz) for (code, volts), hertz in context.oscillator_runs.items() if code == band)
    points.sort(key=lambda point: abs(point[1] / TARGET_HZ - 1))
    volts, hertz = zip(*points[:3])
    fit = np.polyfit(hertz, volts, min(2, len(volts) - 1))
    return float(np.clip(np.polyval(fit, TARGET_HZ), 0.4, 1.3))


def table_preset(path):
    """Band and control voltage for the target from the ring table of this corner's model flow,
    by the model's own band search. The oscillator runs then start at their final turn."""
    spec = importlib.util.spec_from_file_location("loop_linear", ROOT / "model" / "loop_linear.py")
    loop_linear = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop_linear)
    try:
        band, vctrl, _ = loop_linear.lock_point(loop_linear.read_params(path), N_MEAN)
    except (loop_linear.ParamsError, OSError, ValueError) as error:
        raise BenchError(f"the model flow's ring table gives no preset: {error}") from error
    return band, vctrl


def band_fit(context, band, first):
    """The quadratic through this band's runs within FIT_SPAN of first, and its voltage for the target."""
    points = sorted((volts, hertz) for (code, volts), hertz in context.oscillator_runs.items()
                    if code == band and abs(volts - first) <= FIT_SPAN + 1e-6)
    try:
        return loop.tuning_fit(*zip(*points), TARGET_HZ)
    except MeasureError as error:
        raise BenchError(f"band {band} about {first:.4f} V: {error}") from error


def find_vctrl(context, band, guess=None):
    """Control voltage for the target from a quadratic through runs at this band, 0.04 and 0.1 V
    either side of a first guess, which comes from two probes or from the model's ring table.
    The measure spreads by about 0.15 % from run to run, so no single run sets the preset. The
    pump and bias runs share the same turns."""
    jobs = {"bias": (bias_nodes, context)}
    if guess is None:
        jobs.update(oscillator_jobs(context, [[(band, volts)] for volts in VCTRL_PROBES]))
        context.bias_nodes, context.vref = parallel(jobs)["bias"]
        jobs = {}
        guess = vctrl_guess(context, band)

    first = round(float(np.clip(guess, 0.4 + FIT_SPAN, 1.3 - FIT_SPAN)), 4)
    for _ in range(3):
        spread = [first + offset for offset in (-FIT_SPAN, -FIT_NEAR, 0, FIT_NEAR, FIT_SPAN)]
        jobs.update(oscillator_jobs(context, [[(band, round(volts, 4))] for volts in spread]))
        jobs["pump"] = (find_trim, context, first)
        found = parallel(jobs)
        jobs = {}
        if "bias" in found:
            context.bias_nodes, context.vref = found["bias"]
        pump = found["pump"]
        try:
            vctrl, coefficients, residual = band_fit(context, band, first)
        except BenchError:
            # the target lies outside this span, so the next one is centred where the line through it points
            low, high = frequency_at(context, band, round(first - FIT_SPAN, 4)), frequency_at(context, band, round(first + FIT_SPAN, 4))
            if high <= low:
                raise
            first = round(float(np.clip(first + (TARGET_HZ - (low + high) / 2) * 2 * FIT_SPAN / (high - low),
                                        0.4 + FIT_SPAN, 1.3 - FIT_SPAN)), 4)
            continue
        vctrl = round(vctrl, 4)
        if abs(vctrl - first) > FIT_SPACING:
            # the pump's currents follow vcp, so they are run again at the preset, with one more point
            jobs = oscillator_jobs(context, [[(band, vctrl)]])
            jobs["pump"] = (find_trim, context, vctrl)
            pump = parallel(jobs)["pump"]
            vctrl, coefficients, residual = band_fit(context, band, first)
            vctrl = round(vctrl, 4)
        context.fit_residual = residual
        fitted = [(volts, float(np.polyval(coefficients, volts))) for volts in sorted({round(first + offset, 4)
                  for offset in (-FIT_SPAN, -FIT_NEAR, FIT_NEAR, FIT_SPAN)} | {vctrl})]
        return vctrl, fitted, pump
    raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e6:.1f} MHz within three spans of {2 * FIT_SPAN:g} V")


# ---------------------------------------------------------------------------
# Block run: pump balance
# ---------------------------------------------------------------------------

def find_trim(context, vcp):
    """Every trim code at the control voltage, and the code of least DC mismatch."""
    iup, idn = pump_balance(context, context.common(), vcp, "pump_balance")
    return int(np.argmin(np.abs(iup - idn))), iup, idn


# ---------------------------------------------------------------------------
# Block run: bias operating point
# ---------------------------------------------------------------------------

def bias_nodes(context):
    """The bias block's own node voltages with diode loads. The whole loop's operating point can
    settle in a state with the bandgap core off, so these are given to it as .nodeset."""
    text = run_ngspice(context, "bias_point", f"""{context.common()}
vdd vdd 0 {context.vdd}
ven en 0 {context.vdd}
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
set num_threads=1
op
print all
.endc""")
    found = {name: float(value) for name, value in re.findall(r"(?m)^xbias\.([\w.]+)\s*=\s*(\S+)", text)}
    vref = re.findall(r"(?m)^vref\s*=\s*(\S+)", text)
    if not found or len(vref) != 1:
        raise BenchError("the bias operating point run printed no node of the bias block, or no vref")
    return found, float(vref[0])


# ---------------------------------------------------------------------------
# Settling run: oscillator and divider fitted to the block runs
# ---------------------------------------------------------------------------

def settle_top(context, points):
    """pll.spice with the oscillator, divider and output buffer replaced by the fitted model."""
    volts, hertz = zip(*sorted(dict(points).items()))
    if len(volts) < 3 or np.any(np.diff(hertz) <= 0):
        raise BenchError(f"the oscillator's fitted points do not rise with vctrl: {points}")
    model = f"""
.subckt osc_divider vctrl en ibias ratio4 ratio3 ratio2 ratio1 ratio0 rst out vdd vss
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
aosc vctrl clock osc_fit
ain [rst ratio4 ratio3 ratio2 ratio1 ratio0] [clear n4 n3 n2 n1 n0] osc_in
xcount clock clear n4 n3 n2 n1 n0 pulse divider_counter
aout [pulse] [out] osc_out
.model osc_fit d_osc cntl_array=[{" ".join(f"{v:.5f}" for v in volts)}] freq_array=[{" ".join(f"{f:.6e}" for f in hertz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.model osc_in  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model osc_out dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
.ends osc_divider
"""
    kept = [line for line in (ROOT / "spice" / "pll.spice").read_text().splitlines() if not line.startswith(SETTLE_REPLACED)]
    if len(kept) != len((ROOT / "spice" / "pll.spice").read_text().splitlines()) - len(SETTLE_REPLACED):
        raise BenchError("pll.spice no longer has the oscillator, divider and output buffer lines that the settling run replaces")
    index = kept.index(".ends pll")
    kept[index:index] = ["xosc vctrl vco_on ibias_vco r4 r3 r2 r1 r0 div_clr fb vdd vss osc_divider", "rclk clk_out vss 1meg"]
    path = context.folder / "pll_settle.spice"
    path.write_text("\n".join(kept) + "\n" + (BEHAVIOURAL / "divider.spice").read_text() + model)

    # The fitted oscillator's own control voltage for the target, so that its runs start with no
    # frequency error for the integral path to carry off slowly.
    return path, float(np.interp(TARGET_HZ, hertz, volts))


# ---------------------------------------------------------------------------
# Closed-loop deck
# ---------------------------------------------------------------------------

def filter_nodes(context):
    """The loop filter's own nets, which are preset to the control voltage."""
    body = re.search(r"(?ims)^\.subckt\s+loopfilter\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", Path(context.netlist).read_text())
    if not body:
        raise BenchError("the netlist has no loopfilter")
    nets = set()
    for line in body[4].replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrc":
            nets.update(word for word in words[1:3] if "=" not in word)
    return sorted(nets - {"0", *body.group(1, 2, 3)})


def mash_block(vdd, integer, fraction):
    return f"""* modulator, cosimulated
amashin [fdiv div_rst] [dfdiv dreset] mash_in
.model mash_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=5p fall_delay=5p
ainv dreset drst_n mash_not
.model mash_not d_inverter rise_delay=1p fall_delay=1p
aone one mash_one
.model mash_one d_pullup
azero zero mash_zero
.model mash_zero d_pulldown
amash [dfdiv drst_n {integer} {fraction}] [q4 q3 q2 q1 q0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash"]
amashout [q4 q3 q2 q1 q0] [ratio4 ratio3 ratio2 ratio1 ratio0] mash_out
.model mash_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p
"""


def logic_block(vdd, logic):
    """pll_logic from its preset registers. It releases the PFD and the divider and drives the
    ratio, and its lock detector reads the transistors' UP and DN. Bias, pump and ring enables
    and the codes stay on the bench's sources at the levels of those registers, so that the
    operating point keeps the bias block on."""
    register = " ".join(["zero"] * 22)
    return f"""* control logic, cosimulated
vrstn rst_n 0 pwl(0 0 {LOGIC_RESET:.4e} 0 {LOGIC_RESET + 50e-12:.4e} {vdd})
alogicin [ref_clk rst_n fdiv up_mon dn_mon cal_out] [dref drst_n dfdiv dup ddn dcal] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=5p fall_delay=5p
azero zero logic_zero
.model logic_zero d_pulldown
alogic [dref drst_n zero {register} dfdiv dup ddn dcal]
+ [l_bias l_pump l_vco l_preset dpfd_rst ddiv_rst l_out l_b5 l_b4 l_b3 l_b2 l_b1 l_b0
+  l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 q4 q3 q2 q1 q0 l_chop l_zero l_az l_clk dlocked] logic
.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]
aratio [q4 q3 q2 q1 q0 dlocked] [ratio4 ratio3 ratio2 ratio1 ratio0 locked] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p
ahold [dpfd_rst ddiv_rst] [pfd_rst div_rst] logic_hold
.model logic_hold dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p
"""


def reference_wave(vdd, edges_at, digits=6):
    """A reference of given rising edges, each period high for its first half. Its times keep
    digits after the point, 6 resolving 1 ps up to 10 us."""
    points = ["0 0"]
    for start, end in zip(edges_at[:-1], edges_at[1:]):
        middle = 0.5 * (start + end)
        points += [f"{start:.{digits}e} 0", f"{start + 60e-12:.{digits}e} {vdd}", f"{middle:.{digits}e} {vdd}",
                   f"{middle + 60e-12:.{digits}e} 0"]
    return "vrefsrc refsrc 0 pwl(" + "\n+ ".join(points) + ")"


def loop_deck(context, name, trim, vctrl, ref_first, stop, top=None, cal=None, ref_edges=None, averages=None, probes_added="",
              logic=None, controls=None, initial=None, largest_step=None, final_state=None, digits=6):
    """controls takes the place of the bench's enables, releases and digital block, initial (node to
    volts) that of the preset's .ic, and final_state names a file for the node voltages at the end.
    digits are those of the reference's times (reference_wave)."""
    vdd = context.vdd
    half = 0.5 / REF_HZ
    step = largest_step or (SETTLE_STEP if top else 1 / TARGET_HZ / STEPS)
    integer = " ".join("one" if (INT_RATIO >> bit) & 1 else "zero" for bit in reversed(range(5)))
    fraction = " ".join("one" if (FRAC >> bit) & 1 else "zero" for bit in reversed(range(16)))
    ics = " ".join(f"v(xpll.xfilter.{net})={vctrl:.5f}" for net in filter_nodes(context))
    if averages is not None:
        ics += f" v(xpll.avg_a)={averages:.6f} v(xpll.avg_b)={averages:.6f}"
    nodesets = " ".join(f"v(xpll.xbias.{name})={value:.6g}" for name, value in context.bias_nodes.items())
    if ref_first is None:
        # One step while the PFD is held in reset gives the reference buffer's delay.
        reference = f"vrefsrc refsrc 0 pwl(0 0 {REF_STEP:.4e} 0 {REF_STEP + 60e-12:.4e} {vdd})"
        pfd_release = REF_STEP + 5e-9
    elif ref_edges is not None:
        reference = reference_wave(vdd, ref_edges, digits)
        pfd_release = 5e-9
    else:
        reference = f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_first:.6e} 60p 60p {half - 60e-12:.6e} {2 * half:.6e})"
        pfd_release = 5e-9
    if averages is not None:
        cal = cal_timing(ref_first)
    if cal:
        az_end, strobe_first = cal
        calibration = f"""vchop cal_chop 0 0
vzero cal_zero 0 pwl(0 {vdd} {az_end:.6e} {vdd} {az_end + 100e-12:.6e} 0)
vaz   cal_az   0 pwl(0 {vdd} {az_end - 20e-9:.6e} {vdd} {az_end - 20e-9 + 100e-12:.6e} 0)
vclk  cal_clk  0 pulse(0 {vdd} {strobe_first:.6e} 60p 60p {2 * half - 60e-12:.6e} {CAL_SPACING * 2 * half:.6e})"""
    else:
        calibration = "vchop cal_chop 0 0\nvzero cal_zero 0 0\nvaz cal_az 0 0\nvclk cal_clk 0 0"
    probes = "v(xpll.ref_in) v(xpll.fb) v(xpll.r4) v(xpll.r3) v(xpll.r2) v(xpll.r1) v(xpll.r0) i(vdd) v(xpll.vctrl) v(xpll.vcp) v(xpll.vref)"
    probes += " v(xpll.decision) v(xpll.strobe)" if cal else ""
    probes += "" if top else " v(xpll.fvco)"
    probes += " " + probes_added if probes_added else ""
    if logic:
        releases, digital = "", logic_block(vdd, logic)
        probes += " v(locked) v(pfd_rst) v(div_rst)"
    else:
        releases = f"""vprst pfd_rst 0 pwl(0 {vdd} {pfd_release:.4e} {vdd} {pfd_release + 50e-12:.4e} 0)
vdrst div_rst 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 50e-12:.4e} 0)"""
        digital = mash_block(vdd, integer, fraction)
    enables = f"""vbias bias_en 0 {vdd}
vpump pump_en 0 {vdd}
vvco vco_en 0 pwl(0 0 1n 0 1.05n {vdd})
vpre preset_en 0 0
{releases}
vout out_en 0 {vdd}"""
    preset = f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vcp)={vctrl:.5f} {ics}"
    run = f"tran {step:.4g} {stop:.6e} 0 {step:.4g}"
    if controls is not None:
        enables, digital = "", controls
    if initial is not None:
        preset = "\n".join(f".ic v({node})={value:.6g}" for node, value in initial.items())
    if final_state is not None:
        # wrnodev writes the node voltages only while a run is stopped, so the run stops short of its end
        run = f"stop when time > {stop - 2 * step:.{digits}e}\n{run}\nwrnodev {final_state}"
    return f"""{context.common(top)}
vdd vdd 0 {vdd}
{reference}
rrefsrc refsrc ref_clk 100
{enables}
{levels("band", context.band, 6, vdd)}
{levels("trim", trim, 6, vdd)}
{calibration}
xpll ref_clk clk_out fdiv up_mon dn_mon cal_out bias_en pump_en vco_en preset_en pfd_rst div_rst out_en
+ band5 band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ ratio4 ratio3 ratio2 ratio1 ratio0 cal_chop cal_zero cal_az cal_clk vdd 0 pll
cload clk_out 0 200f
cw_mon1 up_mon 0 5f
cw_mon2 dn_mon 0 5f
cw_cal cal_out 0 5f

{digital}
{preset}
.nodeset {nodesets}
.option method=trap klu
.save {probes}
.control
set num_threads=1
set filetype=binary
{run}
write {name}.raw
.endc"""


LOGIC_BUILD = threading.Lock()


def logic_object(context, trim):
    """pll_logic compiled with this run's preset registers; ngspice lowers the case of its name."""
    with LOGIC_BUILD:
        return _logic_object(context, trim)


def _logic_object(context, trim):
    # Runs side by side share the object, so it is built once, under a lock, and renamed into place
    # only when complete.
    name = f"logic_b{context.band}_t{trim}"
    path = context.folder / name
    if not path.exists():
        package = ROOT / "rtl" / "pll_regs_pkg.sv"
        sources = [package] + sorted(set((ROOT / "rtl").glob("*.sv")) - {package}) + [ROOT / "benches" / "cosim" / "logic_cosim.sv"]
        partial = path.with_name(name + ".partial")
        registers = {"START_CLOSED": "1'b1", "CTRL_RESET": LOGIC_CTRL, "INT_RESET": INT_RATIO, "FRAC_RESET": FRAC,
                     "BAND_RESET": context.band, "TRIM_RESET": trim}
        done = subprocess.run(["iverilog", "-g2012", "-s", "logic_cosim", *[f"-Plogic_cosim.{key}={value}" for key, value in registers.items()],
                               "-o", str(partial), *map(str, sources)], capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed on the logic: {(done.stderr or done.stdout).strip()[:300]}")
        partial.replace(path)
    return name


def logic_edges(context, name, trim, vctrl, top=None):
    """With the logic, the reference runs from the start and the logic releases the divider and
    the PFD on its own edges. Returns the first fb edge, the reference buffer's delay and the
    source edges before the first comparison."""
    period = 1 / REF_HZ
    stop = LOGIC_REF_FIRST + 9 * period
    ahead = LOGIC_REF_FIRST + period * np.arange(12)
    run_ngspice(context, name, loop_deck(context, name, trim, vctrl, LOGIC_REF_FIRST, stop, top, ref_edges=ahead,
                                         logic=logic_object(context, trim)))
    waves = raw.read_raw(context.folder / f"{name}.raw")
    bias_held(context, waves, name, LOGIC_REF_FIRST)
    divider = edges.crossings(waves["time"], waves["v(div_rst)"], context.vdd / 2, "fall")
    pfd = edges.crossings(waves["time"], waves["v(pfd_rst)"], context.vdd / 2, "fall")
    if len(divider) != 1 or len(pfd) != 1:
        raise BenchError(f"{name}: the logic released the divider {len(divider)} and the PFD {len(pfd)} times, once each expected")
    # The divider's output rises as it leaves reset, before the PFD is released, so the first
    # comparison takes the fb edge after that release.
    found = edges.crossings(waves["time"], waves["v(xpll.fb)"], context.vdd / 2, "rise")
    found = found[found > pfd[0]]
    reference = edges.crossings(waves["time"], waves["v(xpll.ref_in)"], context.vdd / 2, "rise")
    if not len(found) or not len(reference):
        raise BenchError(f"{name}: no fb edge after the logic released the PFD, or no reference edge")
    delay = float(reference[0]) - (LOGIC_REF_FIRST + 30e-12)
    before = ahead[ahead + delay + 30e-12 < pfd[0]]
    return (float(found[0]), delay), list(before)


def first_edges(context, name, trim, vctrl, top=None):
    """The first fb edge after release, and the reference buffer's delay. The loop is open until then."""
    stop = RELEASE + (INT_RATIO + 6) / TARGET_HZ + 5e-9
    run_ngspice(context, name, loop_deck(context, name, trim, vctrl, None, stop, top))
    waves = raw.read_raw(context.folder / f"{name}.raw")
    bias_held(context, waves, name, RELEASE)
    found = edges.crossings(waves["time"], waves["v(xpll.fb)"], context.vdd / 2, "rise")
    found = found[found > RELEASE]
    step = edges.crossings(waves["time"], waves["v(xpll.ref_in)"], context.vdd / 2, "rise")
    if not len(found) or len(step) != 1:
        raise BenchError(f"{name}: no fb edge after the divider's release, or no single reference step")
    return float(found[0]), float(step[0]) - (REF_STEP + 30e-12)


def reference_start(first, error):
    """The source edge that puts the reference's edge at the PFD this much ahead of the first fb edge."""
    fb_first, delay = first
    return fb_first - error - delay - 30e-12


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def sampled_ratios(waves, fb_edges, vdd):
    """The ratio bus at mid-period, one value for each fb period."""
    times = fb_edges[:-1] + 0.5 / REF_HZ
    value = np.zeros(len(times), dtype=int)
    for bit in range(5):
        level = np.interp(times, waves["time"], waves[f"v(xpll.r{bit})"])
        value += (level > vdd / 2).astype(int) << bit
    return value


def bias_held(context, waves, name, start):
    """A loop deck whose operating point lands off the bias block's own one runs a different loop."""
    deviation = loop.worst_deviation(waves["time"], waves["v(xpll.vref)"], context.vref, start)
    if deviation > VREF_TOLERANCE:
        raise BenchError(f"{name}: vref leaves the bias block's own {context.vref:.4f} V by "
                         f"{100 * deviation:.1f} % after {start * 1e9:.1f} ns")


def loop_edges(context, name, ref_first):
    """Waves, reference and fb edges from the first comparison on, and the ratio of each fb period."""
    waves = raw.read_raw(context.folder / f"{name}.raw")
    bias_held(context, waves, name, ref_first)
    ref_edges = edges.crossings(waves["time"], waves["v(xpll.ref_in)"], context.vdd / 2, "rise")
    fb_edges = edges.crossings(waves["time"], waves["v(xpll.fb)"], context.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > ref_first - 1e-9]
    fb_edges = fb_edges[fb_edges > ref_first - 0.25 / REF_HZ]
    asked = sampled_ratios(waves, fb_edges, context.vdd)
    applied = np.concatenate([np.full(RATIO_LATENCY, INT_RATIO), asked])[:len(fb_edges) - 1]
    return waves, ref_edges, fb_edges, applied


def settle_series(context, name, ref_first, local_period=False):
    """Phase error of every paired cycle and the time of its reference edge."""
    waves, ref_edges, fb_edges, applied = loop_edges(context, name, ref_first)
    if len(fb_edges) < FINAL_CYCLES + 16:
        raise BenchError(f"{name}: only {len(fb_edges)} fb edges")
    errors = loop.phase_errors(ref_edges, fb_edges, applied, N_MEAN, last=FINAL_CYCLES, local_period=local_period)
    ref_k, fb_k = loop.pair_edges(ref_edges, fb_edges)
    return waves, ref_edges[ref_k], errors, fb_edges[fb_k[0]] - ref_edges[ref_k[0]]


def settle_figures(context, name, ref_first):
    waves, times, errors, initial = settle_series(context, name, ref_first)
    final_start = times[-FINAL_CYCLES]
    on_times = {}
    for net in ("up", "dn"):
        widths, starts = loop.pulse_widths(waves["time"], waves[f"v(xpll.{net})"], context.vdd / 2)
        on_times[net] = float(np.mean(widths[starts >= final_start]))
    inside = waves["time"] >= final_start
    figures = {
        "lock_time_us": loop.lock_time(times - ref_first, errors, window=8, tolerance=100e-12, final=FINAL_CYCLES) * 1e6,
        "static_phase_error_ps": loop.static_error(errors, last=FINAL_CYCLES) * 1e12,
        "initial_error_ps": initial * 1e12,
        "settle_final_error_ps": float(np.mean(errors[-FINAL_CYCLES:])) * 1e12,
        "settle_cycles": len(errors),
        "settle_dn_on_time_ps": on_times["dn"] * 1e12,
        "settle_on_time_difference_ps": (on_times["up"] - on_times["dn"]) * 1e12,
    }
    figures.update(loop.step_figures(times, errors, ref_first, "phase", band=STEP_BAND, final=STEP_FINAL))
    write_transient(context.folder / "lock_transient.csv", times - ref_first, errors,
                    np.interp(times, waves["time"], waves["v(xpll.vctrl)"]))
    averages = {key: float(np.mean(waves[f"v(xpll.{key})"][inside])) for key in ("avg_a", "avg_b")}
    if "v(locked)" in waves:
        rises = edges.crossings(waves["time"], waves["v(locked)"], context.vdd / 2, "rise")
        falls = edges.crossings(waves["time"], waves["v(locked)"], context.vdd / 2, "fall")
        if len(rises):
            figures["locked_rise_us"] = (float(rises[0]) - ref_first) * 1e6
            figures["locked_falls"] = int(np.sum(falls > rises[0]))
    return figures, (times, errors), averages


def write_transient(path, times, errors, vctrl):
    """Phase error and control voltage at each paired reference edge, for the lock-transient plot."""
    lines = ["time_us,phase_error_ps,vctrl_v"]
    lines += [f"{time * 1e6:.5f},{error * 1e12:.3f},{volts:.5f}" for time, error, volts in zip(times, errors, vctrl)]
    path.write_text("\n".join(lines) + "\n")


def transistor_figures(context, name, ref_first):
    """Count, sign of each cycle's correction and supply power over the short run on transistors."""
    waves, ref_edges, fb_edges, applied = loop_edges(context, name, ref_first)
    if len(fb_edges) < CHECK_CYCLES + 1:
        raise BenchError(f"{name}: only {len(fb_edges)} fb edges")
    fb_edges, applied = fb_edges[:CHECK_CYCLES + 1], applied[:CHECK_CYCLES]
    counted = edges.count_between(edges.crossings(waves["time"], waves["v(xpll.fvco)"], context.vdd / 2, "rise"), fb_edges)

    # The charge of each comparison moves vcp the way the phase error points, wherever the
    # modulator puts the fb edge.
    ref_k, fb_k = loop.pair_edges(ref_edges, fb_edges)
    early = np.minimum(ref_edges[ref_k], fb_edges[fb_k]) - 0.5e-9
    late = np.maximum(ref_edges[ref_k], fb_edges[fb_k]) + 1.5e-9
    step = np.interp(late, waves["time"], waves["v(xpll.vcp)"]) - np.interp(early, waves["time"], waves["v(xpll.vcp)"])
    error = fb_edges[fb_k] - ref_edges[ref_k]
    judged = np.abs(error) > 100e-12
    wrong = int(np.sum(np.sign(step[judged]) != np.sign(error[judged])))
    start, end = ref_edges[ref_k[1]], ref_edges[ref_k[-1]]
    return {
        "transistor_count_errors": int(np.sum(counted != applied)),
        "transistor_periods": len(counted),
        "transistor_judged_cycles": int(np.sum(judged)),
        "transistor_wrong_sign": wrong,
        "transistor_correction_ok": int(wrong == 0 and np.sum(judged) >= CHECK_CYCLES // 2),
        "initial_check_error_ps": float(error[0]) * 1e12,
        "power_mw": loop.mean_power(waves["time"], [(context.vdd, waves["i(vdd)"])], start, end) * 1e3,
    }


def whole_figures(context, name, ref_first):
    """The unsplit run: every figure from one transient on transistors."""
    figures = settle_figures(context, name, ref_first)[0]
    for key in ("peak", "size_s", "settling_s"):
        figures.pop(key)
    waves, ref_edges, fb_edges, applied = loop_edges(context, name, ref_first)
    counted = edges.count_between(edges.crossings(waves["time"], waves["v(xpll.fvco)"], context.vdd / 2, "rise"), fb_edges)
    ref_k, _ = loop.pair_edges(ref_edges, fb_edges)
    start, end = ref_edges[ref_k[-FINAL_CYCLES - 1]], ref_edges[ref_k[-1]]
    figures["divider_miscounts"] = int(np.sum(counted != applied))
    figures["power_mw"] = loop.mean_power(waves["time"], [(context.vdd, waves["i(vdd)"])], start, end) * 1e3
    return figures


def decisions(context, name, strobe_first):
    waves = raw.read_raw(context.folder / f"{name}.raw")
    bias_held(context, waves, name, RELEASE)
    strobes = edges.crossings(waves["time"], waves["v(xpll.strobe)"], context.vdd / 2, "rise")
    strobes = strobes[strobes >= strobe_first - 1e-9][:CAL_STROBES]
    if len(strobes) < CAL_STROBES:
        raise BenchError(f"{name}: only {len(strobes)} comparator strobes in the run")
    level = np.interp(strobes + 10e-9, waves["time"], waves["v(xpll.decision)"])
    return int(np.sum(level > context.vdd / 2))


# ---------------------------------------------------------------------------
# Model flow
# ---------------------------------------------------------------------------

def model_flow(context, arguments):
    """The model bench's block runs and calibration at this corner, run first, and the model's own
    step responses. A missing or failing model fails the bench."""
    script, runner = ROOT / "benches" / "model.py", ROOT / "model" / "run.py"
    for path in (script, runner):
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    modules = {}
    folder = context.folder / "model_steps"
    folder.mkdir(exist_ok=True)
    try:
        for name, path in (("model_bench", script), ("model_run", runner)):
            spec = importlib.util.spec_from_file_location(name, path)
            modules[name] = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(modules[name])
        flow, scenario = modules["model_bench"].step_flow, modules["model_run"].run_scenario

        if arguments.model_params:
            params, figures = arguments.model_params, {}
            code = int(scenario(params, "cal", context.folder / "model_steps")["cal_code"])
        else:
            result = flow(context.folder / "model", context.corner, context.vdd, float(os.environ.get("SIGNOFF_TEMP", arguments.temp)),
                          report=lambda line: print(f"# model block run: {line}"))
            params, figures = result["params"], result["figures"]
            code = int(figures["cal_code"])
        return {"figures": figures, "trim": code, "table": None if arguments.model_params else params,
                "phase_step": scenario(params, "phase_step", folder, trim=code),
                "ref_step": scenario(params, "ref_step", folder, trim=code)}, \
            f"model/run.py on {arguments.model_params}" if arguments.model_params else \
            "benches/model.py step_flow (block runs, no lock-state ripple) and model/run.py at this corner"
    except Exception as error:
        raise BenchError(f"the model flow failed: {type(error).__name__}: {str(error).splitlines()[0] if str(error) else ''}") from error


def model_step(result):
    """The model's series start half a period before the step, with the step at zero."""
    try:
        return result["times"], result["errors"], -0.5 / REF_HZ
    except (KeyError, TypeError) as error:
        raise BenchError(f"the model's step scenario returned no {error}") from error


# ---------------------------------------------------------------------------
# Frequency step and calibration runs
# ---------------------------------------------------------------------------

def step_edges(ref_first, stop):
    """Source edges of the reference, 20 ns apart, then shorter by 14.4/14.5 from edge STEP_EDGE on."""
    period, short = 1 / REF_HZ, N_MEAN / STEP_RATIO / REF_HZ
    count = STEP_EDGE + int(np.ceil((stop - ref_first - STEP_EDGE * period) / short)) + 2
    index = np.arange(count)
    return ref_first + np.where(index <= STEP_EDGE, index * period, STEP_EDGE * period + (index - STEP_EDGE) * short)


def step_figures(context, name, ref_first):
    waves, times, errors, _ = settle_series(context, name, ref_first, local_period=True)
    ref_edges = edges.crossings(waves["time"], waves["v(xpll.ref_in)"], context.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > ref_first - 1e-9]
    step_time = ref_edges[STEP_EDGE] + 0.5 / REF_HZ
    return loop.step_figures(times, errors, step_time, "frequency", band=STEP_BAND, final=STEP_FINAL)


def cal_timing(ref_cal):
    """Zero falls on a falling reference edge after the auto-zero, then the difference settles."""
    period = 1 / REF_HZ
    az_end = ref_cal + np.ceil(CAL_ZERO_US * 1e-6 / period) * period + 0.5 * period
    return az_end, az_end + CAL_SETTLE_US * 1e-6


def cal_length():
    az_end, strobe_first = cal_timing(0)
    return strobe_first + (CAL_STROBES * CAL_SPACING + 1) / REF_HZ


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def parallel(jobs):
    if not jobs:
        return {}
    with ThreadPoolExecutor(min(len(jobs), NGSPICE_AT_ONCE)) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def reference_plan(first, error, stop, step=False, edges_needed=False):
    """The source edge of the first comparison for this phase error, and, where the deck needs
    them, every source edge: the logic's edges before it, then edges a period apart, with the
    period stepped for loop_step."""
    (fb_first, delay), before = first
    start = reference_start((fb_first, delay), error)
    if step:
        return start, list(before) + list(step_edges(start, stop))
    if not edges_needed:
        return start, None
    return start, list(before) + list(start + np.arange(int(np.ceil((stop - start) * REF_HZ)) + 2) / REF_HZ)


def start_run(context, name, trim, vctrl, top=None):
    if context.logic:
        return logic_edges(context, name, trim, vctrl, top)
    return first_edges(context, name, trim, vctrl, top), []


def modulator_phase_mean(context, cycles):
    """Mean over the last FINAL_CYCLES of the modulator's phase from the first comparison on, in
    a run of this many cycles. The logic's modulator leaves reset one fdiv period after the
    divider, so its sequence starts with one more period at the integer ratio."""
    held = np.full(1 if context.logic else 0, INT_RATIO)
    sequence = np.concatenate([held, INT_RATIO + loop.mash111_offsets(FRAC, cycles)])[:cycles - 1]
    return float(np.mean(loop.modulator_phase(sequence, N_MEAN, 1 / TARGET_HZ)[-FINAL_CYCLES:]))


def deck(context, name, code, vctrl, first, error, length, top=None, step=False, locked=True, **options):
    """A loop deck from its start run: the reference for this phase error, the logic at this code.
    The error is taken less the modulator's phase, as the figures take it, unless locked is False,
    so a run started in lock starts at the loop's own steady state."""
    if locked:
        error -= modulator_phase_mean(context, int(length * REF_HZ))
    ref_first, _ = reference_plan(first, error, 0)
    stop = ref_first + length
    ref_first, ref_edges = reference_plan(first, error, stop, step, context.logic)
    logic = logic_object(context, code) if context.logic else None
    return loop_deck(context, name, code, vctrl, ref_first, stop, top, ref_edges=ref_edges, logic=logic, **options), ref_first


def split_runs(context, arguments, trim, pump, vctrl, fitted, model):
    top, vctrl_fit = settle_top(context, fitted)
    print_figures({"settle_vctrl_v": round(vctrl_fit, 5)})

    def check_run():
        first = start_run(context, "check_start", trim, vctrl)
        text, ref_first = deck(context, "loop_check", trim, vctrl, first, CHECK_ERROR, (CHECK_CYCLES + 0.5) / REF_HZ, locked=False)
        run_ngspice(context, "loop_check", text)
        return ref_first

    with ThreadPoolExecutor(NGSPICE_AT_ONCE) as pool:
        # loop_check's start run, on transistors, is the longer one, so loop_settle and loop_step
        # start as soon as their own start run ends.
        check = pool.submit(check_run)
        first_settle = pool.submit(start_run, context, "settle_start", trim, vctrl_fit, top).result()
        settle_deck, ref_settle = deck(context, "loop_settle", trim, vctrl_fit, first_settle, PHASE_ERROR, arguments.loop_us * 1e-6,
                                       top, probes_added="v(xpll.up) v(xpll.dn) v(xpll.avg_a) v(xpll.avg_b)")
        step_deck, ref_step = deck(context, "loop_step", trim, vctrl_fit, first_settle, 0, STEP_EDGE / REF_HZ + STEP_US * 1e-6, top,
                                   step=True)
        settle = pool.submit(run_ngspice, context, "loop_settle", settle_deck)
        step = pool.submit(run_ngspice, context, "loop_step", step_deck)

        # loop_settle predicts the on-time balance from its static error and the sink's DC step, and
        # the first calibration runs bracket that prediction.
        settle.result()
        figures, phase_response, averages = settle_figures(context, "loop_settle", ref_settle)
        iup, idn = pump
        predicted, _ = loop.balance_code(iup[trim], idn, trim, figures["settle_final_error_ps"] * 1e-12,
                                         figures["settle_dn_on_time_ps"] * 1e-12)

        def static_dc(code):
            return figures["settle_final_error_ps"] * 1e-12 + (idn[code] - idn[trim]) * figures["settle_dn_on_time_ps"] * 1e-12 / iup[trim]

        def cal_submit(code, static):
            name = f"cal_c{code}"
            text, ref_cal = deck(context, name, code, vctrl_fit, first_settle, static, cal_length(), top,
                                 averages=averages["avg_a"], probes_added="v(xpll.up) v(xpll.dn)")
            return name, ref_cal, pool.submit(run_ngspice, context, name, text)

        cal = {}
        if not arguments.no_cal:
            for code in sorted({min(63, max(0, predicted + offset)) for offset in CAL_FIRST}):
                cal[code] = cal_submit(code, static_dc(code))

        print("# lock_time_us, static_phase_error_ps, settle_*: loop_settle, oscillator and divider fitted to this corner's block runs")
        if context.logic:
            print("# locked_*: pll_logic cosimulated from preset registers, its lock detector on loop_settle's UP and DN, "
                  "time from the first comparison" if "locked_rise_us" in figures else "# locked_rise_us: locked never rose in loop_settle")
        print_figures({key: value for key, value in figures.items() if key not in ("peak", "size_s", "settling_s")})
        print("# phase_step_*: loop_settle from the first comparison, phase error less its final mean")
        print_figures({"phase_step_size_ps": figures["size_s"] * 1e12, "phase_step_overshoot_pct": figures["peak"] * 100,
                       "phase_step_settling_us": figures["settling_s"] * 1e6})
        print("# cal_predicted_trim: on-time balance from loop_settle's signed static error and DN on-time, pump_balance currents")
        print_figures({"cal_predicted_trim": predicted, "cal_avg_up_v": averages["avg_a"], "cal_avg_dn_v": averages["avg_b"]})

        ref_check = check.result()
        print(f"# transistor_* and power_mw: loop_check, {CHECK_CYCLES} reference cycles with every block on transistors")
        print_figures(transistor_figures(context, "loop_check", ref_check))

        step.result()
        frequency = step_figures(context, "loop_step", ref_step)
        print(f"# frequency_step_*: loop_step, fitted oscillator, reference period 20 ns to 20*{N_MEAN:g}/{STEP_RATIO:g} ns "
              f"after {STEP_EDGE} cycles in lock")
        print_figures({"frequency_step_peak_ps": frequency["peak"] * 1e12, "frequency_step_settling_us": frequency["settling_s"] * 1e6})

        if model is None:
            print("# phase_step_error_pct, frequency_step_error_pct: not printed, the loop model is not built")
        else:
            print("# *_step_error_pct: model/run.py scenarios phase_step and ref_step against loop_settle and loop_step")
            model_phase = loop.step_figures(*model_step(model["phase_step"]), "phase", band=STEP_BAND, final=STEP_FINAL)
            model_frequency = loop.step_figures(*model_step(model["ref_step"]), "frequency", band=STEP_BAND, final=STEP_FINAL)
            print_figures({"phase_step_error_pct": loop.step_error_pct(model_phase, figures),
                           "frequency_step_error_pct": loop.step_error_pct(model_frequency, frequency)})

        if cal:
            calibration_figures(context, cal, cal_submit)


def cal_measure(context, name, ref_cal):
    """UP less DN on-time at the detector's outputs and the mean phase error, both over the
    comparator's decisions and the averaging time before them, and the decisions."""
    waves, ref_edges, fb_edges, applied = loop_edges(context, name, ref_cal)
    strobe_first = cal_timing(ref_cal)[1]
    start = strobe_first - CAL_AVERAGE_US * 1e-6
    widths = {}
    for net in ("up", "dn"):
        width, starts = loop.pulse_widths(waves["time"], waves[f"v(xpll.{net})"], context.vdd / 2)
        widths[net] = float(np.mean(width[starts >= start]))
    ref_k, _ = loop.pair_edges(ref_edges, fb_edges)
    window = int(np.sum(ref_edges[ref_k] >= start))
    errors = loop.phase_errors(ref_edges, fb_edges, applied, N_MEAN, last=window)
    return {"difference": widths["up"] - widths["dn"], "error": float(np.mean(errors[-window:])),
            "ones": decisions(context, name, strobe_first)}


def calibration_figures(context, cal, cal_submit):
    """The balance measured from the first runs, then the pair either side of it that
    calibration_sign judges, each run's decisions against the sign of its own on-time difference."""
    first = sorted(cal)
    measured = {}
    for code, (name, ref_cal, future) in cal.items():
        future.result()
        measured[code] = cal_measure(context, name, ref_cal)
    codes = sorted(measured)
    balance, slope = loop.balance_from_runs(codes, [measured[code]["difference"] for code in codes])
    centre = int(round(balance))
    if not CAL_SIGN_OFFSET <= centre <= 63 - CAL_SIGN_OFFSET:
        raise BenchError(f"the measured on-time balance code {balance:.1f} is too near the end of the trim range")
    error_line = np.polyfit(codes, [measured[code]["error"] for code in codes], 1)
    pair = (centre - CAL_SIGN_OFFSET, centre + CAL_SIGN_OFFSET)
    for code in pair:
        if code not in cal:
            cal[code] = cal_submit(code, float(np.polyval(error_line, code)))
    for code in pair:
        name, ref_cal, future = cal[code]
        future.result()
        if code not in measured:
            measured[code] = cal_measure(context, name, ref_cal)

    codes = sorted(measured)
    print(f"# cal_*: runs cal_cN at trim N, fitted oscillator, {CAL_STROBES} decisions each; cal_balance_trim where the "
          f"UP less DN on-time crosses zero in the runs at {', '.join(str(code) for code in first)}; calibration_sign "
          f"on the runs {CAL_SIGN_OFFSET} codes either side of it")
    print_figures({"cal_balance_trim": centre, "cal_balance_code": round(balance, 2), "cal_code_step_ps": slope * 1e12})
    for code in codes:
        run = measured[code]
        wrong = run["ones"] if run["difference"] > 0 else CAL_STROBES - run["ones"]
        print_figures({f"cal_c{code}_on_time_difference_ps": run["difference"] * 1e12, f"cal_c{code}_phase_error_ps": run["error"] * 1e12,
                       f"cal_c{code}_wrong": wrong})
    low, high = measured[pair[0]], measured[pair[1]]
    if not low["difference"] < 0 < high["difference"]:
        raise BenchError(f"the runs at codes {pair[0]} and {pair[1]} do not lie either side of the on-time balance "
                         f"({low['difference'] * 1e12:.2f} and {high['difference'] * 1e12:.2f} ps)")
    print_figures({"cal_wrong_minus4": CAL_STROBES - low["ones"], "cal_wrong_plus4": high["ones"],
                   "cal_ones_trim_plus": high["ones"], "cal_ones_trim_minus": low["ones"],
                   "cal_sign_ok": int(low["ones"] > CAL_STROBES // 2 > high["ones"])})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/loop")
    parser.add_argument("--corner", default="typical", choices=["typical", "slow", "fast"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--behavioural", default="", help="cells run as behavioural models, with commas")
    parser.add_argument("--whole", action="store_true", help="one transient with every block on transistors")
    parser.add_argument("--no-cal", action="store_true", help="leave out the calibration runs")
    parser.add_argument("--loop-us", type=float, default=LOOP_US, help="length of the settling run")
    parser.add_argument("--modulator-only", action="store_true", help="cosimulate the modulator alone in place of pll_logic")
    parser.add_argument("--no-model", action="store_true", help="leave out the model flow")
    parser.add_argument("--model-params", help="run the model on this params file in place of the model bench's flow")
    arguments = parser.parse_args()
    context = Context(arguments)
    context.logic = not arguments.modulator_only
    if not COSIM_OBJECT.exists():
        raise BenchError(f"{COSIM_OBJECT} is missing: run make cosim")

    # ngspice lowers the case of sim_args, so the object is linked under a plain name
    link = context.folder / "mash"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_OBJECT)
    started = time.time()

    # model first, at the same corner
    model, source = (None, "left out by --no-model") if arguments.no_model else model_flow(context, arguments)
    if model is None:
        print(f"# model: not run, {source}")
    else:
        print(f"# model.*: {source}")
        print_figures({f"model_{key}": value for key, value in model["figures"].items()})

    # presets from this corner's block runs
    table = model["table"] if model else None
    if table:
        context.band, guess = table_preset(table)
        print(f"# preset_band: the model's band search on the ring table of this corner's model flow ({table})")
    else:
        context.band, guess = find_band(context), None
        print("# preset_band: oscillator runs at 0.85 V, the nearer of the two codes that bracket the target")
    vctrl, fitted, pump = find_vctrl(context, context.band, guess)
    dc_trim, iup, idn = pump
    nearest = min((volts for code, volts in context.oscillator_runs if code == context.band), key=lambda volts: abs(volts - vctrl))
    if model is None:
        trim, trim_source = dc_trim, "pump_balance, least DC mismatch (model left out by --no-model)"
    else:
        trim, trim_source = model["trim"], "the calibration logic in the model at this corner (scenario cal)"
    print(f"# preset_trim: {trim_source}")
    print("# preset_vctrl_v: quadratic through the band's runs; preset_run_*: the run nearest to it")
    print_figures({"preset_band": context.band, "preset_vctrl_v": round(vctrl, 4), "preset_fit_rms_pct": 100 * context.fit_residual,
                   "preset_run_vctrl_v": nearest, "preset_run_frequency_mhz": frequency_at(context, context.band, nearest) / 1e6,
                   "preset_trim": trim, "preset_dc_balance_trim": dc_trim,
                   "preset_mismatch_pct": 200 * (iup[trim] - idn[trim]) / (iup[trim] + idn[trim]),
                   "preset_oscillator_points": len(context.oscillator_runs)})

    if arguments.whole:
        text, ref_first = deck(context, "loop_whole", trim, vctrl, start_run(context, "loop_start", trim, vctrl), PHASE_ERROR,
                               arguments.loop_us * 1e-6, probes_added="v(xpll.up) v(xpll.dn) v(xpll.avg_a) v(xpll.avg_b)")
        run_ngspice(context, "loop_whole", text)
        print("# every figure below: loop_whole, one transient with every block on transistors")
        print_figures(whole_figures(context, "loop_whole", ref_first))
    else:
        split_runs(context, arguments, trim, (iup, idn), vctrl, fitted, model)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({"bench_cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "bench_wall_s": round(time.time() - started, 1)})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
