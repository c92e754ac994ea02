import math

import numpy as np
import pytest

from bench_post import write_table
from ovafront import twotone
from ovafront.errors import InputError

F1 = 5.15e9
F2 = 5.25e9
BEAT = 1 / (F2 - F1)  # 10 ns
EMF = 0.02  # -30 dBm available from 50 ohm
TONE = 0.16
LEAKS = {"beat": 5e-3, "second_lower": 2e-3, "sum": 4e-3, "second_upper": 2e-3,
         "third_lower": 3e-4, "sum_lower": 5e-4, "sum_upper": 5e-4, "third_upper": 3e-4,
         "im5_lower": 1e-5, "im5_upper": 2e-5}


def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count - 1)
    return np.concatenate([[0], np.cumsum(steps) / np.sum(steps) * stop])


def ngspice_time(stop, seed=5):
    """Steps of 2 ps with runs of short steps, as ngspice takes them after a breakpoint."""
    rng = np.random.default_rng(seed)
    steps = []
    while sum(steps) < stop:
        steps += [2e-12] * int(rng.integers(20, 200))
        steps += list(rng.uniform(0.05e-12, 1e-12, int(rng.integers(3, 30))))
    return np.concatenate([[0], np.cumsum(steps)])


def dbc(level):
    return 10 ** (level / 20)


def record(time, amplitudes, emf=EMF, offset=0.7, seed=11):
    """Source EMF and output as sums of cosines of the named products, at random phases."""
    rng = np.random.default_rng(seed)
    found = twotone.frequencies(F1, F2)
    output = np.full_like(time, offset)
    for name, amplitude in amplitudes.items():
        output += amplitude * np.cos(2 * np.pi * found[name] * time + rng.uniform(0, 2 * np.pi))
    source = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    return source, output


def products(lower_dbc=-40.0, upper_dbc=-46.0, tone_lower=TONE, tone_upper=TONE):
    return dict(LEAKS, tone_lower=tone_lower, tone_upper=tone_upper,
                im3_lower=tone_lower * dbc(lower_dbc), im3_upper=tone_upper * dbc(upper_dbc))


@pytest.fixture(scope="module")
def time():
    return uneven_time(25e-9, 12000)


# FITTED PRODUCTS

# Every product up to the fifth order, by order, one of each pair of opposite frequencies
UP_TO_FIFTH = [
    (1, 0), (0, 1),
    (2, 0), (1, 1), (0, 2), (-1, 1),
    (3, 0), (2, 1), (1, 2), (0, 3), (2, -1), (-1, 2),
    (4, 0), (3, 1), (2, 2), (1, 3), (0, 4), (3, -1), (-1, 3), (-2, 2),
    (5, 0), (4, 1), (3, 2), (2, 3), (1, 4), (0, 5), (4, -1), (3, -2), (-2, 3), (-1, 4),
]


def test_every_product_up_to_the_fifth_order():
    assert twotone.ORDER == 5
    assert sorted(twotone.PRODUCTS.values()) == sorted(UP_TO_FIFTH)
    assert len(twotone.PRODUCTS) == 30


def test_product_frequencies():
    found = twotone.frequencies(F1, F2)
    assert found["im3_lower"] == pytest.approx(2 * F1 - F2, rel=1e-15)
    assert found["im3_upper"] == pytest.approx(2 * F2 - F1, rel=1e-15)
    assert found["beat"] == pytest.approx(F2 - F1, rel=1e-12)
    assert found["+3f1-1f2"] == pytest.approx(3 * F1 - F2, rel=1e-15)
    assert found["-2f1+2f2"] == pytest.approx(2 * (F2 - F1), rel=1e-12)
    assert found["+4f1+1f2"] == pytest.approx(4 * F1 + F2, rel=1e-15)
    assert min(np.diff(sorted(found.values()))) >= F2 - F1 - 1.0


