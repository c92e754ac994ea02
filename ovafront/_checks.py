import math
import numbers
from pathlib import Path

import numpy as np

from .errors import InputError


def finite_number(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise InputError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise InputError(f"{name} must be finite, got {value}")
    return value


def positive_number(name, value):
    value = finite_number(name, value)
    if value <= 0:
        raise InputError(f"{name} must be positive, got {value:g}")
    return value


def finite_array(name, values, ndim=1, dtype=float):
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError):
        raise InputError(f"{name} is not an array of numbers") from None
    if raw.dtype.kind not in "iufc" or (raw.dtype.kind == "c" and dtype is not complex):
        raise InputError(f"{name} is not an array of {'complex' if dtype is complex else 'real'} numbers")
    array = raw.astype(dtype)
    if array.ndim != ndim:
        raise InputError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise InputError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise InputError(f"{name} contains NaN or infinite values")
    return array


def time_record(t, x, name="x"):
    t = finite_array("t", t)
    x = finite_array(name, x)
    if t.shape != x.shape:
        raise InputError(f"t and {name} differ in length ({t.size} and {x.size})")
    if t.size < 2:
        raise InputError("the record needs at least 2 time points")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise InputError("time points must increase")
    return t, x


def positive_values(name, values):
    """Array of any shape whose every element is a positive finite real number."""
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError):
        raise InputError(f"{name} is not a number or an array of numbers") from None
    if raw.dtype.kind not in "iuf" or raw.size == 0:
        raise InputError(f"{name} must be real numbers")
    array = raw.astype(float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise InputError(f"{name} must be positive and finite")
    return array


def read_text(path, what):
    """Text of a file, or InputError naming the file and what it should have been."""
    path = Path(path)
    if not path.exists():
        raise InputError(f"{path}: no such {what}")
    if not path.is_file():
        raise InputError(f"{path}: not a file")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise InputError(f"{path}: {what} is not a text file") from None
    except OSError as exc:
        raise InputError(f"{path}: cannot be read ({exc.strerror})") from None


def number_row(path, number, fields, columns):
    """One line of a table as floats, all finite, exactly `columns` of them."""
    if len(fields) != columns:
        raise InputError(f"{path}: line {number}: {len(fields)} values for {columns} columns")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise InputError(f"{path}: line {number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise InputError(f"{path}: line {number}: non-finite value (NaN or infinite)")
    return values
