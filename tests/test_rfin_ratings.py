import importlib.util
import subprocess
import sys

import pytest

from bench_post import ROOT
from ovafront import errors

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("rfin_ratings", ROOT / "benches" / "rfin_ratings.py")
rfin_ratings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rfin_ratings)

post_rfin_dc = rfin_ratings.post_rfin_dc
post_rfin_tone = rfin_ratings.post_rfin_tone
CORNERS = ["tt", "fast_hot"]
CELLS = "* The cells of bench BENCH\n* lna_core, extracted by Magic\n"

# Pad voltages where each criterion first fails, by corner and case; None is never
DC = {
    "tt": {"on": {"down": -0.77, "up": 2.436}, "off": {"down": -0.77, "up": 0.792}, "float": {"down": -0.77, "up": None}},
    "fast_hot": {"on": {"down": -0.677, "up": 2.353}, "off": {"down": -0.677, "up": 0.708}, "float": {"down": -0.677, "up": None}},
}
FLOAT_Q1_VCE = {"tt": 2.682, "fast_hot": 2.465}
ENDS = {"up": 3.15, "down": -1.24}
RAILS = {"on": 1.645, "off": 0.0, "float": 0.0}


def dc_log(corner):
    lines = []
    for case in post_rfin_dc.CASES:
        lines.append(f"{case}_rail_v = {RAILS[case]}")
        for point in rfin_ratings.POINTS:
            lines.append(f"{case}_ua_at_{point}mv = 0.001")
        for direction in ("up", "down"):
            first = DC[corner][case][direction]
            for name in rfin_ratings.CROSSINGS:
                value = first if name == "100ua" else None
                if case == "float" and direction == "up" and name == "q1_vce":
                    value = FLOAT_Q1_VCE[corner]
                if value is None:
                    lines.append(f"{case}_{direction}_{name}_beyond_v = {ENDS[direction]}")
                else:
                    lines.append(f"{case}_{direction}_{name}_v = {value}")
        for name in rfin_ratings.STRESS:
            lines.append(f"{case}_{name}_max_v = 0.5")
            lines.append(f"{case}_{name}_window_max_v = 0.4")
    return "\n".join(lines) + "\n"


def tone_value(corner, case, level, name):
    """Q1's reverse Vbe reaches 1.0 V at +6 dBm at tt with vdd at 0 V, and the floating run at
    fast_hot is unsettled from +4 dBm."""
    if name == "q1_vbe_rev_v":
        top = 1.1 if (corner, case) == ("tt", "off") else 0.95
        return 0.2 + (top - 0.2) * (level + 10) / 16 if level <= 6 else top + 0.1
    if name == "settled":
        return 0.0 if (corner, case, level >= 4) == ("fast_hot", "float", True) else 1.0
    return 0.1


def tone_log(corner, case):
    lines = []
    for level in post_rfin_tone.LEVELS_DBM:
        for name in post_rfin_tone.COLUMNS:
            lines.append(f"{case}_{post_rfin_tone.tag(level)}_{name} = {tone_value(corner, case, level, name):.6g}")
    return "\n".join(lines) + "\n"


def write_runs(out, change=None):
    for corner in CORNERS:
        for run, (bench, _) in rfin_ratings.RUNS.items():
            name = corner + ("_floating_1.0" if run == "float" else "")
            folder = out / f"{corner}.{run}" / "spec" / bench / name
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS.replace("BENCH", bench))
            text = dc_log(corner) if run == "dc" else tone_log(corner, run)
            if change:
                text = change(corner, run, text)
            (folder / "post.log").write_text(text)
            (out / f"{corner}.{run}.status").write_text("0\n")
    return out


# KNOWN ANSWERS

def test_the_dc_range_is_the_narrowest_over_the_corners(tmp_path):
    dc, _, kinds = rfin_ratings.gather(write_runs(tmp_path), CORNERS)
    assert kinds == {"extraction"}
    ((low, low_by), low_corner), ((high, high_by), high_corner) = rfin_ratings.dc_range(dc, "on")
    assert (low, low_by, low_corner) == (-0.677, "100ua", "fast_hot")
    assert (high, high_by, high_corner) == (2.353, "100ua", "fast_hot")
    # the floating case never reaches 100 uA, and Q1's Vce sets its top
    (high, high_by), high_corner = rfin_ratings.dc_range(dc, "float")[1]
    assert (high, high_by, high_corner) == (2.465, "q1_vce", "fast_hot")


