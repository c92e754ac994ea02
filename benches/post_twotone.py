import math
import os
from pathlib import Path

from ovafront import errors, post, twotone, wrdata

CENTRE = 5.2e9
SETTLE = 100e-9  # kept out of both windows
MIN_WINDOW = 100e-9
GAP = 20e-9  # between the two windows of the settling check
RESISTANCE = 50.0  # source and load
NAMES = ["time", "source", "output"]
DRIVE_TOLERANCE_DB = 0.01
SETTLE_TOLERANCE_DB = 0.1  # on either product's intercept
FILE = "twotone.txt"


def tones(spacing):
    spacing = float(spacing)
    return CENTRE - spacing / 2, CENTRE + spacing / 2


def window(spacing):
    """Length of the reading, whole beat periods and at least MIN_WINDOW, as in the deck."""
    beats = math.ceil(MIN_WINDOW * spacing - 1e-6)
    return beats / spacing


def reading(folder, spacing, level):
    """Intercept over the window at the end of the run, and its shift from the window GAP earlier."""
    path = Path(folder) / FILE
    data = wrdata.read(path, names=NAMES)
    time = data["time"]
    f1, f2 = tones(spacing)
    length = window(spacing)
    end = float(time[-1])
    if end - GAP - length < SETTLE * (1 - 1e-9):
        raise errors.InputError(
            f"{path}: the run ends at {end * 1e9:.4g} ns, so the earlier window starts"
            f" before {SETTLE * 1e9:g} ns of settling"
        )

    # BOTH WINDOWS
    results = []
    for stop in (end, end - GAP):
        try:
            results.append(twotone.intercept(
                time, data["output"], f1, f2, stop - length, stop, source=data["source"], resistance=RESISTANCE))
        except errors.InputError as error:
            raise errors.InputError(f"{path}: {error}") from None
    late, early = results

    # DRIVE
    if abs(late.available_dbm - level) > DRIVE_TOLERANCE_DB:
        raise errors.InputError(f"{path}: the source gives {late.available_dbm:.3f} dBm per tone, not {level:g} dBm")

    # SETTLED
    shift = max(abs(late.iip3_lower_dbm - early.iip3_lower_dbm), abs(late.iip3_upper_dbm - early.iip3_upper_dbm))
    if shift > SETTLE_TOLERANCE_DB:
        raise errors.InputError(
            f"{path}: an intercept moved by {shift:.3f} dB between windows ending {GAP * 1e9:g} ns apart"
        )
    return late, shift


def gain_db(result, side):
    return 20 * math.log10(2 * getattr(result, f"tone_{side}") / result.emf)


def figures(result, shift):
    return [
        ("iip3_dbm", result.iip3_dbm),
        ("iip3_lower_dbm", result.iip3_lower_dbm),
        ("iip3_upper_dbm", result.iip3_upper_dbm),
        ("im3_lower_dbc", result.im3_lower_dbc),
        ("im3_upper_dbc", result.im3_upper_dbc),
        ("gain_lower_db", gain_db(result, "lower")),
        ("gain_upper_db", gain_db(result, "upper")),
        ("settle_shift_db", shift),
    ]


def parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise errors.InputError(f"SIGNOFF_{name.upper()} is not set (run with --at {name}=VALUE)")
    try:
        value = float(text)
    except ValueError:
        raise errors.InputError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise errors.InputError(f"SIGNOFF_{name.upper()} is not finite: {text!r}")
    return value


def main():
    result, shift = reading(post.run_folder(), parameter("spacing"), parameter("pin"))
    post.print_figures(figures(result, shift))


if __name__ == "__main__":
    post.run(main)
