import math
from dataclasses import dataclass

import numpy as np

from ._checks import finite_array, positive_number, positive_values
from .errors import InputError

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K, standard noise temperature
Z0 = 50.0  # ohm

MIN_POINTS = 4
MAX_CONDITION = 1e4  # of the column-scaled fit matrix
RN_FLOOR = 1e-6  # relative to z0, below it F does not depend on Ys


def noise_factor(input_noise_density, source_resistance):
    """Linear noise factor from the input-referred noise voltage density (V/sqrt(Hz))
    of ngspice .noise, referred to the source voltage and so including the
    noise of the source resistor at T0."""
    density = positive_values("input noise density", input_noise_density)
    resistance = positive_number("source_resistance", source_resistance)
    return density**2 / (4 * BOLTZMANN * T0 * resistance)


def nf_db(input_noise_density, source_resistance):
    return 10 * np.log10(noise_factor(input_noise_density, source_resistance))


def factor_to_db(factor):
    return 10 * np.log10(positive_values("noise factor", factor))


def db_to_factor(figure_db):
    figure_db = np.asarray(figure_db, dtype=float)
    if not np.all(np.isfinite(figure_db)):
        raise InputError("noise figure must be finite")
    return 10 ** (figure_db / 10)


def gamma_from_impedance(impedance, z0=Z0):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - z0) / (impedance + z0)


def impedance_from_gamma(gamma, z0=Z0):
    gamma = np.asarray(gamma, dtype=complex)
    return z0 * (1 + gamma) / (1 - gamma)


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float  # linear
    yopt: complex  # S
    rn: float  # ohm
    z0: float = Z0
    residual_rms: float = 0.0  # of the fit, linear F
    residual_max: float = 0.0

    @classmethod
    def from_gamma(cls, fmin, gamma_opt, rn, z0=Z0):
        zopt = complex(impedance_from_gamma(gamma_opt, z0))
        return cls(fmin=float(fmin), yopt=1 / zopt, rn=float(rn), z0=float(z0))

    @property
    def fmin_db(self):
        return 10 * math.log10(self.fmin)

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def gamma_opt(self):
        return complex(gamma_from_impedance(self.zopt, self.z0))

    def factor(self, source_admittance):
        """F = Fmin + (Rn/Gs) |Ys - Yopt|^2, linear."""
        ys = np.asarray(source_admittance, dtype=complex)
        gs = ys.real
        if np.any(gs <= 0):
            raise InputError("source conductance must be positive")
        return self.fmin + self.rn / gs * np.abs(ys - self.yopt) ** 2

    def factor_at_impedance(self, source_impedance):
        return self.factor(1 / np.asarray(source_impedance, dtype=complex))

    def factor_at_gamma(self, gamma_s):
        return self.factor_at_impedance(impedance_from_gamma(gamma_s, self.z0))

    def correlation_form(self):
        """The same two-port as a series noise voltage en and a shunt noise current
        in = Ycor en + iu, as (Rn, Gu, Ycor) with <iu^2> = 4 k T0 Gu df."""
        ycor = complex((self.fmin - 1) / (2 * self.rn) - self.yopt.real, -self.yopt.imag)
        gu = self.rn * (self.yopt.real ** 2 - ycor.real ** 2)
        if gu < 0:
            raise InputError("noise parameters give a negative uncorrelated noise current (Gu %.3g S)" % gu)
        return self.rn, gu, ycor

    def factor_from_correlation(self, source_admittance):
        """F = 1 + Gu/Gs + (Rn/Gs) |Ys + Ycor|^2, which equals factor() for the same two-port."""
        rn, gu, ycor = self.correlation_form()
        ys = np.asarray(source_admittance, dtype=complex)
        return 1 + gu / ys.real + rn / ys.real * np.abs(ys + ycor) ** 2


def fit(source_admittances, noise_factors, z0=Z0, max_condition=MAX_CONDITION):
    """Least-squares noise parameters from noise factors measured at one frequency.

    F = Fmin + (Rn/Gs)|Ys - Yopt|^2 is expanded into
    F = a + b |Ys|^2/Gs + c Bs/Gs + d/Gs, which is linear in
    a = Fmin - 2 Rn Gopt, b = Rn, c = -2 Rn Bopt and d = Rn |Yopt|^2.
    """
    z0 = positive_number("z0", z0)
    ys = finite_array("source admittances", source_admittances, dtype=complex)
    factors = finite_array("noise factors", noise_factors)
    if ys.shape != factors.shape:
        raise InputError(f"{ys.size} source admittances but {factors.size} noise factors")
    if ys.size < MIN_POINTS:
        raise InputError(f"noise-parameter fit needs at least {MIN_POINTS} points, got {ys.size}")
    if np.any(ys.real <= 0):
        raise InputError("every source conductance Gs must be positive")
    if np.any(factors <= 0):
        raise InputError("every noise factor must be positive (linear F, not dB)")

    # linear basis
    gs, bs = ys.real, ys.imag
    basis = np.column_stack([np.ones_like(gs), np.abs(ys) ** 2 / gs, bs / gs, 1 / gs])

    # conditioning
    norms = np.linalg.norm(basis, axis=0)
    if np.any(norms == 0):
        raise InputError("degenerate source set: one fit term is zero at every point")
    condition = np.linalg.cond(basis / norms)
    if not np.isfinite(condition) or condition > max_condition:
        raise InputError(
            f"ill-conditioned source set (condition number {condition:.3g}, limit {max_condition:.3g}):"
            " spread the source impedances in both real and imaginary part"
        )

    coefficients, *_ = np.linalg.lstsq(basis, factors, rcond=None)
    a, b, c, d = coefficients
    residuals = factors - basis @ coefficients

    # back to noise parameters
    rn = b
    if rn <= RN_FLOOR * z0:
        raise InputError(f"fit gives Rn = {rn:.3g} ohm, so the noise factors do not depend on Ys")
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt**2
    if gopt_squared <= 0:
        raise InputError("fit gives a non-positive Gopt^2: the noise factors do not fit the noise model")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    if fmin < 1 - 1e-3:
        raise InputError(f"fit gives Fmin = {fmin:.4g}, below 1")

    return NoiseParameters(
        fmin=float(fmin),
        yopt=complex(gopt, bopt),
        rn=float(rn),
        z0=float(z0),
        residual_rms=float(np.sqrt(np.mean(residuals**2))),
        residual_max=float(np.max(np.abs(residuals))),
    )
