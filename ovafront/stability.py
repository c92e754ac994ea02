import numpy as np

from ._checks import finite_array
from .errors import InputError


def _s_matrices(s):
    s = finite_array("S-matrices", s, ndim=3, dtype=complex)
    if s.shape[1:] != (2, 2):
        raise InputError(f"S-matrices must have shape (n, 2, 2), got {s.shape}")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def delta(s):
    """Determinant S11 S22 - S12 S21 of each matrix (complex)."""
    s11, s12, s21, s22 = _s_matrices(s)
    return s11 * s22 - s12 * s21


def delta_mag(s):
    return np.abs(delta(s))


def rollett_k(s):
    """Rollett stability factor K. A unilateral matrix (S12 S21 = 0) gives inf."""
    s11, s12, s21, s22 = _s_matrices(s)
    determinant = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(determinant) ** 2
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(s12 * s21))


def mu(s):
    """Edwards-Sinsky factor (distance from the origin of the Gamma_L plane to the
    nearest unstable point); mu > 1 alone means unconditional stability."""
    s11, s12, s21, s22 = _s_matrices(s)
    determinant = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21))


def unconditionally_stable(s):
    return (rollett_k(s) > 1) & (delta_mag(s) < 1)
