# ---------------------------------------------------------------------------
# edges.py : threshold crossings, periods and edge counts
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasureError, as_count, as_number, as_vector


def _increasing(times, name):
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = as_vector(t, "t", least=2)
    v = as_vector(v, "v", least=2)
    level = as_number(level, "level")
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples, v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t runs backwards")

    # A sample exactly on the level counts as above it, so that rising and
    # falling crossings always alternate.
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(times):
    times = as_vector(times, "edge times", least=2)
    _increasing(times, "edge times")
    return np.diff(times)


def frequency(t, v, level, skip=2):
    skip = as_count(skip, "skip", least=0)
    edges = crossings(t, v, level, "rise")
    if edges.size < skip + 2:
        raise MeasureError(f"{edges.size} rising edges, at least {skip + 2} needed")
    edges = edges[skip:]
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def count_between(edges, starts):
    edges = as_vector(edges, "edges")
    starts = as_vector(starts, "starts", least=2)
    if np.any(np.diff(edges) < 0):
        raise MeasureError("edges are not in time order")
    _increasing(starts, "starts")

    # Half-open intervals, so an edge on a boundary counts in the later one
    first = np.searchsorted(edges, starts, side="left")
    return np.diff(first)
