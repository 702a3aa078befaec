#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jitter_budget.py : phase noise and jitter of the loop by source
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dhow import MeasureError, edges, raw  # noqa: E402
from dhow.isf import kick_response, periodic  # noqa: E402
from dhow.phase_noise import dbc, jitter_s, loglog, mash_phase_psd  # noqa: E402
from model.loop_linear import (REF_HZ, ParamsError, loop_at, number, on_time_s,  # noqa: E402
                               read_params, vector)

# ---------------------------------------------------------------------------
# Budget settings
# ---------------------------------------------------------------------------

RATIO           = 14.4                  # 720 MHz, the budget's operating point
BAND_LOW        = 10e3                  # integration band of the jitter row
BAND_HIGH       = 25e6
REFERENCE_DBC   = -150.0                # reference floor, the input's specification
EDGE_JITTER_S   = 50e-15                # PFD and divider, rms a reference edge, estimated
MASH_ORDER      = 3
BOLTZMANN       = 1.380649e-23

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

KICKS           = 40
KICK_CHARGE     = 2e-15                 # about 1 % of a ring node's swing charge
KICK_WIDTH      = 10e-12
KICK_SPACING    = 5.618                 # periods, the fraction spreads the kicks over the cycle
KICK_START      = 30e-9                 # bias and tail nodes settled
STEPS           = 200                   # time steps a ring cycle
BIAS_POINTS     = 12                    # held points of the cycle for .noise
NOISE_SWEEP     = "dec 10 10k 1g"
VCTRL_STEP      = 0.05

SOURCES = ("ring", "bias", "modulator", "pump", "filter", "reference")


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks through the corner's header and netlist
# ---------------------------------------------------------------------------

