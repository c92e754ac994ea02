import math

import numpy as np
import pytest

from bench_post import run_post, write_table

BOLTZMANN = 1.380649e-23
SOURCE = math.sqrt(4 * BOLTZMANN * 290 * 50)
NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rsrc"]
GAIN = 5.0


def write_noise(folder, frequency, nf_db, source=SOURCE):
    inoise = SOURCE * np.sqrt(10 ** (np.asarray(nf_db) / 10))
    write_table(folder / "noise.txt", NAMES, [frequency, inoise, GAIN * inoise, GAIN * np.full_like(inoise, source)])


def test_known_answer(tmp_path):
    frequency = np.linspace(5.1e9, 5.3e9, 21)
    write_noise(tmp_path, frequency, np.linspace(1.0, 2.0, 21))
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["nf_max_db"] == pytest.approx(2.0, abs=1e-6)
    assert result.figures["nf_max_ghz"] == pytest.approx(5.3)
    assert result.figures["source_noise_nv"] == pytest.approx(0.89486, abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_both_orders(tmp_path, rising):
    frequency = np.linspace(5.0e9, 5.4e9, 41)
    nf = np.linspace(1.2, 1.8, 41) if rising else np.linspace(1.8, 1.2, 41)
    # points outside 5.1 to 5.3 GHz must not count
    nf[frequency < 5.09e9] = 6.0
    nf[frequency > 5.31e9] = 6.0
    write_noise(tmp_path, frequency, nf)
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["nf_max_db"] == pytest.approx(1.65, abs=1e-6)
    assert result.figures["nf_max_ghz"] == pytest.approx(5.3 if rising else 5.1)


def test_source_at_corner_temperature_fails(tmp_path):
    frequency = np.linspace(5.1e9, 5.3e9, 21)
    write_noise(tmp_path, frequency, np.full(21, 1.5), source=SOURCE * math.sqrt(317 / 290))
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert "290 K" in result.stderr
    assert not result.figures


def test_missing_file_fails(tmp_path):
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_garbled_file_fails(tmp_path):
    frequency = np.linspace(5.1e9, 5.3e9, 21)
    write_noise(tmp_path, frequency, np.full(21, 1.5))
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_missing_column_fails(tmp_path):
    frequency = np.linspace(5.1e9, 5.3e9, 21)
    inoise = np.full(21, 1.1e-9)
    write_table(tmp_path / "noise.txt", NAMES[:3], [frequency, inoise, GAIN * inoise])
    result = run_post("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures
