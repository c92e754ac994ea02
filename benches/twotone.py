import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import post_tone_sweep
import post_twotone
from ovafront import errors
from ovafront.worst import worst

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SPACINGS = [1_000_000, 10_000_000, 100_000_000]  # Hz, the longest runs first
LEVEL = -30  # dBm available per tone, the level of the tables and of the worst pick
CHECK_LEVEL = -40  # the second run of every case, for the level check
IM3_FALL_BAND_DB = 1.0  # about 30 dB for 10 dB less drive
TONE_FALL_BAND_DB = 0.1  # about 10 dB
COMMAND = "make twotone"
RUN = ("signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1"
       " --at spacing=SPACING --at pin=LEVEL")
MODEL_LOG = "model_two_tone.log"
REASON_LENGTH = 300


# CASES

@dataclass(frozen=True)
class Case:
    corner: str
    spacing: int
    level: int

    @property
    def name(self):
        return "%s.%gmhz.%+ddbm" % (self.corner, self.spacing / 1e6, self.level)


def cases():
    return [Case(corner, spacing, level) for spacing in SPACINGS for corner in CORNERS
            for level in (LEVEL, CHECK_LEVEL)]


def plan():
    for case in cases():
        print(case.name, case.corner, case.spacing, case.level)


# EXTRACTED CORE

@dataclass(frozen=True)
class Reading:
    result: object  # ovafront.twotone.Intercept
    settle_shift_db: float
    netlist: str
    tolerances: dict  # as ngspice listed them after the run


def first_line(path):
    if not path.is_file():
        return "no log"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[0][:REASON_LENGTH] if lines else "empty log"


def run_folder(out, name, bench, marker):
    out = Path(out)
    status_path = out / f"{name}.status"
    if not status_path.is_file():
        raise errors.InputError("not run (no status file)")
    status = status_path.read_text().strip()
    if status != "0":
        raise errors.InputError(f"signoff sim exited {status or 'without a status'}: {first_line(out / f'{name}.log')}")
    folders = sorted(path.parent for path in (out / name / "spec" / bench).glob(f"*/{marker}"))
    if len(folders) != 1:
        raise errors.InputError(f"{len(folders)} run folders of bench {bench} under {out / name}, not one")
    return folders[0]


def listed_tolerances(log):
    return post_twotone.check_tolerances(post_twotone.tolerances(log), log)


def transistor_reading(out, case):
    folder = run_folder(out, case.name, "twotone", "run.sp")
    kind = post_tone_sweep.netlist(folder)
    listed = listed_tolerances(folder / post_twotone.LOG)
    result, shift = post_twotone.reading(folder, case.spacing, case.level)
    return Reading(result, shift, kind, listed)


def model_reading(out, case):
    folder = run_folder(out, f"model.{case.name}", "model", "model_two_tone.sp")
    listed = listed_tolerances(folder / MODEL_LOG)
    result, shift = post_twotone.reading(folder, case.spacing, case.level)
    return Reading(result, shift, "model", listed)


# SOURCES OF FIGURES
# Each source gives a section of the record. A reader takes the output folder and a
# case and returns a Reading, or raises InputError with the reason.

@dataclass(frozen=True)
class Source:
    title: str
    about: str
    reader: object


SOURCES = [
    Source("EXTRACTED CORE", "transistors of the extracted core", transistor_reading),
    Source("MODEL", "Verilog-A model of the core, with its parameters from the same corner", model_reading),
]


def gather(source, out):
    # Any error in one run is listed with that run, so that the others are still recorded.
    readings, failures = {}, []
    for case in cases():
        try:
            readings[case] = source.reader(out, case)
        except errors.InputError as error:
            failures.append((case, str(error)))
        except Exception as error:
            failures.append((case, f"{type(error).__name__}: {error}"))
    return readings, failures


# LEVEL CHECK
# 10 dB less drive must lower each tone by 10 dB and each IM3 product by 30 dB. Where
# it does, the products at LEVEL grow as a cubic and the intercept read there is
# the extrapolated one.