class Runner:
    def __init__(self, header, netlist, folder, vdd, corner="typical"):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd, self.corner = float(vdd), corner
        for path in (self.header, self.netlist):
            if not path.exists():
                raise BudgetError(f"{path} is missing")
        if not os.environ.get("SPICE_USERINIT_DIR"):
            # the settings that signoff gives its own runs
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def deck(self, name, template, settings, cells, control=""):
        """The template with its .param values set, the cells ahead and a .control block before .end."""
        lines = (ROOT / "benches" / template).read_text().splitlines()
        body = "\n".join(lines[1:])
        for key, value in {"vdd": self.vdd, **settings}.items():
            body, count = re.subn(rf"(?m)^\.param {key}=\S+$", f".param {key}={value:.6g}", body)
            if count != 1:
                raise BudgetError(f"{template} has no single .param {key}")
        if control:
            body, count = re.subn(r"(?m)^\.end\s*\Z", control + "\n.end\n", body.rstrip() + "\n")
            if count != 1:
                raise BudgetError(f"{template} does not end with .end")
        head = [lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"', cells]
        return "\n".join(head) + "\n" + body

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        notes = self.folder / f"{name}.err"
        deck.write_text(text)
        with open(log, "w") as stream, open(notes, "w") as note_stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream, stderr=note_stream)
        lines = log.read_text(errors="replace").splitlines() + notes.read_text(errors="replace").splitlines()
        errors = [line for line in lines if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
        if done.returncode != 0 or errors:
            raise BudgetError(f"ngspice failed in {name}: {(errors or ['exit code %d' % done.returncode])[0]}; see {log}")
        return "\n".join(lines)


def subckt(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", joined)
    if not match:
        raise BudgetError(f"no subcircuit {name}")
    return match[1].split(), [line for line in match[2].splitlines() if line.strip()]


def probe_cells(netlist, vco):
    """vco with its ring nets as ports, a delay cell with its tail nodes as ports, and its tails alone."""
    ports, body = subckt(vco, "vco")
    probe = [f".subckt vco_probe {' '.join(ports)} ring1p ring1n ring2p ring2n ring3p ring3n vbp vbn", *body, ".ends vco_probe"]

    ports, body = subckt(netlist, "vco_stage")
    for needed in ("vbp", "vbn", "vdd", "vss"):
        if needed not in ports:
            raise BudgetError(f"vco_stage has no port {needed}")
    stage = [f".subckt vco_stage_probe {' '.join(ports)} tp tn", *body, ".ends vco_stage_probe"]

    # The tail devices are the MOSFETs whose gates are vbp and vbn.
    tails = [line for line in body if line[0].lower() == "x" and len(line.split()) > 5 and line.split()[2] in ("vbp", "vbn")
             and "fet" in line.split()[5].lower()]
    drains = sorted(line.split()[1] for line in tails)
    if len(tails) != 2 or drains != ["tn", "tp"]:
        raise BudgetError(f"vco_stage's tails are not one device on vbp into tp and one on vbn into tn: {drains}")
    tail = [".subckt ring_tail tp tn vbp vbn vdd vss", *tails, ".ends ring_tail"]
    return "\n".join(probe + stage + tail) + "\n"


def isf_run(runner, cells, band, vctrl, hertz):
    """Charge kicks on ring1p in one transient. Returns the sensitivity and one unkicked cycle."""
    period = 1 / hertz
    kicks = KICK_START + KICK_SPACING * period * np.arange(KICKS)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"] + [f"{t:.6e} 0 {t + KICK_WIDTH / 2:.6e} {peak:.6e} {t + KICK_WIDTH:.6e} 0" for t in kicks]
    source = "ikick 0 ring1p pwl(" + " ".join(points) + ")"
    step = period / STEPS
    text = runner.deck("ring_isf", "ring_isf.sp", {"vctrl": vctrl, "band": band}, cells + source)
    text, count = re.subn(r"(?m)^tran .*$", f"tran {step:.4g} {kicks[-1] + KICK_SPACING * period:.6e} 0 {step:.4g}", text)
    if count != 1:
        raise BudgetError("ring_isf.sp has no single tran line")
    runner.run("ring_isf", text)

    waves = raw.read_raw(runner.folder / "ring_isf.raw")
    time = waves["time"]
    first = edges.crossings(time, waves["v(ring1p)"] - waves["v(ring1n)"], 0.0, "rise")
    second = edges.crossings(time, waves["v(ring2p)"] - waves["v(ring2n)"], 0.0, "rise")
    phases, sensitivity = kick_response(first, kicks, KICK_CHARGE)

    # One cycle before the first kick: the bias points and the stage delay
    quiet = first[first < kicks[0]]
    if quiet.size < 3:
        raise BudgetError("ring_isf: the ring made fewer than three cycles before the first kick")
    start, end = quiet[-2], quiet[-1]
    later = second[second > start]
    if not later.size:
        raise BudgetError("ring_isf: no crossing of the second stage")
    delay = ((later[0] - start) / (end - start)) % 1.0
    instants = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    nets = {"inp": "v(ring1p)", "inn": "v(ring1n)", "outp": "v(ring2p)", "outn": "v(ring2n)",
            "ctp": "v(xvco.xstage1.tp)", "ctn": "v(xvco.xstage1.tn)", "cbp": "v(vbp)", "cbn": "v(vbn)"}
    held = {net: np.interp(instants, time, waves[name]) for net, name in nets.items()}
    window = (time >= start) & (time <= end)
    tails = {key: float(np.mean(waves[name][window])) for key, name in (("tail_p", "v(xvco.xstage1.tp)"), ("tail_n", "v(xvco.xstage1.tn)"))}
    return {"phases": phases, "sensitivity": sensitivity, "hertz": 1 / (end - start), "delay": delay,
            "held": held, "tails": tails}


def read_spectrum(path):
    values = np.loadtxt(path, ndmin=2)
    if values.shape[1] != 2 or values.shape[0] < 2 or not np.all(np.isfinite(values)):
        raise BudgetError(f"{path}: not a two-column spectrum")
    return values[:, 0], values[:, 1] ** 2


def noise_run(runner, cells, band, vctrl, isf):
    """Stage noise weighted by the impulse sensitivity at each bias point, and the ring current noise."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "op",
             "let ib = i(vib)", "alter iibq dc = $&ib",
             "let gain_p = 0.5 / i(vtp)", "let gain_n = 0.5 / i(vtn)",
             "alter erp gain = $&gain_p", "alter ern gain = $&gain_n", "alter erpq gain = $&gain_p", "alter ernq gain = $&gain_n",
             "let tail_p_mid = i(vtp)", "let tail_n_mid = i(vtn)", "print ib tail_p_mid tail_n_mid"]

    # ring current at either side of the lock point, for its relative gain
    for sign, label in ((1, "high"), (-1, "low")):
        lines += [f"alter vctl dc = {vctrl + sign * VCTRL_STEP:.6g}", "op",
                  f"let tail_p_{label} = i(vtp)", f"let tail_n_{label} = i(vtn)", f"print tail_p_{label} tail_n_{label}"]
    lines.append(f"alter vctl dc = {vctrl:.6g}")
    for output, name in (("rel", "ring_current_bias"), ("relq", "ring_current")):
        lines += [f"noise v({output}) vin {NOISE_SWEEP}", "setplot previous", f"wrdata {name}.dat onoise_spectrum", "setplot const"]

    # weighted stage noise at each point of the cycle
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    weight_p = periodic(isf["phases"], isf["sensitivity"], phases - isf["delay"])
    weight_n = periodic(isf["phases"], isf["sensitivity"], phases - isf["delay"] - 0.5)
    for index in range(BIAS_POINTS):
        for net, values in isf["held"].items():
            lines.append(f"alter v{net} dc = {values[index]:.6g}")
        lines += [f"alter ewp gain = {weight_p[index]:.6e}", f"alter ewn gain = {weight_n[index]:.6e}",
                  f"noise v(wrate) vin {NOISE_SWEEP}", "setplot previous", f"wrdata cell_{index}.dat onoise_spectrum",
                  "setplot const"]
    lines.append(".endc")

    settings = {"vctrl": vctrl, "band": band, **isf["tails"]}
    text = runner.run("ring_noise", runner.deck("ring_noise", "ring_noise.sp", settings, cells, "\n".join(lines)))
    tails = tail_currents(text, "ring_noise")
    kprime_current = kprime_of_current(tails)
    freq, with_bias = read_spectrum(runner.folder / "ring_current_bias.dat")
    _, ring_only = read_spectrum(runner.folder / "ring_current.dat")
    cells_psd = np.array([read_spectrum(runner.folder / f"cell_{index}.dat")[1] for index in range(BIAS_POINTS)])
    return freq, with_bias, ring_only, cells_psd, kprime_current


def tail_currents(text, deck):
    """The tails' currents at vctrl and one VCTRL_STEP either side, as the deck printed them,
    keyed by side (p, n) and point (mid, high, low)."""
    tails = {}
    for side in ("p", "n"):
        for label in ("mid", "high", "low"):
            match = re.findall(rf"(?m)^tail_{side}_{label}\s*=\s*(\S+)", text)
            if len(match) != 1:
                raise BudgetError(f"{deck} printed tail_{side}_{label} {len(match)} times")
            tails[side, label] = float(match[0])
    return tails


def kprime_of_current(tails):
    """K' of the tail current: its relative change per volt of vctrl, the mean of both sides."""
    return sum((tails[side, "high"] - tails[side, "low"]) / tails[side, "mid"] for side in ("p", "n")) / (4 * VCTRL_STEP)


def pump_run(runner, vcp, trim):
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                         f"noise v(iout) vin {NOISE_SWEEP}", "setplot previous", "wrdata pump_on.dat onoise_spectrum", "setplot const",
                         "alter vup dc = 0", f"alter vupb dc = {runner.vdd:.6g}", "alter vdn dc = 0", f"alter vdnb dc = {runner.vdd:.6g}",
                         f"noise v(iout) vin {NOISE_SWEEP}", "setplot previous", "wrdata pump_off.dat onoise_spectrum", ".endc"])
    runner.run("pump_noise", runner.deck("pump_noise", "pump_noise.sp", {"vcp": vcp, "trim": trim}, "", control))
    freq, on = read_spectrum(runner.folder / "pump_on.dat")
    _, off = read_spectrum(runner.folder / "pump_off.dat")
    return freq, on, off


