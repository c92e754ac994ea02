import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "cases.toml"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

# cold meets every row, hot misses s21, nf and vce_peak
FIGURES = {
    "cold": {
        "sp": "s21_min_db=12.5, s22_max_db=-9.5, k_min=5.25",
        "noise": "nf_max_db=3.9, nf_max_ghz=5.3",
        "ramp": "end_with_us=50, vce_peak_v=1.2, power_mw=8.1",
    },
    "hot": {
        "sp": "s21_min_db=10.5, s22_max_db=-12, k_min=7.5",
        "noise": "nf_max_db=4.2, nf_max_ghz=5.1",
        "ramp": "end_with_us=50, vce_peak_v=1.35, power_mw=7.2",
    },
}


# signoff's verdicts as its logs print them, labelled by reading the figures above
VERDICTS = {
    "cold": {"sp": {"s21": "met", "s22": "missed"}, "noise": {"nf": "met"}, "ramp": {"vce_peak": "met", "power": "met"}},
    "hot": {"sp": {"s21": "missed", "s22": "met"}, "noise": {"nf": "missed"}, "ramp": {"vce_peak": "missed", "power": "met"}},
}


def write_logs(folder, figures=FIGURES, verdicts=VERDICTS):
    for case, benches in figures.items():
        for bench, line in benches.items():
            said = "".join(f"row {row}, {word}: 1 (at most 2) at {case}\n" for row, word in verdicts[case][bench].items())
            text = f"{bench} {case}: {line}\n{said}Not a sign-off. Configured netlists; runs in {folder}\n"
            (folder / f"{case}.{bench}.log").write_text(text)


def swapped():
    return {"cold": FIGURES["hot"], "hot": FIGURES["cold"]}, {"cold": VERDICTS["hot"], "hot": VERDICTS["cold"]}


def collect(folder):
    output = folder / "record.txt"
    try:
        crossings.main(["--root", str(CASES), "collect", str(CONFIG), str(folder), str(output)])
        status = 0
    except SystemExit as error:
        status = error.code
    return status, output.read_text() if output.exists() else ""


def section(text, title):
    lines = text.split(f"\n{title}\n", 1)[1].split("\n\n", 1)[0].splitlines()
    return [re.split(r"\s{2,}", line) for line in lines[1:]]


def rows(text):
    return {(line[0], line[1]): line[2:] for line in section(text, "ROWS")}


def worst(text):
    return {line[0]: line[1:] for line in section(text, "WORST OF EACH ROW")}


# KNOWN ANSWERS

