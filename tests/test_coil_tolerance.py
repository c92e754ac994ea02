import importlib.util
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "coil_tolerance"
LIMITS = CASES / "limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("coil_tolerance", ROOT / "benches" / "coil_tolerance.py")
coil_tolerance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coil_tolerance)

LIMIT = {"s21": ("min", 11), "s22": ("max", -10), "nf": ("max", 4), "nf_typical": ("max", 3)}
STRETCH = {"s22", "nf_typical"}


def run(*argv):
    try:
        coil_tolerance.main(["--limits", str(LIMITS), "--source", str(CASES), *map(str, argv)])
    except SystemExit as error:
        return error.code
    return 0


def coil_words(path):
    lines = [line.split(";")[0].split() for line in Path(path).read_text().splitlines() if line.startswith("x")]
    return {words[0]: words[1:] for words in lines}


# FIGURES OF THE CASE RUNS
# S21 at slow_hot falls 10 dB for each unit of Ld's relative change and 5 dB for Lg's, so
# every combination meets it up to 20 % and lg-30_le+30_ld+30 gives 10.75 dB at 30 %.

def figures(variant, corner, sign=1):
    change = {coil: variant.scale(coil) - 1 for coil in coil_tolerance.COILS}
    loss = {coil: 8 / variant.qualities.get(coil, 8) - 1 for coil in coil_tolerance.COILS}
    if corner == "tt":
        s21 = 18 + sign * (-10 * change["lg"] - 5 * change["le"] + 2 * change["ld"])
    else:
        s21 = 16 + 5 * change["lg"] - 2.5 * change["le"] - 10 * change["ld"]
    s21 -= 2 * loss["ld"]
    return {
        "sp": {"s21_min_db": s21, "s22_max_db": -11 + 20 * change["ld"]},
        "noise": {"nf_max_db": 2 + change["lg"] + 0.5 * loss["lg"], "nf_max_ghz": 5.3},
    }


def verdict(name, value):
    kind, limit = LIMIT[name]
    return "met" if (value >= limit if kind == "min" else value <= limit) else "missed"


# signoff's verdicts as its logs print them, labelled by reading each figure against LIMIT
def write_run(out, variant, corner, bench, values, source=CASES):
    folder = out / variant.name
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    if not (folder / "circuits").is_dir():
        shutil.copytree(source, folder / "circuits")
        assert run("edit", variant.name, folder / "circuits") == 0
    rows = {"sp": ["s21", "s22"], "noise": ["nf"] + (["nf_typical"] if corner == "tt" else [])}[bench]
    figure = {"s21": "s21_min_db", "s22": "s22_max_db", "nf": "nf_max_db", "nf_typical": "nf_max_db"}
    said = [(row, verdict(row, values[figure[row]])) for row in rows]
    text = f"{bench} {corner}: " + ", ".join(f"{name}={value:.5g}" for name, value in values.items()) + "\n"
    text += "".join(f"row {row}, {word}: {values[figure[row]]:.5g} (limit) at {corner}\n" for row, word in said)
    text += f"Not a sign-off. Configured netlists; runs in runs/{corner}.{bench}/spec\n"
    (runs / f"{corner}.{bench}.log").write_text(text)
    missed = any(word == "missed" and row not in STRETCH for row, word in said)
    (runs / f"{corner}.{bench}.status").write_text("1\n" if missed else "0\n")

    deck = runs / f"{corner}.{bench}" / "spec" / bench / corner
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text(f"* The cells of bench {bench}\n* lna_core, extracted by Magic\n")
    model = (folder / "circuits" / "coil_q8.spice").resolve()
    (deck / "run.sp").write_text(f'* run at {corner}\n.include "{model}"\n.include cells.spice\n'
                                 + (folder / "circuits" / "coils.spice").read_text())


def write_all(out, sign=1, skip=()):
    for variant in coil_tolerance.variants():
        for corner in coil_tolerance.CORNERS:
            for bench in coil_tolerance.BENCHES:
                if (variant.name, corner, bench) not in skip:
                    write_run(out, variant, corner, bench, figures(variant, corner, sign)[bench])


def collect(out):
    output = out / "record.txt"
    status = run("collect", out, output)
    return status, output.read_text() if output.exists() else ""


def section(text, title):
    lines = text.split(f"\n{title}", 1)[1].split("\n\n", 1)[0].splitlines()
    return [re.split(r"\s{2,}", line) for line in lines[2:]]


def worst(text):
    return {(line[0], line[1], line[2]): line[3:] for line in section(text, "WORST COMBINATION")}


# VARIANTS AND COIL FILES

def test_variants():
    names = [variant.name for variant in coil_tolerance.variants()]
    assert len(names) == len(set(names)) == 1 + 6 + 8 + 8 * len(coil_tolerance.STEPS)
    assert names[:3] == ["nominal", "lg+10", "lg-10"]
    assert "lg-20_le+20_ld-20" in names and "all_q6" in names and "ld_q10" in names
    variant = coil_tolerance.variant_named("lg-20_le+20_ld-20")
    assert (variant.scale("lg"), variant.scale("le"), variant.scale("ld")) == pytest.approx((0.8, 1.2, 0.8))


