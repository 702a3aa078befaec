#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# blockruns.py : block runs of one corner for the loop model
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhow import edges, raw, ringfit  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

REF_HZ          = 50e6
WORKERS         = 3                     # ngspice processes at once
RING_TEMPS      = (-40.0, 125.0)        # besides the corner's own
RING_GRID       = (0.4, 0.625, 0.85, 1.075, 1.3)
RING_TABLE_V    = tuple(np.round(np.arange(0.40, 1.3001, 0.05), 3))
RING_STEPS      = 50                    # a cycle of band 0 at 1.3 V, as guessed
RING_SETTLE     = 12e-9                 # bias and tail nodes after the ring starts from the operating point
RING_EDGES_SKIP = 3                     # periods after a band change
RING_PERIODS    = 6                     # a band's segment, in guessed periods
RING_START      = 40e-9                 # allowance for the start from en (16.3 ns at slow, 125 C, before the
                                        # ring bias of cd756e8, past 17 ns since; the sequencer leads by 60 ns)
RING_OTHER_GRID = (0.4, 0.85, 1.3)      # the other temperatures, fitted as ratios to the corner's own
START_BAND      = 27
CHECK_BANDS     = (45, 13, 27, 38, 54)  # one a grid voltage, moved along for each temperature
PUMP_VCP        = tuple(np.round(np.arange(0.2, 1.6001, 0.1), 3))
PUMP_BIT_CODES  = (0, 1, 2, 4, 8, 16, 32)
PUMP_CHECKS     = (21, 42, 63)          # codes built from the bits and also run
PULSE_STEP      = 2e-12                 # the pump's net charge converges at 2 ps and not at 5 ps
PULSE_SETTLE    = 1                     # reference cycles before the charge is counted
PULSE_CYCLES    = 2
DIVIDER_HZ      = 720e6
DIVIDER_RATIO   = 9                     # the delay is a gate's and a flip-flop's, so the shortest period will do
DIVIDER_RELEASE = 2.05e-9               # rst's fall, 0.36 ns after a rising edge of in, as the logic's release lands
CAL_NOISE_BAND  = (10e3, 1e9)
CAL_STEP        = 20e-12                # reltol 1e-4 refines the pulse edges
BOLTZMANN       = 1.380649e-23

# Band 0 at 0.85 V, by process, only to size the segments of the ring runs
RING_GUESS_HZ   = {"tt": 990e6, "ss": 800e6, "ff": 1200e6, "sf": 990e6, "fs": 990e6}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

class Corner:
    """Models, cells and run folder of one corner, from signoff or, outside it, from the kit and build/netlist."""

    def __init__(self, folder=None, corner="typical", vdd=1.8, temp=27.0):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or folder or "build/model").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER") or corner
        self.process = os.environ.get("SIGNOFF_PROCESS") or {"typical": "tt", "slow": "ss", "fast": "ff"}.get(self.corner, "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or vdd)
        self.temp = float(os.environ.get("SIGNOFF_TEMP") or temp)
        self.header = Path(os.environ.get("SIGNOFF_HEADER") or self._own_header())
        self.netlist = Path(os.environ.get("SIGNOFF_NETLIST") or self._own_netlist())
        if not os.environ.get("SPICE_USERINIT_DIR"):
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def _own_header(self):
        """The kit's model files as signoff includes them, which avoids the slow .lib call."""
        combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
        rescap = {"typical": "res_typical__cap_typical", "slow": "res_high__cap_high", "fast": "res_low__cap_low"}[self.corner]
        level = {"typical": "nom", "slow": "high", "fast": "low"}[self.corner]
        lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
        files = [f"continuous/parameters_fet_{self.process}.spice", f"continuous/parameters_res_{level}.spice",
                 f"continuous/parameters_cap_{level}.spice"]
        files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        files += [f"corners/{self.process}.spice", f"corners/{self.process}/specialized_cells.spice",
                  f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
        missing = [name for name in files if not (combined / name).exists()]
        if missing:
            raise BenchError(f"the kit has no {combined / missing[0]}")
        lines += [f".include {combined / name}" for name in files]
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd}"]
        path = self.folder / "header.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def _own_netlist(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        texts = [f'.include "{kit}"']
        for path in sorted((ROOT / "build" / "netlist").glob("*.spice")):
            text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
            text = re.sub(r"(?m)^\*\+", "+", text)
            texts.append(re.sub(r"(?mi)^\.end\s*$", "", text))
        path = self.folder / "cells.spice"
        path.write_text("\n".join(texts) + "\n")
        return path

    def tag(self, temp):
        return f"{temp:g}".replace("-", "m").replace(".", "p")

    def common(self, temp=None, levels=("spice/vco.spice", "spice/divider.spice")):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / name}"' for name in levels]
        if temp is not None and abs(temp - self.temp) > 1e-9:
            lines.append(f".temp {temp:g}")
        return "\n".join(lines)


