import numpy as np
import pytest

from bench_post import run_post, write_table

FREQUENCY = 5.2e9
NAMES = ["time", "source", "output", "coll", "mid"]


def tone_record(source_amplitude=0.02, output_amplitude=0.05, second_harmonic=0.03):
    time = np.arange(0, 12e-9 + 1e-15, 2e-12)
    phase = 2 * np.pi * FREQUENCY * time
    source = source_amplitude * np.sin(phase)
    output = output_amplitude * np.sin(phase - 2.1)
    # a second harmonic makes the lowest and highest Vce lie unequally about the mean
    coll = 1.43 + 0.2 * np.sin(phase + 1.0) + second_harmonic * np.cos(2 * phase)
    mid = 0.67 + 0.01 * np.sin(phase + 0.3)
    return time, source, output, coll, mid


def expected_vce(time, coll, mid):
    window = time >= time[-1] - 10 / FREQUENCY
    vce = (coll - mid)[window]
    return vce.min(), vce.max()


def test_known_answer(tmp_path):
    record = tone_record()
    write_table(tmp_path / "tone.txt", NAMES, record)
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-3)
    vce_min, vce_max = expected_vce(record[0], record[3], record[4])
    assert result.figures["q2_vce_min_v"] == pytest.approx(vce_min, abs=1e-4)
    assert result.figures["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-4)
    assert vce_max - 0.76 > (0.76 - vce_min) + 0.01


def test_swing_ignores_second_harmonic(tmp_path):
    write_table(tmp_path / "tone.txt", NAMES, tone_record())
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["coll_swing_mv"] == pytest.approx(200.0, abs=0.1)


@pytest.mark.parametrize("harmonic", [0.03, -0.03])
def test_vce_extremes_both_signs(tmp_path, harmonic):
    record = tone_record(second_harmonic=harmonic)
    write_table(tmp_path / "tone.txt", NAMES, record)
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    vce_min, vce_max = expected_vce(record[0], record[3], record[4])
    assert result.figures["q2_vce_min_v"] == pytest.approx(vce_min, abs=1e-4)
    assert result.figures["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-4)


def test_only_last_ten_cycles(tmp_path):
    time, source, output, coll, mid = tone_record()
    # a start-up excursion and a weak first half must not count
    early = time < 6e-9
    coll = np.where(time < 1e-9, coll + 0.5, coll)
    output = np.where(early, output / 2, output)
    write_table(tmp_path / "tone.txt", NAMES, [time, source, output, coll, mid])
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-3)
    vce_min, vce_max = expected_vce(time, coll, mid)
    assert result.figures["q2_vce_max_v"] == pytest.approx(vce_max, abs=1e-4)


def test_missing_file_fails(tmp_path):
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_garbled_file_fails(tmp_path):
    write_table(tmp_path / "tone.txt", NAMES, tone_record())
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures


def test_no_tone_fails(tmp_path):
    time, source, output, coll, mid = tone_record()
    write_table(tmp_path / "tone.txt", NAMES, [time, source, np.zeros_like(output), coll, mid])
    result = run_post("post_tone.py", tmp_path)
    assert result.returncode != 0
    assert not result.figures
