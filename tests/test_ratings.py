import importlib.util
import sys

import numpy as np
import pytest

from bench_post import ROOT, run_post, write_table
from conftest import CASES
from ovafront import errors, ratings

sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "doc")]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post_ratings = load("post_ratings", ROOT / "benches" / "post_ratings.py")
ratings_record = load("ratings", ROOT / "benches" / "ratings.py")
ratings_table = load("ratings_table", ROOT / "doc" / "ratings_table.py")

VCE = ratings.Check("Q2 Vce", "vce", "max", 1.4, "V")
BASE = ratings.Check("Q2 base current", "base", "min", 0.0, "uA")
CELLS = "* The cells of bench ramp\n* lna_core, extracted by Magic\n"
SUPPLIES = [1.65, 1.75, 1.85]
CORNERS = ["tt", "fast_hot"]
TONE_RECORD = CASES / "tone_sweep_ratings.txt"


def steps_of(vce, base=None):
    """Steps -40, -38, ... with {corner: figures}; vce and base map each corner to one value a step."""
    base = base or {corner: [5.0] * len(values) for corner, values in vce.items()}
    count = len(next(iter(vce.values())))
    return [(-40 + 2 * index, {corner: {"vce": vce[corner][index], "base": base[corner][index]} for corner in vce})
            for index in range(count)]


# HIGHEST STEP THAT HOLDS