def measure(params, header, netlist, folder, vdd, corner="typical"):
    """Runs the ring and pump noise decks at the budget's lock point and returns their params keys."""
    loop = loop_at(params, RATIO)
    runner = Runner(header, netlist, folder, vdd, corner)
    cells = probe_cells(runner.netlist.read_text(), (ROOT / "spice" / "vco.spice").read_text())
    isf = isf_run(runner, cells, loop.band, loop.vctrl, RATIO * REF_HZ)
    freq, with_bias, ring_only, cells_psd, kprime_current = noise_run(runner, cells, loop.band, loop.vctrl, isf)
    pump_freq, pump_on, pump_off = pump_run(runner, loop.vctrl, loop.code)
    if not np.allclose(pump_freq, freq):
        raise BudgetError("the pump and ring noise runs differ in frequency points")

    # The stage noise near the carrier is taken as white from every point of the cycle. The rise below
    # it is summed as if fully correlated over the cycle, which bounds its conversion from above.
    carrier = np.argmin(np.abs(freq - isf["hertz"]))
    white = 3 * np.mean(cells_psd[:, carrier])
    excess = np.sqrt(np.maximum(cells_psd - cells_psd[:, carrier:carrier + 1], 0))
    correlated = 3 * np.mean(excess, axis=0) ** 2

    found = {
        "noise_freq_hz": freq,
        "ring_isf_phase": isf["phases"],
        "ring_isf_rad_per_c": isf["sensitivity"],
        "ring_isf_freq_hz": isf["hertz"],
        "ring_stage_delay": isf["delay"],
        "ring_node_white_psd": white,
        "ring_node_flicker_psd": correlated,
        "ring_current_rel_psd": ring_only,
        "bias_vco_rel_psd": np.maximum(with_bias - ring_only, 0),
        "ring_kprime_current_per_v": kprime_current,
        "pump_on_psd": pump_on,
        "pump_off_psd": pump_off,
        "noise_trim": loop.code,
    }
    return found


