import os

import numpy as np

from ovafront import errors, measure, post, worst, wrdata

ORDERS = ("with", "before", "after")
VECTORS = ["time", "supply_emf", "vce_q1", "vce_q2", "core", "supply", "pin", "vtank"]
RUN_LENGTH = 50e-6
FINAL_WINDOW = 5e-6


def ramp_end(t, emf):
    """Time at which the supply EMF first reaches its final value."""
    final = emf[-1]
    if not final > 0:
        raise errors.InputError("supply EMF ends at %g V, not above zero" % final)
    if abs(emf[0]) > 1e-6 * final:
        raise errors.InputError("supply EMF starts at %g V, not from zero" % emf[0])
    reached = np.flatnonzero(emf >= final * (1 - 1e-6))
    return float(t[reached[0]])


def load(folder, order):
    vectors = wrdata.read(os.path.join(folder, "ramp_%s.dat" % order), names=VECTORS)
    t = vectors["time"]
    if t[-1] < RUN_LENGTH * (1 - 1e-9):
        raise errors.InputError("run %s stopped at %.4g us, short of %g us" % (order, t[-1] * 1e6, RUN_LENGTH * 1e6))
    return vectors


def figures(folder):
    runs = {order: load(folder, order) for order in ORDERS}
    lines = []

    # STRESS, EVERY ORDER
    peaks = {}
    for order, run in runs.items():
        q1 = measure.peak(run["time"], run["vce_q1"])
        q2 = measure.peak(run["time"], run["vce_q2"])
        lines.append(("vce_q1_%s_v" % order, q1))
        lines.append(("vce_q2_%s_v" % order, q2))
        peaks[order] = max(q1, q2)
    lines.append(("vce_peak_v", worst.worst(peaks, "max")[1]))

    # REFERENCE WITH THE SUPPLY
    run = runs["with"]
    t = run["time"]
    settle = measure.settle_time(t, run["core"], ramp_end(t, run["supply_emf"]), 0.01, final_window=FINAL_WINDOW)
    lines.append(("settle_us", settle * 1e6))
    lines.append(("power_mw", measure.mean_power(t, run["pin"], run["supply"], FINAL_WINDOW) * 1e3))
    lines.append(("filter_drop_mv", measure.window_mean(t, run["pin"] - run["vtank"], FINAL_WINDOW) * 1e3))
    return lines


def main():
    post.print_figures(figures(post.run_folder()), "%.6g")


if __name__ == "__main__":
    post.run(main)
