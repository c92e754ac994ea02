import numpy as np
import pytest

from conftest import CASES, run_deck
from ovafront import wrdata
from ovafront.errors import InputError


@pytest.fixture(scope="module")
def ngspice_output(tmp_path_factory):
    """Transient (real) and AC (complex) vectors written by ngspice wrdata."""
    workdir = tmp_path_factory.mktemp("wrdata")
    run_deck(workdir, "rc", """rc low-pass for wrdata
v1 in 0 dc 1 ac 1 sin(0 1 1k)
r1 in out 1k
c1 out 0 159.1549431n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 2m
wrdata tran.txt v(in) v(out) i(v1)
ac lin 3 500 1.5k
wrdata ac.txt v(out) v(in)
.endc
.end
""")
    return workdir


def write(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


# NGSPICE OUTPUT

def test_real_vectors(ngspice_output):
    vectors = wrdata.read(ngspice_output / "tran.txt")
    assert list(vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert vectors["time"][0] == 0
    assert vectors["time"][-1] == pytest.approx(2e-3)
    assert np.max(vectors["v(in)"]) == pytest.approx(1, abs=1e-3)
    assert len({array.size for array in vectors.values()}) == 1


def test_names_are_case_insensitive(ngspice_output):
    vectors = wrdata.read(ngspice_output / "tran.txt", names=["V(OUT)"])
    assert list(vectors) == ["v(out)"]


def test_complex_vectors(ngspice_output):
    vectors = wrdata.read(ngspice_output / "ac.txt", complex_vectors=True)
    assert vectors["frequency"] == pytest.approx([500, 1000, 1500])
    # corner at 1 kHz
    assert vectors["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert vectors["v(in)"] == pytest.approx([1, 1, 1])


def test_complex_vector_read_as_real_fails(ngspice_output):
    with pytest.raises(InputError, match="complex_vectors=True"):
        wrdata.read(ngspice_output / "ac.txt", names=["v(out)"])


def test_missing_name(ngspice_output):
    with pytest.raises(InputError, match="no column 'v\\(mid\\)'"):
        wrdata.read(ngspice_output / "tran.txt", names=["time", "v(mid)"])


# BAD FILES

def test_garbled_case():
    # hand-written: a broken number on line 3 and a short row on line 4
    with pytest.raises(InputError, match="garbled_wrdata.txt: line 3"):
        wrdata.read(CASES / "garbled_wrdata.txt")


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such"):
        wrdata.read(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(InputError, match="empty"):
        wrdata.read(write(tmp_path, ""))


def test_no_rows(tmp_path):
    with pytest.raises(InputError, match="no rows"):
        wrdata.read(write(tmp_path, " time v(out)\n"))


def test_ragged_row(tmp_path):
    with pytest.raises(InputError, match="line 3: 1 values for 2 columns"):
        wrdata.read(write(tmp_path, " time v(out)\n 0 1\n 1e-9\n"))


def test_nan_cell(tmp_path):
    with pytest.raises(InputError, match="NaN"):
        wrdata.read(write(tmp_path, " time v(out)\n 0 1\n 1e-9 nan\n"))


def test_no_header(tmp_path):
    with pytest.raises(InputError, match="wr_vecnames"):
        wrdata.read(write(tmp_path, " 0 1\n 1e-9 2\n"))


def test_duplicated_name(tmp_path):
    path = write(tmp_path, " time v(out) v(out)\n 0 1 1\n")
    with pytest.raises(InputError, match="more than once"):
        wrdata.read(path, names=["v(out)"])
    assert wrdata.read(path, names=["time"])["time"] == pytest.approx([0])


def test_unpaired_complex_columns(tmp_path):
    with pytest.raises(InputError, match="not the real and imaginary"):
        wrdata.read(write(tmp_path, " frequency v(a) v(b)\n 1 0 1\n"), complex_vectors=True)