def test_plan_lists_own_cases_only(capsys):
    crossings.main(["--root", str(CASES), "plan", str(CONFIG)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{case} {bench}" for case in ("cold", "hot") for bench in ("sp", "noise", "ramp")]


def test_figures_and_verdicts(tmp_path):
    write_logs(tmp_path)
    status, text = collect(tmp_path)
    assert status == 0
    assert text.startswith("# made by: make crossings")
    assert "netlists: Configured netlists" in text.splitlines()[1]
    table = rows(text)
    assert table[("s21", "cold")] == ["12.5", "at least 11 dB", "met"]
    assert table[("s21", "hot")] == ["10.5", "at least 11 dB", "missed"]
    assert table[("nf", "hot")] == ["4.2", "at most 4 dB", "missed"]
    assert table[("vce_peak", "cold")] == ["1.2", "at most 1.3 V", "met"]
    assert table[("s22 (stretch)", "cold")] == ["-9.5", "at most -10 dB", "missed"]
    assert table[("s22 (stretch)", "hot")] == ["-12", "at most -10 dB", "met"]


def test_figures_table_keeps_every_printed_figure(tmp_path):
    write_logs(tmp_path)
    _, text = collect(tmp_path)
    sp = {line[0]: line[1:] for line in section(text, "FIGURES, SP")}
    assert sp["hot"] == ["10.5", "-12", "7.5"]
    ramp = {line[0]: line[1:] for line in section(text, "FIGURES, RAMP")}
    assert ramp["cold"] == ["50", "1.2", "8.1"]


def test_rows_left_out(tmp_path):
    write_logs(tmp_path)
    _, text = collect(tmp_path)
    left_out = dict(section(text, "ROWS NOT HELD AT THE CROSSINGS"))
    assert left_out == {
        "power": "held at tt only",
        "power_mismatch": "mismatch samples at typical",
        "function": "tone bench not run at the crossings",
    }
    assert not any(name == "function" for name, _ in rows(text))


@pytest.mark.parametrize("order", ["hot worse", "cold worse"])
def test_worst_in_both_orders(tmp_path, order):
    write_logs(tmp_path, *((FIGURES, VERDICTS) if order == "hot worse" else swapped()))
    bad, good = ("hot", "cold") if order == "hot worse" else ("cold", "hot")
    _, text = collect(tmp_path)
    table = worst(text)
    assert table["s21"] == ["at least 11 dB", "10.5", bad, "missed", bad]
    assert table["nf"] == ["at most 4 dB", "4.2", bad, "missed", bad]
    assert table["vce_peak"] == ["at most 1.3 V", "1.35", bad, "missed", bad]
    assert table["s22 (stretch)"] == ["at most -10 dB", "-9.5", good, "missed", good]


# BAD INPUT

def test_missing_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "hot.noise.log").unlink()
    status, text = collect(tmp_path)
    assert status and "1 runs gave no figures" in status
    failed = section(text, "FAILED RUNS")
    assert failed[0][:2] == ["hot", "noise"] and "no log" in failed[0][2]
    assert ("nf", "hot") not in rows(text)
    assert rows(text)[("nf", "cold")][-1] == "met"


@pytest.mark.parametrize("line, reason", [
    ("ngspice: Error: timestep too small; see run.log", "not a figure"),
    ("nf_max_db=four, nf_max_ghz=5.1", "not a number"),
    ("nf_max_db=nan, nf_max_ghz=5.1", "not finite"),
    ("nf_max_db=4.2, nf_max_db=1.0", "printed twice"),
    ("nf_max_ghz=5.1", "printed no nf_max_db"),
])
def test_garbled_log_fails(tmp_path, line, reason):
    write_logs(tmp_path)
    (tmp_path / "hot.noise.log").write_text(f"noise hot: {line}\n")
    status, text = collect(tmp_path)
    assert status
    assert reason in section(text, "FAILED RUNS")[0][2]


def test_verdict_is_copied_from_the_log(tmp_path):
    verdicts = {case: {bench: dict(rows) for bench, rows in benches.items()} for case, benches in VERDICTS.items()}
    verdicts["cold"]["noise"]["nf"] = "missed on the schematic"
    write_logs(tmp_path, FIGURES, verdicts)
    _, text = collect(tmp_path)
    assert rows(text)[("nf", "cold")][-1] == "missed on the schematic"
    assert worst(text)["nf"][-1] == "cold, hot"


def test_missing_verdict_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "hot.sp.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("row s22")) + "\n")
    status, text = collect(tmp_path)
    assert status
    assert "no verdict of row s22" in section(text, "FAILED RUNS")[0][2]


def test_log_without_its_netlist_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "cold.ramp.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("Not a sign-off")) + "\n")
    status, text = collect(tmp_path)
    assert status
    assert "no line naming the simulated netlist" in section(text, "FAILED RUNS")[0][2]


def test_two_figure_lines_fail(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "cold.sp.log"
    log.write_text(log.read_text() * 2)
    status, text = collect(tmp_path)
    assert status
    assert "2 lines of figures" in section(text, "FAILED RUNS")[0][2]


def test_log_of_another_case_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "hot.ramp.log").write_text("ramp cold: end_with_us=50, vce_peak_v=1.2, power_mw=8.1\n")
    status, _ = collect(tmp_path)
    assert status


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text('include = "limits.toml"\n[[corner]\nname = "cold"\n')
    with pytest.raises(SystemExit, match="error"):
        crossings.main(["--root", str(CASES), "plan", str(config)])


def test_missing_limits_fail(tmp_path):
    config = tmp_path / "cases.toml"
    config.write_text(CONFIG.read_text().replace("limits.toml", "absent.toml"))
    with pytest.raises(SystemExit, match="no such configuration"):
        crossings.main(["--root", str(CASES), "plan", str(config)])
