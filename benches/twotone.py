import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import post_tone_sweep
import post_twotone
from ovafront import errors

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SPACINGS = [1_000_000, 10_000_000, 100_000_000]  # Hz, the longest runs first
LEVEL = -30  # dBm available per tone
CHECK_CORNER = "tt"
CHECK_LEVEL = -40
IM3_FALL_BAND_DB = 1.0  # about 30 dB for 10 dB less drive
TONE_FALL_BAND_DB = 0.1  # about 10 dB
COMMAND = "make twotone"
RUN = ("signoff sim benches/twotone.toml twotone --corner CORNER --samples 0 -j 1"
       " --at spacing=SPACING --at pin=LEVEL")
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
    found = []
    for spacing in SPACINGS:
        found += [Case(corner, spacing, LEVEL) for corner in CORNERS]
        found.append(Case(CHECK_CORNER, spacing, CHECK_LEVEL))
    return found


def plan():
    for case in cases():
        print(case.name, case.corner, case.spacing, case.level)


# EXTRACTED CORE

@dataclass(frozen=True)
class Reading:
    result: object  # ovafront.twotone.Intercept
    settle_shift_db: float
    netlist: str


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


def transistor_reading(out, case):
    folder = run_folder(out, case.name, "twotone", "run.sp")
    kind = post_tone_sweep.netlist(folder)
    result, shift = post_twotone.reading(folder, case.spacing, case.level)
    return Reading(result, shift, kind)


def model_reading(out, case):
    folder = run_folder(out, f"model.{case.name}", "model", "model_two_tone.sp")
    result, shift = post_twotone.reading(folder, case.spacing, case.level)
    return Reading(result, shift, "model")


# SOURCES OF FIGURES
# Each source gives a section of the record. A reader takes the output folder and a
# case and returns a Reading, or raises InputError with the reason. None stands for a
# source that is not built yet.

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


# RECORD

TABLE = "%-10s %11s %9s %6s %14s %14s %15s %15s %13s %8s %10s"
CHECK = "%-11s %19s %19s %18s %18s %20s %20s %6s"


def table_line(case, reading):
    result = reading.result
    return TABLE % (
        case.corner, "%g" % (case.spacing / 1e6), "%.2f" % result.iip3_dbm, result.worse,
        "%.2f" % result.im3_lower_dbc, "%.2f" % result.im3_upper_dbc,
        "%.2f" % result.iip3_lower_dbm, "%.2f" % result.iip3_upper_dbm,
        "%+.2f" % (result.im3_lower_dbc - result.im3_upper_dbc),
        "%.2f" % post_twotone.gain_db(result, "lower"), "%.3f" % reading.settle_shift_db,
    )


def level_check(readings):
    lines = [f"LEVEL CHECK AT {CHECK_CORNER.upper()}, {LEVEL} AGAINST {CHECK_LEVEL} dBm PER TONE",
             f"# 10 dB less drive must lower each tone by 10 dB within {TONE_FALL_BAND_DB:g} dB and each IM3"
             f" product by 30 dB within {IM3_FALL_BAND_DB:g} dB",
             CHECK % ("spacing_mhz", "tone_lower_fall_db", "tone_upper_fall_db", "im3_lower_fall_db",
                      "im3_upper_fall_db", "iip3_lower_shift_db", "iip3_upper_shift_db", "holds")]
    drop = LEVEL - CHECK_LEVEL
    for spacing in SPACINGS:
        strong = readings.get(Case(CHECK_CORNER, spacing, LEVEL))
        weak = readings.get(Case(CHECK_CORNER, spacing, CHECK_LEVEL))
        if strong is None or weak is None:
            lines.append("%-11s %s" % ("%g" % (spacing / 1e6), "not read, listed under FAILED RUNS below"))
            continue
        falls = {}
        for name in ("tone_lower", "tone_upper", "im3_lower", "im3_upper"):
            falls[name] = 20 * math.log10(getattr(strong.result, name) / getattr(weak.result, name))
        holds = (all(abs(falls[name] - drop) <= TONE_FALL_BAND_DB for name in ("tone_lower", "tone_upper"))
                 and all(abs(falls[name] - 3 * drop) <= IM3_FALL_BAND_DB for name in ("im3_lower", "im3_upper")))
        lines.append(CHECK % (
            "%g" % (spacing / 1e6), *("%.2f" % falls[name] for name in falls),
            "%+.2f" % (weak.result.iip3_lower_dbm - strong.result.iip3_lower_dbm),
            "%+.2f" % (weak.result.iip3_upper_dbm - strong.result.iip3_upper_dbm),
            "yes" if holds else "no",
        ))
    return lines


