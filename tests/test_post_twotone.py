import importlib.util
import math
import sys

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from ovafront import errors

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("post_twotone", ROOT / "benches" / "post_twotone.py")
post_twotone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_twotone)

SPACING = 100e6
F1, F2 = 5.15e9, 5.25e9
NAMES = ["time", "source", "output"]
TONE = 0.16
VARIABLES = {"SIGNOFF_SPACING": "1e+08", "SIGNOFF_PIN": "-30"}


def emf_of(level):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def run_record(level=-30, lower_dbc=-40.0, upper_dbc=-46.0, tone=TONE, stop=220e-9, drift_db=0.0, seed=3):
    """A run kept from 100 ns, its products at random phases; drift_db moves the lower
    product over the last 20 ns."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, 14000)
    time = 100e-9 + np.concatenate([[0], np.cumsum(steps)]) / np.sum(steps) * (stop - 100e-9)
    emf = emf_of(level)
    source = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    drift = 10 ** (drift_db * (time - stop) / 20e-9 / 20)
    output = np.full_like(time, 0.7)
    parts = [(F1, tone), (F2, tone), (2 * F1 - F2, tone * 10 ** (lower_dbc / 20) * drift),
             (2 * F2 - F1, tone * 10 ** (upper_dbc / 20)), (F2 - F1, 3e-3), (2 * F1, 2e-3), (F1 + F2, 4e-3)]
    for frequency, amplitude in parts:
        output += amplitude * np.cos(2 * np.pi * frequency * time + rng.uniform(0, 2 * np.pi))
    return [time, source, output]


def write_run(folder, **changes):
    write_table(folder / "twotone.txt", NAMES, run_record(**changes))
    return folder


# KNOWN ANSWERS

@pytest.mark.parametrize("lower, upper, worse", [(-40.0, -46.0, "lower"), (-46.0, -40.0, "upper")])
def test_known_run(tmp_path, lower, upper, worse):
    write_run(tmp_path, lower_dbc=lower, upper_dbc=upper)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["im3_lower_dbc"] == pytest.approx(lower, abs=0.01)
    assert figures["im3_upper_dbc"] == pytest.approx(upper, abs=0.01)
    assert figures["gain_lower_db"] == pytest.approx(20 * math.log10(2 * TONE / emf_of(-30)), abs=0.01)
    assert figures["settle_shift_db"] < 0.01


def test_level_moves_the_available_power(tmp_path):
    write_run(tmp_path, level=-40, lower_dbc=-60.0, upper_dbc=-66.0, tone=TONE / math.sqrt(10))
    result = run_post("post_twotone.py", tmp_path, {**VARIABLES, "SIGNOFF_PIN": "-40"})
    assert result.returncode == 0, result.stderr
    assert result.figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("spacing, length", [(1e6, 1e-6), (10e6, 100e-9), (100e6, 100e-9), (25e6, 3 / 25e6)])
def test_window_holds_whole_beats(spacing, length):
    assert post_twotone.window(spacing) == pytest.approx(length, rel=1e-12)


# REFUSED RUNS

def test_wrong_drive_fails(tmp_path):
    write_run(tmp_path, level=-29)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "not -30 dBm" in result.stderr


@pytest.mark.parametrize("drift_db", [0.5, -0.5])
def test_unsettled_run_fails(tmp_path, drift_db):
    write_run(tmp_path, drift_db=drift_db)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "moved by" in result.stderr


def test_run_too_short_fails(tmp_path):
    write_run(tmp_path, stop=215e-9)
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "settling" in result.stderr


def test_wrong_spacing_fails(tmp_path):
    # read as 10 MHz apart, the run holds less than one beat period
    write_run(tmp_path)
    result = run_post("post_twotone.py", tmp_path, {**VARIABLES, "SIGNOFF_SPACING": "1e+07"})
    assert result.returncode != 0 and not result.figures


def test_missing_waveform_fails(tmp_path):
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "no such" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    path = write_run(tmp_path) / "twotone.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_twotone.py", tmp_path, VARIABLES)
    assert result.returncode != 0 and not result.figures
    assert "line 901" in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_SPACING", "SIGNOFF_PIN"])
def test_missing_parameter_fails(tmp_path, name, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv(name, raising=False)
    variables = {key: value for key, value in VARIABLES.items() if key != name}
    result = run_post("post_twotone.py", tmp_path, variables)
    assert result.returncode != 0 and not result.figures
    assert f"{name} is not set" in result.stderr


def test_parameter_not_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PIN", "minus thirty")
    with pytest.raises(errors.InputError, match="not a number"):
        post_twotone.parameter("pin")
