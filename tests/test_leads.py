import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leads"
TABLE = CASES / "small.paths.txt"
NETLIST = CASES / "small.spice"
LIMITS = CASES / "limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("leads", ROOT / "benches" / "leads.py")
leads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leads)


def run(*argv):
    try:
        leads.main(["--limits", str(LIMITS), *map(str, argv)])
    except SystemExit as error:
        return error.code
    return 0


def edited(tmp_path, variant, table=TABLE, netlist=NETLIST):
    output = tmp_path / f"{variant}.spice"
    status = run("netlist", table, netlist, variant, output)
    assert status == 0, status
    return {line.split()[0]: line.split()[1:] for line in output.read_text().splitlines()
            if line.strip() and not line.startswith("*")}


def write_table(tmp_path, lines):
    path = tmp_path / "paths.txt"
    path.write_text("# test table\n" + "".join(line + "\n" for line in lines))
    return path


# NETLIST EDIT

def test_moved_terminals_and_resistors(tmp_path):
    lines = edited(tmp_path, "typ")
    assert lines["X1"] == ["in", "lead_base_trunk", "cap_cmim", "l=20u", "w=20u"]
    assert lines["X2"] == ["lead_coll", "lead_base_a", "lead_emit_a", "gnd", "npn13g2", "nx=10"]
    assert lines["X3"] == ["lead_coll", "base", "emit", "gnd", "npn13g2", "nx=10"]
    assert lines["X4"] == ["lead_feed", "out", "gnd", "rppd", "l=0.5u", "w=10u", "b=0"]
    assert lines["X5"] == ["gnd", "gnd", "gnd", "gnd", "npn13g2", "nx=10"]
    assert lines["Cw0"] == ["base", "out", "4.12e-18"]
    assert lines["rlead_base_trunk"] == ["base", "lead_base_trunk", "0.6"]
    assert lines["rlead_base_a"] == ["base", "lead_base_a", "0.8"]
    assert lines["rlead_coll"] == ["out", "lead_coll", "0.4"]
    assert lines["rlead_feed"] == ["vdd", "lead_feed", "0.25"]


def test_resistors_before_ends(tmp_path):
    edited(tmp_path, "typ")
    text = (tmp_path / "typ.spice").read_text().splitlines()
    assert text[-1] == ".ends amp"
    assert [line.split()[0] for line in text[-6:-1]] == [
        "rlead_base_trunk", "rlead_base_a", "rlead_emit_a", "rlead_coll", "rlead_feed"]


def test_typical_and_highest_columns(tmp_path):
    typical = edited(tmp_path, "typ")
    highest = edited(tmp_path, "high")
    ohms = {name: (float(typical[name][2]), float(highest[name][2])) for name in typical if name.startswith("rlead_")}
    assert ohms == {"rlead_base_trunk": (0.6, 1.2), "rlead_base_a": (0.8, 1.4), "rlead_emit_a": (0.12, 0.2),
                    "rlead_coll": (0.4, 0.7), "rlead_feed": (0.25, 0.5)}


def test_chained_selector_follows_the_same_unit(tmp_path):
    lines = edited(tmp_path, "typ")
    assert lines["rlead_emit_a"] == ["emit", "lead_emit_a", "0.12"]
    assert lines["X2"][1:3] == ["lead_base_a", "lead_emit_a"]
    assert lines["X3"][2] == "emit"


def test_node_of_an_earlier_lead_can_move(tmp_path):
    table = write_table(tmp_path, [
        "lead coll_trunk npn13g2:[out],base,emit,gnd 2 0.4 0.6",
        "lead coll_b npn13g2:[lead_coll_trunk],base,emit,gnd 1 0.3 0.4",
        "lead coll_c npn13g2:[lead_coll_trunk],base,emit,gnd 1 0.3 0.4",
    ])
    lines = edited(tmp_path, "high", table)
    assert lines["X2"][0] == "lead_coll_b" and lines["X3"][0] == "lead_coll_c"
    assert lines["rlead_coll_trunk"] == ["out", "lead_coll_trunk", "0.6"]
    assert lines["rlead_coll_c"] == ["lead_coll_trunk", "lead_coll_c", "0.4"]


