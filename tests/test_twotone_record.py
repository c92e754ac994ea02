import importlib.util
import math
import sys

import pytest

from bench_post import ROOT, write_table
from ovafront import errors
from ovafront.twotone import Intercept
from test_post_twotone import NAMES, TONE, listing, run_record

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("twotone_record", ROOT / "benches" / "twotone.py")
twotone_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twotone_record)

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CELLS = "* The cells of bench twotone\n* lna_core, extracted by Magic\n"
SPACING = 100_000_000
EVERY_CORNER = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


@pytest.fixture
def small_plan(monkeypatch):
    monkeypatch.setattr(twotone_record, "CORNERS", ["tt", "fast_cold"])
    monkeypatch.setattr(twotone_record, "SPACINGS", [SPACING])


def case(corner, level=-30):
    return twotone_record.Case(corner, SPACING, level)


def write_case(out, case, status="0", log="twotone tt: figures\n", cells=CELLS, tolerances=None, **changes):
    (out / f"{case.name}.status").write_text(status + "\n")
    (out / f"{case.name}.log").write_text(log)
    folder = out / case.name / "spec" / "twotone" / f"{case.corner}_run"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n")
    (folder / "run.log").write_text(tolerances or listing())
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    write_table(folder / "twotone.txt", NAMES, run_record(level=case.level, **changes))


def write_model_case(out, case, tolerances=None, **changes):
    name = f"model.{case.name}"
    (out / f"{name}.status").write_text("0\n")
    (out / f"{name}.log").write_text("model tt: figures\n")
    folder = out / name / "spec" / "model" / f"{case.corner}_run"
    folder.mkdir(parents=True)
    (folder / "model_two_tone.sp").write_text("* model two-tone\n")
    (folder / "model_two_tone.log").write_text(tolerances or listing())
    write_table(folder / "twotone.txt", NAMES, run_record(level=case.level, **changes))


def weak_changes(lower_fall_db=30.0, upper_fall_db=None, lower_dbc=-40.0, upper_dbc=-46.0):
    """The run 10 dB lower: tones 10 dB down, the products lower_fall_db and upper_fall_db down."""
    upper_fall_db = lower_fall_db if upper_fall_db is None else upper_fall_db
    return {"tone": TONE / math.sqrt(10), "lower_dbc": lower_dbc + 10 - lower_fall_db,
            "upper_dbc": upper_dbc + 10 - upper_fall_db}


def write_pair(out, corner, writer=write_case, lower_dbc=-40.0, upper_dbc=-46.0, **falls):
    writer(out, case(corner), lower_dbc=lower_dbc, upper_dbc=upper_dbc)
    writer(out, case(corner, -40), **weak_changes(lower_dbc=lower_dbc, upper_dbc=upper_dbc, **falls))


def lines_after(text, title, skip):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(title))) + skip
    found = []
    for line in lines[start:]:
        if not line.strip():
            break
        found.append(line)
    return found


def table_rows(text, title="EXTRACTED CORE"):
    return {line.split()[0]: line.split() for line in lines_after(text, title, 2)}


def check_rows(text, title="EXTRACTED CORE"):
    section = text.split(title, 1)[1]
    return {line.split()[0]: line.split() for line in lines_after(section, "LEVEL CHECK", 3)}


def picks(text, title="EXTRACTED CORE"):
    section = text.split(title, 1)[1]
    return {line.split()[0]: line.split()[1:] for line in lines_after(section, "WORST IIP3", 3)}


def failed_runs(text, title="EXTRACTED CORE"):
    return text.split(title, 1)[1].split("\n\nFAILED RUNS\n")[1].split("\n\n")[0].splitlines()


# LEVEL CHECK

def intercept(level, lower_dbc, upper_dbc, tone=0.1):
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    return Intercept(
        emf=emf, available_dbm=level, tone_lower=tone, tone_upper=tone,
        im3_lower=tone * 10 ** (lower_dbc / 20), im3_upper=tone * 10 ** (upper_dbc / 20),
        im3_lower_dbc=lower_dbc, im3_upper_dbc=upper_dbc,
        iip3_lower_dbm=level - lower_dbc / 2, iip3_upper_dbm=level - upper_dbc / 2,
        iip3_dbm=level - max(lower_dbc, upper_dbc) / 2, worse="lower" if lower_dbc >= upper_dbc else "upper",
        residual_rms=0.0,
    )


def pair(lower_fall_db, upper_fall_db, tone_fall_db=10.0):
    strong = intercept(-30, -40.0, -46.0)
    weak = intercept(-40, -40.0 + tone_fall_db - lower_fall_db, -46.0 + tone_fall_db - upper_fall_db,
                     tone=0.1 * 10 ** (-tone_fall_db / 20))
    return strong, weak