TONES = ("tone_lower", "tone_upper")
PRODUCTS = ("im3_lower", "im3_upper")
FALLS = TONES + PRODUCTS


@dataclass(frozen=True)
class LevelCheck:
    falls: dict  # dB from LEVEL to CHECK_LEVEL, by FALLS name
    iip3_lower_shift_db: float  # read at CHECK_LEVEL less read at LEVEL
    iip3_upper_shift_db: float
    tones_linear: bool
    im3_cubic: bool

    @property
    def holds(self):
        return self.tones_linear and self.im3_cubic


def level_check(strong, weak, drop=LEVEL - CHECK_LEVEL):
    """Falls of the tones and IM3 products between two Intercepts drop dB apart in drive."""
    falls = {name: 20 * math.log10(getattr(strong, name) / getattr(weak, name)) for name in FALLS}
    return LevelCheck(
        falls=falls,
        iip3_lower_shift_db=weak.iip3_lower_dbm - strong.iip3_lower_dbm,
        iip3_upper_shift_db=weak.iip3_upper_dbm - strong.iip3_upper_dbm,
        tones_linear=all(abs(falls[name] - drop) <= TONE_FALL_BAND_DB for name in TONES),
        im3_cubic=all(abs(falls[name] - 3 * drop) <= IM3_FALL_BAND_DB for name in PRODUCTS),
    )


def level_checks(readings):
    """LevelCheck by (corner, spacing), or None where either run was not read."""
    found = {}
    for corner in CORNERS:
        for spacing in SPACINGS:
            strong = readings.get(Case(corner, spacing, LEVEL))
            weak = readings.get(Case(corner, spacing, CHECK_LEVEL))
            found[corner, spacing] = None if strong is None or weak is None else level_check(strong.result, weak.result)
    return found


# WORST CASE

def worst_cases(intercepts, checks):
    """Lowest IIP3 of every case, and the lowest of those whose level check holds.

    intercepts maps (corner, spacing) to the IIP3 read at LEVEL, and checks maps the
    same keys to a LevelCheck or None. Each pick is ((corner, spacing), iip3) or None.
    """
    overall = worst(list(intercepts.items()), "min") if intercepts else None
    held = [(key, value) for key, value in intercepts.items() if checks.get(key) is not None and checks[key].holds]
    return overall, (worst(held, "min") if held else None)


# RECORD

TABLE = "%-10s %11s %9s %6s %14s %14s %15s %15s %13s %8s %10s"
CHECK = "%-10s %11s %19s %19s %18s %18s %20s %20s %10s %6s"
PICK = "%-18s %-10s %11s %9s %12s"


def mhz(spacing):
    return "%g" % (spacing / 1e6)


def table_line(case, reading):
    result = reading.result
    return TABLE % (
        case.corner, mhz(case.spacing), "%.2f" % result.iip3_dbm, result.worse,
        "%.2f" % result.im3_lower_dbc, "%.2f" % result.im3_upper_dbc,
        "%.2f" % result.iip3_lower_dbm, "%.2f" % result.iip3_upper_dbm,
        "%+.2f" % (result.im3_lower_dbc - result.im3_upper_dbc),
        "%.2f" % post_twotone.gain_db(result, "lower"), "%.3f" % reading.settle_shift_db,
    )