def run_ngspice(corner, name, body):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    notes = corner.folder / f"{name}.err"
    deck.write_text(f"* {name} at {corner.corner}\n{body}\n.end\n")

    # ngspice writes its notes to stderr in the middle of printed lines, so the two stay apart
    with open(log, "w") as stream, open(notes, "w") as note_stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream, stderr=note_stream)
    text = log.read_text(errors="replace")
    lines = text.splitlines() + notes.read_text(errors="replace").splitlines()
    errors = [line for line in lines if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
    return text


def run_decks(corner, decks, workers=WORKERS):
    """Decks side by side, in the order given, so list the longest first."""
    with ThreadPoolExecutor(min(workers, len(decks))) as pool:
        futures = {name: pool.submit(run_ngspice, corner, name, body) for name, body in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def printed(text, name, count=None):
    """Values printed as `name = value`; a missing or non-finite one is an error."""
    values = [float(value) for value in re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)]
    if not values or (count is not None and len(values) != count) or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: printed {len(values)} times{'' if count is None else f', expected {count}'}, or not finite")
    return values if count is not None and count > 1 else values[0]


def bits(prefix, code, width, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in reversed(range(width)))


def pump_balance(corner, common, vcp, name):
    """Every trim code with vcp held: UP current into vcp, then DN current out of it, the pump fed
    by the bias block. common holds the deck's includes."""
    vdd = corner.vdd
    steps = []
    for code in range(64):
        steps += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        steps += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op", "print i(vout)",
                  "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0", "op", "print i(vout)"]
    step_text = "\n".join(steps)
    text = run_ngspice(corner, name, f"""{common}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{bits("trim", 0, 6, vdd)}
vout vcp 0 {vcp}
xbias en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en ibias_cp vcp vdd 0 chargepump
xvcoload ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xcmpload ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.control
set num_threads=1
{step_text}
.endc""")
    values = [float(value) for value in re.findall(r"(?m)^i\(vout\)\s*=\s*(\S+)", text)]
    if len(values) != 128 or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: {len(values)} of 128 currents")
    iup, idn = np.array(values[0::2]), -np.array(values[1::2])
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise BenchError(f"{name}: a current of the wrong sign")
    return iup, idn


# ---------------------------------------------------------------------------
# Ring: frequency against band, control voltage and temperature
# ---------------------------------------------------------------------------

def ring_runs(corner, temp):
    """The runs of one temperature: band 0, band 63 and one check band at each grid voltage, and at the
    corner's own temperature the single band bits at 0.85 V and a start from en."""
    shift = {RING_TEMPS[0]: 7, RING_TEMPS[1]: 3}.get(temp, 0)
    runs = []
    for index, volts in enumerate(RING_GRID):
        if temp != corner.temp and volts not in RING_OTHER_GRID:
            continue
        bands = [0, 63, (CHECK_BANDS[index] + shift) % 62 + 1]
        if volts == 0.85 and temp == corner.temp:
            bands = [0, 1, 2, 4, 8, 16, 32, 63, bands[2]]
        runs.append({"vctrl": volts, "bands": bands, "from_en": False})
    if temp == corner.temp:
        runs.append({"vctrl": 0.85, "bands": [START_BAND], "from_en": True})
    return runs


def guess_period(corner, band, volts):
    hertz = RING_GUESS_HZ.get(corner.process, 990e6) * (1 + 0.45 * (volts - 0.85)) / (1 + 1.2 * band / 63)
    return 1.25 / hertz


def ring_segments(corner, run):
    """Start and end of each band's segment in one run."""
    start, segments = 0.0, []
    for index, band in enumerate(run["bands"]):
        length = RING_PERIODS * guess_period(corner, band, run["vctrl"])
        if index == 0:
            length = RING_START if run["from_en"] else length + RING_SETTLE
        segments.append((start, start + length))
        start += length
    return segments


def pwl_bit(segments, bands, bit, vdd):
    """Level of one band bit over a run's segments, as PWL points."""
    levels = [vdd * ((band >> bit) & 1) for band in bands]
    points = [f"0 {levels[0]}"]
    for (start, _), before, after in zip(segments[1:], levels, levels[1:]):
        points += [f"{start:.5e} {before}", f"{start + 50e-12:.5e} {after}"]
    return " ".join(points + [f"1 {levels[-1]}"])