@pytest.mark.parametrize("lower, upper, cubic", [
    (30.0, 30.0, True), (29.1, 30.9, True), (30.9, 29.1, True),
    (28.5, 30.0, False), (31.5, 30.0, False), (30.0, 28.5, False), (30.0, 31.5, False),
])
def test_level_check_known_falls(lower, upper, cubic):
    check = twotone_record.level_check(*pair(lower, upper))
    assert [check.falls[name] for name in twotone_record.FALLS] == pytest.approx([10.0, 10.0, lower, upper], abs=1e-9)
    assert check.iip3_lower_shift_db == pytest.approx((lower - 30.0) / 2, abs=1e-9)
    assert check.iip3_upper_shift_db == pytest.approx((upper - 30.0) / 2, abs=1e-9)
    assert check.tones_linear
    assert check.im3_cubic is cubic
    assert check.holds is cubic


@pytest.mark.parametrize("tone_fall_db", [9.8, 10.2])
def test_level_check_tones_must_fall_10_db(tone_fall_db):
    check = twotone_record.level_check(*pair(30.0, 30.0, tone_fall_db))
    assert check.im3_cubic and not check.tones_linear and not check.holds


def test_level_check_swapped_runs_fail():
    strong, weak = pair(30.0, 30.0)
    check = twotone_record.level_check(weak, strong)
    assert check.falls["im3_lower"] == pytest.approx(-30.0, abs=1e-9)
    assert not check.holds


# WORST CASE