def test_every_product_comes_back(time):
    # Each product at its own amplitude, from 0.1 V down to 2 uV, so that a product read
    # at another's frequency, or a scale off by 2, shows
    rng = np.random.default_rng(7)
    amplitudes = {pair: 0.1 * 10 ** (-index / 6) for index, pair in enumerate(UP_TO_FIFTH)}
    output = np.full_like(time, 0.3)
    for (m, n), amplitude in amplitudes.items():
        output += amplitude * np.cos(2 * np.pi * (m * F1 + n * F2) * time + rng.uniform(0, 2 * np.pi))
    reading = twotone.fit(time, output, F1, F2, time[-1] - BEAT)
    for name, pair in twotone.PRODUCTS.items():
        assert reading.amplitudes[name] == pytest.approx(amplitudes[pair], rel=1e-6), name
    assert reading.offset == pytest.approx(0.3, rel=1e-9)
    assert reading.residual_rms < 1e-12


def test_im3_under_fourth_and_fifth_order_products(time):
    # IM3 at -80 dBc lies 25 dB and more under each of the higher products, which
    # would fill the residual if they were left out of the fit
    amplitudes = products(-80.0, -86.0)
    rng = np.random.default_rng(9)
    source, output = record(time, amplitudes)
    for m, n in UP_TO_FIFTH[12:]:
        output += 3e-4 * np.cos(2 * np.pi * (m * F1 + n * F2) * time + rng.uniform(0, 2 * np.pi))
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.im3_lower_dbc == pytest.approx(-80.0, abs=1e-4)
    assert result.im3_upper_dbc == pytest.approx(-86.0, abs=1e-4)
    assert result.iip3_dbm == pytest.approx(10.0, abs=1e-3)
    assert result.worse == "lower"


def test_fifth_order_polynomial(time):
    # a1 x + a3 x^3 + a5 x^5 of tones of peak A: the tones carry a1 A + 9/4 a3 A^3
    # + 25/4 a5 A^5, the IM3 products 3/4 a3 A^3 + 25/8 a5 A^5 and the IM5 products 5/8 a5 A^5
    a1, a3, a5, emf = 8.0, -300.0, 2e5, 0.02
    source = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    output = a1 * source + a3 * source**3 + a5 * source**5
    reading = twotone.fit(time, output, F1, F2, time[-1] - BEAT).amplitudes
    tone = a1 * emf + 9 / 4 * a3 * emf**3 + 25 / 4 * a5 * emf**5
    im3 = 3 / 4 * a3 * emf**3 + 25 / 8 * a5 * emf**5
    assert abs(25 / 8 * a5 * emf**5) > 0.1 * abs(3 / 4 * a3 * emf**3)
    for side in ("lower", "upper"):
        assert reading[f"tone_{side}"] == pytest.approx(abs(tone), rel=1e-9)
        assert reading[f"im3_{side}"] == pytest.approx(abs(im3), rel=1e-6)
        assert reading[f"im5_{side}"] == pytest.approx(5 / 8 * a5 * emf**5, rel=1e-6)
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.im3_lower_dbc == pytest.approx(20 * math.log10(abs(im3 / tone)), abs=1e-5)


# AVAILABLE POWER

def test_available_power_is_emf_squared_over_8r():
    assert twotone.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert twotone.available_dbm(0.02, 25.0) == pytest.approx(-30.0 + 10 * math.log10(2), abs=1e-9)


def test_available_power_bad_input():
    for emf, resistance in [(0.0, 50.0), (-0.02, 50.0), (0.02, 0.0), (float("nan"), 50.0)]:
        with pytest.raises(InputError):
            twotone.available_dbm(emf, resistance)


# KNOWN INTERCEPTS

def test_explicit_amplitudes(time):
    source, output = record(time, products())
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.available_dbm == pytest.approx(-30.0, abs=1e-6)
    assert result.tone_lower == pytest.approx(TONE, rel=1e-6)
    assert result.im3_lower_dbc == pytest.approx(-40.0, abs=1e-4)
    assert result.im3_upper_dbc == pytest.approx(-46.0, abs=1e-4)
    assert result.iip3_lower_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.iip3_upper_dbm == pytest.approx(-7.0, abs=0.01)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.worse == "lower"


def test_known_emf_amplitude(time):
    _, output = record(time, products())
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, emf=EMF)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)


def test_emf_twice_as_large_reads_6_db_higher(time):
    # EMF squared over 2R in place of 8R would read the same 6 dB high
    source, output = record(time, products())
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=2 * source)
    assert result.iip3_dbm == pytest.approx(-10.0 + 20 * math.log10(2), abs=0.01)
    assert abs(result.iip3_dbm - -10.0) > 6.0


