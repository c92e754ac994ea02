import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from ovafront import compression, errors, measure, post, wrdata

FREQUENCY = 5.2e9
HARMONICS = 5
CYCLES = 10
LEVELS_DBM = list(range(-40, 1, 2))
RESISTANCE = 50.0  # source and load
NAMES = ["time", "source", "output", "coll", "mid", "emit", "base", "cbase", "rcb", "core"]
DRIVE_TOLERANCE_DB = 0.01
MAX_RESIDUAL = 0.05  # rms left after the harmonics, over the fundamental's rms
SETTLE_GAP = 20e-9
SETTLE_TOLERANCE_DB = 0.02
BASE_SETTLE_UA = 0.2
COLUMNS = ["pin_dbm", "gain_db", "pout_dbm", "coll_swing_mv", "q2_vce_min_v", "q2_vce_max_v",
           "q1_vce_max_v", "q2_base_ua", "q1_vbe_rev_v", "q2_vbe_rev_v", "core_ma"]
STRESS = ["corner", "q1_vce_max_v", "q2_vce_max_v", "q2_base_min_ua", "q1_vbe_rev_v", "q2_vbe_rev_v", "core_max_ma"]
TWIN = "xrcbtwin"
RCB_NODES = {"vtank", "cbase"}
SIZES = ("w", "l", "b")
COMMAND = "make tone-sweep"


def step_file(folder, level):
    return Path(folder) / f"tone_{level}dbm.txt"


def fundamental(time, signal, harmonics=HARMONICS):
    """Peak amplitude at FREQUENCY over the last CYCLES periods, its harmonics fitted beside it."""
    fit = measure.fit_tones(time, signal, FREQUENCY * np.arange(1, harmonics + 1), CYCLES / FREQUENCY)
    amplitude = float(fit.amplitudes[0])
    if not amplitude > 0 or fit.residual_rms > MAX_RESIDUAL * amplitude / math.sqrt(2):
        raise errors.InputError(
            f"signal is not a tone at {FREQUENCY:g} Hz with its harmonics:"
            f" rms residual {fit.residual_rms:.3g} against amplitude {amplitude:.3g}"
        )
    return amplitude


def gain_db(time, source, output):
    return float(measure.db20(2 * fundamental(time, output) / fundamental(time, source, 1)))


def step(folder, level):
    path = step_file(folder, level)
    data = wrdata.read(path, names=NAMES)
    time = data["time"]

    # DRIVE
    emf = fundamental(time, data["source"], 1)
    drive = float(measure.peak_to_dbm(emf / 2, RESISTANCE))
    if abs(drive - level) > DRIVE_TOLERANCE_DB:
        raise errors.InputError(f"{path}: the source gives {drive:.3f} dBm, not {level} dBm")

    # GAIN, SETTLED
    gain = gain_db(time, data["source"], data["output"])
    earlier = time <= time[-1] - SETTLE_GAP
    gain_earlier = gain_db(time[earlier], data["source"][earlier], data["output"][earlier])
    if abs(gain - gain_earlier) > SETTLE_TOLERANCE_DB:
        raise errors.InputError(
            f"{path}: gain moved by {gain - gain_earlier:+.3f} dB over the last {SETTLE_GAP * 1e9:g} ns"
        )

    # Q2'S BASE CURRENT, SETTLED
    window = CYCLES / FREQUENCY
    base = measure.window_mean(time, data["rcb"], window) * 1e6
    base_earlier = measure.window_mean(time[earlier], data["rcb"][earlier], window) * 1e6
    if abs(base - base_earlier) > BASE_SETTLE_UA:
        raise errors.InputError(
            f"{path}: Q2's base current moved by {base - base_earlier:+.3f} uA over the last {SETTLE_GAP * 1e9:g} ns"
        )

    # JUNCTIONS
    window_start = time[-1] - window
    vce = data["coll"] - data["mid"]
    return {
        "pin_dbm": float(level),
        "gain_db": gain,
        "pout_dbm": float(measure.peak_to_dbm(fundamental(time, data["output"]), RESISTANCE)),
        "coll_swing_mv": fundamental(time, data["coll"]) * 1e3,
        "q2_vce_min_v": -measure.peak(time, -vce, window_start),
        "q2_vce_max_v": measure.peak(time, vce, window_start),
        "q1_vce_max_v": measure.peak(time, data["mid"] - data["emit"], window_start),
        "q2_base_ua": base,
        "q1_vbe_rev_v": measure.peak(time, data["emit"] - data["base"], window_start),
        "q2_vbe_rev_v": measure.peak(time, data["mid"] - data["cbase"], window_start),
        "core_ma": measure.window_mean(time, data["core"], window) * 1e3,
    }


