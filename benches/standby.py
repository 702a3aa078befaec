#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# standby.py : standby entry, 100 us of standby and relock on transistors
# ---------------------------------------------------------------------------

import argparse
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

from benches import loop  # noqa: E402
from benches.blockruns import BenchError, run_ngspice  # noqa: E402
from dhow import MeasureError, edges, raw  # noqa: E402
from dhow import loop as phase  # noqa: E402
from dhow import standby as measure  # noqa: E402

# ---------------------------------------------------------------------------
# Sequence and run lengths
# ---------------------------------------------------------------------------

PERIOD          = 1 / loop.REF_HZ
STANDBY         = 100e-6                # standby pin high
BIAS_WAIT       = 50                    # sequencer cycles, bias before the ring
RING_LEAD       = 3                     # sequencer cycles, ring before the release
LOCKED_CYCLES   = 5                     # comparisons of the entry run, the first placed in lock
CHECK_CYCLES    = 10
RELOCK_RUN      = 7.0e-6                # relock_settle, relock and 128 cycles after it
HOLD_STEP       = 20e-9                # largest step of the standby run
REF_BURSTS      = (25, 25)              # reference cycles of the standby run after its start and before the exit
RELOCK_STEP     = 1e-9                  # largest step of the fitted relock (doc/notes/loop_settle_step.rst)
LONG_CYCLES     = 640                   # the modulator's phase mean, over cycles 512 to 640 from reset
WRITE_EDGE      = 8                     # reference edge of the standby run that clears CTRL.standby
PIN_DELAY       = 1e-9                  # standby pin after a falling reference edge
FINAL_CYCLES    = 128

PRESET_BANDS    = (4, 28)               # both under 32, so the oscillator runs keep the short window
RING_WINDOW     = (50e-9, 78e-9)        # the ring in the loop deck, past its start
ENTRY_ERROR     = 0.0                   # the entry run's first error, less the modulator's phase
PRESET_VOLTS    = (0.75, 0.85, 0.95)
FIT_POINTS      = (-0.1, -0.02, 0.0, 0.02, 0.1)

LOGIC_CTRL      = 0x0035                # enable, frac_en, band_force, trim_force
CTRL_STANDBY    = 1 << 1
LOGIC_RESET     = 2e-9

# fdiv reaches the logic this much late, so that no fdiv edge comes within a few picoseconds
# ahead of a reference edge, where d_cosim can lose the output change of the reference edge
# (doc/notes/standby_cosim_lost_output.rst). The ratio still settles long before the divider
# loads it.
FDIV_DELAY      = 3e-9

# The logic's reset synchronizer takes two reference edges and the third sets the enables of its
# start state. These come 5 ns apart, so that the ring of the entry run starts closer to its release.
START_EDGES     = (3e-9, 8e-9, 13e-9)

# The fitted relock has no ring, divider or output buffer, so their nodes take no initial value.
FITTED_ABSENT   = ("xpll.xvco.", "xpll.xdiv.", "xpll.xout.", "xpll.fvco")


# ---------------------------------------------------------------------------
# Presets
# ---------------------------------------------------------------------------

def presets(context):
    """Band, control voltage, fitted points and DC balance trim. Two bands at 0.85 V place the band
    on a straight line in period, and three block runs in it give a quadratic in vctrl. The ring
    runs slower in the loop deck than in its block runs, so one run of the loop deck at 0.85 V
    moves the quadratic onto the loop's own ring. The pump is balanced at 0.85 V."""
    jobs = loop.oscillator_jobs(context, [[(band, loop.BAND_VCTRL)] for band in PRESET_BANDS])
    jobs["bias"] = (loop.bias_nodes, context)
    jobs["pump"] = (loop.find_trim, context, loop.BAND_VCTRL)
    found = loop.parallel(jobs)
    context.bias_nodes, context.vref = found["bias"]
    trim = found["pump"][0]

    context.band = loop.band_guess(context)
    for _ in range(3):
        jobs = {"loop": (ring_point, context, trim, loop.BAND_VCTRL)}
        jobs.update(loop.oscillator_jobs(context, [[(context.band, volts)] for volts in PRESET_VOLTS]))
        in_loop = loop.parallel(jobs)["loop"]
        hertz = np.array([loop.frequency_at(context, context.band, volts) for volts in PRESET_VOLTS])
        coefficients = np.polyfit(PRESET_VOLTS, hertz, 2)
        shift = in_loop - float(np.polyval(coefficients, loop.BAND_VCTRL))
        if min(hertz) + shift <= loop.TARGET_HZ <= max(hertz) + shift:
            break
        # a higher code is slower
        context.band = int(np.clip(context.band + (1 if min(hertz) + shift > loop.TARGET_HZ else -1), 0, 63))
    else:
        raise BenchError(f"no band near {loop.BAND_VCTRL} V reaches {loop.TARGET_HZ / 1e6:.1f} MHz within "
                         f"{PRESET_VOLTS[0]} to {PRESET_VOLTS[-1]} V")

    try:
        vctrl, coefficients, _ = phase.tuning_fit(PRESET_VOLTS, hertz + shift, loop.TARGET_HZ)
    except MeasureError as error:
        raise BenchError(f"band {context.band}: {error}") from error
    fitted = [(round(vctrl + offset, 4), float(np.polyval(coefficients, vctrl + offset))) for offset in FIT_POINTS]
    return {"band": context.band, "vctrl": round(vctrl, 4), "trim": trim, "fitted": fitted,
            "slope": float(np.polyval(np.polyder(coefficients), vctrl)), "shift": shift, "in_loop": in_loop}


