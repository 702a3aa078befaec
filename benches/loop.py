#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : closed-loop bench, presets from this corner's block runs
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
SETTLE_STEP     = 50e-12                # largest step where no oscillator runs
PHASE_ERROR     = 2e-9                  # the reference leads the first fb edge by this
CHECK_ERROR     = 0.5e-9                # the same, for the short run on transistors
CHECK_CYCLES    = 10
FINAL_CYCLES    = 128
RATIO_LATENCY   = 1                     # the ratio asked in fb period k sets period k + 1
RELEASE         = 20e-9                 # divider and modulator leave reset
REF_STEP        = 8e-9                  # the start runs' one reference edge
FIT_SPAN        = 0.1                   # fitted oscillator points, volts either side of the preset
VREF_TOLERANCE  = 0.02                  # vref in a loop run against the bias block's own run

LOOP_US         = 7.0
CAL_OFFSET      = 4                     # codes off balance in the calibration runs
CAL_ZERO_US     = 5.0                   # loop and averages settle, comparator auto-zeroed
CAL_SETTLE_US   = 3.0                   # averages settle again after the zero input falls
CAL_STROBES     = 16
CAL_SPACING     = 25                    # reference cycles between decisions, past the loop's phase wander

SPICE_FILES     = ["spice/vco.spice", "spice/divider.spice", "spice/pll.spice"]
BEHAVIOURAL     = ROOT / "spice" / "behavioural"
COSIM_OBJECT    = ROOT / "build" / "cosim" / "mash"

# The blocks that the settling run replaces by the fitted oscillator and counter.
SETTLE_REPLACED = ("xvco ", "xdiv ", "xout ", "cw_fvco ")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner context
# ---------------------------------------------------------------------------

class Context:
    def __init__(self, arguments):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", arguments.vdd))
        self.corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
        self.header = os.environ.get("SIGNOFF_HEADER") or str(self._own_header(arguments))
        if not os.environ.get("SPICE_USERINIT_DIR"):
            # the settings that signoff gives its own runs
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        netlist = os.environ.get("SIGNOFF_NETLIST") or str(self._own_netlist())
        self.behavioural = [name for name in arguments.behavioural.split(",") if name]
        self.netlist = self._cells(Path(netlist))
        self.oscillator_runs = {}

    def _own_header(self, arguments):
        process = {"typical": "tt", "slow": "ss", "fast": "ff"}[arguments.corner]
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
        path = self.folder / "header.spice"
        path.write_text(f".lib {library} {process}\n.temp {arguments.temp}\n.param vdd={self.vdd}\n")
        return path

    def _own_netlist(self):
        """Outside signoff: the kit's cells and the xschem netlists, with their top .subckt restored."""
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        texts = [f'.include "{kit}"']
        for path in sorted((ROOT / "build" / "netlist").glob("*.spice")):
            text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
            text = re.sub(r"(?m)^\*\+", "+", text)
            texts.append(re.sub(r"(?mi)^\.end\s*$", "", text))
        path = self.folder / "cells.spice"
        path.write_text("\n".join(texts) + "\n")
        return path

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


def run_ngspice(context, name, body):
    deck = context.folder / f"{name}.sp"
    log = context.folder / f"{name}.log"
    notes = context.folder / f"{name}.err"
    deck.write_text(f"* {name} at {context.corner}\n{body}\n.end\n")

    # ngspice writes its notes to stderr in the middle of printed lines, so the two stay apart
    with open(log, "w") as stream, open(notes, "w") as note_stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=context.folder, stdout=stream, stderr=note_stream)
    text = log.read_text(errors="replace")
    lines = text.splitlines() + notes.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    return text


def levels(prefix, code, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in reversed(range(width)))


# ---------------------------------------------------------------------------
# Block run: band and control voltage
# ---------------------------------------------------------------------------

def oscillator_deck(context, band, vctrl):
    """Bias, oscillator, divider at the integer ratio and output buffer, as in the loop."""
    stop = 25e-9 + 26 / 450e6
    step = 1 / TARGET_HZ / STEPS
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
tran {step:.4g} {stop:.4g} 0 {step:.4g}
meas tran tstart when v(fvco)={context.vdd / 2} rise=8
meas tran tend   when v(fvco)={context.vdd / 2} rise=24
let frequency = 16/(tend-tstart)
print frequency
.endc"""


def oscillator_frequency(context, band, vctrl):
    """One block run a point; the band search and the secant revisit points they already ran."""
    name = f"vco_b{band}_v{vctrl:.4f}"
    if name not in context.oscillator_runs:
        text = run_ngspice(context, name, oscillator_deck(context, band, vctrl))
        match = re.search(r"(?m)^frequency\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"the oscillator did not run at band {band}, vctrl {vctrl:.3f} V")
        context.oscillator_runs[name] = float(match[1])
    return context.oscillator_runs[name]


def find_band(context):
    """Binary search at 0.85 V (a higher code is slower), then keep the nearer neighbour."""
    low, high = 0, 63
    while low < high:
        middle = (low + high) // 2
        if oscillator_frequency(context, middle, 0.85) > TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    candidates = {code: abs(oscillator_frequency(context, code, 0.85) - TARGET_HZ) for code in {max(low - 1, 0), low}}
    return min(candidates, key=candidates.get)


def find_vctrl(context, band):
    """Secant on the control voltage for the target frequency. Returns every point it ran."""
    points = [(0.80, oscillator_frequency(context, band, 0.80)), (0.90, oscillator_frequency(context, band, 0.90))]
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            break
        guess = min(1.3, max(0.4, v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)))
        points.append((guess, oscillator_frequency(context, band, guess)))
        if abs(points[-1][1] / TARGET_HZ - 1) < 2e-4:
            break
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    if abs(best[1] / TARGET_HZ - 1) > 0.01:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e6:.1f} MHz within 0.4 to 1.3 V")
    return best, points


# ---------------------------------------------------------------------------
# Block run: pump balance
# ---------------------------------------------------------------------------

def pump_deck(context, vcp):
    vdd = context.vdd
    steps = []
    for code in range(64):
        steps += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        steps += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op", "print i(vout)",
                  "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", "print i(vout)"]
    step_text = "\n".join(steps)
    return f"""{context.common()}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{levels("trim", 0, 6, vdd)}