def cubic(x, gain=8.0, second=20.0, third=-8.0 * 4 / 3 / 0.2**2):
    """Polynomial whose extrapolated intercept is an EMF of 0.2 V peak, -10 dBm available."""
    return gain * x + second * x**2 + third * x**3


def polynomial_record(time, emf):
    source = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    return source, cubic(source)


def test_polynomial_far_below_intercept(time):
    source, output = polynomial_record(time, 0.002)
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.available_dbm == pytest.approx(-50.0, abs=1e-6)
    assert result.iip3_lower_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.iip3_upper_dbm == pytest.approx(-10.0, abs=0.01)


def test_polynomial_with_compression(time):
    # the tones carry 9/4 a3 A^3 of compression, the products 3/4 a3 A^3
    gain, third, emf = 8.0, -8.0 * 4 / 3 / 0.2**2, 0.02
    expected = -30.0 + 10 * math.log10(abs(gain + 9 / 4 * third * emf**2) / (3 / 4 * abs(third) * emf**2))
    source, output = polynomial_record(time, emf)
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert expected == pytest.approx(-10.13, abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected, abs=1e-3)


# WORSE PRODUCT

@pytest.mark.parametrize("lower, upper, worse", [(-40.0, -46.0, "lower"), (-46.0, -40.0, "upper")])
def test_worse_product_in_both_orders(time, lower, upper, worse):
    source, output = record(time, products(lower, upper))
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.worse == worse
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.iip3_lower_dbm == pytest.approx(-30.0 - lower / 2, abs=0.01)
    assert result.iip3_upper_dbm == pytest.approx(-30.0 - upper / 2, abs=0.01)


def test_each_product_against_its_own_tone(time):
    # The lower product is larger in volts but lower in dBc, because its tone is 6 dB larger.
    amplitudes = dict(LEAKS, tone_lower=0.16, tone_upper=0.08, im3_lower=1.6e-3, im3_upper=1.2e-3)
    source, output = record(time, amplitudes)
    result = twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)
    assert result.im3_lower_dbc == pytest.approx(-40.0, abs=1e-3)
    assert result.im3_upper_dbc == pytest.approx(20 * math.log10(1.2e-3 / 0.08), abs=1e-3)
    assert result.worse == "upper"
    assert result.iip3_dbm == pytest.approx(-30.0 - 20 * math.log10(1.2e-3 / 0.08) / 2, abs=0.01)


# TIME STEPS

def test_ngspice_steps():
    # Sixth-order products are left out of the fit. Over clustered steps they shift
    # the reading unless each point is weighted by its share of the window.
    time = ngspice_time(25e-9)
    assert np.ptp(np.diff(time)) > 1.5e-12
    source, output = record(time, products())
    rng = np.random.default_rng(4)
    for frequency in (4 * F1 - 2 * F2, 6 * F1, 3 * F1 + 3 * F2):
        output += 4e-4 * np.cos(2 * np.pi * frequency * time + rng.uniform(0, 2 * np.pi))
    result = twotone.intercept(time, output, F1, F2, 12e-9, 24e-9, source=source)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.iip3_upper_dbm == pytest.approx(-7.0, abs=0.01)


def test_window_of_one_beat_from_the_middle(time):
    source, output = record(time, products())
    result = twotone.intercept(time, output, F1, F2, 7e-9, 7e-9 + BEAT, source=source)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)


def test_sampling_just_inside_nyquist():
    highest = max(twotone.frequencies(F1, F2).values())
    time = np.arange(0, 12e-9, 0.45 / highest)
    source, output = record(time, products())
    result = twotone.intercept(time, output, F1, F2, 1e-9, source=source)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)


# REFUSED READINGS

def test_window_shorter_than_a_beat(time):
    source, output = record(time, products())
    with pytest.raises(InputError, match="shorter than the beat period"):
        twotone.intercept(time, output, F1, F2, time[-1] - 0.99 * BEAT, source=source)


def test_window_outside_the_record(time):
    source, output = record(time, products())
    with pytest.raises(InputError, match="outside the record"):
        twotone.intercept(time, output, F1, F2, -5e-9, source=source)
    with pytest.raises(InputError, match="outside the record"):
        twotone.intercept(time, output, F1, F2, 15e-9, 30e-9, source=source)


