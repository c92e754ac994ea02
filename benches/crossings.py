import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ovafront import errors, worst

BENCHES = ("sp", "noise", "ramp")
CORNER_KEYS = ("process", "res", "cap", "hbt", "vdd", "temp")
FIELD = re.compile(r"(\w+)=(\S+)")
VERDICT = re.compile(r"row (\w+), ([^:]+): ")
NETLIST = re.compile(r"Not a sign-off\. (.+?); runs in ")
COMMAND = "make crossings"


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise errors.InputError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise errors.InputError(f"{path}: {error}") from None


def load(config, root):
    """The cases that config itself names, and the rows of every file it includes."""
    top = read_toml(config)
    cases = top.get("corner", [])
    if not cases:
        raise errors.InputError(f"{config}: names no corner")
    rows, pending = [], [top]
    while pending:
        table = pending.pop()
        rows += table.get("spec", [])
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(read_toml(Path(root) / name))
    return cases, rows


def split_rows(rows):
    """Rows that hold at every corner on these benches, and the others with the reason."""
    judged, left_out = [], []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES:
            left_out.append((row["name"], "%s bench not run at the crossings" % bench))
        elif "samples" in row:
            left_out.append((row["name"], "mismatch samples at typical"))
        elif "corners" in row:
            left_out.append((row["name"], "held at %s only" % ", ".join(row["corners"])))
        else:
            judged.append(row)
    return judged, left_out


# LOGS

def log_path(folder, case, bench):
    return Path(folder) / f"{case}.{bench}.log"


def read_figures(path, bench, case):
    """Figures of the one line 'BENCH CASE: name=value, ...' that signoff sim printed."""
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no log")
    prefix = f"{bench} {case}: "
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise errors.InputError(f"{path}: {len(lines)} lines of figures for {bench} at {case}, not one")

    figures = {}
    for field in lines[0][len(prefix):].split(", "):
        match = FIELD.fullmatch(field)
        if not match:
            raise errors.InputError(f"{path}: not a figure: {field[:120]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise errors.InputError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or name in figures:
            raise errors.InputError(f"{path}: {name} is not finite or is printed twice")
        figures[name] = value
    return figures


def read_verdicts(path):
    """signoff's own verdict of each row in a log, and the netlist that it simulated."""
    text = Path(path).read_text(errors="replace")
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    netlists = NETLIST.findall(text)
    if len(netlists) != 1:
        raise errors.InputError(f"{path}: no line naming the simulated netlist")
    return verdicts, netlists[0]


def gather(folder, cases, rows):
    """Figures and signoff's verdicts per case and bench, and the reason for every run that gave none."""
    figures, verdicts, netlists, failures = {}, {}, set(), []
    for case in cases:
        for bench in BENCHES:
            path = log_path(folder, case, bench)
            try:
                values = read_figures(path, bench, case)
                held = [row for row in rows if row["figure"].split(".")[0] == bench]
                for row in held:
                    name = row["figure"].split(".")[1]
                    if name not in values:
                        raise errors.InputError(f"{bench} at {case} printed no {name}")
                said, netlist = read_verdicts(path)
                for row in held:
                    if row["name"] not in said:
                        raise errors.InputError(f"{bench} at {case}: signoff printed no verdict of row {row['name']}")
                    verdicts[(case, row["name"])] = said[row["name"]]
            except errors.InputError as error:
                failures.append((case, bench, str(error)))
                continue
            figures[(case, bench)] = values
            netlists.add(netlist)
    return figures, verdicts, netlists, failures


# RECORD

def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append("at least %g%s" % (row["min"], unit))
    if "max" in row:
        parts.append("at most %g%s" % (row["max"], unit))
    return ", ".join(parts)


def row_label(row):
    return row["name"] + (" (stretch)" if row.get("stretch") else "")


def row_values(row, figures, cases):
    bench, name = row["figure"].split(".")
    return [(case, figures[(case, bench)][name]) for case in cases if (case, bench) in figures]


def worst_of(row, values):
    """Worst (case, value) of a row, against its lower limit if it has one."""
    return worst.worst(values, "min" if "min" in row else "max")


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    form = "  ".join("%%-%ds" % width for width in widths)
    return [(form % tuple(line)).rstrip() for line in [header, *lines]]


def record(config, cases, rows, left_out, figures, verdicts, netlists, failures):
    names = [case["name"] for case in cases]
    out = [
        f"# made by: {COMMAND} (signoff sim {config} BENCH --corner CASE --samples 0 -j 1, for sp, noise and ramp)",
        "# generated by benches/crossings.py from the logs of signoff sim, netlists: %s" % ", ".join(sorted(netlists)),
        "# limits read from the rows of signoff/lna.limits.toml, verdicts as signoff sim printed them",
        "",
        "CASES",
    ]
    out += table(["case", *CORNER_KEYS], [[case["name"]] + [case.get(key, "") for key in CORNER_KEYS] for case in cases])

    for bench in BENCHES:
        printed = [figures[(name, bench)] for name in names if (name, bench) in figures]
        columns = list(dict.fromkeys(key for values in printed for key in values))
        lines = [[name] + ["%.5g" % figures[(name, bench)][key] if key in figures[(name, bench)] else "-" for key in columns]
                 for name in names if (name, bench) in figures]
        out += ["", "FIGURES, %s" % bench.upper()]
        out += table(["case", *columns], lines)

    out += ["", "ROWS"]
    lines = []
    for row in rows:
        for case, value in row_values(row, figures, names):
            lines.append([row_label(row), case, "%.5g" % value, limit_text(row), verdicts[(case, row["name"])]])
    out += table(["row", "case", "figure", "limit", "result"], lines)

    out += ["", "WORST OF EACH ROW"]
    lines = []
    for row in rows:
        values = row_values(row, figures, names)
        if not values:
            lines.append([row_label(row), limit_text(row), "-", "-", "no run", "-"])
            continue
        case, value = worst_of(row, values)
        missed = [name for name, _ in values if verdicts[(name, row["name"])].startswith("missed")]
        lines.append([row_label(row), limit_text(row), "%.5g" % value, case,
                      verdicts[(case, row["name"])], ", ".join(missed) or "none"])
    out += table(["row", "limit", "worst", "case", "result", "missed at"], lines)

    out += ["", "ROWS NOT HELD AT THE CROSSINGS"]
    out += table(["row", "reason"], left_out)

    out += ["", "FAILED RUNS"]
    out += table(["case", "bench", "reason"], failures) if failures else ["none"]
    return "\n".join(out) + "\n"


# COMMANDS

def plan(arguments):
    cases, _ = load(arguments.config, arguments.root)
    for case in cases:
        for bench in BENCHES:
            print(case["name"], bench)


def collect(arguments):
    cases, rows = load(arguments.config, arguments.root)
    judged, left_out = split_rows(rows)
    figures, verdicts, netlists, failures = gather(arguments.logs, [case["name"] for case in cases], judged)
    Path(arguments.output).write_text(record(arguments.config, cases, judged, left_out, figures, verdicts, netlists, failures))
    if failures:
        raise errors.InputError(f"{len(failures)} runs gave no figures, listed in {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--root", default=".", help="folder that include paths start from")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("plan", help="print every case and bench to run")
    command.add_argument("config")
    command.set_defaults(action=plan)
    command = commands.add_parser("collect", help="write the record from the logs of signoff sim")
    command.add_argument("config")
    command.add_argument("logs")
    command.add_argument("output")
    command.set_defaults(action=collect)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except errors.InputError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