@pytest.mark.parametrize("first, second", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_rating_stops_under_the_first_miss_in_either_order(first, second):
    steps = steps_of({first: [0.8, 1.0, 1.2, 1.3, 1.5], second: [0.9, 1.1, 1.39, 1.45, 1.6]})
    rating = ratings.highest_holding(steps, [VCE, BASE])
    assert rating.value == -36
    assert rating.check is VCE
    assert rating.worst == (second, pytest.approx(1.39))
    assert rating.beyond == (-34, second, pytest.approx(1.45))


def test_a_negative_base_current_stops_the_rating():
    steps = steps_of({"tt": [0.8, 0.9, 1.0, 1.1]}, {"tt": [3.0, 1.0, -0.5, 2.0]})
    rating = ratings.highest_holding(steps, [VCE, BASE])
    assert (rating.value, rating.check, rating.beyond) == (-38, BASE, (-36, "tt", -0.5))
    assert rating.worst == ("tt", 1.0)


def test_a_sweep_that_holds_throughout_names_its_closest_check():
    steps = steps_of({"tt": [0.8, 1.3], "fast_hot": [0.9, 1.2]}, {"tt": [3.0, 3.0], "fast_hot": [2.0, 1.0]})
    rating = ratings.highest_holding(steps, [BASE, VCE])
    assert (rating.value, rating.check, rating.worst, rating.beyond) == (-38, VCE, ("tt", 1.3), None)


def test_a_miss_at_the_first_step_fails():
    with pytest.raises(errors.InputError, match="first step"):
        ratings.highest_holding(steps_of({"tt": [1.5, 1.6]}), [VCE])


def test_falling_steps_fail():
    steps = steps_of({"tt": [0.8, 0.9]})
    with pytest.raises(errors.InputError, match="do not rise"):
        ratings.highest_holding(steps[::-1], [VCE])


# RATINGS BENCH

def write_bench(folder, slope=20.0, offset_ma=0.1, hot_ma=None):
    """Core current offset + slope * iref, and over temperature 5 mA rising to hot_ma at 150 C."""
    iref = np.arange(0, 1e-3 + 1e-9, 5e-6)
    core = offset_ma * 1e-3 + slope * iref
    q1 = 0.87 - 200 * iref
    q2 = 0.78 + 50 * iref
    write_table(folder / "reference.txt", ["i-sweep", "core", "q1_vce", "q2_vce"], [iref, core, q1, q2])
    temperature = np.arange(-40, 151, 5.0)
    core = 5e-3 + ((hot_ma or 5.0) - 5.0) * 1e-3 * (temperature + 40) / 190
    write_table(folder / "temperature.txt", ["temp-sweep", "core", "q1_vce", "q2_vce"],
                [temperature, core, 0.76 + 0.001 * (temperature + 40), 0.81 - 0.001 * (temperature + 40)])


def test_known_bench(tmp_path):
    write_bench(tmp_path, hot_ma=6.9)
    result = run_post("post_ratings.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["core_nominal_ma"] == pytest.approx(5.1, abs=1e-4)
    # (9.0 - 0.1) mA over a gain of 20
    assert figures["iref_budget_ua"] == pytest.approx(445.0, abs=0.01)
    assert figures["q1_vce_to_budget_v"] == pytest.approx(0.87, abs=1e-4)
    assert figures["q2_vce_to_budget_v"] == pytest.approx(0.78 + 50 * 445e-6, abs=1e-3)
    assert figures["core_max_t105_ma"] == pytest.approx(5.0 + 1.9 * 145 / 190, abs=1e-3)
    assert figures["core_max_t125_ma"] == pytest.approx(5.0 + 1.9 * 165 / 190, abs=1e-3)
    assert figures["q1_vce_max_t105_v"] == pytest.approx(0.76 + 0.145, abs=1e-4)
    assert figures["q2_vce_max_t105_v"] == pytest.approx(0.81, abs=1e-4)


def test_sized_currents_come_from_the_layout(tmp_path):
    assert post_ratings.sized_current_ma("CORE_MA") == 9.0
    assert post_ratings.sized_current_ma("MIRROR_MA") == 0.5
    script = tmp_path / "lna_core.py"
    script.write_text("CORE_MA = 6.7\nCORE_MA = 7.0\n")
    with pytest.raises(errors.InputError, match="2 lines CORE_MA"):
        post_ratings.sized_current_ma("CORE_MA", script)
    with pytest.raises(errors.InputError, match="no layout script"):
        post_ratings.sized_current_ma("CORE_MA", tmp_path / "missing.py")


@pytest.mark.parametrize("change, message", [
    ("budget", "stays under 9 mA"),
    ("missing", "no such wrdata file"),
    ("garbled", "not a number"),
    ("short", "misses 105 C"),
])
def test_bad_bench_fails(tmp_path, change, message):
    write_bench(tmp_path, slope=5.0 if change == "budget" else 20.0)
    if change == "missing":
        (tmp_path / "temperature.txt").unlink()
    if change == "garbled":
        path = tmp_path / "reference.txt"
        lines = path.read_text().splitlines()
        lines[9] = lines[9].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    if change == "short":
        path = tmp_path / "temperature.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:30]) + "\n")
    result = run_post("post_ratings.py", tmp_path)
    assert result.returncode != 0 and not result.figures
    assert message in result.stderr


# RECORD OF THE RATINGS RUNS

def ramp_line(corner, vdd, peak):
    names = ratings_record.RAMP
    values = dict.fromkeys(names, 0.7)
    values.update(vce_peak_v=peak, vce_q1_after_v=peak, power_mw=8.0)
    return f"ramp {corner} vdd={vdd:g}: end_with_us=50, " + ", ".join(f"{name}={values[name]:g}" for name in names)


def bench_line(corner, budget):
    values = dict.fromkeys(ratings_record.BENCH, 0.8)
    values.update(core_nominal_ma=5.0, iref_budget_ua=budget, core_max_t105_ma=5.1, core_max_t125_ma=5.2)
    return f"ratings {corner}: " + ", ".join(f"{name}={values[name]:g}" for name in ratings_record.BENCH)


def write_runs(out, peaks, budgets, cells=CELLS):
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        lines = [ramp_line(corner, vdd, peak) for vdd, peak in zip(SUPPLIES, peaks[corner])]
        lines.append("row vce_peak, missed: 1.5 V (at most 1.3)")
        (out / f"{corner}.ramp.log").write_text("\n".join(lines) + "\n")
        (out / f"{corner}.ratings.log").write_text(bench_line(corner, budgets[corner]) + "\n")
        for bench, run in (("ramp", f"{corner}_vdd_1.65"), ("ratings", corner)):
            folder = out / f"{corner}.{bench}" / "spec" / bench / run
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(cells)


PEAKS = {"tt": [1.0, 1.2, 1.38], "fast_hot": [1.05, 1.3, 1.42]}
BUDGETS = {"tt": 340.0, "fast_hot": 334.5}


def test_record_round_trip(tmp_path):
    write_runs(tmp_path, PEAKS, BUDGETS)
    text = ratings_record.record(tmp_path, CORNERS, SUPPLIES)
    assert text.startswith("# made by: make ratings")
    assert "simulated as its extraction" in text.splitlines()[1]
    path = tmp_path / "ratings.txt"
    path.write_text(text)
    kind, corners, supplies, ramp, bench = ratings_record.read_record(path)
    assert (kind, corners, supplies) == ("extraction", CORNERS, SUPPLIES)
    assert ramp[("fast_hot", 1.85)]["vce_peak_v"] == pytest.approx(1.42)
    assert bench["fast_hot"]["iref_budget_ua"] == pytest.approx(334.5)


@pytest.mark.parametrize("change, message", [
    ("no_vdd", "no figures at vdd=1.85"),
    ("extra_vdd", "not asked for"),
    ("garbled", "not a number"),
    ("no_bench", "0 lines of figures"),
    ("other_corner", "figures of tt in the log of fast_hot"),
])
def test_bad_logs_fail(tmp_path, change, message):
    write_runs(tmp_path, PEAKS, BUDGETS)
    path = tmp_path / "fast_hot.ramp.log"
    lines = path.read_text().splitlines()
    if change == "no_vdd":
        path.write_text("\n".join(lines[:2]) + "\n")
    if change == "extra_vdd":
        path.write_text("\n".join(lines + [ramp_line("fast_hot", 1.95, 1.5)]) + "\n")
    if change == "garbled":
        path.write_text(path.read_text().replace("vce_peak_v=1.42", "vce_peak_v=1.4x"))
    if change == "no_bench":
        (tmp_path / "fast_hot.ratings.log").write_text("ratings fast_hot: the post of bench ratings exited with 1\n")
    if change == "other_corner":
        path.write_text(path.read_text().replace("ramp fast_hot vdd=1.75", "ramp tt vdd=1.75"))
    with pytest.raises(errors.InputError, match=message):
        ratings_record.record(tmp_path, CORNERS, SUPPLIES)


@pytest.mark.parametrize("old, new, message", [
    ("# made by: make ratings", "# made by: hand", "line 1"),
    ("SUPPLY\n", "SUPPLIES\n", "no section SUPPLY"),
    ("lna_core simulated as its extraction", "", "netlist"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    write_runs(tmp_path, PEAKS, BUDGETS)
    path = tmp_path / "ratings.txt"
    path.write_text(ratings_record.record(tmp_path, CORNERS, SUPPLIES).replace(old, new, 1))
    with pytest.raises(errors.InputError, match=message):
        ratings_record.read_record(path)


def test_record_without_a_row_fails(tmp_path):
    write_runs(tmp_path, PEAKS, BUDGETS)
    path = tmp_path / "ratings.txt"
    lines = ratings_record.record(tmp_path, CORNERS, SUPPLIES).splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("tt        1.75")) + "\n")
    with pytest.raises(errors.InputError, match="tt at 1.75 V"):
        ratings_record.read_record(path)


# DATASHEET TABLE

def datasheet(tmp_path, middle="old table\n"):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# Datasheet\n\nText before.\n\n{ratings_table.START}\n{middle}{ratings_table.END}\n\nText after.\n")
    return path


@pytest.mark.parametrize("peaks", [PEAKS, {"tt": PEAKS["fast_hot"], "fast_hot": PEAKS["tt"]}])
def test_known_table(tmp_path, peaks):
    write_runs(tmp_path / "runs", peaks, BUDGETS)
    record = tmp_path / "ratings.txt"
    record.write_text(ratings_record.record(tmp_path / "runs", CORNERS, SUPPLIES))
    path = datasheet(tmp_path)
    ratings_table.main([str(record), str(TONE_RECORD), str(path)])
    text = path.read_text()
    assert text.startswith("# Datasheet\n\nText before.\n\n" + ratings_table.START)
    assert text.endswith(ratings_table.END + "\n\nText after.\n")
    assert "old table" not in text
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines() if line.startswith("| ")}
    hot = "fast_hot" if peaks is PEAKS else "tt"
    assert rows["Supply vdd"][1] == "1.75 V"
    assert rows["Supply vdd"][3] == f"highest Vce 1.300 V ({hot}); highest Vce 1.420 V at 1.85 V ({hot})"
    assert rows["RF input power at rfin, 5.2 GHz"][1] == "-28 dBm"
    assert rows["RF input power at rfin, 5.2 GHz"][3] == "Q2 Vce 1.300 V (fast_cold); Q2 Vce 1.450 V at -24 dBm (fast_cold)"
    # 334.5 uA rounded down to 10 uA
    assert rows["Reference current into iref"][1] == "330 uA"
    assert rows["Reference current into iref"][3] == "9 mA at 334.5 uA (fast_hot)"
    assert rows["Junction temperature"][1] == "105 C"

    # a second run leaves the same text
    ratings_table.main([str(record), str(TONE_RECORD), str(path)])
    assert path.read_text() == text


def gain_record(tmp_path, gain):
    """The short record again, labelled as a sweep of the given gain."""
    path = tmp_path / f"tone_sweep_{gain}.txt"
    path.write_text(TONE_RECORD.read_text().replace("# high gain: en at 1.2 V, gain at 1.2 V", f"# {gain} gain: en at 1.2 V"))
    return path


def ratings_of(tmp_path):
    write_runs(tmp_path / "runs", PEAKS, BUDGETS)
    record = tmp_path / "ratings.txt"
    record.write_text(ratings_record.record(tmp_path / "runs", CORNERS, SUPPLIES))
    return record


def test_table_with_the_low_gain_row(tmp_path):
    path = datasheet(tmp_path)
    ratings_table.main([str(ratings_of(tmp_path)), str(TONE_RECORD), str(path), "--low-gain", str(gain_record(tmp_path, "low"))])
    rows = [line.split(" | ") for line in path.read_text().splitlines() if line.startswith("| ")][1:]
    assert [row[0].lstrip("| ") for row in rows] == [
        "Supply vdd", "RF input power at rfin, 5.2 GHz, high gain", "RF input power at rfin, 5.2 GHz, low gain",
        "Reference current into iref", "Junction temperature"]
    assert rows[2][1] == "-28 dBm"
    assert rows[2][3] == "Q2 Vce 1.300 V (fast_cold); Q2 Vce 1.450 V at -24 dBm (fast_cold)"
    assert rows[2][4] == "`make tone-sweep`, low gain (tt, fast_cold) |"


@pytest.mark.parametrize("high, low", [("low", "low"), ("high", "high"), ("low", "high")])
def test_record_of_the_wrong_gain_fails(tmp_path, high, low):
    record = ratings_of(tmp_path)
    (tmp_path / "high").mkdir()
    (tmp_path / "low").mkdir()
    with pytest.raises(errors.InputError, match="gain, given as the"):
        ratings_table.table(record, gain_record(tmp_path / "high", high), gain_record(tmp_path / "low", low))


def test_table_of_the_schematic_fails(tmp_path):
    write_runs(tmp_path / "runs", PEAKS, BUDGETS, cells="* The cells of bench ramp\n* lna_core\n")
    record = tmp_path / "ratings.txt"
    record.write_text(ratings_record.record(tmp_path / "runs", CORNERS, SUPPLIES))
    with pytest.raises(errors.InputError, match="not the extracted core"):
        ratings_table.table(record, TONE_RECORD)


def test_hot_core_current_fails(tmp_path):
    write_runs(tmp_path / "runs", PEAKS, BUDGETS)
    record = tmp_path / "ratings.txt"
    record.write_text(ratings_record.record(tmp_path / "runs", CORNERS, SUPPLIES).replace(
        "5.1000", "9.2000", 1))
    with pytest.raises(errors.InputError, match="cannot be given"):
        ratings_table.table(record, TONE_RECORD)


@pytest.mark.parametrize("text", ["# Datasheet\n", "{start}\n{start}\n{end}\n", "{end}\n{start}\n"])
def test_datasheet_without_one_place_for_the_table_fails(tmp_path, text):
    path = tmp_path / "datasheet.md"
    path.write_text(text.format(start=ratings_table.START, end=ratings_table.END))
    with pytest.raises(errors.InputError, match="no single place"):
        ratings_table.write(path, "table")


def test_committed_table_follows_the_records():
    block = ratings_table.table(ROOT / "runs" / "ratings.txt", ROOT / "runs" / "tone_sweep.txt",
                                ROOT / "runs" / "tone_sweep_low.txt")
    assert block in (ROOT / "doc" / "datasheet.md").read_text()
