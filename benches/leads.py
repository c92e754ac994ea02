import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import crossings
from ovafront import errors

VARIANTS = {"typ": "typical", "high": "highest"}
BENCHES = crossings.BENCHES
SKIPPED = ("path", "budget", "density")
RESISTORS = ("rppd", "rhigh")
NAME = re.compile(r"\w+")
NET = re.compile(r"[^\s,\[\]*]+")
COMMAND = "make leads"
LIMITS = "signoff/lna.limits.toml"
GDS = "build/gds/lna_core.gds"
REASON_LENGTH = 300


# PATH TABLE

@dataclass(frozen=True)
class Lead:
    path: str
    model: str
    pattern: tuple  # a net name, or None for any net, per device terminal
    moving: int
    count: int
    ohms: dict  # variant: resistance

    @property
    def node(self):
        return "lead_" + self.path

    @property
    def selector(self):
        terms = ["*" if net is None else net for net in self.pattern]
        terms[self.moving] = "[%s]" % terms[self.moving]
        return "%s:%s" % (self.model, ",".join(terms))


def read_selector(text):
    model, colon, terms = text.partition(":")
    if not colon or not NAME.fullmatch(model):
        raise errors.InputError(f"selector {text!r} is not MODEL:NET,NET,...")
    pattern, moving = [], []
    for index, term in enumerate(terms.split(",")):
        bracketed = term.startswith("[") and term.endswith("]")
        if bracketed:
            term = term[1:-1]
            moving.append(index)
        if term == "*" and not bracketed:
            pattern.append(None)
        elif NET.fullmatch(term):
            pattern.append(term)
        else:
            raise errors.InputError(f"selector {text!r}: terminal {index + 1} is not a net, * or [net]")
    if len(moving) != 1:
        raise errors.InputError(f"selector {text!r} brackets {len(moving)} terminals, not one")
    return model, tuple(pattern), moving[0]


