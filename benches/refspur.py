#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# refspur.py : reference spur from PFD, pump and filter in lock
# ---------------------------------------------------------------------------

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blockruns import BenchError, Corner, pump_balance, run_ngspice  # noqa: E402
from benches.blockruns import bits as levels  # noqa: E402
from dhow import MeasureError, raw, spur  # noqa: E402

# ---------------------------------------------------------------------------
# Operating point and run lengths
# ---------------------------------------------------------------------------

REF_HZ          = 50e6
EDGE            = 60e-12
FIRST_EDGE      = 2e-9
PROBE_SPAN      = 60e-12                # the first copy's fb this far ahead of aligned inputs
SETTLE          = 3                     # reference cycles before the ripple is counted
CYCLES          = 10
STEP            = 10e-12                # largest step, the edges set their own
WAVE_POINTS     = 200
VCTRL           = 0.85

# Cells that the decks instantiate, for a command bench's cell list
CELLS = ["pfd", "chargepump", "loopfilter", "preset_switch", "bias", "cal_filter", "vco_vi",
         "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8"]


# ---------------------------------------------------------------------------
# Trim code of least DC mismatch at the control voltage
# ---------------------------------------------------------------------------

def balance_code(corner, vctrl):
    iup, idn = pump_balance(corner, corner.common(levels=()), vctrl, "refspur_trim")
    code = int(np.argmin(np.abs(iup - idn)))
    return code, float(iup[code]), float(idn[code])


# ---------------------------------------------------------------------------
# Lock deck: the top level's analog core with an ideal reference and feedback
# ---------------------------------------------------------------------------

def core(corner, tag, code, delay):
    """One copy of the loop's analog core as spice/pll.spice builds it, the ring and divider left out.
    The feedback edge comes through the divider's output drive, a kit cell, and vctrl carries the
    ring's transconductor as its load."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    width = period / 2 - EDGE
    nets = {name: f"{name}{tag}" for name in ("ref_in", "fb", "up", "upb", "dn", "dnb", "pump", "vcp", "vctrl", "ibias_cp",
                                              "ibias_vco", "ibias_cmp", "vref", "avg_a", "avg_b", "fdiv", "up_mon", "dn_mon",
                                              "refsrc", "fbsrc", "vbp", "vbn")}
    n = nets
    return f"""
