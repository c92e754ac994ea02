import math
import shutil
import subprocess

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table

CAP_FF = 47.0

# a 47 fF capacitor to gnd and a 10 kohm leak to vdd in place of the cell
CELL = f"""
.subckt rf_esd rfin vdd gnd
c1 rfin gnd {CAP_FF}f
r1 rfin vdd 10k
.ends rf_esd
"""


def write_admittance(path, capacitance_ff, conductance=1e-5, start=5.1e9, stop=5.3e9):
    freq = np.linspace(start, stop, 21)
    y11 = conductance + 2j * math.pi * freq * capacitance_ff * 1e-15
    write_table(path, ["frequency", "y11", "y11"], [freq, y11.real, y11.imag])


def test_known_capacitance(tmp_path):
    write_admittance(tmp_path / "esd_y.txt", CAP_FF)
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["cap_ff"] == pytest.approx(CAP_FF, abs=0.01)


def test_deck_reads_a_known_capacitor(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    lines = (ROOT / "benches" / "esd_cap.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.5", CELL] + lines[1:]) + "\n")
    completed = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["cap_ff"] == pytest.approx(CAP_FF, rel=1e-3)


def test_missing_record_fails(tmp_path):
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_garbled_record_fails(tmp_path):
    (tmp_path / "esd_y.txt").write_text((ROOT / "tests" / "cases" / "garbled_wrdata.txt").read_text())
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_record_beside_the_frequency_fails(tmp_path):
    write_admittance(tmp_path / "esd_y.txt", CAP_FF, start=5.3e9, stop=5.5e9)
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode != 0
    assert "outside" in result.stderr


def test_inductive_input_fails(tmp_path):
    write_admittance(tmp_path / "esd_y.txt", -CAP_FF)
    result = run_post("post_esd_cap.py", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}