def check_lines(checks):
    lines = [f"LEVEL CHECK, {LEVEL} AGAINST {CHECK_LEVEL} dBm PER TONE",
             f"# 10 dB less drive must lower each tone by 10 dB within {TONE_FALL_BAND_DB:g} dB (tones) and each IM3"
             f" product by 30 dB within {IM3_FALL_BAND_DB:g} dB (im3); the check holds where both do",
             CHECK % ("corner", "spacing_mhz", "tone_lower_fall_db", "tone_upper_fall_db", "im3_lower_fall_db",
                      "im3_upper_fall_db", "iip3_lower_shift_db", "iip3_upper_shift_db", "tones im3", "holds")]
    for spacing in SPACINGS:
        for corner in CORNERS:
            check = checks[corner, spacing]
            if check is None:
                lines.append("%-10s %11s  not read, listed under FAILED RUNS below" % (corner, mhz(spacing)))
                continue
            lines.append(CHECK % (
                corner, mhz(spacing), *("%.2f" % check.falls[name] for name in FALLS),
                "%+.2f" % check.iip3_lower_shift_db, "%+.2f" % check.iip3_upper_shift_db,
                "%s %s" % ("yes" if check.tones_linear else "no", "yes" if check.im3_cubic else "no"),
                "yes" if check.holds else "no",
            ))
    return lines


def pick_lines(readings, checks):
    intercepts = {(case.corner, case.spacing): reading.result.iip3_dbm
                  for case, reading in readings.items() if case.level == LEVEL}
    held = sum(1 for check in checks.values() if check is not None and check.holds)
    overall, holding = worst_cases(intercepts, checks)
    lines = [f"WORST IIP3 AT {LEVEL} dBm PER TONE",
             f"# over {len(intercepts)} of the {len(CORNERS) * len(SPACINGS)} cases, those read at {LEVEL} dBm;"
             f" the level check holds at {held}",
             PICK % ("pick", "corner", "spacing_mhz", "iip3_dbm", "level_check")]
    for title, pick in (("lowest", overall), ("lowest_that_holds", holding)):
        if pick is None:
            lines.append("%-18s none" % title)
            continue
        (corner, spacing), value = pick
        check = checks[corner, spacing]
        verdict = "not read" if check is None else "holds" if check.holds else "misses"
        lines.append(PICK % (title, corner, mhz(spacing), "%.2f" % value, verdict))
    return lines


def section(source, readings, failures):
    lines = ["", f"{source.title}, {LEVEL} dBm PER TONE ({source.about})"]
    lines.append(TABLE % ("corner", "spacing_mhz", "iip3_dbm", "worse", "im3_lower_dbc", "im3_upper_dbc",
                          "iip3_lower_dbm", "iip3_upper_dbm", "asymmetry_db", "gain_db", "settle_db"))
    for case in cases():
        if case.level != LEVEL:
            continue
        if case in readings:
            lines.append(table_line(case, readings[case]))
        else:
            lines.append("%-10s %11s  failed, listed under FAILED RUNS below" % (case.corner, mhz(case.spacing)))
    checks = level_checks(readings)
    lines += [""] + check_lines(checks)
    lines += [""] + pick_lines(readings, checks)
    lines += ["", "FAILED RUNS"]
    lines += ["%s: %s" % (case.name, reason) for case, reason in failures] or ["none"]
    return lines


AGREEMENT_DB = 1.0  # the model's IIP3 against the transistors' at 10 MHz
AGREEMENT_SPACING = 10_000_000


def agreement(transistors, model):
    """The model's IIP3 less the transistors' at every corner and spacing."""
    lines = ["", f"MODEL LESS TRANSISTORS, IIP3 OF THE WORSE PRODUCT, {LEVEL} dBm PER TONE",
             f"# at {AGREEMENT_SPACING / 1e6:g} MHz the model must lie within {AGREEMENT_DB:g} dB of the transistors",
             "%-10s %11s %16s %12s %10s %8s" % ("corner", "spacing_mhz", "transistors_dbm", "model_dbm", "less_db", "within")]
    for case in cases():
        if case.level != LEVEL:
            continue
        if case not in transistors or case not in model:
            lines.append("%-10s %11s  not read, listed under FAILED RUNS" % (case.corner, mhz(case.spacing)))
            continue
        ours, theirs = transistors[case].result.iip3_dbm, model[case].result.iip3_dbm
        within = "yes" if abs(theirs - ours) <= AGREEMENT_DB else "no"
        lines.append("%-10s %11s %16.2f %12.2f %+10.2f %8s" % (
            case.corner, mhz(case.spacing), ours, theirs, theirs - ours,
            within if case.spacing == AGREEMENT_SPACING else "-"))
    return lines