def test_sampling_beyond_nyquist():
    highest = max(twotone.frequencies(F1, F2).values())
    time = np.arange(0, 12e-9, 0.55 / highest)
    source, output = record(time, products())
    with pytest.raises(InputError, match="half a period"):
        twotone.intercept(time, output, F1, F2, 1e-9, source=source)


def test_gap_in_the_record(time):
    source, output = record(time, products())
    kept = (time < 18e-9) | (time > 18.05e-9)
    with pytest.raises(InputError, match="half a period"):
        twotone.intercept(time[kept], output[kept], F1, F2, time[-1] - BEAT, source=source[kept])


def test_products_buried_in_noise(time):
    source, output = record(time, products(-100.0, -100.0))
    noisy = output + np.random.default_rng(2).normal(0, 1e-4, time.size)
    with pytest.raises(InputError, match="residual"):
        twotone.intercept(time, noisy, F1, F2, time[-1] - BEAT, source=source)


def test_products_above_noise(time):
    source, output = record(time, products())
    noisy = output + np.random.default_rng(2).normal(0, 1e-5, time.size)
    result = twotone.intercept(time, noisy, F1, F2, time[-1] - BEAT, source=source)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.05)


def test_garbled_samples(time):
    source, output = record(time, products())
    garbled = output.copy()
    garbled[500] = np.nan
    with pytest.raises(InputError, match="NaN"):
        twotone.intercept(time, garbled, F1, F2, time[-1] - BEAT, source=source)
    shuffled = time.copy()
    shuffled[[600, 601]] = shuffled[[601, 600]]
    with pytest.raises(InputError, match="must increase"):
        twotone.intercept(shuffled, output, F1, F2, time[-1] - BEAT, source=source)


def test_unequal_source_tones(time):
    source, output = record(time, products())
    source = source + 0.01 * EMF * np.sin(2 * np.pi * F2 * time)
    with pytest.raises(InputError, match="source tones differ"):
        twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source)


def test_source_or_emf(time):
    source, output = record(time, products())
    with pytest.raises(InputError, match="exactly one"):
        twotone.intercept(time, output, F1, F2, time[-1] - BEAT)
    with pytest.raises(InputError, match="exactly one"):
        twotone.intercept(time, output, F1, F2, time[-1] - BEAT, source=source, emf=EMF)


@pytest.mark.parametrize("f1, f2", [(F2, F1), (F1, F1), (-F1, F2), (1e9, 1.6e9), (F1, float("inf"))])
def test_bad_tones(f1, f2):
    with pytest.raises(InputError):
        twotone.frequencies(f1, f2)


# WAVEFORM FILES

NAMES = ["time", "source", "output"]


@pytest.fixture
def waveform(tmp_path, time):
    path = tmp_path / "twotone.txt"
    write_table(path, NAMES, [time, *record(time, products())])
    return path


def test_file(waveform, time):
    result = twotone.read(waveform, F1, F2, time[-1] - BEAT)
    assert result.iip3_dbm == pytest.approx(-10.0, abs=0.01)
    assert result.worse == "lower"


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such"):
        twotone.read(tmp_path / "twotone.txt", F1, F2, 0)


def test_empty_file(tmp_path):
    path = tmp_path / "twotone.txt"
    path.write_text("")
    with pytest.raises(InputError, match="empty"):
        twotone.read(path, F1, F2, 0)


def test_header_only(tmp_path):
    path = tmp_path / "twotone.txt"
    path.write_text(" ".join(NAMES) + "\n")
    with pytest.raises(InputError, match="no rows"):
        twotone.read(path, F1, F2, 0)


def test_garbled_file(waveform, time):
    lines = waveform.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    waveform.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="line 401"):
        twotone.read(waveform, F1, F2, time[-1] - BEAT)


def test_truncated_row(waveform, time):
    lines = waveform.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    waveform.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="2 values for 3 columns"):
        twotone.read(waveform, F1, F2, time[-1] - BEAT)


def test_missing_column(tmp_path, time):
    path = tmp_path / "twotone.txt"
    source, output = record(time, products())
    write_table(path, ["time", "output"], [time, output])
    with pytest.raises(InputError, match="no column 'source'"):
        twotone.read(path, F1, F2, time[-1] - BEAT)


def test_file_too_short_for_the_window(waveform):
    with pytest.raises(InputError, match="shorter than the beat period"):
        twotone.read(waveform, 5.195e9, 5.205e9, 0)
