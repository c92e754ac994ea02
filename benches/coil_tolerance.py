import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import crossings
import leads
import post_tone_sweep
from ovafront import errors

COILS = {"lg": "Lg", "le": "Le", "ld": "Ld"}
CORNERS = ("tt", "slow_hot")
BENCHES = ("sp", "noise")
SINGLE_STEP = 10
STEPS = (10, 20, 30, 40)  # percent, every sign combination at each
QUALITIES = (6, 10)
COMMAND = "make coil-tolerance"
LIMITS = "signoff/lna.limits.toml"
GDS = "build/gds/lna_core.gds"
COILS_FILE = "coils.spice"
MODEL_FILE = "coil_q8.spice"
SUBCKT = "lna_coils"
MODEL = "coil_q8"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?h?", re.IGNORECASE)
QUALITY = re.compile(r"(\*\s*l\s*/\s*)(\d+(?:\.\d*)?)(\s*\})")
PARAMETER = re.compile(r"\*\s*l\s*/\s*q\s*\}", re.IGNORECASE)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


# VARIANTS

@dataclass(frozen=True)
class Variant:
    name: str
    kind: str  # nominal, single, quality or combination
    step: int = 0  # percent, for single and combination
    scales: dict = field(default_factory=dict)  # coil: factor on its inductance
    qualities: dict = field(default_factory=dict)  # coil: Q at 5.2 GHz

    def scale(self, coil):
        return self.scales.get(coil, 1.0)


def signed(coil, sign, step):
    return f"{coil}{'+' if sign > 0 else '-'}{step}"


def variants():
    found = [Variant("nominal", "nominal")]
    for coil in COILS:
        for sign in (1, -1):
            found.append(Variant(signed(coil, sign, SINGLE_STEP), "single", SINGLE_STEP, {coil: 1 + sign * SINGLE_STEP / 100}))
    for quality in QUALITIES:
        for coil in COILS:
            found.append(Variant(f"{coil}_q{quality}", "quality", qualities={coil: quality}))
        found.append(Variant(f"all_q{quality}", "quality", qualities={coil: quality for coil in COILS}))
    for step in STEPS:
        for signs in itertools.product((1, -1), repeat=len(COILS)):
            name = "_".join(signed(coil, sign, step) for coil, sign in zip(COILS, signs))
            found.append(Variant(name, "combination", step, {coil: 1 + sign * step / 100 for coil, sign in zip(COILS, signs)}))
    return found


def variant_named(name):
    for variant in variants():
        if variant.name == name:
            return variant
    raise errors.InputError(f"no variant {name!r}")


def combinations(step):
    return [variant for variant in variants() if variant.kind == "combination" and variant.step == step]


# COIL NETLISTS

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise errors.InputError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise errors.InputError(f"{text!r} is not a positive value")
    return value


def coil_lines(path):
    """The line index, words and inductance of each coil instance in the lna_coils subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no coil netlist")
    lines = path.read_text(errors="replace").splitlines()
    found, inside = {}, False
    for index, line in enumerate(lines):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == SUBCKT
        elif head == ".ends":
            inside = False
        elif inside and head[1:] in COILS:
            coil = head[1:]
            if coil in found:
                raise errors.InputError(f"{path}:{index + 1}: coil {head} given twice")
            if MODEL not in [word.lower() for word in words]:
                raise errors.InputError(f"{path}:{index + 1}: {head} is not a {MODEL}")
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "l" not in values:
                raise errors.InputError(f"{path}:{index + 1}: {head} has no l=")
            try:
                inductance = spice_number(values["l"])
                quality = spice_number(values["q"]) if "q" in values else None
            except errors.InputError as error:
                raise errors.InputError(f"{path}:{index + 1}: {error}") from None
            found[coil] = (index, words, inductance, quality)
    missing = [coil for coil in COILS if coil not in found]
    if missing:
        raise errors.InputError(f"{path}: no instance x{', x'.join(missing)} in .subckt {SUBCKT}")
    return lines, found


def model_quality(path):
    """The Q that coil_q8 sets through its series resistor of 2 pi f L / Q, and whether it is a parameter."""
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no coil model")
    lines = path.read_text(errors="replace").splitlines()
    heads = [line.split() for line in lines if line.lower().split()[:2] == [".subckt", MODEL]]
    if len(heads) != 1:
        raise errors.InputError(f"{path}: {len(heads)} lines .subckt {MODEL}, not one")
    fixed = [match for line in lines for match in QUALITY.findall(line)]
    varied = [line for line in lines if PARAMETER.search(line)]
    if len(fixed) + len(varied) != 1:
        raise errors.InputError(f"{path}: {len(fixed) + len(varied)} series resistors of the form {{... * l / Q}}, not one")
    if fixed:
        return float(fixed[0][1]), False
    defaults = [word.split("=", 1)[1] for word in heads[0] if word.lower().startswith("q=")]
    if len(defaults) != 1:
        raise errors.InputError(f"{path}: {MODEL} divides by q but gives it no default")
    return spice_number(defaults[0]), True


def quality_model(path):
    """coil_q8's text with its Q as a parameter q whose default is the model's own."""
    quality, varied = model_quality(path)
    if varied:
        return Path(path).read_text(errors="replace")
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.lower().split()[:2] == [".subckt", MODEL]:
            lines[index] = line.rstrip() + f" q={quality:g}"
        lines[index] = QUALITY.sub(r"\1q\3", lines[index])
    return "\n".join(lines) + "\n"


def edit(variant, source, destination):
    """Write the variant's coils.spice, and coil_q8.spice with a Q parameter where it needs one."""
    lines, found = coil_lines(Path(source) / COILS_FILE)
    for coil, (index, words, inductance, _) in found.items():
        if variant.scale(coil) == 1.0 and coil not in variant.qualities:
            continue
        words = [word for word in words if not word.lower().startswith(("l=", "q="))]
        words.append("l=%.6gn" % (inductance * variant.scale(coil) * 1e9))
        if coil in variant.qualities:
            words.append("q=%g" % variant.qualities[coil])
        lines[index] = " ".join(words)
    destination = Path(destination)
    destination.mkdir(parents=True, exist_ok=True)
    header = f"* {variant.name}: written by benches/coil_tolerance.py from {Path(source) / COILS_FILE}"
    (destination / COILS_FILE).write_text("\n".join([header] + lines) + "\n")
    if variant.qualities:
        (destination / MODEL_FILE).write_text(quality_model(Path(source) / MODEL_FILE))


