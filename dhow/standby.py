# ---------------------------------------------------------------------------
# standby.py : standby entry and exit order, relock from standby exit
# ---------------------------------------------------------------------------

import math

import numpy as np

from . import MeasureError, as_count, as_number, as_vector
from .loop import modulator_phase, pair_edges
from .model import relock_time as settled_time


def _times(values, name, least=1):
    times = as_vector(values, name, least=least)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return times


def _period(value):
    period = as_number(value, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    return period


def _last_before(edges, time, name):
    before = edges[edges <= time]
    if before.size == 0:
        raise MeasureError(f"no {name} at or before {time:g} s")
    return float(before[-1])


def _first_after(edges, time, name):
    after = edges[edges > time]
    if after.size == 0:
        raise MeasureError(f"no {name} after {time:g} s")
    return float(after[0])


def _judged(figures, checks):
    """The figures with order_ok, and the names of the checks that failed."""
    figures["failed"] = [name for name, passed in checks.items() if not passed]
    figures["order_ok"] = int(not figures["failed"])
    return figures


# ---- Phase error after release ---------------------------------------------

def modulator_phase_mean(ratios, n_mean, t_vco, last=128):
    """Mean of the modulator's accumulated phase over its last values, the zero that the
    phase errors of a settled run take."""
    last = as_count(last, "last")
    phase = modulator_phase(ratios, n_mean, t_vco)
    if phase.size < last:
        raise MeasureError(f"{phase.size} modulator phases, at least {last} needed")
    return float(np.mean(phase[-last:]))


def first_error(ref, fb, ratios, n_mean, t_vco, phase_mean):
    """Phase error of the first paired cycle, fb less ref, less the modulator's phase counted
    from phase_mean. fb starts at the first compared edge, and ratios[k] is the ratio of the
    period from fb[k] to fb[k + 1]."""
    ref = _times(ref, "ref edges", least=2)
    fb = _times(fb, "fb edges")
    ratios = as_vector(ratios, "ratios")
    phase_mean = as_number(phase_mean, "phase_mean")
    ref_k, fb_k = pair_edges(ref, fb)
    if fb_k[0] > ratios.size:
        raise MeasureError(f"{ratios.size} ratios do not reach fb edge {fb_k[0]}")
    phase = modulator_phase(ratios, n_mean, t_vco)
    return float(fb[fb_k[0]] - ref[ref_k[0]] - (phase[fb_k[0]] - phase_mean))


# ---- Relock ----------------------------------------------------------------

def relock_time(times, errors, exit_time, held_mean, tolerance=100e-12, final=128):
    """Time from standby exit to lock, by the lock_time criterion, which must also settle within
    tolerance of the error held before standby. A loop that never gets there gives infinity."""
    exit_time = as_number(exit_time, "exit_time")
    times = _times(times, "times", least=final + 8)
    if exit_time > times[0]:
        raise MeasureError(f"the first compared cycle at {times[0]:g} s comes before the exit at {exit_time:g} s")
    settled = settled_time(times, errors, held_mean, tolerance=tolerance, final=final)
    return settled - exit_time if math.isfinite(settled) else math.inf


# ---- Order of the exit -----------------------------------------------------

def release_order(ref_rise, ref_fall, bias_en, vco_en, div_rst, pfd_rst, period, bias_cycles=50, lead_cycles=3):
    """The sequencer's exit: the bias enabled bias_cycles reference periods before the ring, the
    ring lead_cycles periods before div_rst falls on a rising reference edge, and pfd_rst falling
    on the next falling edge. The enables and resets are the times of their one edge each."""
    period = _period(period)
    bias_cycles = as_count(bias_cycles, "bias_cycles")
    lead_cycles = as_count(lead_cycles, "lead_cycles")
    ref_rise, ref_fall = _times(ref_rise, "rising ref edges"), _times(ref_fall, "falling ref edges")
    bias_en, vco_en, div_rst, pfd_rst = (as_number(value, name) for value, name in
                                         ((bias_en, "bias_en"), (vco_en, "vco_en"), (div_rst, "div_rst"), (pfd_rst, "pfd_rst")))

    rising = _last_before(ref_rise, div_rst, "rising ref edge before div_rst")
    falling = _first_after(ref_fall, div_rst, "falling ref edge after div_rst")
    figures = {
        "bias_lead_s": vco_en - bias_en,
        "ring_lead_s": div_rst - vco_en,
        "div_after_rise_s": div_rst - rising,
        "pfd_after_fall_s": pfd_rst - falling,
    }
    checks = {
        "bias_lead": abs(figures["bias_lead_s"] - bias_cycles * period) < 0.25 * period,
        "ring_lead": abs(figures["ring_lead_s"] - lead_cycles * period) < 0.25 * period,
        "div_on_rise": figures["div_after_rise_s"] < 0.25 * period,
        "pfd_on_fall": 0 <= figures["pfd_after_fall_s"] < 0.25 * period,
        "pfd_next_fall": _first_after(ref_rise, div_rst, "rising ref edge after div_rst") > falling,
    }
    return _judged(figures, checks)


def divider_release(ring, fb, vco_en, div_rst, pfd_rst):
    """The ring and the divider at the exit: the ring running before div_rst falls, and the
    divider's first edge after it retimed to the ring, following a rising ring edge by the
    divider's own delay as its later edges do, and coming before pfd_rst falls. ring and fb
    hold rising edges."""
    ring, fb = _times(ring, "ring edges", least=3), _times(fb, "fb edges", least=3)
    vco_en, div_rst, pfd_rst = (as_number(value, name) for value, name in
                                ((vco_en, "vco_en"), (div_rst, "div_rst"), (pfd_rst, "pfd_rst")))

    ring_first = _first_after(ring, vco_en, "ring edge after vco_en")
    released = fb[fb > div_rst]
    if released.size < 3:
        raise MeasureError(f"{released.size} fb edges after div_rst, at least 3 needed")
    delays = np.array([edge - _last_before(ring, edge, "ring edge before an fb edge") for edge in released])
    ring_period = float(np.median(np.diff(ring[ring >= ring_first])))
    figures = {
        "ring_start_s": ring_first - vco_en,
        "ring_period_s": ring_period,
        "ring_edges_to_fb": int(np.sum((ring > div_rst) & (ring < released[0]))),
        "fb_delay_s": float(delays[0]),
        "fb_delay_later_s": float(np.median(delays[1:])),
        "fb_before_pfd_s": pfd_rst - float(released[0]),
    }
    checks = {
        "ring_first": ring_first < div_rst,
        "fb_retimed": abs(figures["fb_delay_s"] - figures["fb_delay_later_s"]) < 0.1 * ring_period,
        "ring_counted": figures["ring_edges_to_fb"] >= 1,
        "fb_before_pfd": figures["fb_before_pfd_s"] > 0,
    }
    return _judged(figures, checks)


def entry_order(ref_rise, ref_fall, standby, out_en, pfd_rst, div_rst, stops, period):
    """The entry from lock: out_en falls on a rising reference edge after standby rises, pfd_rst
    and div_rst rise on the next falling edge, and the enables in stops (name to the time each
    falls) fall on the rising edge after that."""
    period = _period(period)
    ref_rise, ref_fall = _times(ref_rise, "rising ref edges"), _times(ref_fall, "falling ref edges")
    standby, out_en, pfd_rst, div_rst = (as_number(value, name) for value, name in
                                         ((standby, "standby"), (out_en, "out_en"), (pfd_rst, "pfd_rst"), (div_rst, "div_rst")))
    if not stops:
        raise MeasureError("no enables given")

    out_edge = _last_before(ref_rise, out_en, "rising ref edge before out_en")
    hold_edge = _first_after(ref_fall, out_edge, "falling ref edge after out_en")
    stop_edge = _first_after(ref_rise, hold_edge, "rising ref edge after the holds")
    figures = {"out_after_standby_s": out_en - standby, "hold_after_out_s": min(pfd_rst, div_rst) - out_en}
    checks = {"out_after_standby": out_en > standby, "out_on_rise": out_en - out_edge < 0.25 * period,
              "pfd_on_fall": 0 <= pfd_rst - hold_edge < 0.25 * period, "div_on_fall": 0 <= div_rst - hold_edge < 0.25 * period}
    for name, time in stops.items():
        time = as_number(time, name)
        figures[f"{name}_after_hold_s"] = time - max(pfd_rst, div_rst)
        checks[f"{name}_on_rise"] = 0 <= time - stop_edge < 0.25 * period
    return _judged(figures, checks)