def test_edit_scales_each_coil(tmp_path):
    assert run("edit", "lg+10_le-10_ld+10", tmp_path) == 0
    words = coil_words(tmp_path / "coils.spice")
    assert words["xlg"] == ["rfin", "rfcore", "coil_q8", "l=1.54n"]
    assert words["xle"] == ["emit", "gnd", "coil_q8", "l=0.225n"]
    assert words["xld"] == ["vtank", "coll", "coil_q8", "l=2.2n"]
    assert not (tmp_path / "coil_q8.spice").exists()


def test_edit_sets_one_quality(tmp_path):
    assert run("edit", "ld_q6", tmp_path) == 0
    words = coil_words(tmp_path / "coils.spice")
    assert words["xld"] == ["vtank", "coll", "coil_q8", "l=2n", "q=6"]
    assert words["xlg"][-1] == "l=1.4n" and len(words["xlg"]) == 4
    model = (tmp_path / "coil_q8.spice").read_text()
    assert ".subckt coil_q8 a b l=1n q=8" in model
    assert "{2*3.14159265*5.2e9*l/q}" in model
    assert coil_tolerance.model_quality(tmp_path / "coil_q8.spice") == (8, True)
    assert coil_tolerance.model_quality(CASES / "coil_q8.spice") == (8, False)


@pytest.mark.parametrize("text, value", [("1.4n", 1.4e-9), ("0.25nH", 0.25e-9), ("2meg", 2e6), ("1e-9", 1e-9), ("6", 6)])
def test_spice_numbers(text, value):
    assert coil_tolerance.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["n", "1.4x", "-2n", "0"])
def test_garbled_numbers_fail(text):
    with pytest.raises(coil_tolerance.errors.InputError):
        coil_tolerance.spice_number(text)


@pytest.mark.parametrize("old, new, reason", [
    ("xle emit", "xlx emit", "no instance xle"),
    ("l=0.25n", "l=abc", "not a SPICE number"),
    ("l=0.25n", "w=0.25n", "has no l="),
    ("coil_q8 l=2n", "coil_q6 l=2n", "is not a coil_q8"),
])
def test_garbled_coils_fail(tmp_path, old, new, reason):
    source = tmp_path / "source"
    shutil.copytree(CASES, source)
    path = source / "coils.spice"
    path.write_text(path.read_text().replace(old, new))
    try:
        coil_tolerance.main(["--source", str(source), "edit", "lg+10", str(tmp_path / "out")])
        status = 0
    except SystemExit as error:
        status = error.code
    assert status and reason in status


@pytest.mark.parametrize("old, new, reason", [
    ("l/8}", "l*8}", "0 series resistors"),
    ("r1 c b", "r2 c d {2*l/8}\nr1 c b", "2 series resistors"),
    (".subckt coil_q8", ".subckt coil_q9", "0 lines .subckt coil_q8"),
])
def test_garbled_model_fails(tmp_path, old, new, reason):
    path = tmp_path / "coil_q8.spice"
    path.write_text((CASES / "coil_q8.spice").read_text().replace(old, new))
    with pytest.raises(coil_tolerance.errors.InputError, match=reason):
        coil_tolerance.model_quality(path)


def test_unknown_variant_fails(tmp_path):
    assert "no variant 'lg+15'" in run("edit", "lg+15", tmp_path)


# COLLECTOR

def test_figures_and_verdicts(tmp_path):
    write_all(tmp_path)
    status, text = collect(tmp_path)
    assert status == 0, status
    assert text.startswith("# made by: make coil-tolerance")
    tt = {line[0]: line[1:] for line in section(text, "FIGURES AT TT")}
    assert tt["limit"] == [">= 11 dB", "<= -10 dB", "<= 4 dB", "<= 3 dB"]
    assert tt["nominal"] == ["18 met", "-11 met", "2 met", "2 met"]
    assert tt["ld+10"] == ["18.2 met", "-9 missed", "2 met", "2 met"]
    assert tt["lg_q6"][2] == "2.1667 met"
    slow = {line[0]: line[1:] for line in section(text, "FIGURES AT SLOW_HOT")}
    assert len(slow["nominal"]) == 3
    assert slow["lg-30_le+30_ld+30"][0] == "10.75 missed"
    coils = {line[0]: line[1:] for line in section(text, "COILS OF EACH VARIANT")}
    assert coils["lg-20_le+20_ld-20"] == ["1.12", "0.3", "1.6", "8", "8", "8"]
    assert coils["all_q10"] == ["1.4", "0.25", "2", "10", "10", "10"]