# TWIN OF RCB

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise errors.InputError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get((match.group(2) or "").lower(), 1.0)


def instances(path):
    """Every element line of a netlist as (name, nodes, {parameter: value}), continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise errors.InputError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                sizes[key.lower()] = value
        yield words[0].lower(), nodes, sizes


def rppd_size(path, name, sizes):
    try:
        return tuple(spice_number(sizes.get(key, "0")) for key in SIZES)
    except errors.InputError as error:
        raise errors.InputError(f"{path}: {name}: {error}") from None


def check_twin(folder):
    """Rcb's size in the run's netlist, which must be the size of the twin in its deck."""
    folder = Path(folder)
    netlist = folder / "cells.spice"
    found = [rppd_size(netlist, name, sizes) for name, nodes, sizes in instances(netlist)
             if nodes[-1:] == ["rppd"] and set(nodes[:2]) == RCB_NODES]
    if len(found) != 1:
        raise errors.InputError(f"{netlist}: {len(found)} rppd between vtank and cbase, not one")
    deck = folder / "run.sp"
    twins = [rppd_size(deck, name, sizes) for name, nodes, sizes in instances(deck) if name == TWIN]
    if len(twins) != 1:
        raise errors.InputError(f"{deck}: {len(twins)} lines {TWIN}, not one")
    if not all(math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12) for a, b in zip(found[0], twins[0])):
        raise errors.InputError(
            f"{deck}: {TWIN} has w, l, b = {twins[0]}, Rcb in the netlist {found[0]}"
        )
    return found[0]


def sweep(folder):
    check_twin(folder)
    steps = [step(folder, level) for level in LEVELS_DBM]
    point = compression.p1db([row["pin_dbm"] for row in steps], [row["gain_db"] for row in steps])
    return steps, point


def main():
    steps, point = sweep(post.run_folder())
    for row in steps:
        name = "m%d" % -row["pin_dbm"]
        post.print_figures((f"{name}_{column}", row[column]) for column in COLUMNS[1:])
    post.print_figures([
        ("small_signal_gain_db", point.small_signal_gain_db),
        ("input_p1db_dbm", point.input_dbm),
        ("output_p1db_dbm", point.output_dbm),
    ])


# RECORD

# Low gain runs with --at gain_pin=0, which signoff sim names gain_pin_0.0 in the run's folder
GAINS = {"high": ("", ""), "low": (" --at gain_pin=0", "_gain_pin_0.0")}


def run_folder(out, corner, gain="high"):
    return Path(out) / corner / "spec" / "tone_sweep" / (corner + GAINS[gain][1])


def check_status(out, corner):
    """signoff sim's exit status, which make keeps beside each corner's log."""
    path = Path(out) / f"{corner}.status"
    if not path.is_file():
        raise errors.InputError(f"{path}: no exit status, so the run at {corner} did not finish")
    status = path.read_text().strip()
    if status != "0":
        raise errors.InputError(f"{corner}: signoff sim exited with {status!r}, see {Path(out) / corner}.log")


def netlist(folder):
    """How signoff netted lna_core in a run, from the header of the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise errors.InputError(f"{path}: no cells file")
    for line in path.read_text(errors="replace").splitlines()[:5]:
        if line.startswith("* lna_core"):
            return "extraction" if "extracted" in line else "schematic"
    raise errors.InputError(f"{path}: no lna_core header")