def test_path_table_of_the_core_reads():
    table = CASES / "lna_core.paths.txt"
    found = leads.read_table(table)
    written = [line.split()[1:] for line in table.read_text().splitlines() if line.startswith("lead ")]
    assert len(found) == len(written) == 22
    assert [[lead.path, lead.selector, str(lead.count)] for lead in found] == [words[:3] for words in written]
    assert (found[13].count, found[13].ohms) == (4, {"typ": 0.4, "high": 0.6})


# BAD INPUT

def test_count_above_the_matches_fails(tmp_path):
    table = write_table(tmp_path, ["lead coll npn13g2:[out],*,*,gnd 3 0.4 0.7"])
    assert "2 devices match npn13g2:[out],*,*,gnd, not 3" in run("netlist", table, NETLIST, "typ", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line, reason", [
    ("lead coll npn13g2:[out],*,*,gnd 2 0.4", "5 words"),
    ("lead coll npn13g2:[out],*,*,gnd 2 0.4 0.7 0.9", "7 words"),
    ("lead coll npn13g2:out,*,*,gnd 2 0.4 0.7", "brackets 0 terminals"),
    ("lead coll npn13g2:[out],[base],*,gnd 2 0.4 0.7", "brackets 2 terminals"),
    ("lead coll npn13g2:[*],*,*,gnd 2 0.4 0.7", "not a net"),
    ("lead coll npn13g2 2 0.4 0.7", "not MODEL:NET"),
    ("lead coll npn13g2:[out],*,*,gnd two 0.4 0.7", "count 'two'"),
    ("lead coll npn13g2:[out],*,*,gnd 0 0.4 0.7", "count '0'"),
    ("lead coll npn13g2:[out],*,*,gnd 2 0.4ohm 0.7", "not a number"),
    ("lead coll npn13g2:[out],*,*,gnd 2 -0.4 0.7", "not positive"),
    ("lead coll npn13g2:[out],*,*,gnd 2 0.7 0.4", "below the typical"),
    ("lead coll-q2 npn13g2:[out],*,*,gnd 2 0.4 0.7", "not a word"),
    ("leads coll npn13g2:[out],*,*,gnd 2 0.4 0.7", "unknown first word 'leads'"),
    ("via1 coll 9", "unknown first word 'via1'"),
])
def test_garbled_table_fails(tmp_path, line, reason):
    table = write_table(tmp_path, ["lead feed rppd:[vdd],out,gnd 1 0.25 0.5", line])
    status = run("netlist", table, NETLIST, "typ", tmp_path / "out.spice")
    assert status and reason in status and "paths.txt:3" in status


def test_table_without_a_lead_line_fails(tmp_path):
    table = write_table(tmp_path, ["path base_a Metal1 7.3 squares", "budget supply vdd_feed+vtank_feed 0.3 1.0 met", "density Metal1 31.2"])
    assert "no lead line" in run("netlist", table, NETLIST, "typ", tmp_path / "out.spice")


def test_path_given_twice_fails(tmp_path):
    table = write_table(tmp_path, ["lead feed rppd:[vdd],out,gnd 1 0.25 0.5"] * 2)
    assert "given twice" in run("netlist", table, NETLIST, "typ", tmp_path / "out.spice")


def test_missing_inputs_fail(tmp_path):
    assert "no path table" in run("netlist", tmp_path / "absent.txt", NETLIST, "typ", tmp_path / "out.spice")
    assert "no netlist" in run("netlist", TABLE, tmp_path / "absent.spice", "typ", tmp_path / "out.spice")


def test_netlist_without_ends_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text("".join(line for line in NETLIST.read_text().splitlines(True) if not line.startswith(".ends")))
    assert "not one flat .subckt" in run("netlist", TABLE, netlist, "typ", tmp_path / "out.spice")


# COLLECTOR

def write_runs(out, variant, benches, cells_of=None):
    """Logs and statuses of the case runs for a variant, with each run's cells.spice."""
    folder = out / variant
    (folder / "runs").mkdir(parents=True, exist_ok=True)
    assert run("netlist", TABLE, NETLIST, variant, folder / "lna_core.spice") == 0
    cells = "* The cells of bench\n* lna_core, extracted by the project\n" + (out / (cells_of or variant) / "lna_core.spice").read_text()
    for bench in benches:
        for suffix in ("log", "status"):
            shutil.copy(CASES / "runs" / f"tt.{bench}.{suffix}", folder / "runs" / f"tt.{bench}.{suffix}")
        run_folder = folder / "runs" / f"tt.{bench}" / "spec" / bench / "tt"
        run_folder.mkdir(parents=True)
        (run_folder / "cells.spice").write_text(cells)


