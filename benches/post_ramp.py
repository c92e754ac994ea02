import os

import numpy as np

from ovafront import errors, measure, post, worst, wrdata

ORDERS = ("with", "before", "after", "open")
VECTORS = ["time", "supply_emf", "reference", "vce_q1", "vce_q2", "core", "supply", "pin", "vtank"]
RUN_LENGTH = 50e-6
FINAL_WINDOW = 5e-6
FINAL_BAND = 1e-6  # relative, for the end of a source's ramp
STEP_BOUND = 10e-9  # the bench's largest time step
OPEN_BOUND = 1e-9  # reference current of the disconnected network, in A


def ramp_end(t, wave, name="supply EMF"):
    """Time at which a source's ramp first reaches its final value, which it then holds."""
    final = wave[-1]
    if not final > 0:
        raise errors.InputError("%s ends at %g, not above zero" % (name, final))
    if abs(wave[0]) > FINAL_BAND * final:
        raise errors.InputError("%s starts at %g, not from zero" % (name, wave[0]))
    band = FINAL_BAND * final
    first = np.flatnonzero(wave >= final - band)[0]
    if first == len(wave) - 1:
        raise errors.InputError("%s is still ramping at the end of the run" % name)
    if np.any(np.abs(wave[first:] - final) > band):
        raise errors.InputError("%s leaves its final value after reaching it" % name)
    return float(t[first])


def load(folder, order):
    vectors = wrdata.read(os.path.join(folder, "ramp_%s.dat" % order), names=VECTORS)
    t = vectors["time"]
    if t[-1] < RUN_LENGTH * (1 - 1e-9):
        raise errors.InputError("run %s stopped at %.4g us, short of %g us" % (order, t[-1] * 1e6, RUN_LENGTH * 1e6))
    return vectors


def arrivals(run, order):
    """Ends of the supply ramp and of the reference's ramp, checked against the run's order."""
    t = run["time"]
    supply = ramp_end(t, run["supply_emf"])
    if order == "open":
        flowing = np.max(np.abs(run["reference"]))
        if not flowing <= OPEN_BOUND:
            raise errors.InputError("run open: the reference network carries %.4g A" % flowing)
        return supply, None
    reference = ramp_end(t, run["reference"], "reference current")
    if order == "before":
        held = reference < supply - STEP_BOUND
    elif order == "after":
        held = reference > supply + STEP_BOUND
    else:
        held = abs(reference - supply) <= STEP_BOUND
    if not held:
        raise errors.InputError("run %s: the reference arrives at %.4g us and the supply at %.4g us" % (order, reference * 1e6, supply * 1e6))
    return supply, reference


def core_settle(run, start):
    return measure.settle_time(run["time"], run["core"], start, 0.01, final_window=FINAL_WINDOW)


def figures(folder):
    runs = {order: load(folder, order) for order in ORDERS}
    ends = {order: arrivals(run, order) for order, run in runs.items()}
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
    lines.append(("settle_us", core_settle(run, ends["with"][0]) * 1e6))
    lines.append(("power_mw", measure.mean_power(t, run["pin"], run["supply"], FINAL_WINDOW) * 1e3))
    lines.append(("filter_drop_mv", measure.window_mean(t, run["pin"] - run["vtank"], FINAL_WINDOW) * 1e3))

    # REFERENCE BEFORE AND AFTER
    lines.append(("settle_before_us", core_settle(runs["before"], ends["before"][0]) * 1e6))
    lines.append(("settle_after_us", core_settle(runs["after"], ends["after"][1]) * 1e6))
    return lines


def main():
    post.print_figures(figures(post.run_folder()), "%.6g")


if __name__ == "__main__":
    post.run(main)