def ring_point(context, trim, vctrl):
    """The ring's frequency in the loop deck with the divider and PFD held, from its edges once its
    start has settled."""
    name = f"ring_b{context.band}_v{vctrl:.4f}"
    ahead = start_edges(6)
    text = loop.loop_deck(context, name, trim, vctrl, ahead[0], RING_WINDOW[1] + 2e-9, ref_edges=ahead,
                          controls=entry_controls(context, loop.logic_object(context, trim), None), probes_added=CONTROL_PROBES)
    run_ngspice(context, name, text)
    waves = raw.read_raw(context.folder / f"{name}.raw")
    ring = crossing(waves, "v(xpll.fvco)", context.vdd / 2, "rise", count=None)
    ring = ring[(ring > RING_WINDOW[0]) & (ring < RING_WINDOW[1])]
    if len(ring) < 10:
        raise BenchError(f"{name}: {len(ring)} ring edges from {RING_WINDOW[0] * 1e9:g} to {RING_WINDOW[1] * 1e9:g} ns")
    return (len(ring) - 1) / (ring[-1] - ring[0])


# ---------------------------------------------------------------------------
# Control logic
# ---------------------------------------------------------------------------

def sleep_logic(context, trim):
    """pll_logic that leaves reset in SLEEP with the loop's band and trim forced and CTRL.standby
    set, built once under the loop bench's lock."""
    name = f"sleep_b{context.band}_t{trim}"
    path = context.folder / name
    with loop.LOGIC_BUILD:
        if not path.exists():
            package = ROOT / "rtl" / "pll_regs_pkg.sv"
            sources = [package] + sorted(set((ROOT / "rtl").glob("*.sv")) - {package}) + [ROOT / "benches" / "cosim" / "logic_cosim.sv"]
            registers = {"START_SLEEP": "1'b1", "CTRL_RESET": f"16'h{LOGIC_CTRL | CTRL_STANDBY:04x}", "INT_RESET": loop.INT_RATIO,
                         "FRAC_RESET": loop.FRAC, "BAND_RESET": context.band, "TRIM_RESET": trim}
            partial = path.with_name(name + ".partial")
            done = subprocess.run(["iverilog", "-g2012", "-s", "logic_cosim", *[f"-Plogic_cosim.{key}={value}" for key, value in registers.items()],
                                   "-o", str(partial), *map(str, sources)], capture_output=True, text=True)
            if done.returncode != 0:
                raise BenchError(f"iverilog failed on the logic: {(done.stderr or done.stdout).strip()[:300]}")
            partial.replace(path)
    return name


def pulse_wave(vdd, rises, width=1e-9, high_first=False):
    """A PWL of pulses of this width from each time given, or a level from a start, starting low
    unless high_first."""
    level = vdd if high_first else 0
    points = [f"0 {level}"]
    for start in rises:
        points += [f"{start:.10e} {level}", f"{start + 50e-12:.10e} {vdd - level}",
                   f"{start + width:.10e} {vdd - level}", f"{start + width + 50e-12:.10e} {level}"]
    return "pwl(" + "\n+ ".join(points) + ")"


def step_wave(vdd, start_high, change):
    """A level that changes once, or never when change is None."""
    first = vdd if start_high else 0
    if change is None:
        return f"dc {first}"
    return f"pwl(0 {first} {change:.10e} {first} {change + 50e-12:.10e} {vdd - first})"


