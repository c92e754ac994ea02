import argparse
import math
import re
import sys
from pathlib import Path

import post_rfin_dc
import post_rfin_tone
import post_tone_sweep
from ovafront import errors, post, ratings
from ovafront._checks import read_text

COMMAND = "make rfin-ratings"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUNS = {"dc": ("rfin_dc", ""), "off": ("rfin_tone", ""), "float": ("rfin_tone", " --at floating=1")}
DC_CASES = post_rfin_dc.CASES
TONE_CASES = ["off", "float"]
CROSSINGS = [label for label, _ in post_rfin_dc.LEVELS] + list(post_rfin_dc.LIMITS)
POINTS = ["m%d" % round(volts * 1000) for volts in post_rfin_dc.UNDER_GND_V] + \
         ["p%d" % round(volts * 1000) for volts in post_rfin_dc.OVER_RAIL_V]
STRESS = list(post_rfin_dc.LIMITS)
TONE_CHECKS = [
    ratings.Check("Q1 reverse Vbe", "q1_vbe_rev_v", "max", ratings.BVEBO_V, "V"),
    ratings.Check("Q2 reverse Vbe", "q2_vbe_rev_v", "max", ratings.BVEBO_V, "V"),
    ratings.Check("Q1 Vce", "q1_vce_v", "max", ratings.BVCEO_V, "V"),
    ratings.Check("Q2 Vce", "q2_vce_v", "max", ratings.BVCEO_V, "V"),
    ratings.Check("vdd", "vdd_max_v", "max", post_rfin_dc.LIMITS["vdd"], "V"),
    ratings.Check("settled", "settled", "min", 0.5, ""),
]


# LOGS

def run_folder(out, corner, run):
    """The one run folder of a corner's run, whatever signoff sim named it after its --at."""
    bench = RUNS[run][0]
    found = sorted((Path(out) / f"{corner}.{run}" / "spec" / bench).glob(f"{corner}*/"))
    if len(found) != 1:
        raise errors.InputError(f"{Path(out) / f'{corner}.{run}'}: {len(found)} run folders of {bench}, not one")
    return found[0]


def check_status(out, corner, run):
    path = Path(out) / f"{corner}.{run}.status"
    if not path.is_file():
        raise errors.InputError(f"{path}: no exit status, so the {run} run at {corner} did not finish")
    status = path.read_text().strip()
    if status != "0":
        raise errors.InputError(f"{corner}: signoff sim exited with {status!r} in the {run} run, see {path.with_suffix('.log')}")


