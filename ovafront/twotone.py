import math
from dataclasses import dataclass

import numpy as np

from . import wrdata
from ._checks import finite_number, positive_number, time_record
from .errors import InputError
from .measure import weighted_sines

MAX_CONDITION = 100  # of the weighted fit matrix
EDGE_TOLERANCE = 1e-9  # relative to the beat period, for window edges
TONE_BALANCE_DB = 0.01  # largest difference of the two source tones

# Mixing products in the fit, as (m, n) for m f1 + n f2. Only the tones and the two
# third-order products are read. Every other product up to ORDER is fitted so that it
# neither leaks into them nor stays in the residual that each read product must stand
# above, because a nearly cancelled IM3 product can lie under the fourth- and fifth-order
# products.
ORDER = 5
NAMED = {
    "tone_lower": (1, 0),
    "tone_upper": (0, 1),
    "im3_lower": (2, -1),
    "im3_upper": (-1, 2),
    "beat": (-1, 1),
    "second_lower": (2, 0),
    "sum": (1, 1),
    "second_upper": (0, 2),
    "third_lower": (3, 0),
    "sum_lower": (2, 1),
    "sum_upper": (1, 2),
    "third_upper": (0, 3),
    "im5_lower": (3, -2),
    "im5_upper": (-2, 3),
}


def every_product(order):
    """(m, n) of every product up to order |m| + |n|, once each, at a positive frequency for close tones."""
    found = []
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if abs(m) + abs(n) <= order and (m + n > 0 or (m + n == 0 and n > 0)):
                found.append((m, n))
    return found


PRODUCTS = dict(NAMED)
PRODUCTS.update({f"{m:+d}f1{n:+d}f2": (m, n) for m, n in every_product(ORDER) if (m, n) not in NAMED.values()})


@dataclass(frozen=True)
class Fit:
    frequencies: dict  # Hz, by product name
    amplitudes: dict  # peak, by product name
    offset: float
    residual_rms: float


@dataclass(frozen=True)
class Intercept:
    emf: float  # peak EMF per tone
    available_dbm: float  # per tone
    tone_lower: float  # peak output at f1
    tone_upper: float  # at f2
    im3_lower: float  # at 2 f1 - f2
    im3_upper: float  # at 2 f2 - f1
    im3_lower_dbc: float  # against the tone at f1
    im3_upper_dbc: float  # against the tone at f2
    iip3_lower_dbm: float
    iip3_upper_dbm: float
    iip3_dbm: float  # from the worse product
    worse: str  # "lower" or "upper"
    residual_rms: float


def available_dbm(emf, resistance=50.0):
    """Available power of a source of peak EMF emf behind resistance, in dBm."""
    emf = positive_number("emf", emf)
    resistance = positive_number("resistance", resistance)
    return 10 * math.log10(emf**2 / (8 * resistance) / 1e-3)


def frequencies(f1, f2):
    """Frequency of every fitted mixing product of tones at f1 and f2."""
    f1 = positive_number("f1", f1)
    f2 = positive_number("f2", f2)
    if not f1 < f2:
        raise InputError(f"f1 must lie below f2, got {f1:g} and {f2:g} Hz")
    found = {name: m * f1 + n * f2 for name, (m, n) in PRODUCTS.items()}
    if min(found.values()) <= 0:
        raise InputError(f"tones at {f1:g} and {f2:g} Hz put a fitted product at or below DC")
    return found


