import os

import numpy as np

from ovafront import errors, measure, post, wrdata
from post_modes import stress

RUN_LENGTH = 30e-6
FINAL_WINDOW = 3e-6
STANDBY_UA = 10.0
HIGH_SHARE = 0.8  # of the core current through the load coil
LOW_SHARE = (0.1, 0.45)
MODES = {0: "standby", 1: "low gain", 2: "high gain", -1: "no defined mode"}

# case: (file number, the mode that it must end in)
CASES = {
    "en_floating": (1, 0),
    "gain_floating": (2, 2),
    "en_toggling": (3, 2),
    "reference_late": (4, 2),
    "pins_at_1v32": (5, 2),
}
VECTORS = ["time", "core", "coil", "reference", "en", "gain", "vdd", "emit", "coll", "vtank", "iref", "base", "cbase",
           "mid", "gq2", "gdump", "bref", "eref", "en_b", "en_v", "hg", "lg", "hg_b", "lg_b", "hgn", "lgn", "pull1",
           "pull2", "hold1", "hold2", "bleed"]


def load(folder, case):
    run = wrdata.read(os.path.join(folder, "bad_input_%d.txt" % CASES[case][0]), names=VECTORS)
    if run["time"][-1] < RUN_LENGTH * (1 - 1e-9):
        raise errors.InputError("case %s stopped at %.4g us, short of %g us" % (case, run["time"][-1] * 1e6, RUN_LENGTH * 1e6))
    return run


def mode(core_ua, coil_ua):
    """The mode that the supply current and its share through the load coil show."""
    if core_ua < STANDBY_UA:
        return 0
    share = coil_ua / core_ua
    if share > HIGH_SHARE:
        return 2
    if LOW_SHARE[0] < share < LOW_SHARE[1]:
        return 1
    return -1


def figures(folder):
    lines, errors_found, peaks = [], 0, []
    for case, (_, expected) in CASES.items():
        run = load(folder, case)
        core = measure.window_mean(run["time"], run["core"], FINAL_WINDOW) * 1e6
        coil = measure.window_mean(run["time"], run["coil"], FINAL_WINDOW) * 1e6
        found = mode(core, coil)
        if found != expected:
            print("%s ends in %s, not %s" % (case, MODES[found], MODES[expected]))
            errors_found += 1
        lines += [("%s_mode" % case, found), ("%s_core_ua" % case, core)]
        peaks.append(stress(run))
    peaks = np.array(peaks)
    return lines + [
        ("mode_errors", errors_found),
        ("vce_max_v", peaks[:, 0].max()),
        ("vbe_reverse_max_v", peaks[:, 1].max()),
        ("mos_spread_max_v", peaks[:, 2].max()),
    ]


def main():
    post.print_figures(figures(post.run_folder()), "%.6g")


if __name__ == "__main__":
    post.run(main)