def expected_coils(source, variant):
    """Each coil's inductance (H) and Q for a variant, from the project's own coil files."""
    _, found = coil_lines(Path(source) / COILS_FILE)
    quality, _ = model_quality(Path(source) / MODEL_FILE)
    expected = {}
    for coil, (_, _, inductance, own) in found.items():
        if own is not None:
            raise errors.InputError(f"{Path(source) / COILS_FILE}: x{coil} sets q= itself")
        expected[coil] = (inductance * variant.scale(coil), variant.qualities.get(coil, quality))
    return expected, quality


def check_coils(path, expected, quality):
    """Fails unless the coils in a netlist are the expected inductances and Qs."""
    _, found = coil_lines(path)
    for coil, (inductance, wanted) in expected.items():
        _, _, value, own = found[coil]
        own = quality if own is None else own
        if not math.isclose(value, inductance, rel_tol=1e-5) or not math.isclose(own, wanted, rel_tol=1e-9):
            raise errors.InputError(f"{path}: {COILS[coil]} is {value * 1e9:.6g} nH with Q {own:g},"
                                    f" not {inductance * 1e9:.6g} nH with Q {wanted:g}")


def model_include(path, folder):
    """Fails unless the run included the variant's own coil model."""
    includes = [INCLUDE.match(line.strip()) for line in Path(path).read_text(errors="replace").splitlines()]
    models = [match.group(1) for match in includes if match and match.group(1).endswith("/" + MODEL_FILE)]
    own = (Path(folder).resolve() / "circuits" / MODEL_FILE)
    if len(models) != 1 or Path(models[0]).resolve() != own:
        raise errors.InputError(f"{path}: includes {', '.join(models) or 'no coil model'}, not {own}")
    return own


# RUNS

def read_limits(path):
    limits = crossings.read_toml(path)
    names = [corner["name"] for corner in limits.get("corner", [])]
    missing = [corner for corner in CORNERS if corner not in names]
    if missing:
        raise errors.InputError(f"{path}: no corner {', '.join(missing)}")
    rows = [row for row in limits.get("spec", [])
            if row["figure"].split(".")[0] in BENCHES and "samples" not in row]
    if not any(not row.get("stretch") for row in rows):
        raise errors.InputError(f"{path}: no binding row on the {' and '.join(BENCHES)} benches")
    return rows


def read_run(folder, variant, corner, bench, rows, source):
    """Figures and signoff's verdicts of one run, or InputError with the reason it gave none."""
    runs = Path(folder) / "runs"
    name = f"{corner}.{bench}"
    figures, verdicts, mine = leads.judged(runs, name, bench, corner, rows)

    # The run must have simulated the extracted core with this variant's coils.
    run = runs / name / "spec" / bench / corner
    if post_tone_sweep.netlist(run) != "extraction":
        raise errors.InputError(f"{run}: simulated the schematic, not the extracted core")
    deck = run / "run.sp"
    if not deck.is_file():
        raise errors.InputError(f"{deck}: no deck")
    expected, quality = expected_coils(source, variant)
    check_coils(deck, expected, quality)
    model = model_include(deck, folder)
    default, varied = model_quality(model)
    if default != quality or (variant.qualities and not varied):
        raise errors.InputError(f"{model}: Q {default:g}{' as a parameter' if varied else ''},"
                                f" not the project's {quality:g}{' as a parameter' if variant.qualities else ''}")
    return {row["name"]: (figures[row["figure"].split(".")[1]], verdicts[row["name"]]) for row in mine}