def stress(steps):
    """Worst of each junction figure over the steps: highest voltages, lowest base current."""
    return {
        "q1_vce_max_v": max(row["q1_vce_max_v"] for row in steps),
        "q2_vce_max_v": max(row["q2_vce_max_v"] for row in steps),
        "q2_base_min_ua": min(row["q2_base_ua"] for row in steps),
        "q1_vbe_rev_v": max(row["q1_vbe_rev_v"] for row in steps),
        "q2_vbe_rev_v": max(row["q2_vbe_rev_v"] for row in steps),
        "core_max_ma": max(row["core_ma"] for row in steps),
    }


def record(out, corners, gain="high"):
    for corner in corners:
        check_status(out, corner)
    kinds = sorted({netlist(run_folder(out, corner, gain)) for corner in corners})
    lines = [
        f"# made by: {COMMAND} (signoff sim benches/tone_sweep.toml tone_sweep --corner CORNER --samples 0 -j 1{GAINS[gain][0]})",
        "# generated by benches/post_tone_sweep.py, lna_core simulated as its %s" % " and ".join(kinds),
        f"# {gain} gain: en at 1.2 V, gain at {'1.2' if gain == 'high' else '0'} V",
        f"# {FREQUENCY / 1e9:g} GHz tone from 50 ohm into a 50 ohm load, input as available power,"
        f" {SETTLE_GAP * 1e9:g} ns settling check and figures over the last {CYCLES} cycles of 200 ns",
        "# P1dB: gain 1 dB below its value at -40 dBm, by ovafront.compression",
        "# Vce highest or lowest over the cycles: Q1 mid to emit, Q2 coll to mid; reverse Vbe highest:"
        " Q1 emit above base, Q2 mid above cbase",
        "# q2_base_ua: mean current into Q2's bases, from a twin of Rcb in the deck whose ends copy vtank and cbase",
        "# core_ma: mean current into the core's vdd pin, the reference current not included",
    ]
    summary, worst = [], []
    for corner in corners:
        steps, point = sweep(run_folder(out, corner, gain))
        lines += ["", corner.upper()]
        lines.append("  ".join("%14s" % column for column in COLUMNS))
        for row in steps:
            lines.append("  ".join("%14.3f" % row[column] for column in COLUMNS))
        summary.append((corner, point, min(row["q2_vce_min_v"] for row in steps), max(row["q2_vce_max_v"] for row in steps)))
        worst.append((corner, stress(steps)))

    lines += ["", "COMPRESSION"]
    lines.append("%-10s %14s %16s %17s %14s %14s" % (
        "corner", "gain_db", "input_p1db_dbm", "output_p1db_dbm", "q2_vce_min_v", "q2_vce_max_v"))
    for corner, point, vce_min, vce_max in summary:
        lines.append("%-10s %14.2f %16.2f %17.2f %14.3f %14.3f" % (
            corner, point.small_signal_gain_db, point.input_dbm, point.output_dbm, vce_min, vce_max))

    lines += ["", "STRESS"]
    lines.append("%-10s" % STRESS[0] + "".join(" %14s" % name for name in STRESS[1:]))
    for corner, values in worst:
        lines.append("%-10s" % corner + "".join(" %14.3f" % values[name] for name in STRESS[1:]))
    return "\n".join(lines) + "\n"


def write_record(argv):
    parser = argparse.ArgumentParser(prog="post_tone_sweep.py record")
    parser.add_argument("out", help="folder that holds one signoff sim output folder per corner")
    parser.add_argument("output")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--gain", choices=sorted(GAINS), default="high")
    arguments = parser.parse_args(argv)
    text = record(arguments.out, arguments.corners, arguments.gain)
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"]:
        post.run(lambda: write_record(sys.argv[2:]))
    else:
        post.run(main)
