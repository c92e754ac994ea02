import math
from pathlib import Path

import numpy as np
import skrf
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import png, stability
from ._checks import finite_array, finite_number, positive_number
from .errors import InputError

NOISE_STEPS_DB = (0.25, 0.5, 1.0)  # above Fmin
GAIN_STEPS_DB = (0.5, 1.0, 2.0)  # below the maximum available gain
LABEL_BOX = {"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none", "alpha": 0.8}
FREQ_TOLERANCE = 1e-9  # relative, for an exact frequency point


def _matrix(s):
    s = finite_array("S-matrix", s, ndim=2, dtype=complex)
    if s.shape != (2, 2):
        raise InputError(f"S-matrix must be 2x2, got shape {s.shape}")
    return s


def s_at(network, freq):
    """2x2 S-matrix of a Network at freq, linear in real and imaginary part between points."""
    freq = positive_number("freq", freq)
    f = network.f
    exact = np.flatnonzero(np.isclose(f, freq, rtol=FREQ_TOLERANCE, atol=0))
    if exact.size:
        return network.s[exact[0]]
    if not f[0] < freq < f[-1]:
        raise InputError(f"{freq:g} Hz is outside the S-parameter data ({f[0]:g} Hz to {f[-1]:g} Hz)")
    point = network.interpolate(skrf.Frequency(freq, freq, 1, unit="hz"), kind="linear")
    return point.s[0]


# NOISE CIRCLES

def noise_circle(params, nf_db):
    """Center and radius of the constant noise figure circle nf_db in the Gamma_S plane."""
    nf_db = finite_number("nf_db", nf_db)
    F = 10 ** (nf_db / 10)
    if F < params.fmin:
        raise InputError(f"noise figure {nf_db:.3f} dB is below Fmin {params.fmin_db:.3f} dB")
    gamma_opt = params.gamma_opt
    N = (F - params.fmin) / (4 * params.rn / params.z0) * abs(1 + gamma_opt) ** 2
    center = gamma_opt / (N + 1)
    radius = math.sqrt(N * (N + 1 - abs(gamma_opt) ** 2)) / (N + 1)
    return center, radius


# AVAILABLE GAIN

def output_reflection(s, gamma_s):
    s = _matrix(s)
    S11, S12, S21, S22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    gamma_s = np.asarray(gamma_s, dtype=complex)
    return S22 + S12 * S21 * gamma_s / (1 - S11 * gamma_s)


def available_gain(s, gamma_s):
    """G_A = |S21|^2 (1 - |Gamma_S|^2) / (|1 - S11 Gamma_S|^2 (1 - |Gamma_out|^2)), linear."""
    s = _matrix(s)
    S11, S21 = s[0, 0], s[1, 0]
    gamma_s = np.asarray(gamma_s, dtype=complex)
    gamma_out = output_reflection(s, gamma_s)
    return abs(S21) ** 2 * (1 - abs(gamma_s) ** 2) / (abs(1 - S11 * gamma_s) ** 2 * (1 - abs(gamma_out) ** 2))


def available_gain_circle(s, gain_db):
    """Center and radius of the constant available gain circle in the Gamma_S plane,
    or None where no source reflection gives that gain."""
    s = _matrix(s)
    gain_db = finite_number("gain_db", gain_db)
    S11, S12, S21, S22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    Delta = S11 * S22 - S12 * S21
    K = float(stability.rollett_k(s[np.newaxis])[0])
    g_a = 10 ** (gain_db / 10) / abs(S21) ** 2
    C1 = S11 - Delta * np.conj(S22)
    denominator = 1 + g_a * (abs(S11) ** 2 - abs(Delta) ** 2)
    radius_squared = 1 - 2 * K * abs(S12 * S21) * g_a + abs(S12 * S21) ** 2 * g_a**2
    if radius_squared < -1e-12 or denominator == 0:
        return None
    center = g_a * np.conj(C1) / denominator
    radius = math.sqrt(max(radius_squared, 0.0)) / abs(denominator)
    return complex(center), radius


def source_stability_circle(s):
    """Center and radius of the Gamma_S circle on which |Gamma_out| = 1."""
    s = _matrix(s)
    S11, S12, S21, S22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    Delta = S11 * S22 - S12 * S21
    denominator = abs(S11) ** 2 - abs(Delta) ** 2
    if denominator == 0:
        raise InputError("|S11| = |Delta|, so the source stability circle is a line")
    center = np.conj(S11 - Delta * np.conj(S22)) / denominator
    radius = abs(S12 * S21) / abs(denominator)
    return complex(center), float(radius)


def max_available_gain(s):
    """G_max = |S21/S12| (K - sqrt(K^2 - 1)), linear, or None unless unconditionally stable."""
    s = _matrix(s)
    if not stability.unconditionally_stable(s[np.newaxis])[0]:
        return None
    K = float(stability.rollett_k(s[np.newaxis])[0])
    return abs(s[1, 0] / s[0, 1]) * (K - math.sqrt(K**2 - 1))