def ring_deck(corner, temp, runs):
    vdd = corner.vdd
    control = []
    for number, run in enumerate(runs):
        segments = ring_segments(corner, run)
        for bit in range(6):
            control.append(f"alter @vb{bit}[pwl] = [ {pwl_bit(segments, run['bands'], bit, vdd)} ]")
        control.append(f"alter vc dc = {run['vctrl']}")
        enable = f"0 0 1n 0 1.05n {vdd} 1 {vdd}" if run["from_en"] else f"0 {vdd} 1 {vdd}"
        control.append(f"alter @ven[pwl] = [ {enable} ]")
        step = guess_period(corner, 0, 1.3) / 1.25 / RING_STEPS
        control.append(f"tran {step:.3g} {segments[-1][1]:.5e} 0 {step:.3g}")
        control.append(f"write ring_{corner.tag(temp)}_{number}.raw v(out) v(en_in)")
        control.append("destroy all")
    first = runs[0]
    return f"""{corner.common(temp)}
vdd   vdd   0 {vdd}
vddv  vddv  0 {vdd}
vddl  vddl  0 {vdd}

* bias block and its other consumers
xbias vdd ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 w=2   l=1.5 nf=1
xdcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 nf=1
cref  vref 0 10f
cwib  ibias_vco 0 10f

* band bits through about a kit buffer's output resistance, enable through a kit buffer
vb5   b5in 0 pwl(0 0 1 0)
vb4   b4in 0 pwl(0 0 1 0)
vb3   b3in 0 pwl(0 0 1 0)
vb2   b2in 0 pwl(0 0 1 0)
vb1   b1in 0 pwl(0 0 1 0)
vb0   b0in 0 pwl(0 0 1 0)
rb5   b5in band5 1k
rb4   b4in band4 1k
rb3   b3in band3 1k
rb2   b2in band2 1k
rb1   b1in band1 1k
rb0   b0in band0 1k
ven   en_in 0 pwl(0 {vdd} 1 {vdd})
xben  en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
vob   outbuf_en 0 {vdd}

* control voltage held at the transconductor's gate
vc    vtune 0 {first['vctrl']}

* oscillator, first divider cell and output buffer, as in the vco bench
xvco  vtune en ibias_vco band5 band4 band3 band2 band1 band0 out vddv 0 vco
cwdiv out 0 10f
xdiv  out 0 vddl 0 divmod divout vddl 0 div23
cwdm  divmod 0 5f
cwdo  divout 0 10f
cwob  out 0 10f
xob   out outbuf_en clk_out vddl 0 outbuf
cpad  clk_out 0 200f

.option method=trap
.control
set num_threads=1
set filetype=binary
{chr(10).join(control)}
.endc"""


def ring_points(corner, temp, runs):
    """Frequency of every segment, and the start delay of a run started from en."""
    points, start = [], None
    for number, run in enumerate(runs):
        waves = raw.read_raw(corner.folder / f"ring_{corner.tag(temp)}_{number}.raw")
        rising = edges.crossings(waves["time"], waves["v(out)"], corner.vdd / 2, "rise")
        segments = ring_segments(corner, run)
        if run["from_en"]:
            enable = edges.crossings(waves["time"], waves["v(en_in)"], corner.vdd / 2, "rise")
            if len(enable) != 1 or not np.any(rising > enable[0]):
                raise BenchError(f"ring run {number} at {temp:g} C: no edge of out after en")
            start = float(rising[rising > enable[0]][0] - enable[0])

            # a ring started from en is still settling, so this run gives the delay alone
            continue
        for index, ((begin, end), band) in enumerate(zip(segments, run["bands"])):
            settle = begin + (RING_SETTLE + (start or 0) if index == 0 else 0)
            hertz = ringfit.segment_frequency(rising, settle, end, RING_EDGES_SKIP)
            points.append((band, run["vctrl"], hertz))
    return points, start


def ring_table(corner, texts):
    """Fits every temperature's points and returns the table, the start delay and the check figures."""
    temps = sorted({corner.temp, *RING_TEMPS})
    measured = {}
    start = None
    for temp in temps:
        points, found = ring_points(corner, temp, ring_runs(corner, temp))
        measured[temp] = points
        start = found if found is not None else start
    if start is None:
        raise BenchError("no ring run started from en")

    shape = ringfit.bank_shape(measured[corner.temp], 0.85)
    own = ringfit.BandFit(measured[corner.temp], shape)
    tables, checks = [], []
    for temp in temps:
        fit = own if temp == corner.temp else ringfit.BandFit(measured[temp], shape, own)
        tables.append(fit.table(range(64), RING_TABLE_V))
        checks += [(temp, band, volts, hertz, fit.frequency(band, volts)) for band, volts, hertz in fit.off_grid_points()]
    if not checks:
        raise BenchError("the ring runs gave no check point")
    return temps, np.array(tables), start, checks, shape


