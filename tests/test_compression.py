import math

import numpy as np
import pytest

from ovafront.compression import p1db
from ovafront.errors import InputError

LEVELS = np.arange(-40.0, -9.0, 2.0)


def soft_limiter(pin, gain=19.0, knee_dbm=-18.0, order=2):
    ratio = 10 ** ((np.asarray(pin) - knee_dbm) / 10)
    return gain - 10 / order * np.log10(1 + ratio**order)


def limiter_p1db(knee_dbm=-18.0, order=2, lowest=-40.0):
    """Input power 1 dB below the limiter's gain at the lowest step, solved in closed form."""
    lowest_ratio = 10 ** ((lowest - knee_dbm) / 10)
    ratio = ((1 + lowest_ratio**order) * 10 ** (order / 10) - 1) ** (1 / order)
    return knee_dbm + 10 * math.log10(ratio)


KNEE_P1DB = limiter_p1db()  # -19.165 dBm


# KNOWN ANSWERS

def test_straight_segments():
    # flat at 20 dB up to -20 dBm, then 0.4 dB lower for every 2 dB step
    gain = np.where(LEVELS <= -20, 20.0, 20.0 - 0.2 * (LEVELS + 20))
    result = p1db(LEVELS, gain)
    assert result.small_signal_gain_db == 20.0
    assert result.input_dbm == pytest.approx(-15.0, abs=1e-9)
    assert result.output_dbm == pytest.approx(4.0, abs=1e-9)


def test_soft_limiter_on_fine_steps():
    levels = np.arange(-40.0, -9.95, 0.1)
    result = p1db(levels, soft_limiter(levels))
    assert result.input_dbm == pytest.approx(KNEE_P1DB, abs=0.005)
    assert result.output_dbm == pytest.approx(KNEE_P1DB + 18.0, abs=0.005)


def test_soft_limiter_on_sweep_steps():
    result = p1db(LEVELS, soft_limiter(LEVELS))
    assert result.input_dbm == pytest.approx(KNEE_P1DB, abs=0.02)
    assert result.output_dbm == pytest.approx(KNEE_P1DB + 18.0, abs=0.02)


@pytest.mark.parametrize("knee", [-25.0, -15.0])
def test_follows_the_knee(knee):
    levels = np.arange(-40.0, 0.05, 0.1)
    result = p1db(levels, soft_limiter(levels, knee_dbm=knee))
    assert result.input_dbm == pytest.approx(limiter_p1db(knee), abs=0.005)


def test_expansion_before_compression():
    # 0.5 dB of expansion at -24 dBm; measured from the peak it would read -16 dBm
    gain = np.interp(LEVELS, [-40, -26, -24, -20, -16, -10], [15, 15, 15.5, 15, 14.5, 13])
    result = p1db(LEVELS, gain)
    assert result.input_dbm == pytest.approx(-14.0, abs=1e-9)
    assert result.output_dbm == pytest.approx(0.0, abs=1e-9)


def test_other_drop():
    gain = np.where(LEVELS <= -20, 20.0, 20.0 - 0.2 * (LEVELS + 20))
    result = p1db(LEVELS, gain, drop_db=1.5)
    assert result.input_dbm == pytest.approx(-12.5, abs=1e-9)
    assert result.output_dbm == pytest.approx(6.0, abs=1e-9)


# NO COMPRESSION IN RANGE

def test_never_compresses_raises():
    with pytest.raises(InputError, match="no 1 dB compression point"):
        p1db(LEVELS, np.full(LEVELS.shape, 18.0))


def test_compresses_less_than_a_decibel_raises():
    with pytest.raises(InputError, match="no 1 dB compression point"):
        p1db(LEVELS, soft_limiter(LEVELS, knee_dbm=-8.0))


# BAD INPUT

@pytest.mark.parametrize("pin, gain", [
    (LEVELS[:-1], soft_limiter(LEVELS)),
    (LEVELS[::-1], soft_limiter(LEVELS)[::-1]),
    (np.concatenate([[-40.0], LEVELS[:-1]]), soft_limiter(LEVELS)),
    (LEVELS, np.where(LEVELS == -20, np.nan, soft_limiter(LEVELS))),
    (LEVELS[:2], soft_limiter(LEVELS[:2])),
    ([], []),
    (["-40", "-38", "-36"], [1.0, 1.0, 0.0]),
    (None, None),
])
def test_bad_input(pin, gain):
    with pytest.raises(InputError):
        p1db(pin, gain)


def test_sweep_not_starting_linear_raises():
    with pytest.raises(InputError, match="linear region"):
        p1db(LEVELS, soft_limiter(LEVELS, knee_dbm=-40.0))