def controls(vdd, logic, standby, write, replay, holds):
    """pll_logic with the standby pin, the register port and fdiv, whose enables, resets and ratio
    drive the loop. Each enable is the logic's OR a bench hold (holds: name to its PWL), which
    keeps the operating point of a run started mid-sequence on the logic's own levels until
    the logic has left reset. replay adds pulses to fdiv at the logic's input only."""
    data = " ".join("one" if (LOGIC_CTRL >> bit) & 1 else "zero" for bit in reversed(range(16)))
    hold_sources = "\n".join(f"vh{name} hold_{name} 0 {holds.get(name, 'dc 0')}" for name in ("bias", "pump", "vco", "out"))

    # The cosimulated outputs read low until the logic's first event, about 1 ns in, so the PFD and
    # the divider are held from the bench over that time.
    hold_sources += f"\nvhreset hold_reset 0 {step_wave(vdd, True, 1.5e-9)}"
    return f"""* control logic, cosimulated
vrstn rst_n 0 pwl(0 0 {LOGIC_RESET:.4e} 0 {LOGIC_RESET + 50e-12:.4e} {vdd})
vstandby standby 0 {standby}
vwrite reg_write 0 {write}
vreplay replay 0 {replay}
{hold_sources}
alogicin [ref_clk rst_n standby reg_write replay up_mon dn_mon cal_out hold_bias hold_pump hold_vco hold_out hold_reset]
+ [dref drst_n dstandby dwrite dreplay dup ddn dcal dhbias dhpump dhvco dhout dhreset] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=5p fall_delay=5p
alogicfdiv [fdiv] [dfdiv_pin] logic_fdiv
.model logic_fdiv adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={FDIV_DELAY:.4g} fall_delay={FDIV_DELAY:.4g}
azero zero logic_zero
.model logic_zero d_pulldown
aone one logic_one
.model logic_one d_pullup
afdiv [dfdiv_pin dreplay] dfdiv logic_or
alogic [dref drst_n dstandby dwrite dwrite zero zero zero zero {data} dfdiv dup ddn dcal]
+ [l_bias l_pump l_vco l_preset l_pfd_rst l_div_rst l_out l_b5 l_b4 l_b3 l_b2 l_b1 l_b0
+  l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 q4 q3 q2 q1 q0 l_chop l_zero l_az l_clk dlocked] logic
.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]
aorbias [l_bias dhbias] dbias logic_or
aorpump [l_pump dhpump] dpump logic_or
aorvco  [l_vco dhvco] dvco logic_or
aorout  [l_out dhout] dout logic_or
aorprst [l_pfd_rst dhreset] dpfd_rst logic_or
aordrst [l_div_rst dhreset] ddiv_rst logic_or
.model logic_or d_or rise_delay=1p fall_delay=1p
aenable [dbias dpump dvco l_preset dout] [bias_en pump_en vco_en preset_en out_en] logic_enable
.model logic_enable dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=60p t_fall=60p
aratio [q4 q3 q2 q1 q0 dlocked] [ratio4 ratio3 ratio2 ratio1 ratio0 locked] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=60p t_fall=60p
ahold [dpfd_rst ddiv_rst] [pfd_rst div_rst] logic_hold
.model logic_hold dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=50p t_fall=50p
"""


CONTROL_PROBES = ("v(ref_clk) v(fdiv) v(standby) v(bias_en) v(pump_en) v(vco_en) v(preset_en) v(out_en) v(pfd_rst) v(div_rst) v(locked) "
                  "v(xpll.vco_on) v(xpll.div_clr)")


# ---------------------------------------------------------------------------
# Node voltages between runs
# ---------------------------------------------------------------------------

def read_state(path, absent=()):
    """Node voltages that wrnodev wrote, inside the pll only, and the time they were taken."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no node voltages in {path}: {error}") from error
    taken = re.search(r"(?m)^\* Recorded at simulation time:\s*(\S+)", text)
    found = re.findall(r"(?m)^\.ic v\(([^)]+)\)\s*=\s*(\S+)\s*$", text)
    if not taken or len(found) < 100:
        raise BenchError(f"{path} holds {len(found)} node voltages or no time")
    nodes = {name: float(value) for name, value in found
             if name.startswith("xpll.") and "#" not in name and not name.startswith(absent)}
    if "xpll.vctrl" not in nodes:
        raise BenchError(f"{path} has no vctrl")
    return nodes, float(taken[1])


def crossing(waves, name, level, edge, after=0.0, count=1):
    """The edges of one net after a time, exactly count of them unless count is None."""
    found = edges.crossings(waves["time"], waves[name], level, edge)
    found = found[found > after]
    if count is not None and len(found) != count:
        raise BenchError(f"{name} has {len(found)} {edge} edges after {after * 1e9:.1f} ns, {count} expected")
    return found if count != 1 else float(found[0])


# ---------------------------------------------------------------------------
# Entry from lock
# ---------------------------------------------------------------------------

def entry_controls(context, logic, standby_at):
    """Enables held on the bench until the logic of the closed-loop start has raised them, as the
    loop deck holds them, and the ring started at 1 ns. The logic raises out_en only as it
    releases the divider."""
    vdd = context.vdd
    hand_over = START_EDGES[-1] + 5e-9
    hold = step_wave(vdd, True, hand_over)
    holds = {"bias": hold, "pump": hold, "out": step_wave(vdd, True, start_edges(6)[-1] + 5e-9),
             "vco": f"pwl(0 0 1n 0 1.05n {vdd} {hand_over:.6e} {vdd} {hand_over + 50e-12:.6e} 0)"}
    return controls(vdd, logic, step_wave(vdd, False, standby_at), "dc 0", "dc 0", holds)


def start_edges(count):
    """The logic's first reference edges, then a period apart."""
    return np.concatenate([START_EDGES, START_EDGES[-1] + PERIOD * np.arange(1, count)])