def collect(out):
    output = out / "leads.txt"
    status = run("collect", TABLE, out, output)
    return status, output.read_text() if output.exists() else ""


def section(text, title):
    lines = text.split(f"\n{title}", 1)[1].split("\n\n", 1)[0].splitlines()
    return {line[0]: line[1:] for line in (re.split(r"\s{2,}", line) for line in lines[2:])}


def test_met_missed_and_failed_runs(tmp_path):
    write_runs(tmp_path, "typ", ["sp", "noise", "ramp"])
    write_runs(tmp_path, "high", ["sp"])
    status, text = collect(tmp_path)
    assert status and "3 runs gave no figures" in status
    assert text.startswith("# made by: make leads; figures from Magic's capacitance extraction of build/gds/lna_core.gds")

    typical = section(text, "TYPICAL VIA RESISTANCE")
    assert typical["s21"] == ["at least 11 dB", "18.581 met"]
    assert typical["s22 (stretch)"] == ["at most -10 dB", "-9.5 missed"]
    assert typical["nf"] == ["at most 4 dB", "4.2 missed"]
    assert typical["power"] == ["at most 12 mW", "failed"]
    assert typical["filter_drop"] == ["at most 60 mV", "failed"]
    assert "s21_mismatch" not in typical and "function" not in typical

    failed = section(text, "FAILED RUNS")
    assert failed["typ"][:2] == ["tt", "ramp"] and "short of 50 us" in failed["typ"][2]
    assert section(text, "HIGHEST VIA RESISTANCE")["nf"] == ["at most 4 dB", "failed"]
    assert "high  tt  noise  not run (no status file)" in re.sub(r" {2,}", "  ", text)


def test_resistances_listed_per_variant(tmp_path):
    write_runs(tmp_path, "typ", ["sp"])
    _, text = collect(tmp_path)
    table = section(text, "RESISTANCE OF EACH PATH")
    assert table["coll"] == ["npn13g2:[out],*,*,gnd", "2", "0.4", "0.7"]
    assert table["emit_a"] == ["npn13g2:*,lead_base_a,[emit],gnd", "1", "0.12", "0.2"]


def test_run_of_the_other_variant_fails(tmp_path):
    write_runs(tmp_path, "typ", ["sp"])
    write_runs(tmp_path, "high", ["sp"], cells_of="typ")
    _, text = collect(tmp_path)
    assert section(text, "TYPICAL VIA RESISTANCE")["s21"][1] == "18.581 met"
    assert section(text, "HIGHEST VIA RESISTANCE")["s21"][1] == "failed"
    assert "does not hold the lead resistors" in text


@pytest.mark.parametrize("bench, status, reason", [
    ("noise", "0", "exited 0 with nf missed"),
    ("sp", "1", "exited 1 with every binding row met"),
    ("sp", "2", "exited 2: sp tt: s21_min_db"),
])
def test_status_against_verdicts(tmp_path, bench, status, reason):
    write_runs(tmp_path, "typ", [bench])
    (tmp_path / "typ" / "runs" / f"tt.{bench}.status").write_text(status + "\n")
    _, text = collect(tmp_path)
    assert reason in text


def test_netlist_of_the_other_column_fails(tmp_path):
    write_runs(tmp_path, "typ", ["sp"])
    write_runs(tmp_path, "high", ["sp"])
    shutil.copy(tmp_path / "typ" / "lna_core.spice", tmp_path / "high" / "lna_core.spice")
    _, text = collect(tmp_path)
    assert section(text, "HIGHEST VIA RESISTANCE")["s21"][1] == "failed"
    assert "rlead_base_trunk is not 1.2 ohm as the path table says" in text


def test_resistor_ends_in_either_order(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(NETLIST.read_text().replace("X4 vdd out gnd rppd", "X4 out vdd gnd rppd"))
    lines = edited(tmp_path, "typ", netlist=netlist)
    assert lines["X4"] == ["out", "lead_feed", "gnd", "rppd", "l=0.5u", "w=10u", "b=0"]
    assert lines["rlead_feed"] == ["vdd", "lead_feed", "0.25"]


def test_capacitor_plates_keep_their_order(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(NETLIST.read_text().replace("X1 in base cap_cmim", "X1 base in cap_cmim"))
    assert "0 devices match cap_cmim" in run("netlist", TABLE, netlist, "typ", tmp_path / "out.spice")