def section(source, out):
    lines = ["", f"{source.title}, {LEVEL} dBm PER TONE ({source.about})"]
    if source.reader is None:
        lines.append("not built yet")
        return lines, set()
    readings, failures = gather(source, out)
    lines.append(TABLE % ("corner", "spacing_mhz", "iip3_dbm", "worse", "im3_lower_dbc", "im3_upper_dbc",
                          "iip3_lower_dbm", "iip3_upper_dbm", "asymmetry_db", "gain_db", "settle_db"))
    failed = dict(failures)
    for case in cases():
        if case.level != LEVEL:
            continue
        if case in readings:
            lines.append(table_line(case, readings[case]))
        else:
            lines.append("%-10s %11s  failed, listed under FAILED RUNS below" % (case.corner, "%g" % (case.spacing / 1e6)))
    lines += [""] + level_check(readings)
    lines += ["", "FAILED RUNS"]
    lines += ["%s: %s" % (case.name, reason) for case, reason in failures] or ["none"]
    return lines, {reading.netlist for reading in readings.values()}


AGREEMENT_DB = 1.0  # the model's IIP3 against the transistors' at 10 MHz
AGREEMENT_SPACING = 10_000_000


def agreement(out):
    """The model's IIP3 less the transistors' at every corner and spacing."""
    lines = ["", f"MODEL LESS TRANSISTORS, IIP3 OF THE WORSE PRODUCT, {LEVEL} dBm PER TONE",
             f"# at {AGREEMENT_SPACING / 1e6:g} MHz the model must lie within {AGREEMENT_DB:g} dB of the transistors",
             "%-10s %11s %16s %12s %10s %8s" % ("corner", "spacing_mhz", "transistors_dbm", "model_dbm", "less_db", "within")]
    for case in cases():
        if case.level != LEVEL:
            continue
        try:
            transistors = transistor_reading(out, case).result.iip3_dbm
            model = model_reading(out, case).result.iip3_dbm
        except errors.InputError:
            lines.append("%-10s %11s  not read, listed under FAILED RUNS" % (case.corner, "%g" % (case.spacing / 1e6)))
            continue
        within = "yes" if abs(model - transistors) <= AGREEMENT_DB else "no"
        lines.append("%-10s %11s %16.2f %12.2f %+10.2f %8s" % (
            case.corner, "%g" % (case.spacing / 1e6), transistors, model, model - transistors,
            within if case.spacing == AGREEMENT_SPACING else "-"))
    return lines


def record(out):
    body, kinds = [], set()
    for source in SOURCES:
        lines, found = section(source, out)
        body += lines
        kinds |= found
    body += agreement(out)
    if kinds:
        netlists = "lna_core simulated as its " + " and ".join(sorted(kinds - {"model"}))
        if "model" in kinds:
            netlists += ", the model as lna_va"
    else:
        netlists = "no run was read, so the simulated netlist is unknown"
    header = [
        f"# made by: {COMMAND} ({RUN}, and signoff sim signoff/lna.toml model with the same settings, for each case, two runs at a time)",
        f"# generated by benches/twotone.py from each run's waveform, read by ovafront.twotone; {netlists}",
        f"# two tones centred on {post_twotone.CENTRE / 1e9:g} GHz from 50 ohm into a 50 ohm load;"
        f" IIP3 in available power per tone, from the worse IM3 product against the tone on its own side",
        f"# read over whole beat periods, at least {post_twotone.MIN_WINDOW * 1e9:g} ns, at the end of each run;"
        f" settle_db is the largest change of either intercept from the window {post_twotone.GAP * 1e9:g} ns"
        f" earlier, which starts after {post_twotone.SETTLE * 1e9:g} ns",
        "# asymmetry_db is the lower IM3 product less the upper one, in dBc; gain_db is the lower tone's",
    ]
    return "\n".join(header + body) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="twotone.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="print one line for each run: name corner spacing level")
    collect = commands.add_parser("collect", help="write the record from the runs")
    collect.add_argument("out", help="folder that holds NAME.log, NAME.status and NAME/ for each run")
    collect.add_argument("output")
    arguments = parser.parse_args(argv)
    if arguments.command == "plan":
        plan()
    else:
        text = record(arguments.out)
        Path(arguments.output).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except errors.InputError as error:
        sys.exit(f"error: {error}")
