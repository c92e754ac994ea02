import math
from dataclasses import dataclass

import numpy as np

from ._checks import finite_array, finite_number, positive_number, positive_values, time_record
from .errors import InputError

MIN_POINTS_PER_CYCLE = 10
MAX_SINE_RESIDUAL = 0.25  # rms residual over rms of the fitted sine
MAX_TONE_CONDITION = 100  # of the weighted fit matrix
EDGE_TOLERANCE = 1e-9  # relative to the record length, for window edges


# DB HELPERS

def db10(ratio):
    return 10 * np.log10(positive_values("power ratio", ratio))


def db20(ratio):
    """20 log10 |ratio|, for real or complex amplitude ratios."""
    try:
        magnitude = np.abs(np.asarray(ratio))
    except TypeError:
        raise InputError("amplitude ratio is not a number") from None
    return 20 * np.log10(positive_values("amplitude ratio", magnitude))


def dbm(power_w):
    return 10 * np.log10(positive_values("power", power_w) / 1e-3)


def peak_to_dbm(amplitude_v, resistance=50.0):
    """Power of a sine of peak amplitude_v into resistance, in dBm."""
    resistance = positive_number("resistance", resistance)
    amplitude = positive_values("amplitude", amplitude_v)
    return dbm(amplitude**2 / (2 * resistance))


# WINDOWS

def _window_start(t, window):
    window = positive_number("window", window)
    start = t[-1] - window
    if start < t[0] - EDGE_TOLERANCE * (t[-1] - t[0]):
        raise InputError(f"record of {t[-1] - t[0]:.4g} s is shorter than the {window:.4g} s window")
    return max(start, t[0])


def _trapezoid_weights(t):
    steps = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def _integral_from(t, y, start):
    """Trapezoid integral of y from start to the end of the record, y linear between points."""
    inside = t > start
    t_part = np.concatenate([[start], t[inside]])
    y_part = np.concatenate([[np.interp(start, t, y)], y[inside]])
    return float(np.sum(np.diff(t_part) * (y_part[1:] + y_part[:-1]) / 2))


def window_mean(t, x, window):
    """Trapezoid mean of x over the last window seconds, x linear between points."""
    t, x = time_record(t, x)
    start = _window_start(t, window)
    return _integral_from(t, x, start) / (t[-1] - start)


# SINE FIT

