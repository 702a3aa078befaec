# ---------------------------------------------------------------------------
# __init__.py : measurement package for the synthesizer benches
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def as_vector(values, name, least=1):
    if values is None:
        raise MeasureError(f"{name} is missing")

    array = np.asarray(values)
    if array.dtype.kind == "c":
        raise MeasureError(f"{name} is complex")
    if array.dtype.kind not in "biuf":
        try:
            array = array.astype(float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} holds values that are not numbers") from error
    array = array.astype(float)

    if array.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional array")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def as_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def as_count(value, name, least=1):
    number = as_number(value, name)
    if number != int(number) or number < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}")
    return int(number)


__all__ = ["MeasureError", "as_vector", "as_number", "as_count"]