# ---------------------------------------------------------------------------
# Pump: DC currents against trim code and vcp, leakage, filter, bias
# ---------------------------------------------------------------------------

def pump_deck(corner):
    vdd = corner.vdd
    low, step = PUMP_VCP[0], PUMP_VCP[1] - PUMP_VCP[0]
    high = PUMP_VCP[-1] + 0.01 * step
    sweep = f"dc vout {low} {high:.4f} {step:.3f}"
    dn_sweeps = "\n".join(f"alter vcode dc = {code}\n{sweep}\nwrdata pump_dn.dat i(vout)\ndestroy all" for code in PUMP_BIT_CODES + PUMP_CHECKS)
    trims = "\n".join(f"btrim{bit} trim{bit} 0 v = {vdd} * (floor((v(code) + 0.25) / {2 ** bit}) - 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)}))"
                      for bit in reversed(range(6)))
    return f"""{corner.common(levels=())}
vdd   vdd  0 {vdd}
vben  bias_en 0 pwl(0 {vdd} 1 {vdd})
ven   en   0 {vdd}
vup   up   0 0
vupb  upb  0 {vdd}
vdn   dn   0 0
vdnb  dnb  0 {vdd}
vcode code 0 32
{trims}
vout  vcp  0 0.85

* bias block into diode loads; its current is then copied into the pump by an ideal source,
* and the block is disabled, because every DC point with it in the circuit needs gmin stepping
xbias bias_en ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
vicp  ibias_cp dcp 0
xdcp  dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.5
iicp  vdd icp dc 16u
xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 en icp vcp vdd 0 chargepump
xdv   ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5
xdc   ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5
xpre  0 vref vpre vdd 0 preset_switch
cpre  vpre 0 160p
cwr   vref 0 10f

* loop filter: admittance at vcp with vctrl held, and at vctrl with vcp held
vfa   fa 0 dc 0.85 ac 1
vfb   fb 0 dc 0.85 ac 0
xlfa  fa fb 0 loopfilter
vfc   fc 0 dc 0.85 ac 1
vfd   fd 0 dc 0.85 ac 0
xlfb  fd fc 0 loopfilter

.control
set num_threads=1
set wr_singlescale

op
let ibias_cp_a = i(vicp)
let vref_v = v(vref)
print ibias_cp_a vref_v
set icp_final = "$&ibias_cp_a"
set vref_final = "$&vref_v"

* filter elements: R3 and C3 at 1 MHz, R1 and C2 at 100 MHz, C1 at 1 kHz
ac lin 1 1meg 1meg
let w = 2 * pi * real(frequency)
let filter_r3_ohm = 1 / abs(real(i(vfb)))
let filter_c3_f = abs(imag(i(vfc))) / w
set r3v = $&filter_r3_ohm
set c3v = $&filter_c3_f
ac lin 1 100meg 100meg
let w = 2 * pi * real(frequency)
let y = -i(vfa)
let filter_r1_ohm = 1 / (real(y) - 1 / $r3v)
let filter_c2_f = imag(y) / w
set c2v = $&filter_c2_f
set r1v = $&filter_r1_ohm
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
let y = -i(vfa)
let z1 = 1 / (y - j(w * $c2v) - 1 / $r3v)
let filter_c1_f = -1 / (w * imag(z1))
set c1v = $&filter_c1_f
echo filter_r1_ohm = $r1v
echo filter_c1_f = $c1v
echo filter_c2_f = $c2v
echo filter_r3_ohm = $r3v
echo filter_c3_f = $c3v

* UP alone at codes 32, 0 and 63, then DN alone at the single bits and the check codes, over vcp
alter iicp dc = $icp_final
alter @vben[pwl] = [ 0 0 1 0 ]
alter vup dc = {vdd}
alter vupb dc = 0
{sweep}
wrdata pump_up.dat i(vout)
destroy all
{sweep} vcode 0 63 63
wrdata pump_up_ends.dat i(vout)
destroy all
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
set appendwrite
{dn_sweeps}
unset appendwrite
alter vcode dc = 32

* leakage into vcp with the pump disabled
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
alter ven dc = 0
op
let pump_off_leak_a = i(vout)
print pump_off_leak_a
alter ven dc = {vdd}

* start-up of the bias block from en
alter @vben[pwl] = [ 0 0 100n 0 100.2n {vdd} 1 {vdd} ]
option method=gear
tran 2n 3u
let late = time ge 100n
let icp_out = abs(i(vicp) / $icp_final - 1) gt 0.01
let ref_out = abs(v(vref) / $vref_final - 1) gt 0.01
let bias_start_s = vecmax(late * (icp_out or ref_out) * time) - 100n
print bias_start_s
.endc"""