def read_ohms(text):
    try:
        value = float(text)
    except ValueError:
        raise errors.InputError(f"resistance {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise errors.InputError(f"resistance {text!r} is not positive")
    return value


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no path table")
    leads = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or words[0] in SKIPPED:
            continue
        where = f"{path}:{number}"
        if words[0] != "lead":
            raise errors.InputError(f"{where}: unknown first word {words[0]!r}")
        if len(words) != 6:
            raise errors.InputError(f"{where}: {len(words)} words, not lead PATH SELECTOR COUNT R_TYP_OHM R_HIGH_OHM")
        _, name, selector, count, typical, highest = words
        try:
            if not NAME.fullmatch(name):
                raise errors.InputError(f"path name {name!r} is not a word")
            if any(lead.path == name for lead in leads):
                raise errors.InputError(f"path {name} given twice")
            model, pattern, moving = read_selector(selector)
            if not count.isdigit() or int(count) < 1:
                raise errors.InputError(f"count {count!r} is not a whole number above zero")
            ohms = {"typ": read_ohms(typical), "high": read_ohms(highest)}
            if ohms["high"] < ohms["typ"]:
                raise errors.InputError(f"highest resistance {highest} is below the typical {typical}")
        except errors.InputError as error:
            raise errors.InputError(f"{where}: {error}") from None
        leads.append(Lead(name, model, pattern, moving, int(count), ohms))
    if not leads:
        raise errors.InputError(f"{path}: no lead line")
    return leads


# NETLIST

@dataclass
class Device:
    line: int
    words: list
    first: int  # index of the model word; the terminals lie between the name and it

    @property
    def model(self):
        return self.words[self.first]

    @property
    def terminals(self):
        return self.words[1:self.first]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise errors.InputError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(number, line):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    if first < 2:
        raise errors.InputError(f"line {number}: device with no terminal: {line[:120]!r}")
    return Device(number, words, first)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no netlist")
    lines = logical_lines(path.read_text(errors="replace"))
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise errors.InputError(f"{path}: not one flat .subckt ... .ends")
    devices = [device(index, lines[index]) for index in range(starts[0] + 1, ends[0])
               if lines[index].lstrip()[:1] in ("x", "X")]
    return lines, devices, ends[0]


def moving_terminal(lead, unit):
    """Index of the unit's terminal that the lead moves, or None where the unit does not match.
    A resistor's two ends may come in either order, since Magic writes them as it finds them."""
    if unit.model.lower() != lead.model.lower() or len(unit.terminals) != len(lead.pattern):
        return None
    orders = [list(range(len(lead.pattern)))]
    if lead.model.lower() in RESISTORS:
        orders.append([1, 0] + orders[0][2:])
    for order in orders:
        if all(lead.pattern[order[index]] in (None, terminal) for index, terminal in enumerate(unit.terminals)):
            return order.index(lead.moving)
    return None


def add_leads(lines, devices, end, leads, variant):
    """The netlist's lines with each lead's terminals moved to its own node and its resistor added."""
    lines = list(lines)
    used = {word.lower() for line in lines for word in line.split()}
    resistors = []
    for lead in leads:
        if lead.node.lower() in used:
            raise errors.InputError(f"lead {lead.path}: node {lead.node} is already in the netlist")
        chosen = [(unit, moving_terminal(lead, unit)) for unit in devices]
        chosen = [(unit, index) for unit, index in chosen if index is not None][:lead.count]
        if len(chosen) < lead.count:
            raise errors.InputError(f"lead {lead.path}: {len(chosen)} devices match {lead.selector}, not {lead.count}")
        for unit, index in chosen:
            unit.words[1 + index] = lead.node
            lines[unit.line] = " ".join(unit.words)
        used.add(lead.node.lower())
        resistors.append("rlead_%s %s %s %.6g" % (lead.path, lead.pattern[lead.moving], lead.node, lead.ohms[variant]))
    return lines[:end] + resistors + lines[end:]


def write_netlist(table, netlist, variant, output):
    leads = read_table(table)
    lines, devices, end = read_netlist(netlist)
    edited = add_leads(lines, devices, end, leads, variant)
    header = [
        f"* generated by benches/leads.py from {netlist} and the path table {table},",
        f"* with the wiring resistance of each path at the kit's {VARIANTS[variant]} via resistance",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(header + edited) + "\n")


def lead_resistors(text):
    """Each lead resistor line of a netlist's text, by name, in lower case with single spaces."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("rlead_"):
            found[words[0].lower()] = " ".join(words).lower()
    return found


# RUNS

def read_limits(path):
    limits = crossings.read_toml(path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise errors.InputError(f"{path}: names no corner")
    rows = [row for row in limits.get("spec", [])
            if row["figure"].split(".")[0] in BENCHES and "samples" not in row]
    return corners, rows


def plan(arguments):
    corners, _ = read_limits(arguments.limits)
    for variant in VARIANTS:
        for corner in corners:
            for bench in BENCHES:
                print(variant, corner, bench)


def first_line(path):
    if not path.is_file():
        return "no log"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[0][:REASON_LENGTH] if lines else "empty log"


def held(row, corner):
    return corner in row.get("corners", [corner])


def read_log(runs, name, bench, corner):
    """Exit status and figures of the run NAME whose log and status file sit in RUNS."""
    log = Path(runs) / f"{name}.log"
    status_path = Path(runs) / f"{name}.status"
    if not status_path.is_file():
        raise errors.InputError("not run (no status file)")
    status = status_path.read_text().strip()
    if status not in ("0", "1"):
        raise errors.InputError(f"signoff sim exited {status or 'without a status'}: {first_line(log)}")

    # signoff sim exits 1 on a missed row and on a failed run alike. A failed run prints
    # its reason in place of the figures, and that line is given whole.
    try:
        figures = crossings.read_figures(log, bench, corner)
    except errors.InputError as error:
        said = first_line(log)
        failed = said.startswith(f"{bench} {corner}: ") and "not a figure" in str(error)
        raise errors.InputError(said if failed else str(error)) from None
    return status, figures, log


def judged(runs, name, bench, corner, rows):
    """Figures, signoff's verdicts and the rows of this bench and corner, checked against the exit status."""
    status, figures, log = read_log(runs, name, bench, corner)
    verdicts, _ = crossings.read_verdicts(log)
    mine = [row for row in rows if row["figure"].split(".")[0] == bench and held(row, corner)]
    for row in mine:
        if row["figure"].split(".")[1] not in figures:
            raise errors.InputError(f"printed no {row['figure']}")
        said = verdicts.get(row["name"])
        if said is None:
            raise errors.InputError(f"signoff printed no verdict of row {row['name']}")
        if said not in ("met", "missed"):
            raise errors.InputError(f"row {row['name']} {said}: {first_line(log)}")
    stretch = {row["name"] for row in rows if row.get("stretch")}
    missed = [name for name, said in verdicts.items() if said == "missed" and name not in stretch]
    if status == "1" and not missed:
        raise errors.InputError(f"signoff sim exited 1 with every binding row met: {first_line(log)}")
    if status == "0" and missed:
        raise errors.InputError(f"signoff sim exited 0 with {', '.join(missed)} missed")
    return figures, verdicts, mine


def read_run(folder, corner, bench, rows, resistors):
    """Figures and signoff's verdicts of one run, or InputError with the reason it gave none."""
    runs = Path(folder) / "runs"
    name = f"{corner}.{bench}"
    figures, verdicts, mine = judged(runs, name, bench, corner, rows)

    # The run must have simulated this variant's netlist, resistors and values alike.
    cells = sorted((runs / name / "spec" / bench).glob("*/cells.spice"))
    if len(cells) != 1:
        raise errors.InputError(f"{len(cells)} cells.spice files under {runs / name}, not one")
    if lead_resistors(cells[0].read_text(errors="replace")) != resistors:
        raise errors.InputError(f"{cells[0]} does not hold the lead resistors of {Path(folder) / 'lna_core.spice'}")
    return {row["name"]: (figures[row["figure"].split(".")[1]], verdicts[row["name"]]) for row in mine}


def variant_resistors(folder, leads, variant):
    """The lead resistors of a variant's netlist, checked against the path table's column."""
    path = Path(folder) / "lna_core.spice"
    if not path.is_file():
        raise errors.InputError(f"{path}: no netlist")
    found = lead_resistors(path.read_text(errors="replace"))
    for lead in leads:
        words = found.get("rlead_" + lead.path.lower(), "").split()
        try:
            ohms = float(words[3]) if len(words) == 4 else math.nan
        except ValueError:
            ohms = math.nan
        if not math.isclose(ohms, lead.ohms[variant], rel_tol=1e-5):
            raise errors.InputError(f"{path}: rlead_{lead.path} is not {lead.ohms[variant]:g} ohm as the path table says")
    if len(found) != len(leads):
        raise errors.InputError(f"{path}: {len(found)} lead resistors for {len(leads)} paths")
    return found


def gather(out, leads, corners, rows):
    results, failures = {}, []
    for variant in VARIANTS:
        folder = Path(out) / variant
        try:
            resistors = variant_resistors(folder, leads, variant)
        except errors.InputError as error:
            failures += [(variant, corner, bench, str(error)) for corner in corners for bench in BENCHES]
            continue
        for corner in corners:
            for bench in BENCHES:
                try:
                    results[(variant, corner, bench)] = read_run(folder, corner, bench, rows, resistors)
                except errors.InputError as error:
                    failures.append((variant, corner, bench, str(error)))
                except Exception as error:
                    failures.append((variant, corner, bench, f"{type(error).__name__}: {error}"))
    return results, failures


# RECORD

def cell(results, variant, corner, row):
    bench = row["figure"].split(".")[0]
    if not held(row, corner):
        return "-"
    if (variant, corner, bench) not in results:
        return "failed"
    value, verdict = results[(variant, corner, bench)][row["name"]]
    return "%.5g %s" % (value, verdict)


def record(table, limits, out, leads, corners, rows, results, failures):
    lines = [
        f"# made by: {COMMAND}; figures from Magic's capacitance extraction of {GDS}"
        f" with the resistances of its path table {table} added in series at their nodes",
        f"# generated by benches/leads.py from the logs of signoff sim signoff/lna.toml BENCH --corner CORNER"
        f" --samples 0 -j 1 (sp, noise and ramp), each variant in a copy of the project whose [library]"
        f" names {out}/VARIANT/lna_core.spice as extracted",
        f"# limits from {limits}, met or missed as signoff sim printed them;"
        " a row held at fewer corners shows - at the others",
        "",
        "RESISTANCE OF EACH PATH (ohm, applied in this order)",
    ]
    lines += crossings.table(
        ["path", "selector", "count", "typical", "highest"],
        [[lead.path, lead.selector, lead.count, "%g" % lead.ohms["typ"], "%g" % lead.ohms["high"]] for lead in leads])

    for variant, title in VARIANTS.items():
        lines += ["", f"{title.upper()} VIA RESISTANCE ({out}/{variant}/lna_core.spice)"]
        lines += crossings.table(
            ["row", "limit", *corners],
            [[crossings.row_label(row), crossings.limit_text(row)] + [cell(results, variant, corner, row) for corner in corners]
             for row in rows])

    lines += ["", "FAILED RUNS"]
    lines += crossings.table(["variant", "corner", "bench", "reason"], failures) if failures else ["none"]
    return "\n".join(lines) + "\n"


# COMMANDS

def netlist(arguments):
    write_netlist(arguments.table, arguments.netlist, arguments.variant, arguments.output)


def collect(arguments):
    leads = read_table(arguments.table)
    corners, rows = read_limits(arguments.limits)
    results, failures = gather(arguments.out, leads, corners, rows)
    Path(arguments.output).write_text(record(arguments.table, arguments.limits, arguments.out, leads, corners, rows, results, failures))
    if failures:
        raise errors.InputError(f"{len(failures)} runs gave no figures, listed in {arguments.output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leads.py")
    parser.add_argument("--limits", default=LIMITS, help="corners and rows")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="write the extracted netlist with one column of the path table")
    command.add_argument("table")
    command.add_argument("netlist")
    command.add_argument("variant", choices=list(VARIANTS))
    command.add_argument("output")
    command.set_defaults(action=netlist)
    command = commands.add_parser("plan", help="print every variant, corner and bench to run")
    command.set_defaults(action=plan)
    command = commands.add_parser("collect", help="write the record from the runs")
    command.add_argument("table")
    command.add_argument("out", help="folder with VARIANT/lna_core.spice and VARIANT/runs/CORNER.BENCH.{log,status}")
    command.add_argument("output")
    command.set_defaults(action=collect)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except errors.InputError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
