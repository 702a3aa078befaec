# ---------------------------------------------------------------------------
# lock_transient.py : reader of the loop bench's lock transient
# ---------------------------------------------------------------------------

import csv
from pathlib import Path

import numpy as np

from . import MeasureError

COLUMNS = ["time_us", "phase_error_ps", "vctrl_v"]
CORNERS = ("typical", "slow", "fast")
NAME = "lock_transient.csv"


def read_lock_transient(path):
    """Columns of one lock_transient.csv, one value a paired reference cycle."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text table") from error

    lines = [(number, fields) for number, fields in enumerate(csv.reader(text.splitlines()), 1) if fields]
    if not lines or [name.strip() for name in lines[0][1]] != COLUMNS:
        raise MeasureError(f"{path}: the first line is not {','.join(COLUMNS)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two cycles")

    values = []
    for number, fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise on every line")
    return {name: table[:, column].copy() for column, name in enumerate(COLUMNS)}


def corner_paths(folder):
    """lock_transient.csv of every corner under a signoff run folder (spec/loop/CORNER)."""
    folder = Path(folder)
    paths = {corner: folder / "spec" / "loop" / corner / NAME for corner in CORNERS}
    if missing := [str(path) for path in paths.values() if not path.is_file()]:
        raise MeasureError(f"{folder}: no {NAME} at {', '.join(missing)}")
    return paths
