import os

from ovafront import measure, post, wrdata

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
    results = figures(os.path.join(post.run_folder(), "tone.txt"))
    names = ("gain_db", "coll_swing_mv", "q2_vce_min_v", "q2_vce_max_v")
    post.print_figures((name, results[name]) for name in names)


if __name__ == "__main__":
    post.run(main)