def test_the_tone_rating_stops_under_the_first_unsettled_step(tmp_path):
    _, tone, _ = rfin_ratings.gather(write_runs(tmp_path), CORNERS)
    rating = rfin_ratings.tone_rating(tone, CORNERS)
    assert rating.value == 2
    assert rating.check.label == "settled"
    assert rating.beyond[:2] == (4, "fast_hot float")


def test_the_tone_rating_stops_at_bvebo_when_every_step_settles(tmp_path):
    def settle(corner, run, text):
        return text.replace("settled = 0", "settled = 1")

    _, tone, _ = rfin_ratings.gather(write_runs(tmp_path, settle), CORNERS)
    rating = rfin_ratings.tone_rating(tone, CORNERS)
    # 0.2 + 0.9 * 14 / 16 = 0.9875 V at +4 dBm, 1.1 V at +6 dBm
    assert rating.value == 4
    assert rating.check.label == "Q1 reverse Vbe"
    assert rating.worst == ("tt off", pytest.approx(0.9875))
    assert rating.beyond == (6, "tt off", pytest.approx(1.1))


def test_the_record_names_its_command_and_generator(tmp_path):
    out = write_runs(tmp_path / "runs")
    output = tmp_path / "rfin_ratings.txt"
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "rfin_ratings.py"), str(out), str(output), *CORNERS],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# made by: make rfin-ratings")
    assert lines[1].startswith("# generated by benches/rfin_ratings.py")
    assert "highest step: 2 dBm; settled at it 1 (tt off)" in lines
    row = next(line for line in lines if line.split()[:3] == ["on", "-0.677", "fast_hot"])
    assert "2.353" in row and "+0.708" in row
    row = next(line for line in lines if line.split()[:3] == ["fast_hot", "float", "up"])
    assert row.split()[-2:] == ["2.465", "q1_vce"]


# REFUSALS

def test_a_failed_run_is_refused(tmp_path):
    out = write_runs(tmp_path)
    (out / "fast_hot.float.status").write_text("1\n")
    with pytest.raises(errors.InputError, match="exited with '1'"):
        rfin_ratings.gather(out, CORNERS)


def test_a_run_without_status_is_refused(tmp_path):
    out = write_runs(tmp_path)
    (out / "tt.dc.status").unlink()
    with pytest.raises(errors.InputError, match="no exit status"):
        rfin_ratings.gather(out, CORNERS)


def test_a_crossing_given_twice_is_refused(tmp_path):
    def twice(corner, run, text):
        return text + "on_up_10ma_v = 2.6\n" if run == "dc" else text

    with pytest.raises(errors.InputError, match="2 figures for on_up_10ma"):
        rfin_ratings.gather(write_runs(tmp_path, twice), CORNERS)


def test_a_missing_figure_is_refused(tmp_path):
    def drop(corner, run, text):
        return text.replace("float_p8_q2_vce_v = 0.1\n", "") if run == "float" else text

    with pytest.raises(errors.InputError, match="no float_p8_q2_vce_v"):
        rfin_ratings.gather(write_runs(tmp_path, drop), CORNERS)


def test_a_garbled_log_is_refused(tmp_path):
    def garble(corner, run, text):
        return text.replace("off_m4_q1_vce_v = 0.1", "off_m4_q1_vce_v = 0.1 V") if run == "off" else text

    with pytest.raises(errors.InputError, match="not a figure"):
        rfin_ratings.gather(write_runs(tmp_path, garble), CORNERS)


def test_a_swapped_case_is_refused(tmp_path):
    def swap(corner, run, text):
        return tone_log(corner, "off") if run == "float" else text

    with pytest.raises(errors.InputError, match="no float_"):
        rfin_ratings.gather(write_runs(tmp_path, swap), CORNERS)


def test_a_corner_without_runs_is_refused(tmp_path):
    out = write_runs(tmp_path)
    with pytest.raises(errors.InputError, match="slow_cold"):
        rfin_ratings.gather(out, CORNERS + ["slow_cold"])