def params_lines(found):
    """Keys as params file lines, arrays as key[i] or key[i][j]."""
    lines = []
    for key, value in found.items():
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        elif np.ndim(value) == 0:
            lines.append(f"{key} {float(value):.8g}")
        else:
            for index, item in np.ndenumerate(np.asarray(value, dtype=float)):
                lines.append(key + "".join(f"[{position}]" for position in index) + f" {item:.8g}")
    return lines


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def spectra(params, ratio=RATIO, grid=None):
    """One-sided output phase spectrum of each source (rad^2/Hz) on a log grid."""
    loop = loop_at(params, ratio)
    carrier = ratio * REF_HZ
    grid = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), 2001) if grid is None else np.asarray(grid, dtype=float)
    freq = vector(params, "noise_freq_hz")
    if freq[0] > grid[0] or freq[-1] < grid[-1]:
        raise ParamsError("noise_freq_hz does not cover the integration band")

    def measured(key):
        values = vector(params, key)
        if values.size != freq.size:
            raise ParamsError(f"{key} has {values.size} points against {freq.size} frequencies")
        return loglog(freq, values, grid)

    closed = np.abs(loop.closed(grid)) ** 2
    error = np.abs(loop.error(grid)) ** 2

    # Ring and bias, free-running, then high-passed by the loop
    gain = loop.kvco / carrier / number(params, "ring_kprime_current_per_v")
    if gain <= 0:
        raise ParamsError("the ring's current-to-frequency gain is not positive")
    node = (number(params, "ring_node_white_psd") + measured("ring_node_flicker_psd")) / (2 * np.pi * grid) ** 2
    current = (gain * carrier / grid) ** 2 * measured("ring_current_rel_psd")
    bias = (gain * carrier / grid) ** 2 * measured("bias_vco_rel_psd")

    # Pump gated by its on-time, whose sidebands fold the noise at the reference rate down
    duty = on_time_s(params, ratio) * REF_HZ
    on, off = measured("pump_on_psd"), measured("pump_off_psd")
    on_white = float(loglog(freq, vector(params, "pump_on_psd"), REF_HZ))
    off_white = float(loglog(freq, vector(params, "pump_off_psd"), REF_HZ))
    pump_current = duty ** 2 * on + (1 - duty) ** 2 * off + duty * (1 - duty) * (on_white + off_white)
    pump = (2 * np.pi / loop.icp * ratio) ** 2 * closed * pump_current

    # Filter resistors
    kelvin = number(params, "temp_c") + 273.15
    to_phase = np.abs(loop.vctrl_to_phase(grid)) ** 2
    r1 = 4 * BOLTZMANN * kelvin * loop.r1 * np.abs(loop.r1_transfer(grid)) ** 2 * to_phase
    r3 = 4 * BOLTZMANN * kelvin * loop.r3 * np.abs(loop.r3_transfer(grid)) ** 2 * to_phase

    # Modulator, reference and the edges of PFD and divider
    modulator = closed * mash_phase_psd(grid, REF_HZ, MASH_ORDER)
    reference = ratio ** 2 * closed * 2 * 10 ** (REFERENCE_DBC / 10)
    edges_psd = ratio ** 2 * closed * 2 * (2 * np.pi * REF_HZ * EDGE_JITTER_S) ** 2 / REF_HZ

    return grid, {
        "ring": (node + current) * error, "ring_free": node + current,
        "ring_stage": node * error, "ring_current": current * error,
        "bias": bias * error, "modulator": modulator,
        "pump": pump, "filter": r1 + r3, "reference": reference + edges_psd,
    }, loop