def tolerance_line(gathered):
    counts = {}
    for source, (readings, _) in zip(SOURCES, gathered):
        for reading in readings.values():
            key = " ".join("%s=%g" % (name, reading.tolerances[name]) for name in post_twotone.TOLERANCES)
            counts.setdefault(key, {}).setdefault(source.title.lower(), 0)
            counts[key][source.title.lower()] += 1
    if not counts:
        return "# no run was read, so the tolerances that ngspice ran with are unknown"
    parts = ["%s in %s" % (key, " and ".join("%d run%s of the %s" % (count, "" if count == 1 else "s", title)
                                             for title, count in where.items()))
             for key, where in counts.items()]
    return (f"# tolerances as ngspice listed them after each run (its option command): {'; '.join(parts)};"
            f" a run looser than reltol={post_twotone.RELTOL:g} or vntol={post_twotone.VNTOL:g},"
            f" or with uneven time steps in its windows, is refused")


def record(out, jobs=2):
    """The record's text and the number of runs that could not be read."""
    gathered = [gather(source, out) for source in SOURCES]
    body, kinds = [], set()
    for source, (readings, failures) in zip(SOURCES, gathered):
        body += section(source, readings, failures)
        kinds |= {reading.netlist for reading in readings.values()}
    by_title = {source.title: readings for source, (readings, _) in zip(SOURCES, gathered)}
    body += agreement(by_title.get("EXTRACTED CORE", {}), by_title.get("MODEL", {}))
    if kinds:
        netlists = "lna_core simulated as its " + " and ".join(sorted(kinds - {"model"}))
        if "model" in kinds:
            netlists += ", the model as lna_va"
    else:
        netlists = "no run was read, so the simulated netlist is unknown"
    header = [
        f"# made by: {COMMAND} ({RUN}, and signoff sim signoff/lna.toml model with the same settings,"
        f" for each case at {LEVEL} and {CHECK_LEVEL} dBm per tone, {jobs} runs at a time)",
        f"# generated by benches/twotone.py from each run's waveform, read by ovafront.twotone; {netlists}",
        tolerance_line(gathered),
        f"# two tones centred on {post_twotone.CENTRE / 1e9:g} GHz from 50 ohm into a 50 ohm load;"
        f" IIP3 in available power per tone, from the worse IM3 product against the tone on its own side",
        f"# read over whole beat periods, at least {post_twotone.MIN_WINDOW * 1e9:g} ns, at the end of each run;"
        f" settle_db is the largest change of either intercept from the window {post_twotone.GAP * 1e9:g} ns"
        f" earlier, which starts after {post_twotone.SETTLE * 1e9:g} ns",
        "# asymmetry_db is the lower IM3 product less the upper one, in dBc; gain_db is the lower tone's",
    ]
    unread = sum(len(failures) for _, failures in gathered)
    return "\n".join(header + body) + "\n", unread


def main(argv):
    parser = argparse.ArgumentParser(prog="twotone.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="print one line for each run: name corner spacing level")
    collect = commands.add_parser("collect", help="write the record from the runs")
    collect.add_argument("out", help="folder that holds NAME.log, NAME.status and NAME/ for each run")
    collect.add_argument("output")
    collect.add_argument("--jobs", type=int, default=2, help="runs that went at a time, for the header")
    arguments = parser.parse_args(argv)
    if arguments.command == "plan":
        plan()
        return
    text, unread = record(arguments.out, arguments.jobs)
    Path(arguments.output).write_text(text)
    if unread:
        raise errors.InputError(f"{unread} runs were not read, see FAILED RUNS in {arguments.output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except errors.InputError as error:
        sys.exit(f"error: {error}")
