import warnings
from pathlib import Path

import numpy as np
import skrf

from ._checks import number_row, read_text
from .errors import InputError

TWO_PORT_COLUMNS = 9  # frequency and four complex pairs


def read(path):
    """Read a 2-port Touchstone file into a scikit-rf Network.

    scikit-rf reads the file. Its rows are checked here as well, because
    scikit-rf joins all numbers into one stream (so a short row followed by
    a long one goes unnoticed), accepts NaN, drops rows whose frequency does
    not increase, and assumes GHz and MA when the option line is missing.
    """
    path = Path(path)
    text = read_text(path, "Touchstone file")
    if not text.strip():
        raise InputError(f"{path}: file is empty")

    # parse through scikit-rf
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as exc:
        reason = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise InputError(f"{path}: not a readable Touchstone file ({reason})") from None
    if network.nports != 2:
        raise InputError(f"{path}: expected a 2-port file, got {network.nports} port(s)")

    # own row checks
    frequencies = _data_frequencies(path, text)
    if len(network.f) == 0:
        raise InputError(f"{path}: no frequency points")
    if len(network.f) != len(frequencies):
        raise InputError(
            f"{path}: scikit-rf read {len(network.f)} frequency points from {len(frequencies)} rows"
        )
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        raise InputError(f"{path}: non-finite S-parameter or frequency values")
    return network


def _data_frequencies(path, text):
    option_seen = False
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            option_seen = True
            continue
        if content.startswith("["):
            continue
        if not option_seen:
            raise InputError(f"{path}: line {number}: data before the option line (# Hz S RI R 50)")
        values = number_row(path, number, content.split(), TWO_PORT_COLUMNS)
        if values[0] < 0:
            raise InputError(f"{path}: line {number}: negative frequency")
        if frequencies and values[0] <= frequencies[-1]:
            raise InputError(f"{path}: line {number}: frequency does not increase")
        frequencies.append(values[0])
    if not option_seen:
        raise InputError(f"{path}: no option line (# Hz S RI R 50)")
    if not frequencies:
        raise InputError(f"{path}: no frequency points")
    return frequencies
