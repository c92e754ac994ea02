from collections.abc import Mapping

import numpy as np

from ._checks import finite_array, finite_number
from .errors import InputError

LIMIT_KINDS = ("min", "max")


def _check_limit(limit):
    if not isinstance(limit, str) or limit not in LIMIT_KINDS:
        raise InputError(f"limit must be 'min' (lower limit) or 'max' (upper limit), got {limit!r}")


def worst(values, limit):
    """Worst (label, value) of a mapping or a sequence of (label, value) pairs.

    Against a lower limit ("min") the worst is the smallest value, against an
    upper limit ("max") the largest. The first of equal values is returned.
    """
    _check_limit(limit)
    if isinstance(values, Mapping):
        pairs = list(values.items())
    else:
        try:
            pairs = [tuple(pair) for pair in values]
        except TypeError:
            raise InputError("values must be a mapping or a sequence of (label, value) pairs") from None
        if any(len(pair) != 2 for pair in pairs):
            raise InputError("values must be a mapping or a sequence of (label, value) pairs")
        labels = [label for label, _ in pairs]
        if len(set(labels)) != len(labels):
            raise InputError("values hold the same label more than once")
    if not pairs:
        raise InputError("no values to pick the worst from")

    checked = [(label, finite_number(f"value of {label!r}", value)) for label, value in pairs]
    if limit == "min":
        return min(checked, key=lambda pair: pair[1])
    return max(checked, key=lambda pair: pair[1])


def band_worst(freq, values, f_low, f_high, limit):
    """Worst (frequency, value) over the points with f_low <= freq <= f_high."""
    _check_limit(limit)
    freq = finite_array("freq", freq)
    values = finite_array("values", values)
    if freq.shape != values.shape:
        raise InputError(f"freq and values differ in length ({freq.size} and {values.size})")
    f_low = finite_number("f_low", f_low)
    f_high = finite_number("f_high", f_high)
    if f_low > f_high:
        raise InputError(f"band edges swapped: f_low {f_low:g} Hz is above f_high {f_high:g} Hz")

    inside = (freq >= f_low) & (freq <= f_high)
    if not np.any(inside):
        raise InputError(f"no frequency point between {f_low:g} Hz and {f_high:g} Hz")
    pairs = list(zip(freq[inside].tolist(), values[inside].tolist()))
    return worst(pairs, limit)
