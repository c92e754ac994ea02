import importlib.util
import re
import sys

import numpy as np

from bench_post import write_table
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("supply_current", ROOT / "benches" / "supply_current.py")
supply_current = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_current)

LIMITS = CASES / "coil_tolerance" / "limits.toml"
EXTRACTED = "* The cells of bench ramp\n* lna_core, extracted by Magic\n"


def write_run(folder, corner, power_mw, supply_a, status="0", cells=EXTRACTED):
    folder.mkdir(exist_ok=True)
    (folder / f"{corner}.log").write_text(
        f"ramp {corner}: vce_peak_v=0.83, settle_us=0.0005, power_mw={power_mw}, filter_drop_mv=21.6\n"
        f"Not a sign-off. Configured netlists; runs in {corner}/spec\n")
    (folder / f"{corner}.status").write_text(status + "\n")
    run = folder / corner / "spec" / "ramp" / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(cells)
    time = np.linspace(0, 50e-6, 501)
    columns = [time] + [np.full_like(time, supply_a if name == "supply" else 1.0) for name in supply_current.post_ramp.VECTORS[1:]]
    write_table(run / "ramp_with.dat", supply_current.post_ramp.VECTORS, columns)


def collect(folder, *corners):
    output = folder / "record.txt"
    try:
        supply_current.main(["--limits", str(LIMITS), str(folder), str(output), *corners])
        status = 0
    except SystemExit as error:
        status = error.code
    return status, output.read_text() if output.exists() else ""


def table(text, title):
    lines = text.split(f"\n{title}\n", 1)[1].split("\n\n", 1)[0].splitlines()
    return {fields[0]: fields[1:] for fields in (re.split(r"\s{2,}", line) for line in lines[1:])}


def test_current_is_power_over_the_supply(tmp_path):
    write_run(tmp_path, "tt", 7.8, 5.2e-3)
    write_run(tmp_path, "slow_hot", 6.75, 5.0e-3)
    status, text = collect(tmp_path, "tt", "slow_hot")
    assert status == 0
    assert text.startswith("# made by: make supply-current")
    rows = table(text, "SUPPLY CURRENT")
    assert rows["tt"] == ["1.5", "27", "7.8000", "5.2000", "5.2000"]
    assert rows["slow_hot"] == ["1.35", "85", "6.7500", "5.0000", "5.0000"]
    assert "FAILED RUNS\nnone" in text


def test_current_against_the_meter_fails(tmp_path):
    write_run(tmp_path, "tt", 7.8, 10.4e-3)
    status, text = collect(tmp_path, "tt")
    assert status and "1 runs gave no figures" in status
    assert table(text, "SUPPLY CURRENT")["tt"][2:] == ["failed", "failed", "failed"]
    assert "is 5.2 mA, and the supply carries 10.4 mA" in text


def test_failed_and_missing_runs_are_listed(tmp_path):
    write_run(tmp_path, "tt", 7.8, 5.2e-3, status="2")
    status, text = collect(tmp_path, "tt", "slow_hot")
    assert status and "2 runs gave no figures" in status
    failed = table(text, "FAILED RUNS")
    assert failed["tt"][0].startswith("signoff sim exited 2: ramp tt:")
    assert failed["slow_hot"] == ["not run (no status file)"]


def test_garbled_log_and_schematic_fail(tmp_path):
    write_run(tmp_path, "tt", "seven", 5.2e-3)
    write_run(tmp_path, "slow_hot", 6.75, 5.0e-3, cells="* The cells of bench ramp\n* lna_core\n")
    _, text = collect(tmp_path, "tt", "slow_hot")
    failed = table(text, "FAILED RUNS")
    assert "power_mw is not a number" in failed["tt"][0]
    assert "simulated the schematic" in failed["slow_hot"][0]


def test_unknown_corner_fails(tmp_path):
    status, text = collect(tmp_path, "fast_cold")
    assert "no corner fast_cold" in status and text == ""