def budget(params, ratio=RATIO):
    """Jitter of each source and the total, 10 kHz to 25 MHz, in ps."""
    grid, parts, loop = spectra(params, ratio)
    carrier = ratio * REF_HZ
    result = {f"jitter_{name}_ps": jitter_s(grid, parts[name], carrier, BAND_LOW, BAND_HIGH) * 1e12 for name in SOURCES}
    total = sum(parts[name] for name in SOURCES)
    result["jitter_rms_ps"] = jitter_s(grid, total, carrier, BAND_LOW, BAND_HIGH) * 1e12
    free = loglog(grid, parts["ring_free"], [100e3, 1e6])
    for name in ("ring_stage", "ring_current"):
        result[f"jitter_{name}_ps"] = jitter_s(grid, parts[name], carrier, BAND_LOW, BAND_HIGH) * 1e12
    result["ring_free_dbc_100k"], result["ring_free_dbc_1m"] = (float(value) for value in dbc(free))
    for offset in (100e3, 1e6, 10e6):
        result[f"output_dbc_{offset / 1e6:g}m".replace(".", "p")] = float(dbc(loglog(grid, total, offset)))
    sensitivity = vector(params, "ring_isf_rad_per_c")
    result["ring_isf_rms_rad_per_fc"] = float(np.sqrt(np.mean(sensitivity ** 2))) * 1e-15
    result["ring_isf_dc_rad_per_fc"] = float(np.mean(sensitivity)) * 1e-15
    result["ring_current_gain"] = loop.kvco / carrier / number(params, "ring_kprime_current_per_v")
    result["pump_duty"] = on_time_s(params, ratio) * REF_HZ
    result["spectra"] = (grid, parts)
    return result


def notes():
    """Comment lines that go with the printed jitter figures."""
    return [f"# jitter_*: estimate at {RATIO * REF_HZ / 1e6:.0f} MHz from simulated sensitivities and .noise of the"
            " schematic through the linear loop, because ngspice devices are silent in transient",
            f"# reference floor {REFERENCE_DBC:g} dBc/Hz taken as the input's specification, PFD and divider edges"
            f" estimated at {EDGE_JITTER_S * 1e15:.0f} fs rms, not simulated"]


def print_budget(result, stream=sys.stdout):
    for line in notes():
        print(line, file=stream)
    for key, value in result.items():
        if key != "spectra":
            print(f"{key} = {value:.6g}", file=stream)


def write_spectra(result, path):
    """Output phase noise by source in dBc/Hz, a table for doc/plots/phase_noise.py."""
    grid, parts = result["spectra"]
    names = list(SOURCES) + ["ring_free"]
    total = sum(parts[name] for name in SOURCES)
    columns = [grid] + [dbc(parts[name]) for name in names] + [dbc(total)]
    header = "freq " + " ".join(names) + " total"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")


# ---------------------------------------------------------------------------
# Outside a bench
# ---------------------------------------------------------------------------

def own_files(folder, corner, temp, vdd):
    """Header and netlist as signoff would give them, from the kit and build/netlist."""
    process = {"typical": "tt", "slow": "ss", "fast": "ff"}[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text(f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    texts = [f'.include "{kit}"']
    for path in sorted((ROOT / "build" / "netlist").glob("*.spice")):
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
        texts.append(re.sub(r"(?mi)^\.end\s*$", "", re.sub(r"(?m)^\*\+", "+", text)))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(texts) + "\n")
    return header, netlist


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--run", action="store_true", help="make the noise runs first, through the corner's header and netlist")
    parser.add_argument("--folder", default="build/jitter")
    parser.add_argument("--table", help="write the output spectra by source here")
    arguments = parser.parse_args()
    params = read_params(arguments.params)

    if arguments.run:
        folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vdd = float(os.environ.get("SIGNOFF_VDD") or number(params, "vdd_v"))
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            header, netlist = own_files(folder, params["corner"], number(params, "temp_c"), vdd)
        found = measure(params, header, netlist, folder, vdd, params["corner"])
        (folder / "noise_params.txt").write_text("\n".join(params_lines(found)) + "\n")
        params.update(found)

    result = budget(params)
    print_budget(result)
    if arguments.table:
        write_spectra(result, arguments.table)


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, ParamsError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