def entry_start(context, trim, vctrl, logic):
    """The entry run up to its first comparison, with the reference as it runs before that: the
    first fb edge after the PFD's release, the reference buffer's delay, the source edges before
    the release, and the ring's start and the divider's delay, which the fitted relock takes."""
    name = "entry_start"
    ahead = start_edges(9)
    stop = ahead[6] + 15e-9
    text = loop.loop_deck(context, name, trim, vctrl, ahead[0], stop, ref_edges=ahead,
                          controls=entry_controls(context, logic, None), probes_added=CONTROL_PROBES)
    run_ngspice(context, name, text)
    waves = raw.read_raw(context.folder / f"{name}.raw")
    loop.bias_held(context, waves, name, START_EDGES[0])
    half = context.vdd / 2

    divider = crossing(waves, "v(div_rst)", half, "fall")
    clear = crossing(waves, "v(xpll.div_clr)", half, "fall")
    pfd = crossing(waves, "v(pfd_rst)", half, "fall")
    enable = crossing(waves, "v(xpll.vco_on)", half, "rise")
    ring = crossing(waves, "v(xpll.fvco)", half, "rise", count=None)
    fb = crossing(waves, "v(xpll.fb)", half, "rise", count=None)
    reference = crossing(waves, "v(xpll.ref_in)", half, "rise", count=None)
    if len(fb) < 2 or not np.any(fb > pfd) or len(ring) < 20:
        raise BenchError(f"{name}: {len(fb)} fb edges and {len(ring)} ring edges, no fb edge after the PFD's release")

    # The ring's steady edges, taken back along their own period to its first edge, give the phase
    # at which it runs once started, which the ring's slower first periods leave behind its start.
    steady = ring[(ring > RING_WINDOW[0]) & (ring < divider)]
    index = np.flatnonzero((ring > RING_WINDOW[0]) & (ring < divider))
    slope, intercept = np.polyfit(index, steady, 1)

    fb_edge = fb[fb > clear][0]
    delay = float(reference[0]) - (ahead[0] + 30e-12)

    figures = {
        "ring_start_s": float(ring[0] - enable),
        "ring_phase_s": float(intercept - enable),
        "ring_frequency_hz": float(1 / slope),
        "divider_delay_s": float(fb_edge - ring[ring < fb_edge][-1]),
        "divider_edges": int(np.sum((ring > clear) & (ring < fb_edge))),
        "logic_delay_s": float(clear - ahead[5]),
        "release_s": float(divider),
    }
    first = (float(fb[fb > pfd][0]), delay)
    return (first, list(ahead[ahead + delay + 30e-12 < pfd])), figures


def entry_run(context, trim, vctrl, logic, first):
    """From lock to SLEEP: the reference placed for no error less the modulator's phase, standby
    asked after the first comparison, and the run stopped once the bias, ring and pump are off."""
    name = "standby_entry"
    error = ENTRY_ERROR - loop.modulator_phase_mean(context, LONG_CYCLES)
    ref_first, _ = loop.reference_plan(first, error, 0)

    standby_at = ref_first + 0.5 * PERIOD + PIN_DELAY

    # standby passes two flops, SLEEP_IN and SLEEP, then the enables fall on the fifth rising edge
    stop = ref_first + LOCKED_CYCLES * PERIOD + 5e-9
    _, ref_edges = loop.reference_plan(first, error, stop + 2 * PERIOD, False, True)
    text = loop.loop_deck(context, name, trim, vctrl, ref_first, stop, ref_edges=ref_edges,
                          controls=entry_controls(context, logic, standby_at),
                          probes_added=CONTROL_PROBES, final_state=f"{name}.ic")
    run_ngspice(context, name, text)
    return ref_first, standby_at


def entry_figures(context, ref_first, standby_at):
    """Phase error of the cycles in lock, less the modulator's phase from its mean over cycles 512
    to 640, as the reference was placed, and the order of the entry."""
    name = "standby_entry"
    waves = raw.read_raw(context.folder / f"{name}.raw")
    half = context.vdd / 2
    stops = {net: crossing(waves, f"v({net}_en)", half, "fall", after=standby_at) for net in ("bias", "pump", "vco")}
    deviation = phase.worst_deviation(waves["time"], waves["v(xpll.vref)"], context.vref, ref_first, min(stops.values()))
    if deviation > loop.VREF_TOLERANCE:
        raise BenchError(f"{name}: vref leaves the bias block's own {context.vref:.4f} V by {100 * deviation:.1f} % in lock")

    hold = crossing(waves, "v(pfd_rst)", half, "rise", after=ref_first)
    ref_edges = crossing(waves, "v(xpll.ref_in)", half, "rise", after=ref_first - 1e-9, count=None)
    fb_edges = crossing(waves, "v(xpll.fb)", half, "rise", after=ref_first - 0.25 * PERIOD, count=None)
    fb_edges = fb_edges[fb_edges < hold]
    asked = loop.sampled_ratios(waves, fb_edges, context.vdd)
    applied = np.concatenate([[loop.INT_RATIO], asked])[:len(fb_edges) - 1]
    expected = np.concatenate([[loop.INT_RATIO], loop.INT_RATIO + phase.mash111_offsets(loop.FRAC, len(applied))])[:len(applied)]
    if np.any(applied != expected):
        raise BenchError(f"{name}: the ratios {list(applied)} are not the modulator's sequence from reset {list(expected)}")
    mean = loop.modulator_phase_mean(context, LONG_CYCLES)
    ref_k, fb_k = phase.pair_edges(ref_edges, fb_edges)
    model = phase.modulator_phase(applied, loop.N_MEAN, 1 / loop.TARGET_HZ)
    errors = fb_edges[fb_k] - ref_edges[ref_k] - (model[fb_k] - mean)

    ref_rise = crossing(waves, "v(ref_clk)", half, "rise", count=None)
    ref_fall = crossing(waves, "v(ref_clk)", half, "fall", count=None)
    order = measure.entry_order(ref_rise, ref_fall, standby_at, crossing(waves, "v(out_en)", half, "fall", after=standby_at),
                                hold, crossing(waves, "v(div_rst)", half, "rise", after=ref_first), stops, PERIOD)
    ring = crossing(waves, "v(xpll.fvco)", half, "rise", count=None)
    ring = ring[(ring > ref_first - PERIOD) & (ring < hold)]
    fdiv = crossing(waves, "v(fdiv)", half, "rise", count=None)
    return {
        "errors": errors, "replay": len(fdiv),
        "figures": {"entry_first_error_ps": float(errors[0]) * 1e12, "entry_error_ps": float(np.mean(errors)) * 1e12,
                    "entry_cycles": len(errors),
                    "entry_frequency_error_pct": 100 * ((len(ring) - 1) / (ring[-1] - ring[0]) / loop.TARGET_HZ - 1),
                    "entry_order_ok": order["order_ok"],
                    "entry_hold_after_out_ns": order["hold_after_out_s"] * 1e9,
                    "entry_bias_after_hold_ns": order["bias_after_hold_s"] * 1e9,
                    "entry_fdiv_edges": len(fdiv)},
    }


