import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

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
LOG = "run.log"  # ngspice's output, beside the waveform

# TOLERANCES
# The IM3 products lie a few microvolts at rfout, so a run with looser tolerances is
# refused. With reltol that tight and trtol at its default of 7, ngspice's step control
# cuts about half the steps, and the uneven steps moved the IIP3 read at -40 dBm by
# up to 2.1 dB. trtol 100 times its default keeps the truncation limit where reltol=1e-4
# put it, so every step stays at the deck's largest, and a run with uneven steps is
# refused.
RELTOL = 1e-6
VNTOL = 1e-10
TRTOL = 700
STEP_SPREAD = 0.01  # of each step from the median in the windows
TOLERANCES = ("reltol", "vntol", "abstol", "trtol")
LISTED = re.compile(r"^(\w+)\s+(?:\((?:current|voltage|charge|pivot)\)\s*)?=\s*(\S*)\s*$")
LISTING_HEADING = "Truncation error correction:"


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

    # EVEN STEPS
    # The run's last step is cut to land on its stop time, so it is left out
    steps = np.diff(time[time >= end - GAP - length])[:-1]
    if steps.size == 0:
        raise errors.InputError(f"{path}: no time steps in the windows")
    median = float(np.median(steps))
    uneven = int(np.count_nonzero(np.abs(steps / median - 1) > STEP_SPREAD))
    if uneven:
        raise errors.InputError(
            f"{path}: {uneven} of {steps.size} time steps in the windows differ from the median"
            f" {median * 1e12:.4g} ps by more than {STEP_SPREAD:.0%} (ngspice's step control cut them)"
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


def tolerances(log):
    """TOLERANCES as the option command of the deck listed them after the run."""
    log = Path(log)
    if not log.is_file():
        raise errors.InputError(f"{log}: no such log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LISTED.match(line.strip())
        if not match or match.group(1) not in TOLERANCES:
            continue
        name, text = match.groups()
        if name in found:
            raise errors.InputError(f"{log}: {name} is listed more than once")
        try:
            found[name] = float(text)
        except ValueError:
            raise errors.InputError(f"{log}: {name} is listed as {text!r}, not a number") from None
    missing = [name for name in TOLERANCES if name not in found]
    if missing:
        raise errors.InputError(f"{log}: ngspice listed no {', '.join(missing)} (the deck's option command after tran)")
    return found


def run_listed(deck):
    """Run a deck that ends with the option listing, keep its output in a .log beside it and return it.

    ovafront.noiseparams.run_ngspice refuses any output that holds the word error, and
    the listing has a heading "Truncation error correction:". This runner lets that
    heading pass and refuses every other line with the word.
    """
    deck = Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise errors.InputError("ngspice: simulator not found on PATH") from None
    output = result.stdout + result.stderr
    log = deck.with_suffix(".log")
    log.write_text(output)
    if result.returncode != 0:
        raise errors.InputError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and line.strip() != LISTING_HEADING:
            raise errors.InputError(f"{deck}: ngspice reported an error ({line.strip()}), see {log}")
    return output


def check_tolerances(found, where):
    """Refuse a run whose tolerances are looser than RELTOL and VNTOL."""
    for name, bound in (("reltol", RELTOL), ("vntol", VNTOL)):
        if not 0 < found[name] <= bound * (1 + 1e-9):
            raise errors.InputError(f"{where}: ran with {name}={found[name]:g}, needs {bound:g} or tighter")
    return found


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
    folder = Path(post.run_folder())
    listed = check_tolerances(tolerances(folder / LOG), folder / LOG)
    result, shift = reading(folder, parameter("spacing"), parameter("pin"))
    post.print_figures(figures(result, shift))
    post.print_figures([(name, listed[name]) for name in TOLERANCES], "%.3g")


if __name__ == "__main__":
    post.run(main)
