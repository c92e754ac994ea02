import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from ovafront import cli


def run_module(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "ovafront", *arguments], cwd=ROOT, capture_output=True, text=True
    )


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("name", ["garbled.s2p", "absent.s2p"])
def test_bad_touchstone_exits_2(name):
    result = run_module("stability", str(CASES / name), "--fmin", "0.1e9", "--fmax", "15e9")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert name in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_truncated_row_exits_2(capsys):
    status = cli.main(["stability", str(CASES / "truncated_row.s2p"), "--fmin", "0.1e9", "--fmax", "15e9"])
    output = capsys.readouterr()
    assert status == 2
    assert output.out == ""
    assert "truncated_row.s2p" in output.err


def test_stability_of_pad(pad_s2p):
    result = run_module("stability", str(pad_s2p), "--fmin", "0.1e9", "--fmax", "15e9")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["k_min"] == pytest.approx(1.25, abs=1e-3)
    assert figures["delta_max"] == pytest.approx(0.5, abs=1e-3)
    assert 1e9 <= figures["k_min_freq_hz"] <= 11e9


def test_stability_band_without_points(pad_s2p, capsys):
    status = cli.main(["stability", str(pad_s2p), "--fmin", "12e9", "--fmax", "15e9"])
    output = capsys.readouterr()
    assert status == 2
    assert output.out == ""
    assert "no frequency point" in output.err