# ---------------------------------------------------------------------------
# Standby
# ---------------------------------------------------------------------------

def hold_run(context, trim, vctrl, entry_state, entry_taken, standby_at):
    """100 us of standby from the entry run's node voltages at the coarse step, the logic in SLEEP,
    then the exit and the bias's microsecond up to the cycle that would enable the ring."""
    name = "standby_hold"
    vdd = context.vdd
    logic = sleep_logic(context, trim)

    # the reference goes on at the entry run's phase, so the exit falls on a falling edge
    ref_first = PERIOD - (entry_taken - entry_state["ref_first"]) % PERIOD
    exit_at = standby_at + STANDBY - entry_taken
    exit_edge = exit_at - PIN_DELAY - 0.5 * PERIOD
    ring_edge = exit_edge + (BIAS_WAIT + 4) * PERIOD
    stop = ring_edge - START_EDGES[-1] - 3e-9
    write_at = ref_first + WRITE_EDGE * PERIOD - 2e-9

    # Every reference edge sets a short step, and nothing in SLEEP uses them, so the reference
    # stops in one long cycle between the register write and the cycles before the exit.
    quiet = (ref_first + REF_BURSTS[0] * PERIOD, exit_edge - REF_BURSTS[1] * PERIOD)
    ref_edges = np.concatenate([ref_first + PERIOD * np.arange(REF_BURSTS[0] + 1),
                                exit_edge + PERIOD * np.arange(-REF_BURSTS[1], BIAS_WAIT + 8)])
    text = loop.loop_deck(context, name, trim, vctrl, ref_first, stop + 2 * HOLD_STEP, ref_edges=ref_edges,
                          controls=controls(vdd, logic, step_wave(vdd, True, exit_at), pulse_wave(vdd, [write_at], 4e-9), "dc 0", {}),
                          initial=entry_state["nodes"], largest_step=HOLD_STEP,
                          probes_added=CONTROL_PROBES + " v(xpll.xvco.vbn) v(xpll.ibias_vco)", final_state=f"{name}.ic",
                          digits=10)
    run_ngspice(context, name, text)
    return {"exit": exit_at, "ring_edge": ring_edge, "ref_first": ref_first, "quiet": quiet}


def hold_figures(context, hold, entry_vctrl):
    name = "standby_hold"
    waves = raw.read_raw(context.folder / f"{name}.raw")
    half = context.vdd / 2
    exit_at = hold["exit"]
    bias = crossing(waves, "v(bias_en)", half, "rise", after=exit_at)
    # the ring of the entry run may still ring down over its first nanoseconds
    after = waves["time"] > 20e-9
    for net in ("pump_en", "vco_en", "out_en", "preset_en"):
        if np.any(waves[f"v({net})"][after] > half):
            raise BenchError(f"{name}: {net} went high in standby or in the bias's microsecond")
    # With its tails off the ring's nodes drift on leakage, and the buffer after it may turn over
    # a few times in 100 us. A ring that runs gives edges nanoseconds apart.
    stopped = crossing(waves, "v(xpll.fvco)", half, "rise", after=20e-9, count=None)
    if np.any(np.diff(stopped) < 100e-9):
        raise BenchError(f"{name}: the ring ran in standby, rising edges {np.min(np.diff(stopped)) * 1e9:.1f} ns apart")
    for net in ("pfd_rst", "div_rst"):
        if np.any(waves[f"v({net})"] < half):
            raise BenchError(f"{name}: {net} left its reset")
    if np.any(waves["v(bias_en)"][waves["time"] < exit_at] > half):
        raise BenchError(f"{name}: the bias was on in standby")
    # C2 and C3 share their charge with C1 over the first microsecond, and leakage moves vctrl after it
    shared, vctrl = (float(np.interp(time, waves["time"], waves["v(xpll.vctrl)"])) for time in (1e-6, exit_at))
    current = phase.mean_power(waves["time"], [(1.0, waves["i(vdd)"])], hold["quiet"][0] + 0.5e-6, hold["quiet"][1])
    return {"bias_rise": bias, "vctrl_exit": vctrl,
            "figures": {"standby_vctrl_entry_v": entry_vctrl, "standby_vctrl_shared_v": shared, "standby_vctrl_exit_v": vctrl,
                        "standby_vctrl_droop_mv": (shared - vctrl) * 1e3, "standby_supply_ua": current * 1e6,
                        "standby_bias_after_exit_ns": (bias - exit_at) * 1e9,
                        "standby_fvco_rises": len(stopped)}}


