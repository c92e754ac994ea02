from dataclasses import dataclass

import numpy as np

from ._checks import finite_array, positive_number
from .errors import InputError

MIN_STEPS = 3
LINEAR_STEP_DB = 0.1  # largest gain change between the two lowest steps


@dataclass(frozen=True)
class Compression:
    small_signal_gain_db: float
    input_dbm: float
    output_dbm: float


def p1db(pin_dbm, gain_db, drop_db=1.0):
    """Input and output power where the gain first falls drop_db below its value at the lowest input.

    Between steps the gain follows the parabola through the two steps on either side of the
    crossing and the step after them (or before them, at the end of the sweep).
    """
    pin = finite_array("pin_dbm", pin_dbm)
    gain = finite_array("gain_db", gain_db)
    drop = positive_number("drop_db", drop_db)
    if pin.shape != gain.shape:
        raise InputError(f"pin_dbm and gain_db differ in length ({pin.size} and {gain.size})")
    if pin.size < MIN_STEPS:
        raise InputError(f"{pin.size} steps, at least {MIN_STEPS} are needed")
    if np.any(np.diff(pin) <= 0):
        raise InputError("input powers must rise from step to step")

    # The lowest step is the small-signal reference, so it must lie in the linear region.
    reference = float(gain[0])
    if abs(gain[1] - reference) > LINEAR_STEP_DB:
        raise InputError(
            f"gain moves by {gain[1] - reference:+.3f} dB between {pin[0]:g} and {pin[1]:g} dBm,"
            " so the sweep does not start in the linear region"
        )

    target = reference - drop
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise InputError(
            f"gain falls by at most {reference - gain.min():.3f} dB up to {pin[-1]:g} dBm,"
            f" so there is no {drop:g} dB compression point in the sweep"
        )
    step = below[0]
    low = step - 1
    points = slice(low, step + 2) if step + 1 < pin.size else slice(step - 2, step + 1)
    width = pin[step] - pin[low]
    coefficients = np.polyfit(pin[points] - pin[low], gain[points] - target, 2)
    roots = np.roots(coefficients)
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and -1e-9 * width <= root.real <= width * (1 + 1e-9)]
    # gain[low] lies above the target and gain[step] at or below it, so one root lies between them
    input_dbm = float(pin[low] + min(inside))
    return Compression(reference, input_dbm, input_dbm + target)
