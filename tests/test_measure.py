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


# ENVELOPE AND MODE CHANGES

def tone_record(amplitude, stop, points_per_cycle=16):
    """Time, a 20 mV source and an output whose amplitude follows amplitude(t)."""
    t = np.linspace(0, stop, int(stop * FREQ * points_per_cycle) + 1)
    phase = 2 * np.pi * FREQ * t
    return t, 0.02 * np.sin(phase), amplitude(t) * np.sin(phase + 0.4)


def test_envelope_of_a_step_at_a_window_edge():
    t = uneven_time(40 * PERIOD, 2000)
    v = np.where(t < 20 * PERIOD, 1.0, 0.25) * np.cos(2 * np.pi * FREQ * t)
    ends, amplitudes = measure.envelope(t, v, FREQ, 5, 0.0, 40 * PERIOD)
    assert ends == pytest.approx(PERIOD * np.array([5, 10, 15, 20, 25, 30, 35, 40]), rel=1e-9)
    assert amplitudes == pytest.approx([1, 1, 1, 1, 0.25, 0.25, 0.25, 0.25], rel=1e-3)


def test_envelope_refuses_sparse_points():
    t = np.linspace(0, 20 * PERIOD, 20 * 6 + 1)
    with pytest.raises(InputError, match="points in the window"):
        measure.envelope(t, np.sin(2 * np.pi * FREQ * t), FREQ, 5, 0.0, 20 * PERIOD)


def test_window_means_of_a_ramp():
    t = uneven_time(1e-6, 5000)
    ends, means = measure.window_means(t, 3 * t, 1e-7, 0.0, 1e-6)
    assert ends == pytest.approx(np.arange(1, 11) * 1e-7, rel=1e-9)
    assert means == pytest.approx(3 * (ends - 0.5e-7), rel=1e-4)


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_gain_settle_from_above(tau):
    # 1 + 2 exp(-x / tau) falls within 1 dB of 1 at x = tau ln(2 / (10^(1/20) - 1))
    edge, final = 50e-9, 0.1
    t, source, output = tone_record(lambda t: final * (1 + 2 * np.exp(-np.clip(t - edge, 0, None) / tau)), 400e-9)
    settle, final_db = measure.gain_settle(t, source, output, FREQ, 5, edge, 1.0, 50e-9)
    expected = tau * math.log(2 / (10 ** (1 / 20) - 1))
    assert settle == pytest.approx(expected, abs=5 * PERIOD)
    assert final_db == pytest.approx(20 * math.log10(final / 0.02), abs=0.01)


def test_gain_settle_from_below():
    # 1 - 0.9 exp(-x / tau) rises within 1 dB of 1 at x = tau ln(0.9 / (1 - 10^(-1/20)))
    edge, tau = 50e-9, 30e-9
    t, source, output = tone_record(lambda t: 0.1 * (1 - 0.9 * np.exp(-np.clip(t - edge, 0, None) / tau)), 400e-9)
    settle, _ = measure.gain_settle(t, source, output, FREQ, 5, edge, 1.0, 50e-9)
    assert settle == pytest.approx(tau * math.log(0.9 / (1 - 10 ** (-1 / 20))), abs=5 * PERIOD)


def test_gain_settle_fails_while_still_moving():
    t, source, output = tone_record(lambda t: 0.1 * (1 + t / 100e-9), 400e-9)
    with pytest.raises(InputError, match="last window"):
        measure.gain_settle(t, source, output, FREQ, 5, 50e-9, 0.1, 50e-9)


def test_gain_before_the_edge():
    t, source, output = tone_record(lambda t: np.where(t < 100e-9, 0.2, 0.05), 200e-9)
    assert measure.gain_before(t, source, output, FREQ, 5, 100e-9, 20e-9) == pytest.approx(20, abs=1e-3)


def test_settled_after_takes_the_last_exit():
    ends = np.arange(1, 11) * 1e-9
    inside = np.array([0, 0, 1, 0, 1, 1, 0, 1, 1, 1], dtype=bool)
    assert measure.settled_after(ends, inside, 2.5e-9) == pytest.approx(4.5e-9)
    assert measure.settled_after(ends, np.ones(10, dtype=bool), 2.5e-9) == 0.0


@pytest.mark.parametrize("ends, inside, edge, message", [
    (np.arange(1, 4) * 1e-9, np.ones(2, dtype=bool), 1.5e-9, "differ in length"),
    (np.arange(1, 4) * 1e-9, np.ones(3, dtype=bool), 5e-9, "outside the windows"),
    (np.arange(1, 4) * 1e-9, np.array([1, 1, 0], dtype=bool), 1.5e-9, "last window"),
])
def test_settled_after_refuses(ends, inside, edge, message):
    with pytest.raises(InputError, match=message):
        measure.settled_after(ends, inside, edge)