def read_figures(path):
    """Every line 'name = value' of a post script's log; any other line is refused."""
    figures = {}
    for number, line in enumerate(read_text(path, "post log").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise errors.InputError(f"{path}: line {number} is not a figure: {line[:120]!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise errors.InputError(f"{path}: line {number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or name in figures:
            raise errors.InputError(f"{path}: line {number}: {name} is not finite or appears twice")
        figures[name] = value
    if not figures:
        raise errors.InputError(f"{path}: no figures")
    return figures


def pick(path, figures, name):
    if name not in figures:
        raise errors.InputError(f"{path}: no {name}")
    return figures[name]


def crossing(path, figures, name):
    """(value, reached) of a crossing that the post prints as NAME_v or NAME_beyond_v."""
    found = [(figures[key], key == f"{name}_v") for key in (f"{name}_v", f"{name}_beyond_v") if key in figures]
    if len(found) != 1:
        raise errors.InputError(f"{path}: {len(found)} figures for {name}, not one")
    return found[0]


def gather(out, corners):
    out = Path(out)
    dc, tone, kinds = {}, {}, set()
    for corner in corners:
        for run in RUNS:
            check_status(out, corner, run)
            folder = run_folder(out, corner, run)
            kinds.add(post_tone_sweep.netlist(folder))
            path = folder / "post.log"
            figures = read_figures(path)
            if run == "dc":
                dc[corner] = dc_figures(path, figures)
            else:
                tone[(corner, run)] = tone_figures(path, figures, run)
    return dc, tone, kinds


def dc_figures(path, figures):
    result = {}
    for case in DC_CASES:
        entry = {"rail": pick(path, figures, f"{case}_rail_v")}
        entry["points"] = {point: pick(path, figures, f"{case}_ua_at_{point}mv") for point in POINTS}
        for direction in ("up", "down"):
            entry[direction] = {name: crossing(path, figures, f"{case}_{direction}_{name}") for name in CROSSINGS}
        entry["worst"] = {name: pick(path, figures, f"{case}_{name}_max_v") for name in STRESS}
        entry["window"] = {name: pick(path, figures, f"{case}_{name}_window_max_v") for name in STRESS}
        result[case] = entry
    return result


def tone_figures(path, figures, case):
    steps = {}
    for level in post_rfin_tone.LEVELS_DBM:
        prefix = f"{case}_{post_rfin_tone.tag(level)}_"
        steps[level] = {name: pick(path, figures, prefix + name) for name in post_rfin_tone.COLUMNS}
    other = [name for name in figures if not name.startswith(f"{case}_")]
    if other:
        raise errors.InputError(f"{path}: figures of another case ({other[0]}) in the {case} run")
    return steps


# RANGES

def holds(entry, direction):
    """(pad voltage, criterion) where the first criterion fails going outward, or the sweep's
    end with None when every criterion holds throughout."""
    names = ["100ua"] + STRESS
    reached = [(entry[direction][name][0], name) for name in names if entry[direction][name][1]]
    if not reached:
        return entry[direction]["100ua"][0], None
    pick = min if direction == "up" else max
    return pick(reached)


def dc_range(dc, case):
    """Lowest and highest pad voltage at which every criterion holds at every corner."""
    lows = [(holds(dc[corner][case], "down"), corner) for corner in dc]
    highs = [(holds(dc[corner][case], "up"), corner) for corner in dc]
    low = max(lows, key=lambda item: item[0][0])
    high = min(highs, key=lambda item: item[0][0])
    return low, high


def tone_rating(tone, corners):
    steps = []
    for level in post_rfin_tone.LEVELS_DBM:
        steps.append((level, {f"{corner} {case}": tone[(corner, case)][level] for corner in corners for case in TONE_CASES}))
    return ratings.highest_holding(steps, TONE_CHECKS)


# RECORD

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    form = "  ".join("%%-%ds" % width for width in widths)
    return [(form % tuple(row)).rstrip() for row in [header, *rows]]


def bound_text(value, reached):
    return "%.3f" % value if reached else ">%.3f" % value if value > 0 else "<%.3f" % value


def criterion_text(name):
    return {"100ua": "pad current 100 uA"}.get(name, f"{name} {post_rfin_dc.LIMITS.get(name, 0):g} V")


def record(out, corners):
    dc, tone, kinds = gather(out, corners)
    lines = [
        f"# made by: {COMMAND} (signoff sim benches/ratings.toml rfin_dc --corner CORNER --samples 0 -j 1,"
        " signoff sim benches/ratings.toml rfin_tone --corner CORNER --samples 0 -j 1 [--at floating=1])",
        "# generated by benches/rfin_ratings.py from the post logs of signoff sim, lna_core simulated as its %s"
        % " and ".join(sorted(kinds)),
        "# rf_esd at the pad and joined to the core's rfin by its route; on: supply at 1.65 V, reference and logic on;"
        " off: supply at 0 V through the fixture, reference and logic off; float: as off with vdd floating on 100 pF",
        "# DC: the pad driven from 0 V outward through 1 ohm and Lg; up is current into the pad, down out of it;"
        " a crossing with > or < was not reached by the end of the sweep",
        "# criteria: pad current 100 uA, Vce 1.4 V (BVCEO), reverse Vbe 1.0 V (BVEBO), vdd 1.95 V (the supply's rating)",
        "# tone: 5.2 GHz from 50 ohm, available power; peaks and means over the last 10 cycles of 200 ns;"
        " diode currents from twins of the kit's cells, junction charge included",
        "# settled: the means of Q1's base, the mirror node and vdd over the last 20 ns and the 20 ns before differ by"
        " at most 0.1 mV, and every peak by at most 2 mV from 20 ns earlier; drift_mv is the largest of those moves",
    ]

    # DC CROSSINGS
    lines += ["", "DC CROSSINGS (pad voltage, V)"]
    rows = []
    for corner in corners:
        for case in DC_CASES:
            entry = dc[corner][case]
            for direction in ("up", "down"):
                value, name = holds(entry, direction)
                rows.append([corner, case, direction, "%.3f" % entry["rail"]]
                            + [bound_text(*entry[direction][item]) for item in CROSSINGS]
                            + [bound_text(value, name is not None), name or "none"])
    lines += table(["corner", "case", "way", "rail"] + CROSSINGS + ["holds_to", "first_miss"], rows)

    # DC CURRENT AT CHOSEN POINTS
    lines += ["", "DC PAD CURRENT (uA; m: under gnd, p: over the rail, in mV)"]
    rows = [[corner, case] + ["%.4g" % dc[corner][case]["points"][point] for point in POINTS]
            for corner in corners for case in DC_CASES]
    lines += table(["corner", "case"] + [point + "mv" for point in POINTS], rows)

    # DC WORST
    lines += ["", "DC WORST (V; over the sweep, and within 100 uA of pad current)"]
    rows = [[corner, case] + ["%.3f" % dc[corner][case]["worst"][name] for name in STRESS]
            + ["%.3f" % dc[corner][case]["window"][name] for name in STRESS]
            for corner in corners for case in DC_CASES]
    lines += table(["corner", "case"] + STRESS + [name + "_in" for name in STRESS], rows)

    # DC RANGE
    lines += ["", "DC RANGE (every criterion at every corner)"]
    rows = []
    for case in DC_CASES:
        ((low, low_name), low_corner), ((high, high_name), high_corner) = dc_range(dc, case)
        rail = max(dc[corner][case]["rail"] for corner in corners)
        rows.append([case, bound_text(low, low_name is not None), f"{low_corner} {criterion_text(low_name) if low_name else 'none'}",
                     bound_text(high, high_name is not None), "%+.3f" % (high - rail),
                     f"{high_corner} {criterion_text(high_name) if high_name else 'none'}"])
    lines += table(["case", "low_v", "low_set_by", "high_v", "over_rail_v", "high_set_by"], rows)

    # TONE
    for corner in corners:
        for case in TONE_CASES:
            lines += ["", f"TONE {corner.upper()} {case.upper()}"]
            steps = tone[(corner, case)]
            rows = [["%d" % level] + ["%.4g" % steps[level][name] for name in post_rfin_tone.COLUMNS]
                    for level in post_rfin_tone.LEVELS_DBM]
            lines += table(["pin_dbm"] + post_rfin_tone.COLUMNS, rows)

    # TONE RATING
    rating = tone_rating(tone, corners)
    lines += ["", "TONE RATING (every criterion and settled, at every corner and both supplies, at the step and every step under it)"]
    worst_where, worst_value = rating.worst
    lines.append(f"highest step: {rating.value:g} dBm; {rating.check.label} at it {worst_value:.4g} ({worst_where})")
    if rating.beyond:
        level, where, value = rating.beyond
        lines.append(f"first miss: {level:g} dBm, {rating.check.label} {value:.4g} ({where})")
    else:
        lines.append("first miss: none up to the top step")
    return "\n".join(lines) + "\n"


def write_record(argv):
    parser = argparse.ArgumentParser(prog="rfin_ratings.py")
    parser.add_argument("out", help="folder of the runs CORNER.dc, CORNER.off and CORNER.float, with their logs and status")
    parser.add_argument("output")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)
    text = record(arguments.out, arguments.corners)
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    post.run(lambda: write_record(sys.argv[1:]))
