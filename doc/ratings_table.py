import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "doc")]

import plots  # noqa: E402
import post_ratings  # noqa: E402
import ratings as ratings_record  # noqa: E402
from ovafront import errors, post, ratings  # noqa: E402

START = "<!-- absolute maximum ratings: written by doc/ratings_table.py from runs/ratings.txt and the tone-sweep records -->"
END = "<!-- end of the written table -->"
REFERENCE_STEP_UA = 10.0


def supply_rating(corners, supplies, ramp):
    check = ratings.Check("highest Vce", "vce_peak_v", "max", ratings.BVCEO_V, "V")
    steps = [(vdd, {corner: ramp[(corner, vdd)] for corner in corners}) for vdd in supplies]
    return ratings.highest_holding(steps, [check])


def tone_rating(sweep, core_ma):
    levels = [list(steps["pin_dbm"]) for steps in sweep.steps.values()]
    if any(level != levels[0] for level in levels):
        raise errors.InputError("the corners of the tone sweep do not share their input levels")
    steps = []
    for index, level in enumerate(levels[0]):
        steps.append((level, {corner: {name: float(values[index]) for name, values in columns.items()}
                              for corner, columns in sweep.steps.items()}))
    return ratings.highest_holding(steps, ratings.tone_checks(core_ma))


def reference_rating(bench, mirror_ma):
    corner, budget = min(((corner, figures["iref_budget_ua"]) for corner, figures in bench.items()), key=lambda item: item[1])
    rating = min(math.floor(budget / REFERENCE_STEP_UA) * REFERENCE_STEP_UA, mirror_ma * 1e3)
    return rating, corner, budget


def temperature_check(bench, core_ma):
    name = "t%d" % ratings.WIRING_C
    core = max(((corner, figures[f"core_max_{name}_ma"]) for corner, figures in bench.items()), key=lambda item: item[1])
    vce = max(((corner, max(figures[f"q1_vce_max_{name}_v"], figures[f"q2_vce_max_{name}_v"])) for corner, figures in bench.items()),
              key=lambda item: item[1])
    if core[1] > core_ma or vce[1] > ratings.BVCEO_V:
        raise errors.InputError(
            f"up to {ratings.WIRING_C:g} C the core draws {core[1]:.3f} mA ({core[0]}) and Vce reaches {vce[1]:.3f} V ({vce[0]}),"
            f" past {core_ma:g} mA or {ratings.BVCEO_V:g} V, so the kit's {ratings.WIRING_C:g} C cannot be given"
        )
    return core, vce


def beyond(rating, unit):
    if rating.beyond is None:
        return "nothing above it was run"
    step, corner, value = rating.beyond
    return f"{rating.check.text(value)} at {step:g} {unit} ({corner})"


def read_sweeps(paths):
    """The tone-sweep records by gain, each of the extracted core and of the gain it is given for."""
    sweeps = {}
    for gain, path in paths.items():
        sweep = plots.read_sweep(path)
        if sweep.netlist != "extraction":
            raise errors.InputError(f"{path}: the runs simulated the {sweep.netlist}, not the extracted core")
        if sweep.gain != gain:
            raise errors.InputError(f"{path}: the sweep ran in {sweep.gain} gain, given as the {gain}-gain record")
        sweeps[gain] = sweep
    return sweeps


def tone_row(title, sweep, rating, core_ma, bvceo, bvebo, command):
    return (title, f"{rating.value:g} dBm",
            f"Vce of Q1 and Q2 at most {bvceo}, reverse Vbe of Q1 and Q2 at most {bvebo}, Q2's mean base current"
            f" positive and the core current at most {core_ma:g} mA",
            f"{rating.check.text(rating.worst[1])} ({rating.worst[0]}); {beyond(rating, 'dBm')}",
            f"{command} ({', '.join(sweep.steps)})")


def table(ratings_path, sweep_path, low_path=None):
    kind, corners, supplies, ramp, bench = ratings_record.read_record(ratings_path)
    if kind != "extraction":
        raise errors.InputError(f"{ratings_path}: the runs simulated the {kind}, not the extracted core")
    paths = {"high": sweep_path} if low_path is None else {"high": sweep_path, "low": low_path}
    sweeps = read_sweeps(paths)
    core_ma = post_ratings.sized_current_ma("CORE_MA")
    mirror_ma = post_ratings.sized_current_ma("MIRROR_MA")

    supply = supply_rating(corners, supplies, ramp)
    tones = {gain: tone_rating(sweep, core_ma) for gain, sweep in sweeps.items()}
    reference, reference_corner, budget = reference_rating(bench, mirror_ma)
    core, vce = temperature_check(bench, core_ma)
    bvceo, bvebo = f"BVCEO, {ratings.BVCEO_V:.1f} V", f"BVEBO, {ratings.BVEBO_V:.1f} V"

    rows = [
        ("Supply vdd", f"{supply.value:g} V",
         f"With en high, highest Vce of Q1 and Q2 over the supply ramp, with the reference current before, with or after it or absent, at most {bvceo}",
         f"{supply.check.text(supply.worst[1])} ({supply.worst[0]}); {beyond(supply, 'V')}",
         f"`make ratings` (ramp bench at {supplies[0]:g} to {supplies[-1]:g} V, {', '.join(corners)})"),
        tone_row("RF input power at rfin, 5.2 GHz" + (", high gain" if "low" in sweeps else ""), sweeps["high"],
                 tones["high"], core_ma, bvceo, bvebo, "`make tone-sweep`"),
        ("Reference current into iref", f"{reference:g} uA",
         f"Core current at most {core_ma:g} mA, the current to which the drawn wiring is sized at the kit's current"
         f" densities, and at most {mirror_ma * 1e3:g} uA in the mirror's paths",
         f"{core_ma:g} mA at {budget:.1f} uA ({reference_corner})",
         f"`make ratings` (ratings bench, {', '.join(corners)})"),
        ("Junction temperature", f"{ratings.WIRING_C:g} C",
         f"The kit's current densities of the wiring, which hold for 11 years at {ratings.WIRING_C:g} C",
         f"core current {core[1]:.3f} mA ({core[0]}), highest Vce {vce[1]:.3f} V ({vce[0]}) up to {ratings.WIRING_C:g} C",
         f"`make ratings` (ratings bench, {', '.join(corners)})"),
    ]
    if "low" in sweeps:
        rows.insert(2, tone_row("RF input power at rfin, 5.2 GHz, low gain", sweeps["low"], tones["low"], core_ma,
                                bvceo, bvebo, "`make tone-sweep`, low gain"))
    lines = [START, "| Parameter | Maximum | Criterion | Worst figure at the maximum; first miss above it | Run |",
             "|---|---|---|---|---|"]
    lines += ["| %s |" % " | ".join(row) for row in rows]
    return "\n".join(lines + [END])


def write(datasheet, block):
    datasheet = Path(datasheet)
    text = datasheet.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise errors.InputError(f"{datasheet}: no single place for the table between its two marker lines")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    datasheet.write_text(head + block + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ratings_table.py")
    parser.add_argument("ratings", help="record of make ratings")
    parser.add_argument("sweep", help="record of make tone-sweep")
    parser.add_argument("datasheet")
    parser.add_argument("--low-gain", help="record of make tone-sweep in low gain")
    arguments = parser.parse_args(argv)
    block = table(arguments.ratings, arguments.sweep, arguments.low_gain)
    write(arguments.datasheet, block)
    print(block)


if __name__ == "__main__":
    post.run(main)
