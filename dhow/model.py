# ---------------------------------------------------------------------------
# model.py : figures from the loop model's logs
# ---------------------------------------------------------------------------

import math

import numpy as np

from . import MeasureError, as_count, as_number, as_vector
from .loop import lock_time


# ---- Log -------------------------------------------------------------------

class ModelLog:
    """Records of one model_tb run: edges, phase samples, events and the closing summary."""

    def __init__(self):
        self.refs = []
        self.fdivs = []
        self.counts = []
        self.phase_times = []
        self.phases = []
        self.cycles = []
        self.trims = []
        self.events = {}
        self.summary = {}


def read_log(path):
    log = ModelLog()
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"model log {path} can't be read: {error}") from error

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            kind = words[0]
            if kind == "R":
                log.refs.append(float(words[1]))
            elif kind == "F":
                log.fdivs.append(float(words[1]))
                log.counts.append(int(words[2]))
            elif kind == "P":
                log.phase_times.append(float(words[1]))
                log.phases.append(float(words[2]))
            elif kind == "C":
                log.cycles.append((float(words[1]), float(words[2]), float(words[3])))
            elif kind == "T":
                log.trims.append((float(words[1]), int(words[2])))
            elif kind == "E":
                log.events.setdefault(words[1], []).append(float(words[2]))
            elif kind == "S":
                log.summary[words[1]] = float(words[2])
            else:
                raise ValueError(f"unknown record {kind}")
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path} line {number} is garbled: {line!r}") from error

    # A run that stopped early has no closing summary.
    if log.summary.get("done") != 1:
        raise MeasureError(f"{path} has no closing summary, the run did not finish")
    if log.summary.get("assertions", 1) != 0:
        raise MeasureError(f"{path}: {log.summary.get('assertions')} model assertions failed")
    return log


def event(log, name):
    if name not in log.events:
        raise MeasureError(f"the run has no {name} event")
    return log.events[name][0]


# ---- Phase error -----------------------------------------------------------

def relock_time(times, errors, locked_mean, tolerance=100e-12, final=128):
    """Lock time by the lock_time criterion, which must also settle back within tolerance of
    the static error held before standby. A loop whose pump stays off keeps its first error,
    and one that never settles gives infinity, so that a limit on it fails."""
    locked_mean = as_number(locked_mean, "locked_mean")
    tolerance = as_number(tolerance, "tolerance")
    final = as_count(final, "final")
    times = as_vector(times, "times", least=final + 8)
    errors = as_vector(errors, "errors", least=final + 8)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times for {errors.size} errors")
    settled = float(np.mean(errors[-final:]))
    if abs(settled - locked_mean) > tolerance:
        return math.inf
    try:
        return lock_time(times, errors, tolerance=tolerance, final=final)
    except MeasureError as error:
        if "follow the last window" in str(error):
            return math.inf
        raise


# ---- Spurs -----------------------------------------------------------------

def spur_offsets(fraction, f_ref, harmonics=8):
    """Offsets of the fractional spurs, the fraction's multiples folded about the carrier."""
    fraction = as_number(fraction, "fraction")
    f_ref = as_number(f_ref, "f_ref")
    harmonics = as_count(harmonics, "harmonics")
    if f_ref <= 0:
        raise MeasureError("f_ref must be positive")
    offsets = set()
    for m in range(1, harmonics + 1):
        part = (m * fraction) % 1.0
        distance = min(part, 1.0 - part)
        if distance > 1e-9:
            offsets.add(round(distance * f_ref, 6))
    if not offsets:
        raise MeasureError(f"fraction {fraction} gives no fractional spur")
    return sorted(offsets)


def record_needed(offset, resolution=0.25):
    """Record length (s) whose Hann main lobe is resolution times the offset each side."""
    offset = as_number(offset, "offset")
    if offset <= 0:
        raise MeasureError("offset must be positive")
    return 2.0 / (resolution * offset)


def phase_tone_dbc(times, cycles, offset):
    """Sideband level of a phase tone at offset (Hz) in the oscillator's phase, in dBc.

    cycles is the oscillator's phase in cycles at each time. The mean frequency is removed,
    a Hann window applied and the tone read at exactly offset, so that no bin scalloping
    enters. A phase tone of beta radians gives two sidebands of beta/2 each."""
    times = as_vector(times, "times", least=64)
    cycles = as_vector(cycles, "phase", least=64)
    offset = as_number(offset, "offset")
    if times.size != cycles.size:
        raise MeasureError(f"{times.size} times for {cycles.size} phase samples")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise MeasureError("times are not strictly increasing")
    if np.max(steps) > 1.01 * np.min(steps):
        raise MeasureError("phase samples are not evenly spaced")
    span = times[-1] - times[0]
    if offset <= 0 or offset >= 0.5 / np.mean(steps):
        raise MeasureError(f"offset {offset:g} Hz is outside the sampled band")
    if span < record_needed(offset):
        raise MeasureError(f"record of {span * 1e6:.1f} us can't resolve {offset / 1e3:.1f} kHz "
                           f"to a quarter of its offset ({record_needed(offset) * 1e6:.1f} us needed)")

    relative = times - times[0]
    fit = np.polyfit(relative, cycles, 1)
    radians = 2 * np.pi * (cycles - np.polyval(fit, relative))
    window = 0.5 - 0.5 * np.cos(2 * np.pi * relative / span)
    sideband = np.abs(np.sum(window * radians * np.exp(-2j * np.pi * offset * relative))) / np.sum(window)
    return float(20 * np.log10(max(sideband, 1e-15)))


def ref_spur_dbc(wave, kvco, f_ref=50e6):
    """Reference spur from one period of vctrl ripple: narrowband FM of its first harmonic."""
    wave = as_vector(wave, "spur wave", least=4)
    kvco = as_number(kvco, "kvco")
    f_ref = as_number(f_ref, "f_ref")
    if kvco <= 0 or f_ref <= 0:
        raise MeasureError("kvco and f_ref must be positive")
    turns = np.arange(wave.size) / wave.size
    amplitude = 2 * abs(np.mean(wave * np.exp(-2j * np.pi * turns)))
    return float(20 * np.log10(max(kvco * amplitude / (2 * f_ref), 1e-15)))


# ---- Control range ---------------------------------------------------------

def headroom_mv(lowest, highest, floor=0.4, ceiling=1.3):
    """Least distance of vctrl from either end of its range, mV, negative once outside."""
    lowest = as_number(lowest, "lowest vctrl")
    highest = as_number(highest, "highest vctrl")
    if lowest > highest:
        raise MeasureError(f"lowest vctrl {lowest} V is above highest {highest} V")
    return float(1e3 * min(lowest - floor, ceiling - highest))


def mismatch_pct(source, sink):
    """Sink less source against the source, percent."""
    source = as_number(source, "source current")
    sink = as_number(sink, "sink current")
    if source <= 0 or sink <= 0:
        raise MeasureError("pump currents must be positive")
    return float(100 * (sink / source - 1))


__all__ = ["ModelLog", "read_log", "event", "relock_time", "spur_offsets",
           "record_needed", "phase_tone_dbc", "ref_spur_dbc", "headroom_mv", "mismatch_pct"]