HOLDS = twotone_record.level_check(*pair(30.0, 30.0))
MISSES = twotone_record.level_check(*pair(28.5, 30.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_takes_the_lowest(order):
    intercepts = dict(list({("tt", 1e6): -5.0, ("fast_hot", 1e7): -6.0}.items())[::order])
    checks = {("tt", 1e6): HOLDS, ("fast_hot", 1e7): HOLDS}
    overall, holding = twotone_record.worst_cases(intercepts, checks)
    assert overall == (("fast_hot", 1e7), -6.0)
    assert holding == (("fast_hot", 1e7), -6.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_that_holds_skips_a_miss(order):
    intercepts = dict(list({("tt", 1e6): -5.0, ("fast_hot", 1e7): -6.0, ("slow_hot", 1e6): -5.5}.items())[::order])
    checks = {("tt", 1e6): HOLDS, ("fast_hot", 1e7): MISSES, ("slow_hot", 1e6): None}
    overall, holding = twotone_record.worst_cases(intercepts, checks)
    assert overall == (("fast_hot", 1e7), -6.0)
    assert holding == (("tt", 1e6), -5.0)


def test_worst_pick_with_no_holding_case():
    overall, holding = twotone_record.worst_cases({("tt", 1e6): -5.0}, {("tt", 1e6): MISSES})
    assert overall == (("tt", 1e6), -5.0) and holding is None
    assert twotone_record.worst_cases({}, {}) == (None, None)


# RECORD

def test_plan_covers_every_corner_spacing_and_level():
    planned = twotone_record.cases()
    every = {(corner, spacing) for corner in EVERY_CORNER for spacing in [1_000_000, 10_000_000, 100_000_000]}
    for level in (-30, -40):
        assert {(item.corner, item.spacing) for item in planned if item.level == level} == every
    assert len({item.name for item in planned}) == len(planned) == 30


def test_record(tmp_path, small_plan):
    write_pair(tmp_path, "tt")
    write_pair(tmp_path, "fast_cold", lower_dbc=-46.0, upper_dbc=-38.0, lower_fall_db=30.0, upper_fall_db=28.5)
    text, unread = twotone_record.record(tmp_path, jobs=3)
    lines = text.splitlines()
    assert lines[0].startswith("# made by: make twotone (signoff sim benches/twotone.toml twotone")
    assert "at -30 and -40 dBm per tone, 3 runs at a time" in lines[0]
    assert "generated by benches/twotone.py" in lines[1]
    assert "lna_core simulated as its extraction" in lines[1]
    assert lines[2].startswith("# tolerances as ngspice listed them after each run (its option command):"
                               " reltol=1e-06 vntol=1e-10 abstol=1e-12 trtol=700 in 4 runs of the extracted core;")

    rows = table_rows(text)
    assert rows["tt"][1:4] == ["100", "-10.00", "lower"]
    assert [float(value) for value in rows["tt"][4:9]] == pytest.approx([-40.0, -46.0, -10.0, -7.0, 6.0], abs=0.01)
    assert rows["fast_cold"][1:4] == ["100", "-11.00", "upper"]

    checks = check_rows(text)
    assert [float(value) for value in checks["tt"][2:6]] == pytest.approx([10.0, 10.0, 30.0, 30.0], abs=0.01)
    assert checks["tt"][-3:] == ["yes", "yes", "yes"]
    assert float(checks["fast_cold"][5]) == pytest.approx(28.5, abs=0.01)
    assert float(checks["fast_cold"][7]) == pytest.approx(-0.75, abs=0.01)
    assert checks["fast_cold"][-3:] == ["yes", "no", "no"]

    worst = picks(text)
    assert worst["lowest"] == ["fast_cold", "100", "-11.00", "misses"]
    assert worst["lowest_that_holds"] == ["tt", "100", "-10.00", "holds"]
    assert failed_runs(text) == ["none"]

    assert "MODEL, -30 dBm PER TONE (Verilog-A model of the core" in text
    model_failed = failed_runs(text, "MODEL,")
    assert len(model_failed) == 4 and "tt.100mhz.-30dbm: not run (no status file)" in model_failed
    assert picks(text, "MODEL,") == {"lowest": ["none"], "lowest_that_holds": ["none"]}
    assert unread == 4


@pytest.mark.parametrize("fall_db", [28.5, 31.5])
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_record_level_check_misses(tmp_path, small_plan, fall_db, side):
    write_pair(tmp_path, "tt", **{f"{side}_fall_db": fall_db})
    write_pair(tmp_path, "fast_cold", lower_dbc=-42.0, upper_dbc=-48.0)
    text, _ = twotone_record.record(tmp_path)
    row = check_rows(text)["tt"]
    falls = {"lower": float(row[4]), "upper": float(row[5])}
    assert falls[side] == pytest.approx(fall_db, abs=0.01)
    assert row[-3:] == ["yes", "no", "no"]
    assert check_rows(text)["fast_cold"][-1] == "yes"
    assert picks(text)["lowest"] == ["tt", "100", "-10.00", "misses"]
    assert picks(text)["lowest_that_holds"] == ["fast_cold", "100", "-9.00", "holds"]


def test_missing_weak_run_fails(tmp_path, small_plan):
    write_pair(tmp_path, "tt")
    write_case(tmp_path, case("fast_cold"), lower_dbc=-46.0, upper_dbc=-38.0)
    output = tmp_path / "twotone.txt"
    with pytest.raises(errors.InputError, match="runs were not read"):
        twotone_record.main(["collect", str(tmp_path), str(output), "--jobs", "2"])
    text = output.read_text()
    assert " ".join(check_rows(text)["fast_cold"][2:]) == "not read, listed under FAILED RUNS below"
    assert "fast_cold.100mhz.-40dbm: not run (no status file)" in failed_runs(text)
    worst = picks(text)
    assert worst["lowest"] == ["fast_cold", "100", "-11.00", "not", "read"]
    assert worst["lowest_that_holds"] == ["tt", "100", "-10.00", "holds"]


def test_loose_tolerances_are_listed(tmp_path, small_plan):
    write_pair(tmp_path, "tt")
    write_case(tmp_path, case("fast_cold"))
    write_case(tmp_path, case("fast_cold", -40), tolerances=listing(reltol="0.0001"), **weak_changes())
    text, unread = twotone_record.record(tmp_path)
    assert unread == 5
    failed = failed_runs(text)
    assert len(failed) == 1 and failed[0].startswith("fast_cold.100mhz.-40dbm:")
    assert failed[0].endswith("ran with reltol=0.0001, needs 1e-06 or tighter")
    assert "in 3 runs of the extracted core;" in text.splitlines()[2]


def test_mixed_tolerances_are_counted(tmp_path, small_plan):
    write_pair(tmp_path, "tt")
    write_case(tmp_path, case("fast_cold"), tolerances=listing(reltol="1e-07", vntol="1e-12"))
    write_model_case(tmp_path, case("tt"))
    tolerances = twotone_record.record(tmp_path)[0].splitlines()[2]
    assert "reltol=1e-06 vntol=1e-10 abstol=1e-12 trtol=700 in 2 runs of the extracted core and 1 run of the model" in tolerances
    assert "reltol=1e-07 vntol=1e-12 abstol=1e-12 trtol=700 in 1 run of the extracted core" in tolerances


@pytest.mark.parametrize("model_dbc, model_dbm, less_db, within", [
    (-43.0, -8.5, 1.5, "no"), (-37.0, -11.5, -1.5, "no"), (-40.5, -9.75, 0.25, "yes")])
def test_model_less_transistors(tmp_path, small_plan, monkeypatch, model_dbc, model_dbm, less_db, within):
    monkeypatch.setattr(twotone_record, "AGREEMENT_SPACING", SPACING)
    for corner in ("tt", "fast_cold"):
        write_case(tmp_path, case(corner))
    write_model_case(tmp_path, case("tt"), lower_dbc=model_dbc)
    text, _ = twotone_record.record(tmp_path)
    lines = text.split("MODEL LESS TRANSISTORS", 1)[1].splitlines()
    tt = next(line.split() for line in lines if line.startswith("tt "))
    assert [float(value) for value in tt[2:5]] == pytest.approx([-10.0, model_dbm, less_db], abs=0.01)
    assert tt[5] == within
    assert "lna_core simulated as its extraction, the model as lna_va" in text.splitlines()[1]
    assert any(line.startswith("fast_cold ") and "not read" in line for line in lines)


def test_model_level_check(tmp_path, small_plan):
    write_pair(tmp_path, "tt", writer=write_model_case, lower_fall_db=28.5)
    write_pair(tmp_path, "fast_cold", writer=write_model_case, lower_dbc=-42.0, upper_dbc=-48.0)
    text, _ = twotone_record.record(tmp_path)
    assert check_rows(text, "MODEL,")["tt"][-1] == "no"
    assert check_rows(text, "MODEL,")["fast_cold"][-1] == "yes"
    assert picks(text, "MODEL,")["lowest_that_holds"] == ["fast_cold", "100", "-9.00", "holds"]


def test_the_datasheet_reads_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone_record, "SPACINGS", [SPACING])
    for number, corner in enumerate(EVERY_CORNER):
        write_pair(tmp_path, corner, lower_dbc=-40.0 - number)
        write_pair(tmp_path, corner, writer=write_model_case, lower_dbc=-41.0 - number)
    text, unread = twotone_record.record(tmp_path)
    assert unread == 0
    path = tmp_path / "twotone.txt"
    path.write_text(text)
    table = plots.read_twotone(path)
    assert table["fast_hot"].shape == (1, 3)
    assert table["fast_hot"][0].tolist() == pytest.approx([100.0, -8.0, -7.5], abs=0.01)


def test_failed_runs_are_listed(tmp_path, small_plan):
    write_pair(tmp_path, "tt")
    write_case(tmp_path, case("fast_cold"), status="1",
               log="twotone fast_cold pin=-30.0 spacing=100000000.0: ngspice: Error: timestep too small\n")
    text, _ = twotone_record.record(tmp_path)
    rows = table_rows(text)
    assert rows["tt"][2] == "-10.00"
    assert " ".join(rows["fast_cold"][2:]) == "failed, listed under FAILED RUNS below"
    assert failed_runs(text) == [
        "fast_cold.100mhz.-30dbm: signoff sim exited 1: twotone fast_cold pin=-30.0 spacing=100000000.0:"
        " ngspice: Error: timestep too small",
        "fast_cold.100mhz.-40dbm: not run (no status file)",
    ]
    assert " ".join(check_rows(text)["fast_cold"][2:]) == "not read, listed under FAILED RUNS below"


def test_unreadable_waveform_is_listed(tmp_path, small_plan):
    write_case(tmp_path, case("tt"), stop=210e-9)
    write_case(tmp_path, case("fast_cold"), cells=None)
    text, _ = twotone_record.record(tmp_path)
    failed = "\n".join(failed_runs(text))
    assert "tt.100mhz.-30dbm:" in failed and "settling" in failed
    assert "fast_cold.100mhz.-30dbm:" in failed and "no cells file" in failed
    assert "simulated as its nothing" not in text.splitlines()[1]
    assert "no run was read" in text.splitlines()[1]
    assert "no run was read, so the tolerances" in text.splitlines()[2]


def test_missing_listing_is_listed(tmp_path, small_plan):
    write_case(tmp_path, case("tt"), tolerances="Note: Simulation executed from .control section\n")
    text, _ = twotone_record.record(tmp_path)
    assert any(line.startswith("tt.100mhz.-30dbm:") and "listed no reltol" in line for line in failed_runs(text))


def test_schematic_run_is_named(tmp_path, small_plan):
    write_case(tmp_path, case("tt"), cells="* The cells of bench twotone\n* lna_core\n")
    write_case(tmp_path, case("fast_cold"))
    assert "simulated as its extraction and schematic" in twotone_record.record(tmp_path)[0].splitlines()[1]


def test_unexpected_error_is_listed(tmp_path, small_plan, monkeypatch):
    write_case(tmp_path, case("tt"))
    write_case(tmp_path, case("fast_cold"))
    reading = twotone_record.transistor_reading

    def broken(out, item):
        if item.corner == "fast_cold":
            raise ValueError("planted")
        return reading(out, item)

    monkeypatch.setattr(twotone_record, "SOURCES", [twotone_record.Source("EXTRACTED CORE", "transistors", broken)])
    text, _ = twotone_record.record(tmp_path)
    assert table_rows(text)["tt"][2] == "-10.00"
    assert "fast_cold.100mhz.-30dbm: ValueError: planted" in text
