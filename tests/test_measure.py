import math

import numpy as np
import pytest

from ovafront import measure
from ovafront.errors import InputError

FREQ = 5.2e9
PERIOD = 1 / FREQ


def uneven_time(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count - 1)
    return np.concatenate([[0], np.cumsum(steps) / np.sum(steps) * stop])


# SINE AMPLITUDE

@pytest.fixture
def sine():
    t = uneven_time(20 * PERIOD, 800)
    return t, 0.3 + 0.125 * np.cos(2 * np.pi * FREQ * t + 0.7)


def test_sine_amplitude_with_offset(sine):
    t, v = sine
    assert measure.sine_amplitude(t, v, FREQ, 5) == pytest.approx(0.125, rel=1e-6)


def test_sine_amplitude_of_last_cycles_only():
    t = uneven_time(20 * PERIOD, 800)
    v = np.where(t < 10 * PERIOD, 1.0, 0.25) * np.sin(2 * np.pi * FREQ * t)
    assert measure.sine_amplitude(t, v, FREQ, 8) == pytest.approx(0.25, rel=1e-3)


def test_sine_amplitude_with_harmonic(sine):
    t, v = sine
    v = v + 0.01 * np.cos(2 * np.pi * 2 * FREQ * t)
    assert measure.sine_amplitude(t, v, FREQ, 5) == pytest.approx(0.125, rel=1e-3)


def test_tone_phase_and_offset(sine):
    t, v = sine
    fit = measure.fit_tones(t, v, [FREQ], 5 * PERIOD)
    assert fit.offset == pytest.approx(0.3, abs=1e-9)
    assert fit.phases[0] % (2 * np.pi) == pytest.approx(0.7, abs=1e-6)


def test_two_tones():
    t = uneven_time(40 * PERIOD, 3000)
    f2 = FREQ * 1.05
    v = 0.2 * np.cos(2 * np.pi * FREQ * t) + 0.05 * np.sin(2 * np.pi * f2 * t)
    fit = measure.fit_tones(t, v, [FREQ, f2], 40 * PERIOD)
    assert fit.amplitudes == pytest.approx([0.2, 0.05], rel=1e-6)


@pytest.mark.parametrize("wrong", [2 * FREQ, FREQ / 2, 1.1 * FREQ])
def test_sine_amplitude_wrong_frequency(sine, wrong):
    t, v = sine
    with pytest.raises(InputError, match="not a sine"):
        measure.sine_amplitude(t, v, wrong, 5)


def test_sine_amplitude_short_record(sine):
    t, v = sine
    with pytest.raises(InputError, match="shorter"):
        measure.sine_amplitude(t, v, FREQ, 25)


def test_sine_amplitude_too_few_points():
    t = uneven_time(20 * PERIOD, 100)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(InputError, match="per cycle|quarter period"):
        measure.sine_amplitude(t, v, FREQ, 10)


@pytest.mark.parametrize("t, v", [
    ([0, 1e-9, 2e-9], [0, 1]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9, 2e-9], [0, np.nan, 0]),
    ([], []),
])
def test_sine_amplitude_garbled_record(t, v):
    with pytest.raises(InputError):
        measure.sine_amplitude(t, v, FREQ, 1)


# SETTLING

TAU = 1e-6


@pytest.fixture
def time_axis():
    return uneven_time(20 * TAU, 20000)


@pytest.mark.parametrize("sign", [-1, 1])  # from below, from above
def test_settle_time_of_exponential(time_axis, sign):
    x = 2.0 * (1 + sign * np.exp(-time_axis / TAU))
    result = measure.settle_time(time_axis, x, 0.0, 0.01, final_window=2 * TAU)
    assert result == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_time_counts_from_t_start(time_axis):
    x = 1 - np.exp(-time_axis / TAU)
    result = measure.settle_time(time_axis, x, 1 * TAU, 0.01, final_window=2 * TAU)
    assert result == pytest.approx(TAU * (math.log(100) - 1), rel=1e-3)


def test_settle_time_tolerance(time_axis):
    x = 1 - np.exp(-time_axis / TAU)
    result = measure.settle_time(time_axis, x, 0.0, 0.05, final_window=2 * TAU)
    assert result == pytest.approx(TAU * math.log(20), rel=1e-3)