def weighted_sines(t_window, v_window, frequencies, origin, max_condition, refusal):
    """Coefficients (offset, then cos and sin of each frequency from origin) and weighted rms
    residual of a least-squares fit weighted by the trapezoid rule; refusal is the error
    for an ill-conditioned basis."""
    columns = [np.ones_like(t_window)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (t_window - origin)
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    weights = _trapezoid_weights(t_window)
    root = np.sqrt(weights)
    weighted = basis * root[:, None]
    if np.linalg.cond(weighted) > max_condition:
        raise InputError(refusal)
    coefficients, *_ = np.linalg.lstsq(weighted, v_window * root, rcond=None)
    residuals = v_window - basis @ coefficients
    return coefficients, float(np.sqrt(np.sum(weights * residuals**2) / np.sum(weights)))


@dataclass(frozen=True)
class ToneFit:
    frequencies: np.ndarray
    amplitudes: np.ndarray  # peak
    phases: np.ndarray  # rad, of cos
    offset: float
    residual_rms: float


def fit_tones(t, v, frequencies, window):
    """Least-squares fit of offset + sum(a cos + b sin) at known frequencies over
    the last window seconds, weighted by the trapezoid rule for uneven time steps."""
    t, v = time_record(t, v, "v")
    frequencies = finite_array("frequencies", np.atleast_1d(frequencies))
    if np.any(frequencies <= 0):
        raise InputError("tone frequencies must be positive")
    start = _window_start(t, window)

    inside = t >= start
    t_window, v_window = t[inside], v[inside]
    f_high = float(np.max(frequencies))
    cycles = (t_window[-1] - t_window[0]) * f_high
    if t_window.size < MIN_POINTS_PER_CYCLE * max(cycles, 1.0):
        raise InputError(
            f"{t_window.size} points over {cycles:.3g} cycles at {f_high:g} Hz,"
            f" at least {MIN_POINTS_PER_CYCLE} per cycle are needed"
        )
    if np.max(np.diff(t_window)) > 0.25 / f_high:
        raise InputError(f"time step above a quarter period at {f_high:g} Hz in the fit window")

    coefficients, residual_rms = weighted_sines(t_window, v_window, frequencies, t_window[0], MAX_TONE_CONDITION,
                                             "tones too close together to be told apart in the window")

    cosines, sines = coefficients[1::2], coefficients[2::2]
    # phase referred to t = 0 of the record
    shift = 2 * np.pi * frequencies * t_window[0]
    return ToneFit(
        frequencies=frequencies,
        amplitudes=np.hypot(cosines, sines),
        phases=np.arctan2(-sines, cosines) - shift,
        offset=float(coefficients[0]),
        residual_rms=residual_rms,
    )


def sine_amplitude(t, v, frequency, cycles, max_residual=MAX_SINE_RESIDUAL):
    """Peak amplitude of a sine of known frequency over the last cycles periods."""
    frequency = positive_number("frequency", frequency)
    cycles = positive_number("cycles", cycles)
    fit = fit_tones(t, v, [frequency], cycles / frequency)
    amplitude = float(fit.amplitudes[0])
    if fit.residual_rms > max_residual * amplitude / math.sqrt(2):
        raise InputError(
            f"signal is not a sine at {frequency:g} Hz: rms residual {fit.residual_rms:.3g}"
            f" against amplitude {amplitude:.3g}"
        )
    return amplitude


# SETTLING

def settle_time(t, x, t_start, tolerance=0.01, *, final_window):
    """Time from t_start until x last enters the band final*(1 +- tolerance).

    The final value is the mean of x over the last final_window seconds.
    The crossing is interpolated between the points on either side of it.
    """
    t, x = time_record(t, x)
    t_start = finite_number("t_start", t_start)
    tolerance = finite_number("tolerance", tolerance)
    if not 0 < tolerance < 1:
        raise InputError(f"tolerance must lie between 0 and 1, got {tolerance:g}")
    if not t[0] <= t_start < t[-1]:
        raise InputError(f"t_start {t_start:g} s is outside the record ({t[0]:g} s to {t[-1]:g} s)")
    window_start = _window_start(t, final_window)
    if window_start < t_start:
        raise InputError(f"final window of {final_window:g} s reaches back before t_start")

    final = window_mean(t, x, final_window)
    if final == 0:
        raise InputError("final value is zero, so a relative band is undefined")
    band = tolerance * abs(final)
    excess = np.abs(x - final) - band  # > 0 outside the band

    if np.any(excess[t >= window_start] > 0):
        raise InputError(f"x is still outside final*(1 +- {tolerance:g}) within the final window")
    after = np.flatnonzero(t >= t_start)
    outside = after[excess[after] > 0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(crossing - t_start)


# ENVELOPE AND MODE CHANGES

def windows(t, length, start, stop):
    """Consecutive (start, end) windows of the given length from start, the last ending at or before stop."""
    t = finite_array("t", t)
    length = positive_number("window length", length)
    start, stop = finite_number("start", start), finite_number("stop", stop)
    if not t[0] <= start < stop <= t[-1] * (1 + EDGE_TOLERANCE):
        raise InputError(f"windows from {start:g} s to {stop:g} s do not lie inside the record ({t[0]:g} s to {t[-1]:g} s)")
    count = int((stop - start) / length * (1 + 1e-12))
    if count < 1:
        raise InputError(f"no window of {length:g} s fits between {start:g} s and {stop:g} s")
    return [(start + index * length, start + (index + 1) * length) for index in range(count)]


def envelope(t, v, frequency, cycles, start, stop):
    """Peak amplitude of a tone of known frequency over consecutive windows of whole cycles.

    Returns the windows' end times and amplitudes. Each window is fitted on its own, so a
    window needs MIN_POINTS_PER_CYCLE points a cycle and no step above a quarter period."""
    t, v = time_record(t, v, "v")
    frequency = positive_number("frequency", frequency)
    cycles = positive_number("cycles", cycles)
    ends, amplitudes = [], []
    for first, last in windows(t, cycles / frequency, start, stop):
        inside = (t >= first) & (t <= last)
        t_window, v_window = t[inside], v[inside]
        if t_window.size < MIN_POINTS_PER_CYCLE * cycles:
            raise InputError(f"{t_window.size} points in the window from {first:g} s, at least"
                             f" {MIN_POINTS_PER_CYCLE * cycles:g} are needed")
        if np.max(np.diff(t_window)) > 0.25 / frequency:
            raise InputError(f"time step above a quarter period in the window from {first:g} s")
        coefficients, _ = weighted_sines(t_window, v_window, [frequency], first, MAX_TONE_CONDITION,
                                         "window too short for the tone")
        ends.append(last)
        amplitudes.append(float(np.hypot(coefficients[1], coefficients[2])))
    return np.array(ends), np.array(amplitudes)


def window_means(t, x, length, start, stop):
    """Trapezoid mean of x over consecutive windows, as the windows' end times and means."""
    t, x = time_record(t, x)
    ends, means = [], []
    for first, last in windows(t, length, start, stop):
        ends.append(last)
        means.append((_integral_from(t, x, first) - _integral_from(t, x, last)) / (last - first))
    return np.array(ends), np.array(means)


def settled_after(ends, inside, t_edge):
    """Time from t_edge to the end of the last window after it that is not inside its band.

    The last window must be inside, or the record never shows the settled state."""
    ends = finite_array("ends", ends)
    inside = np.asarray(inside, dtype=bool)
    if ends.shape != inside.shape or ends.size == 0:
        raise InputError("window ends and verdicts differ in length or are empty")
    t_edge = finite_number("t_edge", t_edge)
    if not ends[0] <= t_edge < ends[-1]:
        raise InputError(f"the edge at {t_edge:g} s is outside the windows ({ends[0]:g} s to {ends[-1]:g} s)")
    if not inside[-1]:
        raise InputError("still outside its band in the last window of the record")
    late = (ends > t_edge) & ~inside
    if not np.any(late):
        return 0.0
    return float(ends[late][-1] - t_edge)


def gain_settle(t, source, output, frequency, cycles, t_edge, band_db, final_window):
    """Time from t_edge until the gain of a tone stays within band_db of its final value.

    The gain is read window by window as output over source amplitude, and its final value
    is the mean over the windows in the last final_window of the record. Returns the time
    and the final gain in dB."""
    band_db = positive_number("band", band_db)
    final_window = positive_number("final window", final_window)
    start, stop = float(t[0]), float(t[-1])
    ends, source_amplitude = envelope(t, source, frequency, cycles, start, stop)
    _, output_amplitude = envelope(t, output, frequency, cycles, start, stop)
    gain = db20(output_amplitude / positive_values("source amplitude", source_amplitude))
    last = ends > ends[-1] - final_window
    if np.count_nonzero(last) < 2:
        raise InputError(f"the final window of {final_window:g} s holds fewer than two windows")
    final = float(np.mean(gain[last]))
    return settled_after(ends, np.abs(gain - final) <= band_db, t_edge), final


def gain_before(t, source, output, frequency, cycles, t_edge, window):
    """Mean gain in dB of a tone over the windows in the last window seconds before t_edge."""
    window = positive_number("window", window)
    ends, source_amplitude = envelope(t, source, frequency, cycles, t_edge - window, t_edge)
    _, output_amplitude = envelope(t, output, frequency, cycles, t_edge - window, t_edge)
    return float(np.mean(db20(output_amplitude / positive_values("source amplitude", source_amplitude))))


# POWER AND PEAK

def mean_power(t, v, i, window):
    """Time average of v*i over the last window seconds."""
    t, v = time_record(t, v, "v")
    _, i = time_record(t, i, "i")
    return window_mean(t, v * i, window)


def peak(t, x, t_from=None):
    """Largest value of x at or after t_from."""
    t, x = time_record(t, x)
    if t_from is None:
        return float(np.max(x))
    t_from = finite_number("t_from", t_from)
    if not t[0] <= t_from <= t[-1]:
        raise InputError(f"t_from {t_from:g} s is outside the record ({t[0]:g} s to {t[-1]:g} s)")
    return float(np.max(x[t >= t_from]))