def simultaneous_match_source(s):
    """Gamma_S of the simultaneous conjugate match, or None unless unconditionally stable."""
    s = _matrix(s)
    if not stability.unconditionally_stable(s[np.newaxis])[0]:
        return None
    S11, S12, S21, S22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    Delta = S11 * S22 - S12 * S21
    B1 = 1 + abs(S11) ** 2 - abs(S22) ** 2 - abs(Delta) ** 2
    C1 = S11 - Delta * np.conj(S22)
    root = math.sqrt(B1**2 - 4 * abs(C1) ** 2)
    return complex((B1 - math.copysign(root, B1)) / (2 * C1))


# SMITH CHART

def _circle_points(center, radius, count=181):
    angle = np.linspace(0, 2 * np.pi, count)
    points = center + radius * np.exp(1j * angle)
    return np.where(np.abs(points) <= 1, points, np.nan)


def draw(path, params, s, freq, noise_steps_db=NOISE_STEPS_DB, gain_levels_db=None):
    """Draw noise and available gain circles on a Smith chart (PNG) and return the figures shown."""
    s = _matrix(s)
    freq = positive_number("freq", freq)
    path = Path(path)
    if not path.parent.is_dir():
        raise InputError(f"{path}: folder {path.parent} does not exist")

    gamma_opt = params.gamma_opt
    gamma_ms = simultaneous_match_source(s)
    gmax = max_available_gain(s)
    ga_opt = float(available_gain(s, gamma_opt))
    if not ga_opt > 0:
        raise InputError("Gamma_opt gives |Gamma_out| >= 1, no available gain there")
    ga_opt_db = 10 * math.log10(ga_opt)
    if gain_levels_db is None:
        if gmax is not None:
            gain_levels_db = [10 * math.log10(gmax) - step for step in GAIN_STEPS_DB]
        else:
            gain_levels_db = [ga_opt_db, ga_opt_db + 1.0]

    figures = {
        "k": float(stability.rollett_k(s[np.newaxis])[0]),
        "delta_mag": float(stability.delta_mag(s[np.newaxis])[0]),
        "ga_at_gamma_opt_db": ga_opt_db,
    }
    if gmax is not None:
        figures["gmax_db"] = 10 * math.log10(gmax)
        figures["gamma_ms_mag"] = abs(gamma_ms)
        figures["gamma_ms_deg"] = math.degrees(math.atan2(gamma_ms.imag, gamma_ms.real))
        figures["nf_at_gamma_ms_db"] = 10 * math.log10(float(params.factor_at_gamma(gamma_ms)))

    figure = Figure(figsize=(6.5, 4.8), dpi=150)
    FigureCanvasAgg(figure)
    axes = figure.add_axes((0.0, 0.02, 0.68, 0.9))
    skrf.plotting.smith(ax=axes, draw_labels=True)

    for step in noise_steps_db:
        center, radius = noise_circle(params, params.fmin_db + step)
        points = _circle_points(center, radius)
        axes.plot(points.real, points.imag, color="tab:blue", linewidth=1)
        axes.annotate(f"+{step:g} dB", (center.real, center.imag + radius), fontsize=9, color="tab:blue", bbox=LABEL_BOX)
    for level in gain_levels_db:
        circle = available_gain_circle(s, level)
        if circle is None:
            continue
        center, radius = circle
        points = _circle_points(center, radius)
        axes.plot(points.real, points.imag, color="tab:red", linewidth=1, linestyle="--")
        axes.annotate(f"{level:.1f} dB", (center.real, center.imag - radius), fontsize=9, color="tab:red", bbox=LABEL_BOX)

    if gmax is None:
        center, radius = source_stability_circle(s)
        points = _circle_points(center, radius, 721)
        axes.plot(points.real, points.imag, color="black", linewidth=1, linestyle=":", label="|Gamma_out| = 1")

    axes.plot(gamma_opt.real, gamma_opt.imag, "o", color="tab:blue", label="Gamma_opt")
    if gamma_ms is not None:
        axes.plot(gamma_ms.real, gamma_ms.imag, "s", color="tab:red", label="Gamma_MS")
    else:
        conj_s11 = np.conj(s[0, 0])
        axes.plot(conj_s11.real, conj_s11.imag, "s", color="tab:red", label="conj(S11)")
    axes.plot([], [], color="tab:blue", linewidth=1, label="NF above Fmin")
    axes.plot([], [], color="tab:red", linewidth=1, linestyle="--", label="G_A")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0, fontsize=9, frameon=False)
    axes.set_title(f"Source plane at {freq / 1e9:.3g} GHz, NFmin {params.fmin_db:.2f} dB", fontsize=10)
    png.save(figure, path, "ovafront.circles")
    return figures
