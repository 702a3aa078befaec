# ---------------------------------------------------------------------------
# raw.py : ngspice raw file reader
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import MeasureError


def read_raw(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    if not data or data.isspace():
        raise MeasureError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    transients = [plot for plot in plots if "time" in plot]
    if not transients:
        raise MeasureError(f"{path}: no 'time' vector, not a transient")
    if len(transients) > 1:
        raise MeasureError(f"{path}: {len(transients)} transient plots, expected one")
    plot = transients[0]

    if np.any(np.diff(plot["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return plot


# ---- Header ----------------------------------------------------------------

def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: header ends without a data section")
    return data[position:end].decode("latin-1").strip(), end + 1


def _read_header(data, position, path):
    header = {}
    names = []
    while True:
        line, position = _next_line(data, position, path)
        if not line:
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: unexpected header line '{line[:40]}'")
        key = key.strip().lower()
        value = value.strip()

        if key in ("binary", "values"):
            return header, names, key, position

        if key == "variables":
            count = _header_count(header, "no. variables", path)
            if value:
                names.append(_variable_name(value, path))
            while len(names) < count:
                line, position = _next_line(data, position, path)
                if line:
                    names.append(_variable_name(line, path))
            continue

        header[key] = value


def _header_count(header, key, path):
    if key not in header:
        raise MeasureError(f"{path}: header has no '{key}' line")
    try:
        return int(header[key])
    except ValueError as error:
        raise MeasureError(f"{path}: '{key}' is not a count") from error


def _variable_name(line, path):
    fields = line.split()
    if len(fields) < 3 or not fields[0].isdigit():
        raise MeasureError(f"{path}: garbled variable line '{line[:40]}'")
    return fields[1].lower()


# ---- Values ----------------------------------------------------------------

def _read_plot(data, position, path):
    header, names, mode, position = _read_header(data, position, path)

    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex plot '{header.get('plotname', '')}'")
    if "dimensions" in header:
        raise MeasureError(f"{path}: multi-dimensional plot")

    count = _header_count(header, "no. variables", path)
    points = _header_count(header, "no. points", path)
    if count < 1 or points < 1:
        raise MeasureError(f"{path}: plot has no data")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != count:
        raise MeasureError(f"{path}: duplicate variable names")

    if mode == "binary":
        table, position = _binary_values(data, position, count, points, path)
    else:
        table, position = _ascii_values(data, position, count, points, path)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value in the data")
    plot = {name: table[:, column].copy() for column, name in enumerate(names)}
    return plot, position


def _binary_values(data, position, count, points, path):
    size = count * points * 8
    if len(data) - position < size:
        raise MeasureError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
    position += size

    # Anything after the data must open another plot. A header that
    # undercounts its points would otherwise pass as a shorter run.
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    if position < len(data) and not data.startswith(b"Title:", position):
        raise MeasureError(f"{path}: data continue past the declared {points} points")
    return table.reshape(points, count), position


def _ascii_values(data, position, count, points, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].split()

    expected = points * (count + 1)
    if len(tokens) != expected:
        raise MeasureError(f"{path}: {len(tokens)} values where {expected} are declared")
    try:
        numbers = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled value in the data") from error

    if not np.array_equal(numbers[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of sequence")
    return numbers[:, 1:], end
