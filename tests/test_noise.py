import math

import numpy as np
import pytest

from conftest import polar
from ovafront import noise, noiseparams
from ovafront.errors import InputError

FMIN_DB = 1.2
GAMMA_OPT = polar(0.35, 40)
RN = 12.0


@pytest.fixture
def truth():
    return noise.NoiseParameters.from_gamma(10 ** (FMIN_DB / 10), GAMMA_OPT, RN)


@pytest.fixture
def admittances():
    return 1 / np.array(noiseparams.default_source_impedances())


def check_recovered(params, relative):
    assert params.fmin_db == pytest.approx(FMIN_DB, rel=relative)
    assert abs(params.gamma_opt) == pytest.approx(abs(GAMMA_OPT), rel=relative)
    assert math.degrees(np.angle(params.gamma_opt)) == pytest.approx(40, rel=relative)
    assert params.rn == pytest.approx(RN, rel=relative)


# NOISE FIGURE

def test_source_resistor_alone_is_0_db():
    density = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.nf_db(density, 50) == pytest.approx(0, abs=1e-12)


def test_double_noise_power_is_3_db():
    density = math.sqrt(2 * 4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.nf_db(density, 50) == pytest.approx(10 * math.log10(2))
    assert noise.nf_db(density, 100) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("density, resistance", [(0, 50), (-1e-9, 50), (float("nan"), 50), (1e-9, 0), (1e-9, -50)])
def test_bad_noise_input(density, resistance):
    with pytest.raises(InputError):
        noise.nf_db(density, resistance)


# MODEL

def test_factor_is_fmin_at_gamma_opt(truth):
    assert truth.factor_at_gamma(GAMMA_OPT) == pytest.approx(10 ** (FMIN_DB / 10))
    assert truth.factor_at_gamma(0) > truth.fmin


def test_factor_at_gamma_matches_textbook_form(truth):
    # F = Fmin + 4 (Rn/Z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)
    gamma_s = polar(0.5, -70)
    expected = truth.fmin + 4 * RN / 50 * abs(gamma_s - GAMMA_OPT) ** 2 / (
        (1 - abs(gamma_s) ** 2) * abs(1 + GAMMA_OPT) ** 2
    )
    assert truth.factor_at_gamma(gamma_s) == pytest.approx(expected)


# FIT

def test_fit_recovers_exact_data(truth, admittances):
    params = noise.fit(admittances, truth.factor(admittances))
    check_recovered(params, 1e-9)
    assert params.residual_rms < 1e-12


def test_fit_recovers_noisy_data(truth, admittances):
    rng = np.random.default_rng(20240)
    factors = truth.factor(admittances) * (1 + 0.003 * rng.standard_normal(admittances.size))
    params = noise.fit(admittances, factors)
    check_recovered(params, 0.03)
    assert 1e-4 < params.residual_rms < 1e-2


def test_fit_tells_sign_of_bopt(admittances):
    mirrored = noise.NoiseParameters.from_gamma(10 ** (FMIN_DB / 10), np.conj(GAMMA_OPT), RN)
    params = noise.fit(admittances, mirrored.factor(admittances))
    assert math.degrees(np.angle(params.gamma_opt)) == pytest.approx(-40, rel=1e-6)
    assert params.yopt.imag == pytest.approx(mirrored.yopt.imag, rel=1e-6)


def test_fit_with_four_points(truth):
    admittances = 1 / np.array([50, 25 + 25j, 100 - 40j, 30 - 20j])
    check_recovered(noise.fit(admittances, truth.factor(admittances)), 1e-9)


def test_too_few_points(truth):
    admittances = 1 / np.array([50, 25 + 25j, 100 - 40j])
    with pytest.raises(InputError, match="at least 4"):
        noise.fit(admittances, truth.factor(admittances))


@pytest.mark.parametrize("impedances", [
    [50, 50, 50, 50, 50],
    [25, 50, 100, 200],  # no reactance
    [50, 50 + 1e-7j, 50 - 1e-7j, 50.0000001],
])
def test_degenerate_set(truth, impedances):
    admittances = 1 / np.array(impedances, dtype=complex)
    with pytest.raises(InputError, match="degenerate|ill-conditioned"):
        noise.fit(admittances, truth.factor(admittances))


def test_non_positive_conductance(truth, admittances):
    admittances = admittances.copy()
    admittances[3] = -0.01 + 0.01j
    with pytest.raises(InputError, match="Gs"):
        noise.fit(admittances, np.full(admittances.size, 2.0))


def test_noiseless_two_port_has_no_fit(admittances):
    with pytest.raises(InputError, match="Rn"):
        noise.fit(admittances, np.ones(admittances.size))


def test_nan_and_length_mismatch(truth, admittances):
    factors = truth.factor(admittances)
    factors[2] = np.nan
    with pytest.raises(InputError, match="NaN"):
        noise.fit(admittances, factors)
    with pytest.raises(InputError):
        noise.fit(admittances, truth.factor(admittances)[:-1])


# CORRELATION FORM

@pytest.mark.parametrize("fmin_db, zopt, rn", [(1.5, 43.1 - 3.3j, 7.8), (0.9, 25 + 40j, 20.0), (2.3, 80 - 30j, 40.0)])
def test_correlation_form_gives_the_same_noise_factor(fmin_db, zopt, rn):
    params = noise.NoiseParameters(fmin=10 ** (fmin_db / 10), yopt=1 / zopt, rn=rn)
    sources = 1 / np.array([50, 20 + 30j, 100 - 50j, zopt, 10 + 0j])
    assert params.factor_from_correlation(sources) == pytest.approx(params.factor(sources), rel=1e-12)
    assert params.factor_from_correlation(1 / zopt) == pytest.approx(params.fmin, rel=1e-12)


def test_correlation_form_known_answer():
    # Fmin 2 (3.01 dB), Yopt 20 mS, Rn 50 ohm: Gcor = 1/100 - 0.02 = -10 mS, Gu = 50 (4e-4 - 1e-4)
    params = noise.NoiseParameters(fmin=2.0, yopt=0.02 + 0.01j, rn=50.0)
    rn, gu, ycor = params.correlation_form()
    assert (rn, gu) == pytest.approx((50.0, 0.015), rel=1e-12)
    assert ycor == pytest.approx(-0.01 - 0.01j, rel=1e-12)


def test_correlation_form_refuses_an_impossible_two_port():
    params = noise.NoiseParameters(fmin=3.0, yopt=0.001, rn=50.0)
    with pytest.raises(InputError, match="negative uncorrelated"):
        params.correlation_form()
