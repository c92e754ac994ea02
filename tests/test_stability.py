import numpy as np
import pytest

from conftest import polar
from ovafront import stability
from ovafront.errors import InputError

# Pozar, Microwave Engineering, 4th edition, Section 12.2: transistor at 1.9 GHz,
# for which the book gives |Delta| = 0.336 and K = 0.383 (potentially unstable).
POZAR_S = np.array([[
    [polar(0.869, -159), polar(0.031, -9)],
    [polar(4.250, 61), polar(0.507, -117)],
]])

# Matched 3 dB attenuator
PAD_S = np.array([[[0, 2**-0.5], [2**-0.5, 0]]], dtype=complex)


def test_pozar_transistor():
    assert stability.delta_mag(POZAR_S)[0] == pytest.approx(0.336, abs=1e-3)
    assert stability.rollett_k(POZAR_S)[0] == pytest.approx(0.383, abs=1e-3)
    assert not stability.unconditionally_stable(POZAR_S)[0]
    assert stability.mu(POZAR_S)[0] < 1


def test_pad_is_unconditionally_stable():
    # |Delta| = |S12 S21| = 1/2, K = (1 + 1/4) / (2 * 1/2)
    assert stability.delta_mag(PAD_S)[0] == pytest.approx(0.5)
    assert stability.rollett_k(PAD_S)[0] == pytest.approx(1.25)
    assert stability.unconditionally_stable(PAD_S)[0]
    assert stability.mu(PAD_S)[0] > 1


def test_delta_is_complex_determinant():
    s = np.array([[[0.5j, 0.1], [2.0, 0.4]]])
    assert stability.delta(s)[0] == pytest.approx(0.5j * 0.4 - 0.2)


def test_several_matrices_keep_their_order():
    both = np.concatenate([POZAR_S, PAD_S])
    assert stability.rollett_k(both) == pytest.approx([0.383, 1.25], abs=1e-3)


def test_unilateral_gives_infinite_k():
    s = np.array([[[0.3, 0], [3, 0.2]]], dtype=complex)
    assert np.isinf(stability.rollett_k(s)[0])


@pytest.mark.parametrize("s", [
    np.zeros((2, 2)),
    np.zeros((1, 3, 3)),
    np.array([[[np.nan, 0], [0.5, 0]]]),
    np.zeros((0, 2, 2)),
])
def test_bad_shape_or_value(s):
    with pytest.raises(InputError):
        stability.rollett_k(s)