# ---------------------------------------------------------------------------
# Relock
# ---------------------------------------------------------------------------

def relock_controls(context, logic, replay, third):
    """The closed-loop start, which leaves reset in WAKE_RING as the exit does. Only the bias is on
    from the standby run, so its enable is held until the logic raises it; the modulator gets
    the entry run's fdiv edges again before the divider restarts."""
    vdd = context.vdd

    # four pulses a cycle, each 3 ns or more from the reference edges
    offsets = np.array([3e-9, 6e-9, 13e-9, 16e-9])
    times = (third + PERIOD * np.arange(RING_LEAD)[:, None] + offsets).ravel()
    if replay > len(times):
        raise BenchError(f"{replay} fdiv edges do not fit before the divider's release")
    pulses = pulse_wave(vdd, times[:replay], width=1e-9)
    return controls(vdd, logic, "dc 0", "dc 0", pulses, {"bias": step_wave(vdd, True, third + 5e-9)})


def fitted_top(context, fitted, enable_at, start, steady, delay, edges_to_fb, vctrl):
    """pll_settle.spice with the fitted oscillator gated by the ring's enable after its start, in
    the phase of the ring's steady edges, and the counter's release retimed by the oscillator as
    the divider's is. enable_at is the expected rise of vco_on, start the ring's first edge after
    it, steady its steady edges taken back to that edge, delay that of fb after its ring edge."""
    path, _ = loop.settle_top(context, fitted)
    text = path.read_text()
    model = re.search(r"(?m)^\.model osc_fit d_osc .*\n(\+.*\n)*", text)
    body = re.search(r"(?ms)^\.subckt osc_divider .*?^\.ends osc_divider\n", text)
    if not model or not body:
        raise BenchError(f"{path.name} has no fitted oscillator to gate")

    # d_osc rises at (0.5 - init_phase / 360) of a period, counted at its frequency before the enable
    volts, hertz = zip(*fitted)
    frequency = float(np.interp(vctrl, volts, hertz))
    phase_at = ((enable_at + steady) * frequency) % 1.0
    init_phase = 180 - 360 * phase_at

    # The gate opens a little ahead of the first edge, so that it passes whole. The counter's
    # flop and the bridge add 75 ps of their own to fb.
    opening = start - 0.3e-9
    late = max(delay - 75e-12, 1e-12)
    oscillator = re.sub(r"init_phase=\S+", f"init_phase={init_phase:.4f}", model[0])
    # the counter leaves its clear on the first clock after it, so the divider's count of edges
    # needs one flop fewer
    flops = "\n".join(f"aretime{k} {'low' if k == 1 else f'held{k - 1}'} free_clock clear low held{k} nheld{k} osc_flop"
                       for k in range(1, edges_to_fb))
    released = f"held{edges_to_fb - 1}" if edges_to_fb > 1 else "clear"
    gated = f""".subckt osc_divider vctrl en ibias ratio4 ratio3 ratio2 ratio1 ratio0 rst out vdd vss
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
aosc vctrl free osc_fit
ain [rst ratio4 ratio3 ratio2 ratio1 ratio0 en] [clear n4 n3 n2 n1 n0 enable] osc_in
arun enable running osc_start
agate [free running] free_clock osc_and
alow low osc_low
{flops}
xcount free_clock {released} n4 n3 n2 n1 n0 pulse divider_counter
alate pulse late osc_delay
aout [late] [out] osc_out
{oscillator.rstrip()}
.model osc_in    adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model osc_start d_buffer rise_delay={opening:.4e} fall_delay=1p
.model osc_and   d_and rise_delay=1p fall_delay=1p
.model osc_low   d_pulldown
.model osc_flop  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model osc_delay d_buffer rise_delay={late:.4e} fall_delay={late:.4e}
.model osc_out   dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
.ends osc_divider
"""
    relock = context.folder / "pll_relock.spice"
    relock.write_text(text.replace(body[0], gated))
    return relock


def relock_decks(context, trim, vctrl, hold_state, hold_taken, hold, entry, start, fitted):
    """relock_settle on the fitted oscillator and relock_check on transistors, both from the
    standby run's node voltages, their reference going on at its phase."""
    logic = loop.logic_object(context, trim)
    third = hold["ring_edge"] - hold_taken
    ref_edges = np.concatenate([[third - 10e-9, third - 5e-9], third + PERIOD * np.arange(0, int(RELOCK_RUN / PERIOD) + 3)])
    if ref_edges[0] < LOGIC_RESET + 1e-9:
        raise BenchError(f"the standby run stopped {third * 1e9:.1f} ns before the ring's enable, too late for the logic's reset")
    relock_state = dict(hold_state)
    for node in list(relock_state):
        if node.startswith(FITTED_ABSENT):
            del relock_state[node]

    # The enable reaches the ring through the logic and the same buffers as div_rst does.
    enable_at = third + start["logic_delay_s"]
    top = fitted_top(context, fitted, enable_at, start["ring_start_s"], start["ring_phase_s"], start["divider_delay_s"],
                     start["divider_edges"], hold_state["xpll.vctrl"])
    settle = loop.loop_deck(context, "relock_settle", trim, vctrl, ref_edges[0], RELOCK_RUN, top, ref_edges=ref_edges,
                            controls=relock_controls(context, logic, entry["replay"], third), initial=relock_state,
                            largest_step=RELOCK_STEP, probes_added=CONTROL_PROBES + " v(xpll.up) v(xpll.dn)")
    check_stop = third + (RING_LEAD + 1 + CHECK_CYCLES) * PERIOD + 12e-9
    check = loop.loop_deck(context, "relock_check", trim, vctrl, ref_edges[0], check_stop, ref_edges=ref_edges[ref_edges < check_stop + 2 * PERIOD],
                           controls=relock_controls(context, logic, entry["replay"], third), initial=hold_state,
                           probes_added=CONTROL_PROBES + " v(xpll.up) v(xpll.dn) v(xpll.xvco.vbn)")
    return {"relock_settle": settle, "relock_check": check, "third": third}


