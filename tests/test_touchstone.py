import cmath
import math

import numpy as np
import pytest
import skrf

from conftest import CASES
from ovafront import noise, touchstone
from ovafront.errors import InputError

HEADER = "# Hz S RI R 50\n"
ROW = "{f:.6e} 0.01 0.0 0.70 0.0 0.70 0.0 0.02 0.0\n"


def write(tmp_path, text, name="case.s2p"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows(*frequencies):
    return "".join(ROW.format(f=f) for f in frequencies)


# GOOD FILES

def test_reads_ngspice_wrs2p(pad_s2p):
    network = touchstone.read(pad_s2p)
    assert network.nports == 2
    assert network.f[0] == pytest.approx(1e9)
    assert network.f.size == 11
    assert 20 * math.log10(abs(network.s[0, 1, 0])) == pytest.approx(-10 * math.log10(2), abs=1e-4)
    assert abs(network.s[0, 0, 0]) < 1e-3


def test_row_order_is_s11_s21_s12_s22(tmp_path):
    path = write(tmp_path, HEADER + "1e9 0.1 0 0.2 0 0.3 0 0.4 0\n")
    s = touchstone.read(path).s[0]
    assert s[0, 0] == pytest.approx(0.1)
    assert s[1, 0] == pytest.approx(0.2)
    assert s[0, 1] == pytest.approx(0.3)
    assert s[1, 1] == pytest.approx(0.4)


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such"):
        touchstone.read(tmp_path / "absent.s2p")


def test_empty_file(tmp_path):
    with pytest.raises(InputError, match="empty"):
        touchstone.read(write(tmp_path, "\n  \n"))


def test_garbled_case():
    with pytest.raises(InputError, match="garbled.s2p"):
        touchstone.read(CASES / "garbled.s2p")


def test_truncated_row_case():
    with pytest.raises(InputError, match="truncated_row.s2p"):
        touchstone.read(CASES / "truncated_row.s2p")


def test_row_split_over_two_lines(tmp_path):
    # scikit-rf reads the numbers as one stream and accepts this file
    split = "1e9 0.01 0.0 0.70 0.0\n0.70 0.0 0.02 0.0\n"
    with pytest.raises(InputError, match="line 2: 5 values"):
        touchstone.read(write(tmp_path, HEADER + split + rows(2e9)))


def test_text_in_number_column(tmp_path):
    text = HEADER + rows(1e9) + "2e9 0.01 0.0 abc 0.0 0.70 0.0 0.02 0.0\n"
    with pytest.raises(InputError):
        touchstone.read(write(tmp_path, text))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, value):
    text = HEADER + rows(1e9) + f"2e9 0.01 0.0 {value} 0.0 0.70 0.0 0.02 0.0\n"
    with pytest.raises(InputError, match="non-finite"):
        touchstone.read(write(tmp_path, text))


def test_one_port_file(tmp_path):
    with pytest.raises(InputError, match="2-port"):
        touchstone.read(write(tmp_path, HEADER + "1e9 0.1 0.0\n2e9 0.1 0.0\n", "case.s1p"))


def test_no_frequency_points(tmp_path):
    with pytest.raises(InputError, match="no frequency points"):
        touchstone.read(write(tmp_path, "! comment only\n" + HEADER))


def test_no_option_line(tmp_path):
    # without it scikit-rf would assume GHz and magnitude-angle
    with pytest.raises(InputError, match="option line"):
        touchstone.read(write(tmp_path, rows(1e9, 2e9)))


def test_frequency_not_increasing(tmp_path):
    with pytest.raises(InputError, match="does not increase"):
        touchstone.read(write(tmp_path, HEADER + rows(2e9, 1e9)))


def test_binary_file(tmp_path):
    path = tmp_path / "case.s2p"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(InputError):
        touchstone.read(path)


# WRITING

def noisy_pad(pad_s2p, tmp_path, noise, name="noisy.s2p", **keywords):
    network = touchstone.read(pad_s2p)
    return touchstone.write(tmp_path / name, network.f, network.s, 50, ["3 dB pad"], noise, **keywords), network


