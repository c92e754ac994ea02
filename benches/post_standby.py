import os

import twins
from ovafront import errors, measure, post, wrdata

RUNS = ("open", "flowing")
VECTORS = ["time", "supply_emf", "core", "reference", "vce_q1", "vce_q2", "iref_pin", "q1_unit", "q2_on", "q2_off", "dump"]
RUN_LENGTH = 50e-6
FINAL_WINDOW = 5e-6
TWINS = {
    "xq1twin": (("mid", "base", "emit"), 4),
    "xq2atwin": (("coll", "cbase", "e2a"), 1),
    "xq2btwin": (("coll", "gq2", "e2b"), 1),
    "xq3twin": (("vtank", "gdump", "e3a"), 1),
}


def load(folder, run):
    vectors = wrdata.read(os.path.join(folder, "standby_%s.dat" % run), names=VECTORS)
    if vectors["time"][-1] < RUN_LENGTH * (1 - 1e-9):
        raise errors.InputError("run %s stopped at %.4g us, short of %g us" % (run, vectors["time"][-1] * 1e6, RUN_LENGTH * 1e6))
    return vectors


def final(run, name):
    return measure.window_mean(run["time"], run[name], FINAL_WINDOW)


def figures(folder):
    runs = {name: load(folder, name) for name in RUNS}
    open_run, flowing = runs["open"], runs["flowing"]
    if abs(final(open_run, "reference")) > 1e-12:
        raise errors.InputError("the reference source flows in the run without it")
    q1 = 4 * final(flowing, "q1_unit")
    q2 = final(flowing, "q2_on") + 3 * final(flowing, "q2_off")
    vce = max(measure.peak(run["time"], run[name]) for run in runs.values() for name in ("vce_q1", "vce_q2"))
    return [
        ("standby_ua", final(open_run, "core") * 1e6),
        ("standby_flowing_ua", final(flowing, "core") * 1e6),
        ("q1_ua", q1 * 1e6),
        ("q2_ua", q2 * 1e6),
        ("dump_ua", 3 * final(flowing, "dump") * 1e6),
        ("reference_sunk_ua", final(flowing, "reference") * 1e6),
        ("iref_pin_mv", final(flowing, "iref_pin") * 1e3),
        ("vce_max_v", vce),
    ]


def main():
    folder = post.run_folder()
    twins.check(folder, TWINS)
    post.print_figures(figures(folder), "%.6g")


if __name__ == "__main__":
    post.run(main)