def release_figures(context, name, waves, hold, hold_taken, third):
    """Order of the exit in one relock run, the bias taken from the standby run."""
    half = context.vdd / 2
    vco = crossing(waves, "v(vco_en)", half, "rise")
    div = crossing(waves, "v(div_rst)", half, "fall")
    pfd = crossing(waves, "v(pfd_rst)", half, "fall")
    ref_rise = crossing(waves, "v(ref_clk)", half, "rise", count=None)
    ref_fall = crossing(waves, "v(ref_clk)", half, "fall", count=None)
    order = measure.release_order(ref_rise[ref_rise > third - 1e-9], ref_fall[ref_fall > third - 1e-9],
                                  hold["bias_rise"] - hold_taken, vco, div, pfd, PERIOD, BIAS_WAIT, RING_LEAD)
    return order, (vco, div, pfd)


def relock_series(context, name, waves, pfd):
    """Reference and fb edges from the first comparison on, and the ratio of each fb period."""
    half = context.vdd / 2
    ref_edges = edges.crossings(waves["time"], waves["v(xpll.ref_in)"], half, "rise")
    fb_all = edges.crossings(waves["time"], waves["v(xpll.fb)"], half, "rise")
    fb_edges = fb_all[fb_all > pfd]
    released = fb_all[fb_all > pfd - 0.5 * PERIOD]
    if len(released) < 3 or released[0] > pfd:
        raise BenchError(f"{name}: the divider's first edge does not come before the PFD's release")
    ratios = loop.sampled_ratios(waves, released, context.vdd)[:len(fb_edges) - 1]
    return ref_edges[ref_edges > pfd], fb_edges, ratios


def settle_figures(context, waves, hold, hold_taken, third, held_mean):
    name = "relock_settle"
    order, (vco, div, pfd) = release_figures(context, name, waves, hold, hold_taken, third)
    ref_edges, fb_edges, ratios = relock_series(context, name, waves, pfd)
    errors = phase.phase_errors(ref_edges, fb_edges, ratios, loop.N_MEAN, last=FINAL_CYCLES)
    ref_k, fb_k = phase.pair_edges(ref_edges, fb_edges)
    times = ref_edges[ref_k] + hold_taken
    relock = measure.relock_time(times, errors, hold["exit"], held_mean)
    t_vco = (ref_edges[-1] - ref_edges[0]) / (len(ref_edges) - 1) / loop.N_MEAN
    mean = measure.modulator_phase_mean(ratios[:fb_k[-1]], loop.N_MEAN, t_vco, FINAL_CYCLES)
    figures = {"relock_us": relock * 1e6, "relock_first_error_ns": float(errors[0]) * 1e9,
               "relock_static_error_ps": float(np.mean(errors[-FINAL_CYCLES:])) * 1e12,
               "relock_after_release_us": (hold["exit"] + relock - hold_taken - div) * 1e6,
               "relock_order_ok": order["order_ok"], "relock_bias_lead_ns": order["bias_lead_s"] * 1e9,
               "relock_ring_lead_ns": order["ring_lead_s"] * 1e9, "relock_div_after_rise_ns": order["div_after_rise_s"] * 1e9,
               "relock_pfd_after_fall_ns": order["pfd_after_fall_s"] * 1e9}
    return figures, {"ratios": ratios, "phase_mean": mean, "errors": errors}