def fit(time, signal, f1, f2, start, end=None):
    """Least-squares fit of the mixing products of tones at f1 and f2 from start to end.

    The window must hold one beat period 1 / (f2 - f1), and the time steps in it must lie
    below half a period of the highest fitted product. Uneven steps are weighted by the
    trapezoid rule.
    """
    time, signal = time_record(time, signal, "signal")
    wanted = frequencies(f1, f2)
    beat = 1 / (f2 - f1)
    half_period = 0.5 / max(wanted.values())
    start = finite_number("start", start)
    end = time[-1] if end is None else finite_number("end", end)
    slack = EDGE_TOLERANCE * beat

    # WINDOW
    # An edge may lie a little outside the record, because ngspice puts its first point
    # just after the start time. The sampling check below bounds the gap.
    if start < time[0] - half_period or end > time[-1] + half_period:
        raise InputError(
            f"window {start:.6g} s to {end:.6g} s lies outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    if end - start < beat - slack:
        raise InputError(
            f"window of {end - start:.4g} s is shorter than the beat period {beat:.4g} s"
            f" of tones {f2 - f1:g} Hz apart"
        )
    inside = (time >= start - slack) & (time <= end + slack)
    t_window, v_window = time[inside], signal[inside]

    # SAMPLING
    edges = np.concatenate([[start], t_window, [end]])
    step = float(np.max(np.abs(np.diff(edges))))
    if not step < half_period:
        raise InputError(
            f"time step of {step:.4g} s in the window is not below half a period of the"
            f" highest fitted product ({max(wanted.values()):g} Hz)"
        )

    # FIT
    coefficients, residual_rms = weighted_sines(t_window, v_window, list(wanted.values()), start, MAX_CONDITION,
                                             "mixing products cannot be told apart in the window")

    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return Fit(
        frequencies=wanted,
        amplitudes=dict(zip(wanted, (float(value) for value in amplitudes))),
        offset=float(coefficients[0]),
        residual_rms=residual_rms,
    )


def intercept(time, output, f1, f2, start, end=None, *, source=None, emf=None, resistance=50.0):
    """IIP3 in available power per tone, from the output and the source EMF.

    Give the EMF either as its waveform (source) or as the known peak of each tone (emf).
    Each IM3 product is read against the tone on its own side, and the worse one, the
    product higher in dBc, gives iip3_dbm.
    """
    if (source is None) == (emf is None):
        raise InputError("give exactly one of the source waveform and the EMF amplitude")
    if source is None:
        emf = positive_number("emf", emf)
    else:
        drive = fit(time, source, f1, f2, start, end).amplitudes
        lower, upper = drive["tone_lower"], drive["tone_upper"]
        if not (lower > 0 and upper > 0):
            raise InputError("the source holds no two tones")
        if abs(20 * math.log10(lower / upper)) > TONE_BALANCE_DB:
            raise InputError(f"source tones differ: {lower:.6g} and {upper:.6g} V peak")
        emf = (lower + upper) / 2
    power = available_dbm(emf, resistance)

    reading = fit(time, output, f1, f2, start, end)
    amplitude = reading.amplitudes
    for name in ("tone_lower", "tone_upper", "im3_lower", "im3_upper"):
        if not amplitude[name] > reading.residual_rms:
            raise InputError(
                f"{name.replace('_', ' ')} at {reading.frequencies[name]:g} Hz ({amplitude[name]:.3g} V)"
                f" does not stand above the rms residual of the fit ({reading.residual_rms:.3g} V)"
            )
    lower_dbc = 20 * math.log10(amplitude["im3_lower"] / amplitude["tone_lower"])
    upper_dbc = 20 * math.log10(amplitude["im3_upper"] / amplitude["tone_upper"])
    lower_iip3 = power - lower_dbc / 2
    upper_iip3 = power - upper_dbc / 2
    worse = "upper" if upper_dbc > lower_dbc else "lower"
    return Intercept(
        emf=emf,
        available_dbm=power,
        tone_lower=amplitude["tone_lower"],
        tone_upper=amplitude["tone_upper"],
        im3_lower=amplitude["im3_lower"],
        im3_upper=amplitude["im3_upper"],
        im3_lower_dbc=lower_dbc,
        im3_upper_dbc=upper_dbc,
        iip3_lower_dbm=lower_iip3,
        iip3_upper_dbm=upper_iip3,
        iip3_dbm=upper_iip3 if worse == "upper" else lower_iip3,
        worse=worse,
        residual_rms=reading.residual_rms,
    )


def read(path, f1, f2, start, end=None, *, output="output", source="source", resistance=50.0):
    """intercept() of the output and source columns of an ngspice wrdata file."""
    data = wrdata.read(path, names=["time", output, source])
    try:
        return intercept(data["time"], data[output.lower()], f1, f2, start, end,
                         source=data[source.lower()], resistance=resistance)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None