def gather(out, rows, source):
    results, failures = {}, []
    for variant in variants():
        folder = Path(out) / variant.name
        for corner in CORNERS:
            for bench in BENCHES:
                try:
                    results[(variant.name, corner, bench)] = read_run(folder, variant, corner, bench, rows, source)
                except errors.InputError as error:
                    failures.append((variant.name, corner, bench, str(error)))
                except Exception as error:
                    failures.append((variant.name, corner, bench, f"{type(error).__name__}: {error}"))
    return results, failures


# WORST COMBINATION

def margin(row, value):
    return value - row["min"] if "min" in row else row["max"] - value


def figure(results, variant, corner, row):
    """(value, verdict) of a row for a variant at a corner, or None where its run failed."""
    found = results.get((variant, corner, row["figure"].split(".")[0]))
    return None if found is None else found[row["name"]]


def predicted(results, corner, row, step):
    """The combination whose every coil sits on the side that lowered the row's margin when
    that coil alone moved by the single step; a coil that moved nothing shows +-."""
    signs = []
    for coil in COILS:
        up = figure(results, signed(coil, 1, SINGLE_STEP), corner, row)
        down = figure(results, signed(coil, -1, SINGLE_STEP), corner, row)
        if up is None or down is None:
            return None
        up, down = margin(row, up[0]), margin(row, down[0])
        signs.append(f"{coil}{'-' if down < up else '+' if up < down else '+-'}{step}")
    return "_".join(signs)


def agrees(name, prediction):
    pattern = re.escape(prediction).replace(r"\+\-", "[+-]")
    return re.fullmatch(pattern, name) is not None


def worst_combination(results, corner, row, step):
    """The combination of the step with the least margin, or None if a run of the step failed."""
    found = []
    for variant in combinations(step):
        value = figure(results, variant.name, corner, row)
        if value is None:
            return None
        found.append((margin(row, value[0]), variant.name, value))
    return min(found, key=lambda item: item[0])


# RECORD

def cell(results, variant, corner, row):
    if not leads.held(row, corner):
        return "-"
    value = figure(results, variant, corner, row)
    return "failed" if value is None else "%.5g %s" % value


def limit_cell(row):
    return crossings.limit_text(row).replace("at least ", ">= ").replace("at most ", "<= ")


def missed_rows(results, names, corners, rows):
    """Binding rows missed, as 'row at corner (variant)', and whether every run was read."""
    missed, complete = [], True
    for name in names:
        for corner in corners:
            for row in rows:
                if row.get("stretch") or not leads.held(row, corner):
                    continue
                value = figure(results, name, corner, row)
                if value is None:
                    complete = False
                elif value[1] != "met":
                    missed.append(f"{row['name']} at {corner} ({name})")
    return missed, complete


def tolerance(results, rows):
    groups = [("nominal coils", ["nominal"])]
    groups.append((f"each coil alone at +-{SINGLE_STEP} %", [v.name for v in variants() if v.kind == "single"]))
    groups.append((f"each coil alone at Q {' and '.join(map(str, QUALITIES))}",
                   [v.name for v in variants() if v.kind == "quality" and len(v.qualities) == 1]))
    groups.append((f"all three at Q {' and '.join(map(str, QUALITIES))}",
                   [v.name for v in variants() if v.kind == "quality" and len(v.qualities) > 1]))
    groups += [(f"every combination at +-{step} %", [v.name for v in combinations(step)]) for step in STEPS]
    lines, held_steps = [], []
    for title, names in groups:
        missed, complete = missed_rows(results, names, CORNERS, rows)
        verdict = "incomplete, a run failed" if not complete else "every binding row met" if not missed else "missed: " + ", ".join(missed)
        lines.append([title, verdict])
        if title.startswith("every combination"):
            held_steps.append(complete and not missed)
    largest = 0
    for step, met in zip(STEPS, held_steps):
        if not met:
            break
        largest = step
    return lines, largest