vout vcp 0 {vcp}
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias_cp vcp vdd 0 chargepump
xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xcmpload ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
set num_threads=1
{step_text}
.endc"""


def find_trim(context, vcp):
    """Every trim code at the control voltage: UP current into vcp, then DN current out of it."""
    text = run_ngspice(context, "pump_balance", pump_deck(context, vcp))
    values = [float(value) for value in re.findall(r"(?m)^i\(vout\)\s*=\s*(\S+)", text)]
    if len(values) != 128 or not np.all(np.isfinite(values)):
        raise BenchError(f"the pump balance run gave {len(values)} of 128 currents")
    iup, idn = np.array(values[0::2]), -np.array(values[1::2])
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise BenchError("the pump balance run gave a current of the wrong sign")
    code = int(np.argmin(np.abs(iup - idn)))
    if not CAL_OFFSET <= code <= 63 - CAL_OFFSET:
        raise BenchError(f"the pump balances too near the end of its trim range (code {code})")
    return code, iup[code], idn[code]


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


def loop_deck(context, name, trim, vctrl, ref_first, stop, top=None, cal=None):
    vdd = context.vdd
    half = 0.5 / REF_HZ
    step = SETTLE_STEP if top else 1 / TARGET_HZ / STEPS
    integer = " ".join("one" if (INT_RATIO >> bit) & 1 else "zero" for bit in reversed(range(5)))
    fraction = " ".join("one" if (FRAC >> bit) & 1 else "zero" for bit in reversed(range(16)))
    ics = " ".join(f"v(xpll.xfilter.{net})={vctrl:.5f}" for net in filter_nodes(context))
    nodesets = " ".join(f"v(xpll.xbias.{name})={value:.6g}" for name, value in context.bias_nodes.items())
    if ref_first is None:
        # One step while the PFD is held in reset gives the reference buffer's delay.
        reference = f"vrefsrc refsrc 0 pwl(0 0 {REF_STEP:.4e} 0 {REF_STEP + 60e-12:.4e} {vdd})"
        pfd_release = REF_STEP + 5e-9
    else:
        reference = f"vrefsrc refsrc 0 pulse(0 {vdd} {ref_first:.6e} 60p 60p {half - 60e-12:.6e} {2 * half:.6e})"
        pfd_release = 5e-9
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
    return f"""{context.common(top)}
vdd vdd 0 {vdd}
{reference}
rrefsrc refsrc ref_clk 100
vbias bias_en 0 {vdd}
vpump pump_en 0 {vdd}
vvco vco_en 0 pwl(0 0 1n 0 1.05n {vdd})
vpre preset_en 0 0
vprst pfd_rst 0 pwl(0 {vdd} {pfd_release:.4e} {vdd} {pfd_release + 50e-12:.4e} 0)
vdrst div_rst 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 50e-12:.4e} 0)
vout out_en 0 {vdd}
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

* modulator, cosimulated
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