@pytest.mark.parametrize("sign, combination", [(1, "lg+{0}_le+{0}_ld-{0}"), (-1, "lg-{0}_le-{0}_ld+{0}")])
def test_worst_combination_in_both_orders(tmp_path, sign, combination):
    write_all(tmp_path, sign)
    _, text = collect(tmp_path)
    table = worst(text)
    name, value, prediction, agree = table[("s21", "tt", "+-10 %")][1:]
    assert name == prediction == combination.format(10) and agree == "yes"
    assert value == "16.3 met"
    assert table[("s21", "slow_hot", "+-30 %")][1:3] == ["lg-30_le+30_ld+30", "10.75 missed"]
    assert table[("nf", "tt", "+-20 %")][1][:6] == "lg+20_"


def test_tolerance_stops_at_the_first_missed_step(tmp_path):
    write_all(tmp_path)
    _, text = collect(tmp_path)
    result = dict((line[0], line[1]) for line in section(text, "BINDING ROWS"))
    assert result["every combination at +-20 %"] == "every binding row met"
    assert result["every combination at +-30 %"].startswith("missed: s21 at slow_hot (lg-30_le+30_ld+30)")
    assert "nf" not in result["every combination at +-30 %"]
    assert result["each coil alone at +-10 %"] == "every binding row met"
    assert "largest step with every binding row met at every combination: +-20 %" in text


def test_stretch_rows_do_not_count(tmp_path):
    write_all(tmp_path)
    _, text = collect(tmp_path)
    result = dict((line[0], line[1]) for line in section(text, "BINDING ROWS"))
    assert result["nominal coils"] == "every binding row met"
    assert "s22" not in text.split("BINDING ROWS", 1)[1]


# FAILED RUNS

def failed(text):
    return {(line[0], line[1], line[2]): line[3] for line in section(text, "FAILED RUNS")}


def test_missing_run_is_listed_and_its_step_incomplete(tmp_path):
    write_all(tmp_path, skip={("lg+10_le-10_ld+10", "slow_hot", "noise")})
    status, text = collect(tmp_path)
    assert status and "1 runs gave no figures" in status
    assert failed(text) == {("lg+10_le-10_ld+10", "slow_hot", "noise"): "not run (no status file)"}
    result = dict((line[0], line[1]) for line in section(text, "BINDING ROWS"))
    assert result["every combination at +-10 %"] == "incomplete, a run failed"
    assert "largest step with every binding row met at every combination: none" in text
    slow = {line[0]: line[1:] for line in section(text, "FIGURES AT SLOW_HOT")}
    assert slow["lg+10_le-10_ld+10"][2] == "failed"
    assert worst(text)[("nf", "slow_hot", "+-10 %")][1] == "failed"


@pytest.mark.parametrize("edit, reason", [
    (lambda run: (run / "tt.sp.status").write_text("2\n"), "signoff sim exited 2"),
    (lambda run: (run / "tt.sp.status").write_text("1\n"), "exited 1 with every binding row met"),
    (lambda run: (run / "tt.sp.log").write_text("sp tt: the post of bench sp exited with 1: crash\n"),
     "sp tt: the post of bench sp exited with 1: crash"),
    (lambda run: (run / "tt.sp.log").write_text(
        "sp tt: s21_min_db=18.4\nrow s21, met: 18.4\nrow s22, met: -11\nNot a sign-off. Configured netlists; runs in x\n"), "printed no sp.s22_max_db"),
    (lambda run: (run / "tt.sp" / "spec" / "sp" / "tt" / "cells.spice").write_text("* lna_core\n"), "schematic"),
    (lambda run: (run / "tt.sp" / "spec" / "sp" / "tt" / "run.sp").unlink(), "no deck"),
])
def test_garbled_run_fails(tmp_path, edit, reason):
    write_all(tmp_path)
    edit(tmp_path / "lg+10" / "runs")
    status, text = collect(tmp_path)
    assert status
    assert reason in failed(text)[("lg+10", "tt", "sp")]


def test_run_of_other_coils_fails(tmp_path):
    write_all(tmp_path)
    deck = tmp_path / "lg+10" / "runs" / "tt.sp" / "spec" / "sp" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("l=1.54n", "l=1.4n"))
    _, text = collect(tmp_path)
    assert "Lg is 1.4 nH with Q 8, not 1.54 nH with Q 8" in failed(text)[("lg+10", "tt", "sp")]


def test_run_with_another_model_fails(tmp_path):
    write_all(tmp_path)
    deck = tmp_path / "lg_q6" / "runs" / "tt.noise" / "spec" / "noise" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("/lg_q6/", "/nominal/"))
    _, text = collect(tmp_path)
    assert "not " + str((tmp_path / "lg_q6" / "circuits" / "coil_q8.spice").resolve()) in failed(text)[("lg_q6", "tt", "noise")]


def test_quality_without_its_parameter_fails(tmp_path):
    write_all(tmp_path)
    shutil.copy(CASES / "coil_q8.spice", tmp_path / "all_q6" / "circuits" / "coil_q8.spice")
    _, text = collect(tmp_path)
    assert "Q 8, not the project's 8 as a parameter" in failed(text)[("all_q6", "slow_hot", "sp")]


def test_missing_limits_fail(tmp_path):
    assert "no such configuration" in run("--limits", tmp_path / "absent.toml", "plan")
