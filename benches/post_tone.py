import os
import sys

from ovafront import errors, measure, wrdata

FREQUENCY = 5.2e9
CYCLES = 10


def figures(path):
    data = wrdata.read(path, names=["time", "source", "output", "coll", "mid"])
    time = data["time"]

    source = measure.sine_amplitude(time, data["source"], FREQUENCY, CYCLES)
    output = measure.sine_amplitude(time, data["output"], FREQUENCY, CYCLES)
    swing = measure.sine_amplitude(time, data["coll"], FREQUENCY, CYCLES)

    window_start = time[-1] - CYCLES / FREQUENCY
    vce = data["coll"] - data["mid"]
    return {
        "gain_db": float(measure.db20(2 * output / source)),
        "coll_swing_mv": swing * 1e3,
        "q2_vce_min_v": -measure.peak(time, -vce, window_start),
        "q2_vce_max_v": measure.peak(time, vce, window_start),
    }


def main():
    results = figures(os.path.join(os.environ["SIGNOFF_DIR"], "tone.txt"))
    for name in ("gain_db", "coll_swing_mv", "q2_vce_min_v", "q2_vce_max_v"):
        print("%s = %.4f" % (name, results[name]))


if __name__ == "__main__":
    try:
        main()
    except errors.InputError as error:
        sys.exit("error: %s" % error)
