import math

import pytest

from conftest import CASES
from ovafront import touchstone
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