def check_figures(context, waves, hold, hold_taken, third, settle):
    name = "relock_check"
    half = context.vdd / 2
    order, (vco, div, pfd) = release_figures(context, name, waves, hold, hold_taken, third)
    ring = crossing(waves, "v(xpll.fvco)", half, "rise", count=None)
    fb_all = crossing(waves, "v(xpll.fb)", half, "rise", count=None)
    divider = measure.divider_release(ring, fb_all, crossing(waves, "v(xpll.vco_on)", half, "rise"),
                                      crossing(waves, "v(xpll.div_clr)", half, "fall"), pfd)
    ref_edges, fb_edges, ratios = relock_series(context, name, waves, pfd)
    fb_edges = fb_edges[:CHECK_CYCLES + 1]
    ratios = ratios[:CHECK_CYCLES]
    mismatched = int(np.sum(ratios != settle["ratios"][:len(ratios)]))
    if mismatched:
        raise BenchError(f"{name}: {mismatched} of {len(ratios)} ratios differ from relock_settle's, so its phase has no common zero")
    t_vco = PERIOD / loop.N_MEAN
    first = measure.first_error(ref_edges, fb_edges, ratios, loop.N_MEAN, t_vco, settle["phase_mean"])
    counted = edges.count_between(ring, fb_edges)

    # the ring's frequency over each fb period against the target, the start's own error
    periods = np.diff(fb_edges) / ratios
    return {"check_first_error_ns": first * 1e9, "check_count_errors": int(np.sum(counted != ratios)),
            "check_order_ok": int(order["order_ok"] and divider["order_ok"]),
            "check_ring_start_ns": divider["ring_start_s"] * 1e9, "check_ring_edges_to_fb": divider["ring_edges_to_fb"],
            "check_fb_delay_ps": divider["fb_delay_s"] * 1e12, "check_fb_delay_later_ps": divider["fb_delay_later_s"] * 1e12,
            "check_ring_lead_ns": order["ring_lead_s"] * 1e9,
            "check_first_period_error_pct": 100 * (1 / periods[0] / loop.TARGET_HZ - 1),
            "check_last_period_error_pct": 100 * (1 / periods[-1] / loop.TARGET_HZ - 1)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def print_figures(figures):
    loop.print_figures({key: round(value, 6) if isinstance(value, float) else value for key, value in figures.items()})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/standby")
    parser.add_argument("--corner", default="typical", choices=["typical", "slow", "fast"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    arguments = parser.parse_args()
    arguments.behavioural = ""
    context = loop.Context(arguments)
    context.logic = True
    started = time.time()

    # presets
    found = presets(context)
    trim, vctrl = found["trim"], found["vctrl"]
    print("# preset_*: oscillator block runs at bands 4 and 28 at 0.85 V, the band on a line in period, then 0.75, 0.85 and "
          "0.95 V in it, the quadratic moved by the ring's run in the loop deck at 0.85 V (preset_loop_shift_pct); trim of least "
          "DC mismatch at 0.85 V (pump_balance)")
    print_figures({"preset_band": found["band"], "preset_vctrl_v": vctrl, "preset_trim": trim,
                   "preset_slope_mhz_per_v": found["slope"] / 1e6,
                   "preset_loop_shift_pct": 100 * found["shift"] / loop.TARGET_HZ,
                   "preset_oscillator_points": len(context.oscillator_runs)})

    # entry from lock
    logic = loop.logic_object(context, trim)
    first, start = entry_start(context, trim, vctrl, logic)
    print("# ring_*, divider_*: entry_start, the entry run up to its first comparison, every block on transistors")
    print_figures({"ring_start_ns": start["ring_start_s"] * 1e9, "ring_phase_ns": start["ring_phase_s"] * 1e9,
                   "ring_frequency_error_pct": 100 * (start["ring_frequency_hz"] / loop.TARGET_HZ - 1),
                   "divider_delay_ps": start["divider_delay_s"] * 1e12, "divider_ring_edges": start["divider_edges"]})
    ref_first, standby_at = entry_run(context, trim, vctrl, logic, first)
    entry_nodes, entry_taken = read_state(context.folder / "standby_entry.ic")
    entry = entry_figures(context, ref_first, standby_at)
    print("# entry_*: standby_entry, every block on transistors, pll_logic from its closed-loop start, standby asked "
          "after the first comparison")
    print_figures(entry["figures"])

    # standby
    hold = hold_run(context, trim, vctrl, {"nodes": entry_nodes, "ref_first": ref_first}, entry_taken, standby_at)
    hold_nodes, hold_taken = read_state(context.folder / "standby_hold.ic")
    held = hold_figures(context, hold, entry_nodes["xpll.vctrl"])
    hold["bias_rise"] = held["bias_rise"]
    print(f"# standby_*: standby_hold, every block on transistors at a {HOLD_STEP * 1e9:g} ns step, pll_logic from SLEEP")
    print_figures({"standby_us": (hold["exit"] + entry_taken - standby_at) * 1e6, **held["figures"]})

    # relock, both runs from the standby run's node voltages
    decks = relock_decks(context, trim, vctrl, hold_nodes, hold_taken, hold, entry, start, found["fitted"])
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(run_ngspice, context, name, decks[name]) for name in ("relock_settle", "relock_check")}
        for future in futures.values():
            future.result()

    held_mean = ENTRY_ERROR
    settle_waves = raw.read_raw(context.folder / "relock_settle.raw")
    loop.bias_held(context, settle_waves, "relock_settle", decks["third"])
    figures, settle = settle_figures(context, settle_waves, hold, hold_taken, decks["third"], held_mean)
    print("# relock_*: relock_settle, the fitted oscillator gated by the ring's enable, pll_logic from WAKE_RING; "
          "relock_us by the lock_time criterion from the fall of the standby pin")
    print_figures(figures)
    check_waves = raw.read_raw(context.folder / "relock_check.raw")
    loop.bias_held(context, check_waves, "relock_check", decks["third"])
    print(f"# check_*: relock_check, every block on transistors, {CHECK_CYCLES} reference cycles from the release")
    print_figures(check_figures(context, check_waves, hold, hold_taken, decks["third"], settle))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({"bench_cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "bench_wall_s": round(time.time() - started, 1)})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