def record(limits, out, source, rows, results, failures):
    binding = [row for row in rows if not row.get("stretch")]
    lines = [
        f"# made by: {COMMAND}; figures from Magic's capacitance extraction of {GDS}"
        f" with the three coils of {source}/{COILS_FILE} at each variant's inductance and Q",
        f"# generated by benches/coil_tolerance.py from the logs of signoff sim signoff/lna.toml BENCH --corner CORNER"
        f" --samples 0 -j 1 ({' and '.join(BENCHES)} at {' and '.join(CORNERS)}), each variant in a copy of the project"
        f" under {out}/VARIANT whose circuits/{COILS_FILE} holds the variant's coils",
        f"# limits from {limits}, met or missed as signoff sim printed them;"
        " a row held at fewer corners shows - at the others",
        f"# Q is the coil's at 5.2 GHz: {MODEL} puts 2 pi 5.2 GHz L / Q in series with L, and a variant"
        f" that changes Q passes q to a copy of {MODEL} that takes it as a parameter",
        "",
        "COILS OF EACH VARIANT",
    ]
    _, nominal = expected_coils(source, Variant("nominal", "nominal"))
    table = []
    for variant in variants():
        expected, _ = expected_coils(source, variant)
        table.append([variant.name] + ["%.4g" % (expected[coil][0] * 1e9) for coil in COILS]
                     + ["%g" % expected[coil][1] for coil in COILS])
    lines += crossings.table(["variant"] + [f"{COILS[coil]} (nH)" for coil in COILS]
                             + [f"Q of {COILS[coil]}" for coil in COILS], table)

    for corner in CORNERS:
        shown = [row for row in rows if leads.held(row, corner)]
        lines += ["", f"FIGURES AT {corner.upper()}"]
        lines += crossings.table(
            ["variant"] + [crossings.row_label(row) for row in shown],
            [["limit"] + [limit_cell(row) for row in shown]]
            + [[variant.name] + [cell(results, variant.name, corner, row) for row in shown] for variant in variants()])

    lines += ["", "WORST COMBINATION OF EACH STEP (least margin of the eight; predicted from the coils alone at"
              f" +-{SINGLE_STEP} %)"]
    table = []
    for row in binding:
        for corner in CORNERS:
            if not leads.held(row, corner):
                continue
            nominal_value = figure(results, "nominal", corner, row)
            for step in STEPS:
                worst = worst_combination(results, corner, row, step)
                prediction = predicted(results, corner, row, step)
                if worst is None:
                    table.append([row["name"], corner, f"+-{step} %", "-", "failed", "-", prediction or "failed", "-"])
                    continue
                _, name, value = worst
                table.append([row["name"], corner, f"+-{step} %",
                              "-" if nominal_value is None else "%.5g" % nominal_value[0], name, "%.5g %s" % value,
                              prediction or "failed", "-" if prediction is None else "yes" if agrees(name, prediction) else "no"])
    lines += crossings.table(["row", "corner", "step", "nominal", "worst combination", "figure", "predicted", "agrees"], table)

    groups, largest = tolerance(results, rows)
    lines += ["", f"BINDING ROWS AT {' AND '.join(corner.upper() for corner in CORNERS)}"]
    lines += crossings.table(["coils", "result"], groups)
    lines += ["", f"largest step with every binding row met at every combination: "
              + (f"+-{largest} %" if largest else "none of " + ", ".join(f"+-{step} %" for step in STEPS))]

    lines += ["", "FAILED RUNS"]
    lines += crossings.table(["variant", "corner", "bench", "reason"], failures) if failures else ["none"]
    return "\n".join(lines) + "\n"


# COMMANDS

def list_variants(arguments):
    for variant in variants():
        print(variant.name)


def plan(arguments):
    read_limits(arguments.limits)
    for variant in variants():
        for corner in CORNERS:
            for bench in BENCHES:
                print(variant.name, corner, bench)


def write_coils(arguments):
    edit(variant_named(arguments.variant), arguments.source, arguments.destination)


def collect(arguments):
    rows = read_limits(arguments.limits)
    expected_coils(arguments.source, Variant("nominal", "nominal"))
    results, failures = gather(arguments.out, rows, arguments.source)
    text = record(arguments.limits, arguments.out, arguments.source, rows, results, failures)
    Path(arguments.output).write_text(text)
    if failures:
        raise errors.InputError(f"{len(failures)} runs gave no figures, listed in {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coil_tolerance.py")
    parser.add_argument("--limits", default=LIMITS, help="corners and rows")
    parser.add_argument("--source", default="circuits", help="folder of the project's coils.spice and coil_q8.spice")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("variants", help="print the name of every variant")
    command.set_defaults(action=list_variants)
    command = commands.add_parser("edit", help="write a variant's coil files into a copy's circuits folder")
    command.add_argument("variant")
    command.add_argument("destination")
    command.set_defaults(action=write_coils)
    command = commands.add_parser("plan", help="print every variant, corner and bench to run")
    command.set_defaults(action=plan)
    command = commands.add_parser("collect", help="write the record from the runs")
    command.add_argument("out", help="folder with VARIANT/runs/CORNER.BENCH.{log,status}")
    command.add_argument("output")
    command.set_defaults(action=collect)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except errors.InputError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
