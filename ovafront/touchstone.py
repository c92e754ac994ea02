import cmath
import math
import warnings
from pathlib import Path

import numpy as np
import skrf

from ._checks import finite_array, number_row, positive_number, read_text
from .errors import InputError

TWO_PORT_COLUMNS = 9  # frequency and four complex pairs
NOISE_COLUMNS = 5  # frequency, Fmin in dB, |Gamma_opt|, its angle, Rn over the reference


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
    frequencies, noise = _data_frequencies(path, text)
    if len(network.f) == 0:
        raise InputError(f"{path}: no frequency points")
    if len(network.f) != len(frequencies):
        raise InputError(
            f"{path}: scikit-rf read {len(network.f)} frequency points from {len(frequencies)} rows"
        )
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(network.f)):
        raise InputError(f"{path}: non-finite S-parameter or frequency values")
    if noise and (not network.noisy or len(network.f_noise) != len(noise)):
        raise InputError(f"{path}: scikit-rf read no noise block from {len(noise)} noise rows")
    return network


def _data_frequencies(path, text):
    """Frequencies of the network rows. A 2-port file may end in a noise block of five
    columns, whose first frequency falls below the last network frequency."""
    option_seen = False
    frequencies, noise = [], []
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
        fields = content.split()
        starts_noise = frequencies and len(fields) == NOISE_COLUMNS and _number(fields[0]) < frequencies[-1]
        if noise or starts_noise:
            values = number_row(path, number, fields, NOISE_COLUMNS)
            if noise and values[0] <= noise[-1]:
                raise InputError(f"{path}: line {number}: noise frequency does not increase")
            if values[0] <= 0 or values[2] < 0 or values[4] < 0:
                raise InputError(f"{path}: line {number}: noise frequency, |Gamma_opt| and Rn must not be negative")
            noise.append(values[0])
            continue
        values = number_row(path, number, fields, TWO_PORT_COLUMNS)
        if values[0] < 0:
            raise InputError(f"{path}: line {number}: negative frequency")
        if frequencies and values[0] <= frequencies[-1]:
            raise InputError(f"{path}: line {number}: frequency does not increase")
        frequencies.append(values[0])
    if not option_seen:
        raise InputError(f"{path}: no option line (# Hz S RI R 50)")
    if not frequencies:
        raise InputError(f"{path}: no frequency points")
    return frequencies, noise


def _number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


# WRITING

def write(path, freq, s, z0, comments=(), noise=()):
    """Write a 2-port Touchstone 1.1 file in RI form, with a noise block where noise is given.

    noise holds (frequency in Hz, NoiseParameters) pairs. The block follows the network
    data, and a reader finds it by its first frequency falling below the last network
    frequency, so it must start below that.
    """
    path = Path(path)
    if not path.parent.is_dir():
        raise InputError(f"{path}: folder {path.parent} does not exist")
    freq = finite_array("frequency", freq)
    s = finite_array("S-parameters", s, ndim=3, dtype=complex)
    z0 = positive_number("reference impedance", z0)
    if s.shape != (freq.size, 2, 2):
        raise InputError(f"S-parameters of shape {s.shape} for {freq.size} frequencies of a 2-port")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise InputError("frequencies must be positive and increase")

    lines = ["! " + line for line in comments]
    lines.append(f"# Hz S RI R {z0:g}")
    lines.append("! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22")
    for f, matrix in zip(freq, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(" ".join(["%.9e" % f] + ["%.9e %.9e" % (value.real, value.imag) for value in values]))

    # NOISE PARAMETERS
    noise = sorted(noise, key=lambda point: point[0])
    if noise:
        lines.append("! freq Fmin(dB) |Gamma_opt| angle(Gamma_opt, deg) Rn/Z0")
    for index, (f, params) in enumerate(noise):
        f = positive_number("noise frequency", f)
        if index and f == noise[index - 1][0]:
            raise InputError(f"noise parameters given twice at {f:g} Hz")
        if not math.isclose(params.z0, z0):
            raise InputError(f"noise parameters at {f:g} Hz refer to {params.z0:g} ohm, the S-parameters to {z0:g} ohm")
        gamma = params.gamma_opt
        lines.append("%.9e %.6f %.6f %.4f %.6f" % (f, params.fmin_db, abs(gamma), math.degrees(cmath.phase(gamma)), params.rn / z0))
    if noise and not noise[0][0] < freq[-1]:
        raise InputError(f"first noise frequency {noise[0][0]:g} Hz is not below the last S-parameter frequency {freq[-1]:g} Hz")
    path.write_text("\n".join(lines) + "\n")
    return path