.ic v(xpll.vctrl)={vctrl:.5f} v(xpll.vcp)={vctrl:.5f} {ics}
.nodeset {nodesets}
.option method=trap klu
.save {probes}
.control
set num_threads=1
set filetype=binary
tran {step:.4g} {stop:.6e} 0 {step:.4g}
write {name}.raw
.endc"""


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


def settle_figures(context, name, ref_first):
    waves, ref_edges, fb_edges, applied = loop_edges(context, name, ref_first)
    if len(fb_edges) < FINAL_CYCLES + 16:
        raise BenchError(f"{name}: only {len(fb_edges)} fb edges")
    errors = loop.phase_errors(ref_edges, fb_edges, applied, N_MEAN, last=FINAL_CYCLES)
    ref_k, fb_k = loop.pair_edges(ref_edges, fb_edges)
    times = ref_edges[ref_k] - ref_first
    return {
        "lock_time_us": loop.lock_time(times, errors, window=8, tolerance=100e-12, final=FINAL_CYCLES) * 1e6,
        "static_phase_error_ps": loop.static_error(errors, last=FINAL_CYCLES) * 1e12,
        "initial_error_ps": (fb_edges[fb_k[0]] - ref_edges[ref_k[0]]) * 1e12,
        "settle_final_error_ps": float(np.mean(errors[-FINAL_CYCLES:])) * 1e12,
        "settle_cycles": len(errors),
    }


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
    figures = settle_figures(context, name, ref_first)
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
# Bench
# ---------------------------------------------------------------------------

def parallel(jobs):
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/loop")
    parser.add_argument("--corner", default="typical", choices=["typical", "slow", "fast"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--behavioural", default="", help="cells run as behavioural models, with commas")
    parser.add_argument("--whole", action="store_true", help="one transient with every block on transistors")
    parser.add_argument("--no-cal", action="store_true", help="leave out the two calibration runs")
    parser.add_argument("--loop-us", type=float, default=LOOP_US, help="length of the settling run")
    arguments = parser.parse_args()
    context = Context(arguments)
    if not COSIM_OBJECT.exists():
        raise BenchError(f"{COSIM_OBJECT} is missing: run make cosim")

    # ngspice lowers the case of sim_args, so the object is linked under a plain name
    link = context.folder / "mash"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_OBJECT)
    started = time.time()

    # presets from this corner's block runs
    context.band = find_band(context)
    (vctrl, frequency), points = find_vctrl(context, context.band)
    trim, iup, idn = find_trim(context, vctrl)
    context.bias_nodes, context.vref = bias_nodes(context)
    print_figures({"preset_band": context.band, "preset_vctrl_v": round(vctrl, 4), "preset_frequency_mhz": frequency / 1e6,
                   "preset_trim": trim, "preset_mismatch_pct": 200 * (iup - idn) / (iup + idn)})

    if arguments.whole:
        ref_first = reference_start(first_edges(context, "loop_start", trim, vctrl), PHASE_ERROR)
        run_ngspice(context, "loop_whole", loop_deck(context, "loop_whole", trim, vctrl, ref_first, ref_first + arguments.loop_us * 1e-6))
        print("# every figure below: loop_whole, one transient with every block on transistors")
        print_figures(whole_figures(context, "loop_whole", ref_first))
    else:
        fits = parallel({volts: (oscillator_frequency, context, context.band, volts) for volts in (vctrl - FIT_SPAN, vctrl + FIT_SPAN)})
        top, vctrl_fit = settle_top(context, points + list(fits.items()))
        print_figures({"settle_vctrl_v": round(vctrl_fit, 5)})
        firsts = parallel({"settle": (first_edges, context, "settle_start", trim, vctrl_fit, top),
                           "check": (first_edges, context, "check_start", trim, vctrl)})
        ref_settle = reference_start(firsts["settle"], PHASE_ERROR)
        ref_check = reference_start(firsts["check"], CHECK_ERROR)
        ref_cal = reference_start(firsts["settle"], 0)
        jobs = {
            "loop_settle": (run_ngspice, context, "loop_settle",
                            loop_deck(context, "loop_settle", trim, vctrl_fit, ref_settle, ref_settle + arguments.loop_us * 1e-6, top)),
            "loop_check": (run_ngspice, context, "loop_check",
                           loop_deck(context, "loop_check", trim, vctrl, ref_check, ref_check + (CHECK_CYCLES + 0.5) / REF_HZ)),
        }
        if not arguments.no_cal:
            az_end = ref_cal + CAL_ZERO_US * 1e-6
            strobe_first = az_end + CAL_SETTLE_US * 1e-6
            cal_stop = strobe_first + (CAL_STROBES * CAL_SPACING + 1) / REF_HZ
            for sign, code in (("plus", trim + CAL_OFFSET), ("minus", trim - CAL_OFFSET)):
                jobs[f"cal_{sign}"] = (run_ngspice, context, f"cal_{sign}",
                                       loop_deck(context, f"cal_{sign}", code, vctrl_fit, ref_cal, cal_stop, top, (az_end, strobe_first)))
        parallel(jobs)

        print("# lock_time_us, static_phase_error_ps: loop_settle, oscillator and divider fitted to this corner's block runs")
        print_figures(settle_figures(context, "loop_settle", ref_settle))
        print(f"# transistor_* and power_mw: loop_check, {CHECK_CYCLES} reference cycles with every block on transistors")
        print_figures(transistor_figures(context, "loop_check", ref_check))
        if not arguments.no_cal:
            # The averages sit below vdd by the on-time, so a stronger sink (a higher code) lengthens UP,
            # lowers avg_a and reads low.
            print("# cal_*: runs cal_plus and cal_minus, fitted oscillator, trim 4 codes either side of balance")
            plus, minus = decisions(context, "cal_plus", strobe_first), decisions(context, "cal_minus", strobe_first)
            print_figures({"cal_ones_trim_plus": plus, "cal_ones_trim_minus": minus,
                           "cal_sign_ok": int(minus > CAL_STROBES // 2 > plus)})

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({"bench_cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "bench_wall_s": round(time.time() - started, 1)})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
