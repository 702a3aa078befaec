# ---------------------------------------------------------------------------
# table.py : whitespace table reader for ngspice wrdata output
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from . import MeasureError


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text table") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header
    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: duplicate column names")

    # Rows
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header without rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header {len(names)}")

    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise MeasureError(f"{path}: line {number} holds '{field[:20]}'") from None
        raise MeasureError(f"{path}: rows are not numbers") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: values[:, column].copy() for column, name in enumerate(names)}