def pump_figures(corner, text):
    found = {name: printed(text, name) for name in
             ("ibias_cp_a", "vref_v", "filter_r1_ohm", "filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f",
              "pump_off_leak_a", "bias_start_s")}
    count = len(PUMP_VCP)
    tables = {}
    for name, codes in (("up", 1), ("up_ends", 2), ("dn", len(PUMP_BIT_CODES + PUMP_CHECKS))):
        data = np.loadtxt(corner.folder / f"pump_{name}.dat")
        if data.shape != (codes * count, 2) or not np.all(np.isfinite(data)):
            raise BenchError(f"pump_{name}.dat holds {data.shape} values, expected {codes * count} rows of two")
        if not np.allclose(data[:count, 0], PUMP_VCP, atol=1e-6):
            raise BenchError(f"pump_{name}.dat: the sweep is not over {PUMP_VCP[0]} to {PUMP_VCP[-1]} V")
        tables[name] = data[:, 1].reshape(codes, count)
    iup, ends, measured = tables["up"][0], tables["up_ends"], dict(zip(PUMP_BIT_CODES + PUMP_CHECKS, -tables["dn"]))
    if np.any(iup <= 0) or np.any(ends <= 0) or np.any(-tables["dn"] <= 0):
        raise BenchError("the pump gave an UP or DN current of the wrong sign")

    # Every code as the sum of its bits' steps over code 0: each bit is its own branch of the sink
    steps = [measured[1 << bit] - measured[0] for bit in range(6)]
    idn = np.array([measured[0] + sum(steps[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)])
    found["idn_check_error"] = float(max(np.max(np.abs(idn[code] / measured[code] - 1)) for code in PUMP_CHECKS))
    if not found["bias_start_s"] > 0:
        raise BenchError("the bias start-up run found no settling time")
    found["iup"], found["idn"] = iup, idn
    found["iup_code_spread"] = float(np.max(np.abs(ends / iup - 1)))
    return found


# ---------------------------------------------------------------------------
# PFD, pump and filter: the pump's own charge a cycle, PFD delay and reset width
# ---------------------------------------------------------------------------

def pulse_deck(corner):
    vdd = corner.vdd
    half = 0.5 / REF_HZ
    stop = 2e-9 + (PULSE_SETTLE + PULSE_CYCLES) / REF_HZ + 1e-9
    return f"""{corner.common(levels=())}
vdd   vdd   0 {vdd}
vrst  rst   0 0

* reference and feedback aligned at the PFD, through like buffers
vr    sr    0 pulse(0 {vdd} 2n 60p 60p {half - 60e-12:.5e} {2 * half:.5e})
vf    sf    0 pulse(0 {vdd} 2n 60p 60p {half - 60e-12:.5e} {2 * half:.5e})
xbr   sr 0 0 vdd vdd refin sky130_fd_sc_hd__buf_2
xbf   sf 0 0 vdd vdd fb    sky130_fd_sc_hd__buf_2
cwr   refin 0 20f
cwf   fb    0 20f

* detector, pump at code 32 and filter; up and dn also carry the calibration filter (26 fF) and a monitor buffer
xpfd  refin fb rst up upb dn dnb vdd 0 pfd
xbias vdd ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdv   ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5
xdc   ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5
{bits("trim", 32, 6, vdd)}
xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 vdd ibias_cp pump vdd 0 chargepump
vq    pump vcp 0
xlf   vcp vctrl 0 loopfilter
xpre  0 vref vctrl vdd 0 preset_switch
cw1   up    0 43f
cw2   upb   0 10f
cw3   dn    0 43f
cw4   dnb   0 10f
cw5   pump  0 10f
cw6   vctrl 0 10f

.ic v(vcp)=0.85 v(vctrl)=0.85 v(xlf.zero)=0.85
.control
set num_threads=1
tran 1p {stop:.5e} 0 {PULSE_STEP:.3g}
let vh = {vdd / 2}
let first = {2e-9 + PULSE_SETTLE / REF_HZ - 1e-9:.5e}
let last = {2e-9 + (PULSE_SETTLE + PULSE_CYCLES) / REF_HZ - 1e-9:.5e}
meas tran charge integ i(vq) from=$&first to=$&last
meas tran tref when v(refin)=$&vh rise=1 td=$&first
meas tran tfb  when v(fb)=$&vh rise=1 td=$&first
meas tran tur  when v(up)=$&vh rise=1 td=$&first
meas tran tuf  when v(up)=$&vh fall=1 td=$&first
meas tran tdr  when v(dn)=$&vh rise=1 td=$&first
meas tran tdf  when v(dn)=$&vh fall=1 td=$&first
meas tran vcp_end find v(vcp) at=$&last
let charge_c = charge / {PULSE_CYCLES}
let up_width_s = tuf - tur
let dn_width_s = tdf - tdr
let pfd_delay_up_s = tur - tref
let pfd_delay_dn_s = tdr - tfb
set filetype=binary
write pulse.raw v(vctrl)
print charge_c up_width_s dn_width_s pfd_delay_up_s pfd_delay_dn_s vcp_end
.endc"""


def pulse_figures(text, pump):
    """The pump's own charge a cycle: the net charge with the inputs aligned, less what the DC currents
    of the same code carry over the measured widths."""
    found = {name: printed(text, name) for name in
             ("charge_c", "up_width_s", "dn_width_s", "pfd_delay_up_s", "pfd_delay_dn_s", "vcp_end")}
    for name in ("up_width_s", "dn_width_s", "pfd_delay_up_s", "pfd_delay_dn_s"):
        if not 0 < found[name] < 2e-9:
            raise BenchError(f"pulse run: {name} = {found[name]:.3g} s is not a PFD figure")
    iup = np.interp(found["vcp_end"], PUMP_VCP, pump["iup"])
    idn = np.interp(found["vcp_end"], PUMP_VCP, pump["idn"][32])
    found["pump_charge_c"] = found["charge_c"] - (iup * found["up_width_s"] - idn * found["dn_width_s"])
    return found


# ---------------------------------------------------------------------------
# Divider delay
# ---------------------------------------------------------------------------

def divider_deck(corner):
    vdd = corner.vdd
    period = 1 / DIVIDER_HZ
    stop = 3e-9 + (2 * DIVIDER_RATIO + 5) * period
    return f"""{corner.common(levels=("spice/divider.spice",))}
vdd   vdd 0 {vdd}
vin   sin 0 pulse(0 {vdd} {1e-9 + period / 2:.5e} 40p 40p {period / 2 - 40e-12:.5e} {period:.5e})
xi1   sin 0 0 vdd vdd sinb sky130_fd_sc_hd__inv_2
xi2   sinb 0 0 vdd vdd fvco sky130_fd_sc_hd__inv_4
{bits("ratio", DIVIDER_RATIO, 5, vdd)}
vrst  rst 0 pwl(0 {vdd} {DIVIDER_RELEASE - 50e-12:.5e} {vdd} {DIVIDER_RELEASE:.5e} 0)
xdiv  fvco ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vdd 0 divider
vob   oben 0 {vdd}
xob   fvco oben clk_out vdd 0 outbuf
cpad  clk_out 0 200f
cwv   fvco 0 20f
cwf   fb 0 26f
xbf   fb 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2
.option method=trap
.control
set num_threads=1
set filetype=binary
tran {period / 50:.4g} {stop:.5e} 0 {period / 50:.4g}
write divider.raw v(fvco) v(fb)
.endc"""


def divider_figures(corner):
    waves = raw.read_raw(corner.folder / "divider.raw")
    clock = edges.crossings(waves["time"], waves["v(fvco)"], corner.vdd / 2, "rise")
    out = edges.crossings(waves["time"], waves["v(fb)"], corner.vdd / 2, "rise")
    if len(out) < 2:
        raise BenchError(f"divider run: {len(out)} output edges, at least 2 expected")
    counts = edges.count_between(clock, out)
    if np.any(counts != DIVIDER_RATIO):
        raise BenchError(f"divider run: periods of {counts} input edges, {DIVIDER_RATIO} expected")
    delays = [edge - clock[clock < edge][-1] for edge in out]
    # The cells leave reset on in's second rising edge after rst falls and the clock gate opens on
    # the third, so the first output edge follows the fourth (doc/blocks/divider.rst section 2).
    release = int(edges.count_between(clock, np.array([DIVIDER_RELEASE, out[0]]))[0])
    if release not in (3, 4):
        raise BenchError(f"divider run: first output edge after {release} input edges from the release, 3 or 4 expected")
    return {"divider_delay_s": float(np.mean(delays)), "divider_delay_spread_s": float(np.ptp(delays)),
            "divider_release_edges": release}


# ---------------------------------------------------------------------------
# Calibration front end
# ---------------------------------------------------------------------------

def cal_deck(corner):
    vdd = corner.vdd
    tref = 1 / REF_HZ
    ton = 0.4e-9
    states = (100e-9, 200e-9, 300e-9)
    return f"""{corner.common(levels=())}
vdd   vdd  0 {vdd}
xbias vdd ibias_cp ibias_vco ibias_cmp vref vdd 0 bias
xdcp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.5
xdv   ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5

* averaging paths, both inputs from one buffer, loaded by the comparator
vups  ups  0 pulse(0 {vdd} {1e-9 - 30e-12:.4e} 60p 60p {ton - 60e-12:.4e} {tref:.4e})
xbup  ups  0 0 vdd vdd up sky130_fd_sc_hd__buf_4
cup   up   0 26f
vzs   zs   0 pwl(0 {vdd} {states[0] + 0.3e-9:.4e} {vdd} {states[0] + 0.36e-9:.4e} 0)
vcs   cs   0 pwl(0 0 {states[1] + 0.3e-9:.4e} 0 {states[1] + 0.36e-9:.4e} {vdd})
xbz   zs   0 0 vdd vdd zero sky130_fd_sc_hd__buf_1
xbc   cs   0 0 vdd vdd chop sky130_fd_sc_hd__buf_1
xavg  up up chop zero avg_a avg_b vdd 0 cal_filter
iprobe 0 avg_a dc 0 ac 1
iba   vdd ibias_a dc 10u
xcmpa avg_a avg_b vdd 0 outa ibias_a vdd 0 cal_comparator
cwa   avg_a 0 10f
cwb   avg_b 0 10f
.ic v(avg_a)={vdd * (1 - ton / tref):.5f} v(avg_b)={vdd * (1 - ton / tref):.5f}

* comparator on its own in auto-zero, inputs held near the averages' level
vcm   cm   0 {vdd - 0.05}
vdiff dif  0 0 ac 1
bp    inp  0 v = v(cm) + v(dif) / 2
bn    inn  0 v = v(cm) - v(dif) / 2
xcmp  inp inn vdd 0 out ibias_cmp vdd 0 cal_comparator
cout  out  0 10f

.option method=trap reltol=1e-4
.control
set num_threads=1

* time constant and capacitance of path a, from its admittance at 100 kHz with the inputs low
alter @vups[pulse] = [ 0 0 0 60p 60p 1n 20n ]
op
ac lin 1 100k 100k
let y = 1 / v(avg_a)
let cal_r_ohm = 1 / real(y)
let cal_c_f = imag(y) / (2 * pi * real(frequency))
let cal_tau_s = cal_r_ohm * cal_c_f
print cal_r_ohm cal_c_f cal_tau_s

* first-stage noise of the comparator with az high, referred to its inputs
ac lin 1 1k 1k
let gain1 = abs(v(xcmp.o1p) - v(xcmp.o1n))
set acplot = $curplot
noise v(xcmp.o1p,xcmp.o1n) vdiff dec 20 {CAL_NOISE_BAND[0]:g} {CAL_NOISE_BAND[1]:g}
let cal_noise_v = onoise_total / {{$acplot}}.gain1
print cal_noise_v

* path error in each chop state, from the mean of each driver output
alter @vups[pulse] = [ 0 {vdd} {1e-9 - 30e-12:.4e} 60p 60p {ton - 60e-12:.4e} {tref:.4e} ]
tran 1n {states[2]:.4e} 0 {CAL_STEP:.3g}
{chr(10).join(f"meas tran {name}{path} avg v(xavg.x{path}) from={end - 4 * tref:.4e} to={end:.4e}" for name, end in zip(("z", "p", "q"), states) for path in ("a", "b"))}
let scale = {tref / vdd:.6e}
let error_chop0_s = scale * ((pa - pb) - (za - zb))
let error_chop1_s = scale * ((qa - qb) - (za - zb))
print error_chop0_s error_chop1_s
.endc"""


def cal_figures(corner, text):
    found = {name: printed(text, name) for name in ("cal_r_ohm", "cal_c_f", "cal_tau_s", "cal_noise_v", "error_chop0_s", "error_chop1_s")}
    volts_per_second = corner.vdd * REF_HZ

    # error_chopN is how much longer path b reads than path a. Half their difference survives the mean
    # of the two chop states, and that part is the model's on-time error ahead of the swap. The
    # comparator's residual offset sits behind the swap and cancels in that mean.
    found["cal_offset_s"] = 0.5 * (found["error_chop1_s"] - found["error_chop0_s"])
    kelvin = corner.temp + 273.15
    sampled = 2 * found["cal_noise_v"] ** 2 + 2 * BOLTZMANN * kelvin / found["cal_c_f"]
    found["cal_sigma_s"] = float(np.sqrt(sampled)) / volts_per_second
    return found


# ---------------------------------------------------------------------------
# Spur waveform of the lock state
# ---------------------------------------------------------------------------

def lock_ripple(corner, params, details):
    """The lock-state run of PFD, pump and filter (benches/refspur.py) at the 720 MHz lock point, with
    the code where the calibration balances the on-times."""
    from benches import refspur
    from model import loop_linear

    vctrl = details["ring_vctrl_720_v"]
    code, _, _ = loop_linear.balance_code(loop_linear.normalised(params), vctrl)
    result = refspur.reference_spur(corner, params["spur_kvco_hz_per_v"], vctrl, code)
    return result


# ---------------------------------------------------------------------------
# All block runs of a corner
# ---------------------------------------------------------------------------

def measure(corner):
    """Every block run the model needs at this corner, side by side, and the params they give."""
    temps = sorted({corner.temp, *RING_TEMPS})
    runs = {temp: ring_runs(corner, temp) for temp in temps}
    decks = {f"ring_{corner.tag(temp)}": ring_deck(corner, temp, runs[temp])
             for temp in [corner.temp] + [temp for temp in temps if temp != corner.temp]}
    for name in ("pump_up.dat", "pump_up_ends.dat", "pump_dn.dat"):
        (corner.folder / name).unlink(missing_ok=True)
    decks.update({"pump_dc": pump_deck(corner), "cal_front": cal_deck(corner), "divider_delay": divider_deck(corner)})
    texts = run_decks(corner, decks)

    # pump's charge uses the DC table of the same code, so the pulse run follows
    pump = pump_figures(corner, texts["pump_dc"])
    pulse = pulse_figures(run_ngspice(corner, "pulse", pulse_deck(corner)), pump)
    ring_temps, table, start, checks, shape = ring_table(corner, texts)
    divider = divider_figures(corner)
    cal = cal_figures(corner, texts["cal_front"])

    params = {
        "corner": corner.corner, "temp_c": corner.temp, "vdd_v": corner.vdd,
        "pfd_reset_s": 0.5 * (pulse["up_width_s"] + pulse["dn_width_s"]),
        "pfd_delay_s": 0.5 * (pulse["pfd_delay_up_s"] + pulse["pfd_delay_dn_s"]),
        "pump_vcp_v": np.array(PUMP_VCP), "pump_iup_a": pump["iup"], "pump_idn_a": pump["idn"],
        "pump_charge_c": pulse["pump_charge_c"], "pump_off_leak_a": pump["pump_off_leak_a"],
        **{name: pump[name] for name in ("filter_c1_f", "filter_r1_ohm", "filter_c2_f", "filter_r3_ohm", "filter_c3_f")},
        "ring_temp_c": np.array(ring_temps), "ring_vctrl_v": np.array(RING_TABLE_V), "ring_freq_hz": table,
        "ring_start_s": start, "divider_delay_s": divider["divider_delay_s"],
        "divider_release_edges": divider["divider_release_edges"],
        "bias_start_s": pump["bias_start_s"], "icp_r1_v": pump["ibias_cp_a"] * pump["filter_r1_ohm"],
        "cal_tau_s": cal["cal_tau_s"], "cal_offset_s": cal["cal_offset_s"], "cal_sigma_s": cal["cal_sigma_s"],
    }
    at = ring_temps.index(corner.temp)
    band, kprime, kvco, lock = ringfit.kprime_near(table[at], np.array(RING_TABLE_V), 720e6, 0.85)
    params["kprime_per_v"] = kprime
    params["spur_kvco_hz_per_v"] = kvco

    errors = [100 * (fitted / measured - 1) for _, _, _, measured, fitted in checks]
    worst = int(np.argmax(np.abs(errors)))
    details = {
        "ring_fit_error_pct": errors[worst], "ring_fit_checks": len(checks),
        "ring_fit_worst_at": f"{checks[worst][0]:g}C_band{checks[worst][1]}_{checks[worst][2]:g}V",
        "ring_band_720": band, "ring_vctrl_720_v": lock, "ring_bank_linear_share": shape,
        "pump_iup_code_spread_pct": 100 * pump["iup_code_spread"], "pump_idn_check_error_pct": 100 * pump["idn_check_error"],
        "pump_net_charge_aligned_c": pulse["charge_c"], "pump_up_width_s": pulse["up_width_s"], "pump_dn_width_s": pulse["dn_width_s"],
        "ibias_cp_a": pump["ibias_cp_a"], "cal_r_ohm": cal["cal_r_ohm"], "cal_c_f": cal["cal_c_f"],
        "cal_noise_v": cal["cal_noise_v"], "cal_error_chop0_s": cal["error_chop0_s"], "cal_error_chop1_s": cal["error_chop1_s"],
"divider_delay_spread_s": divider["divider_delay_spread_s"],
    }
    return params, details