def test_settle_time_last_exit(time_axis):
    # inside the band, then a glitch at 10 tau
    x = np.ones_like(time_axis)
    x[(time_axis > 10 * TAU) & (time_axis < 11 * TAU)] = 1.5
    result = measure.settle_time(time_axis, x, 0.0, 0.01, final_window=2 * TAU)
    assert result == pytest.approx(11 * TAU, rel=1e-3)


def test_settle_time_zero_when_never_outside(time_axis):
    x = 1 + 0.001 * np.sin(time_axis / TAU)
    assert measure.settle_time(time_axis, x, 0.0, 0.01, final_window=2 * TAU) == 0.0


def test_not_settled_in_final_window(time_axis):
    x = 1 - np.exp(-time_axis / (20 * TAU))
    with pytest.raises(InputError, match="final window"):
        measure.settle_time(time_axis, x, 0.0, 0.01, final_window=2 * TAU)


@pytest.mark.parametrize("t_start", [-TAU, 25 * TAU, 19.5 * TAU])
def test_settle_t_start_outside(time_axis, t_start):
    x = 1 - np.exp(-time_axis / TAU)
    with pytest.raises(InputError, match="t_start"):
        measure.settle_time(time_axis, x, t_start, 0.01, final_window=2 * TAU)


def test_settle_final_value_zero(time_axis):
    with pytest.raises(InputError, match="zero"):
        measure.settle_time(time_axis, np.zeros_like(time_axis), 0.0, 0.01, final_window=2 * TAU)


# POWER AND PEAK

def test_window_mean_of_a_line():
    t = np.linspace(0, 10, 101)
    assert measure.window_mean(t, 2 * t, 4) == pytest.approx(16, rel=1e-12)
    assert measure.window_mean(t, 2 * t, 3.05) == pytest.approx(2 * (10 - 3.05 / 2), rel=1e-12)


def test_window_mean_longer_than_record():
    t = np.linspace(0, 10, 101)
    with pytest.raises(InputError):
        measure.window_mean(t, t, 11)


def test_mean_power_of_known_v_i():
    t = uneven_time(10 * PERIOD, 2000)
    phase = math.radians(60)
    v = 1.0 + 2.0 * np.cos(2 * np.pi * FREQ * t)
    i = 0.01 + 0.03 * np.cos(2 * np.pi * FREQ * t + phase)
    # dc power plus 2.0 * 0.03 / 2 * cos(60)
    expected = 1.0 * 0.01 + 0.5 * 2.0 * 0.03 * math.cos(phase)
    assert measure.mean_power(t, v, i, 4 * PERIOD) == pytest.approx(expected, rel=1e-4)


def test_mean_power_of_last_window_only():
    t = uneven_time(10e-6, 500)
    v = np.full_like(t, 1.2)
    i = np.where(t < 6e-6, 0.5, 0.01)
    assert measure.mean_power(t, v, i, 3e-6) == pytest.approx(0.012, rel=1e-9)


def test_mean_power_bad_input():
    t = uneven_time(10e-6, 50)
    with pytest.raises(InputError, match="shorter"):
        measure.mean_power(t, np.ones_like(t), np.ones_like(t), 20e-6)
    with pytest.raises(InputError, match="differ"):
        measure.mean_power(t, np.ones_like(t), np.ones(10), 1e-6)


def test_peak():
    t = np.array([0, 1, 2, 3, 4.0])
    x = np.array([5, -1, 3, 2, 1.0])
    assert measure.peak(t, x) == 5
    assert measure.peak(t, x, t_from=1.5) == 3
    with pytest.raises(InputError, match="t_from"):
        measure.peak(t, x, t_from=5)


# DB

def test_db_helpers():
    assert measure.db10(2) == pytest.approx(3.0103, abs=1e-4)
    assert measure.db20(2) == pytest.approx(6.0206, abs=1e-4)
    assert measure.dbm(1e-3) == pytest.approx(0)
    # 0.2 V peak into 50 ohm is 0.4 mW
    assert measure.peak_to_dbm(0.2) == pytest.approx(10 * math.log10(0.4), abs=1e-9)
    for bad in (0, -1, float("nan")):
        with pytest.raises(InputError):
            measure.db10(bad)


def test_tones_too_close_for_window():
    t = uneven_time(2 * PERIOD, 200)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(InputError, match="too close"):
        measure.fit_tones(t, v, [FREQ, FREQ * 1.0001], 2 * PERIOD)