def parameters(fmin_db, magnitude, degrees, rn):
    return noise.NoiseParameters.from_gamma(10 ** (fmin_db / 10), magnitude * cmath.exp(1j * math.radians(degrees)), rn)


NOISE = [(5e9, parameters(1.5, 0.3, 45, 10)), (6e9, parameters(2.0, 0.084, -151, 7.8))]


# scikit-rf's noise figures are NaN outside the noise block's span, with a warning
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_written_file_reads_back_in_scikit_rf(pad_s2p, tmp_path):
    path, network = noisy_pad(pad_s2p, tmp_path, NOISE)
    written = skrf.Network(str(path))
    assert written.s == pytest.approx(network.s, abs=1e-9)
    assert written.noisy and list(written.f_noise.f) == [5e9, 6e9]
    at = [list(written.f).index(5e9), list(written.f).index(6e9)]
    assert written.nfmin_db[at] == pytest.approx([1.5, 2.0], abs=1e-5)
    assert written.g_opt[at[0]] == pytest.approx(0.3 * cmath.exp(1j * math.radians(45)), abs=1e-5)
    assert math.degrees(cmath.phase(written.g_opt[at[1]])) == pytest.approx(-151, abs=1e-3)
    assert written.rn[at] == pytest.approx([10, 7.8], rel=1e-5)


def test_noise_rows_as_written(pad_s2p, tmp_path):
    path, _ = noisy_pad(pad_s2p, tmp_path, list(reversed(NOISE)))
    lines = path.read_text().splitlines()
    assert lines[0] == "! 3 dB pad" and lines[1] == "# Hz S RI R 50"
    assert lines[-2].split() == ["5.000000000e+09", "1.500000", "0.300000", "45.0000", "0.200000"]
    assert lines[-1].split() == ["6.000000000e+09", "2.000000", "0.084000", "-151.0000", "0.156000"]


def test_written_file_reads_back_here(pad_s2p, tmp_path):
    path, network = noisy_pad(pad_s2p, tmp_path, NOISE)
    assert touchstone.read(path).f == pytest.approx(network.f)


def test_file_without_noise(pad_s2p, tmp_path):
    path, _ = noisy_pad(pad_s2p, tmp_path, [])
    assert not skrf.Network(str(path)).noisy
    assert "Fmin" not in path.read_text()


@pytest.mark.parametrize("points, reason", [
    ([(11e9, NOISE[0][1])], "not below the last S-parameter frequency"),
    ([(5e9, NOISE[0][1]), (5e9, NOISE[1][1])], "given twice"),
    ([(5e9, noise.NoiseParameters(1.4, 0.02, 10, z0=75))], "refer to 75 ohm"),
    ([(-5e9, NOISE[0][1])], "must be positive"),
])
def test_bad_noise_fails(pad_s2p, tmp_path, points, reason):
    with pytest.raises(InputError, match=reason):
        noisy_pad(pad_s2p, tmp_path, points)
    assert not (tmp_path / "noisy.s2p").exists()


def test_bad_network_fails(tmp_path):
    s = np.zeros((2, 2, 2), dtype=complex)
    with pytest.raises(InputError, match="increase"):
        touchstone.write(tmp_path / "a.s2p", [2e9, 1e9], s, 50)
    with pytest.raises(InputError, match="shape"):
        touchstone.write(tmp_path / "a.s2p", [1e9, 2e9, 3e9], s, 50)
    s[1, 0, 1] = np.nan
    with pytest.raises(InputError, match="NaN"):
        touchstone.write(tmp_path / "a.s2p", [1e9, 2e9], s, 50)


@pytest.mark.parametrize("row, reason", [
    ("4e9 1.5 0.3 45\n", "case.s2p"),
    ("4e9 1.5 0.3 45 0.2\n3.5e9 1.5 0.3 45 0.2\n", "noise frequency does not increase"),
    ("4e9 1.5 -0.3 45 0.2\n", "must not be negative"),
])
def test_garbled_noise_block_fails(tmp_path, row, reason):
    text = HEADER + rows(1e9, 5e9) + row
    with pytest.raises(InputError, match=reason):
        touchstone.read(write(tmp_path, text))