vref{tag} {n['refsrc']} 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vfb{tag}  {n['fbsrc']} 0 pulse(0 {vdd} {FIRST_EDGE + delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
xbref{tag} {n['refsrc']} 0 0 vdd vdd {n['ref_in']} sky130_fd_sc_hd__buf_8
xbfb{tag}  {n['fbsrc']} 0 0 vdd vdd {n['fb']} sky130_fd_sc_hd__buf_1
xbfdiv{tag} {n['fb']} 0 0 vdd vdd {n['fdiv']} sky130_fd_sc_hd__buf_2
xbupm{tag} {n['up']} 0 0 vdd vdd {n['up_mon']} sky130_fd_sc_hd__buf_1
xbdnm{tag} {n['dn']} 0 0 vdd vdd {n['dn_mon']} sky130_fd_sc_hd__buf_1
xbias{tag}   vdd {n['ibias_cp']} {n['ibias_vco']} {n['ibias_cmp']} {n['vref']} vdd 0 bias
xpfd{tag}    {n['ref_in']} {n['fb']} 0 {n['up']} {n['upb']} {n['dn']} {n['dnb']} vdd 0 pfd
xpump{tag}   {n['up']} {n['upb']} {n['dn']} {n['dnb']} code5 code4 code3 code2 code1 code0 vdd {n['ibias_cp']} {n['pump']} vdd 0 chargepump
vq{tag}      {n['pump']} {n['vcp']} 0
xfilter{tag} {n['vcp']} {n['vctrl']} 0 loopfilter
xpreset{tag} 0 {n['vref']} {n['vctrl']} vdd 0 preset_switch
xvi{tag}     {n['vctrl']} vdd {n['ibias_vco']} {n['vbp']} {n['vbn']} vdd 0 vco_vi
xavg{tag}    {n['up']} {n['dn']} 0 0 {n['avg_a']} {n['avg_b']} vdd 0 cal_filter
xcmp{tag}    {n['ibias_cmp']} {n['ibias_cmp']} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
cw_ref{tag}  {n['ref_in']} 0 10f
cw_fb{tag}   {n['fb']} 0 20f
cw_up{tag}   {n['up']} 0 15f
cw_upb{tag}  {n['upb']} 0 10f
cw_dn{tag}   {n['dn']} 0 15f
cw_dnb{tag}  {n['dnb']} 0 10f
cw_vcp{tag}  {n['pump']} 0 10f
cw_vctl{tag} {n['vctrl']} 0 10f
cw_icp{tag}  {n['ibias_cp']} 0 10f
cw_ivco{tag} {n['ibias_vco']} 0 10f
cw_icmp{tag} {n['ibias_cmp']} 0 10f
cw_vref{tag} {n['vref']} 0 10f
cw_avga{tag} {n['avg_a']} 0 10f
cw_avgb{tag} {n['avg_b']} 0 10f
cw_mu{tag}   {n['up_mon']} 0 5f
cw_md{tag}   {n['dn_mon']} 0 5f"""


def filter_nodes(corner):
    body = re.search(r"(?ims)^\.subckt\s+loopfilter\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", Path(corner.netlist).read_text())
    if not body:
        raise BenchError("the netlist has no loopfilter")
    nets = set()
    for line in body[4].replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrc":
            nets.update(word for word in words[1:3] if "=" not in word)
    return sorted(nets - {"0", *body.group(1, 2, 3)})


def lock_deck(corner, copies, code, vctrl, cycles, probes, name="refspur"):
    """Copies of the core with their fb delays; the filter starts at the control voltage."""
    ics = []
    for tag in copies:
        ics += [f"v(vcp{tag})={vctrl:.5f}", f"v(vctrl{tag})={vctrl:.5f}"]
        ics += [f"v(xfilter{tag}.{net})={vctrl:.5f}" for net in filter_nodes(corner)]
    stop = FIRST_EDGE + cycles / REF_HZ + 1e-9
    return f"""{corner.common(levels=())}
vdd vdd 0 {corner.vdd}
{levels("code", code, 6, corner.vdd)}
{"".join(core(corner, tag, code, delay) for tag, delay in copies.items())}
.ic {" ".join(ics)}
.option method=trap
.save {" ".join(probes)}
.control
set num_threads=1
set filetype=binary
tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}
write {name}.raw
.endc"""


def charge_per_cycle(waves, tag, settle, cycles):
    time = waves["time"]
    start = FIRST_EDGE - 1e-9 + settle / REF_HZ
    end = start + cycles / REF_HZ
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 100 or time[-1] < end:
        raise BenchError(f"the run does not cover {cycles} cycles after {settle} of settling")
    return float(np.trapezoid(waves[f"i(vq{tag})"][inside], time[inside])) / cycles


# ---------------------------------------------------------------------------
# Reference spur
# ---------------------------------------------------------------------------

def input_skew(corner):
    """fb edge less ref edge at the detector's inputs for equal source edges, from the two drivers alone."""
    vdd = corner.vdd
    period = 1 / REF_HZ
    width = period / 2 - EDGE
    run_ngspice(corner, "refspur_skew", f"""{corner.common(levels=())}
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
vfb  fbsrc  0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})
xbref  refsrc 0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_8
xbfb   fbsrc  0 0 vdd vdd fb     sky130_fd_sc_hd__buf_1
xbfdiv fb 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2
xpfd   ref_in fb 0 up upb dn dnb vdd 0 pfd
cw_ref ref_in 0 10f
cw_fb  fb 0 20f
cw_up  up 0 25f
cw_upb upb 0 15f
cw_dn  dn 0 25f
cw_dnb dnb 0 15f
.control
set num_threads=1
tran 1p {FIRST_EDGE + 2e-9:.4e} 0 2p
meas tran tref when v(ref_in)={vdd / 2} rise=1
meas tran tfb when v(fb)={vdd / 2} rise=1
let skew = tfb - tref
print skew
.endc""")
    found = re.findall(r"(?m)^skew\s*=\s*(\S+)", (corner.folder / "refspur_skew.log").read_text())
    if len(found) != 1:
        raise BenchError("the skew run printed no skew")
    return float(found[0])


def reference_spur(corner, kvco_hz_per_v, vctrl=VCTRL, code=None):
    """Lock state on transistors at the trim code given, or at DC balance, which the calibration's code
    differs from by the pump's own charge over the on-time, under one step. Two copies run, one with aligned
    edges at the detector's inputs and one with fb PROBE_SPAN early, and the ripple is interpolated to
    the phase of zero net charge, because a residual of 0.5 fC a cycle already doubles the ripple at vctrl."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.time()
    if code is None:
        code, iup, idn = balance_code(corner, vctrl)
    else:
        iup = idn = float("nan")
    skew = input_skew(corner)

    delays = {"a": -skew - PROBE_SPAN, "b": -skew}
    # The copies share no node, so each runs in its own deck, side by side.
    names = {tag: f"refspur_lock_{tag}" for tag in delays}
    with ThreadPoolExecutor(len(delays)) as pool:
        runs = [pool.submit(run_ngspice, corner, names[tag],
                            lock_deck(corner, {tag: delay}, code, vctrl, SETTLE + CYCLES + 1,
                                      [f"i(vq{tag})", f"v(vctrl{tag})", f"v(vcp{tag})"], names[tag]))
                for tag, delay in delays.items()]
        for run in runs:
            run.result()
    waves = {tag: raw.read_raw(corner.folder / f"{names[tag]}.raw") for tag in delays}
    period = 1 / REF_HZ
    start = FIRST_EDGE - 1e-9 + SETTLE * period
    charge = {tag: charge_per_cycle(waves[tag], tag, SETTLE, CYCLES) for tag in delays}
    ripple = {tag: spur.period_wave(waves[tag]["time"], waves[tag][f"v(vctrl{tag})"], period, start, CYCLES, WAVE_POINTS)
              for tag in delays}
    swing = {tag: spur.period_wave(waves[tag]["time"], waves[tag][f"v(vcp{tag})"], period, start, CYCLES, WAVE_POINTS)
             for tag in delays}

    # Zero net charge between the copies
    icp = (charge["b"] - charge["a"]) / PROBE_SPAN
    if not 5e-6 < icp < 40e-6:
        raise BenchError(f"the two copies give a pump current of {icp * 1e6:.3g} uA")
    share = -charge["a"] / (charge["b"] - charge["a"])
    if not -4 <= share <= 5:
        raise BenchError(f"zero net charge lies {share:.2f} of the span from the first copy, too far to interpolate")
    wave = ripple["a"] + share * (ripple["b"] - ripple["a"])
    amplitude = spur.wave_amplitude(wave)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "ref_spur_dbc": spur.fm_spur_dbc(kvco_hz_per_v, amplitude, REF_HZ),
        "ripple_amplitude_v": amplitude,
        "ripple_pp_v": float(np.ptp(wave)),
        "vcp_amplitude_v": spur.wave_amplitude(swing["a"] + share * (swing["b"] - swing["a"])),
        "kvco_hz_per_v": float(kvco_hz_per_v),
        "trim_code": code,
        "iup_a": iup,
        "idn_a": idn,
        "input_skew_s": skew,
        "icp_pulse_a": icp,
        "charge_aligned_c": charge["b"],
        "fb_delay_s": delays["a"] + share * PROBE_SPAN,
        "static_phase_s": -skew - (delays["a"] + share * PROBE_SPAN),
        "copy_amplitudes_v": (spur.wave_amplitude(ripple["a"]), spur.wave_amplitude(ripple["b"])),
        "spur_wave_v": wave,
        "cpu_s": (usage.ru_utime + usage.ru_stime) - (started.ru_utime + started.ru_stime),
        "wall_s": time.time() - clock,
    }


def params_text(result):
    """The params file's lines for the ripple waveform and the gain it was judged with."""
    lines = [f"spur_wave_v[{index}] {value:.6e}" for index, value in enumerate(result["spur_wave_v"])]
    lines.append(f"spur_kvco_hz_per_v {result['kvco_hz_per_v']:.6e}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/refspur")
    parser.add_argument("--corner", default="typical", choices=["typical", "slow", "fast"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--kvco", type=float, required=True, help="measured oscillator gain at the output, Hz/V")
    parser.add_argument("--vctrl", type=float, default=VCTRL)
    parser.add_argument("--code", type=int, help="trim code, the DC balance code if left out")
    arguments = parser.parse_args()
    corner = Corner(arguments.folder, arguments.corner, arguments.vdd, arguments.temp)
    result = reference_spur(corner, arguments.kvco, arguments.vctrl, arguments.code)
    (corner.folder / "spur_wave.txt").write_text(params_text(result))
    for key, value in result.items():
        if key == "copy_amplitudes_v":
            print(f"copy_amplitudes_v = {value[0]:.6g} {value[1]:.6g}")
        elif key != "spur_wave_v":
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
