import os

import numpy as np

from ovafront import errors, post, stability, touchstone, worst

BAND = (5.1e9, 5.3e9)
STABILITY_BAND = (0.1e9, 15e9)


def gain_step(high, low):
    """Frequencies and high-gain S21 less low-gain S21 in dB, on a common grid."""
    if high.f.shape != low.f.shape or np.any(high.f != low.f):
        raise errors.InputError("the two modes were run on different frequency grids")
    return high.f, 20 * np.log10(np.abs(high.s[:, 1, 0]) / np.abs(low.s[:, 1, 0]))


def figures(high_path, low_path):
    high, low = touchstone.read(high_path), touchstone.read(low_path)
    freq, step = gain_step(high, low)
    s = low.s
    return [
        ("step_min_db", worst.band_worst(freq, step, *BAND, "min")[1]),
        ("step_max_db", worst.band_worst(freq, step, *BAND, "max")[1]),
        ("low_s21_min_db", worst.band_worst(freq, 20 * np.log10(np.abs(s[:, 1, 0])), *BAND, "min")[1]),
        ("low_s11_max_db", worst.band_worst(freq, 20 * np.log10(np.abs(s[:, 0, 0])), *BAND, "max")[1]),
        ("low_s22_max_db", worst.band_worst(freq, 20 * np.log10(np.abs(s[:, 1, 1])), *BAND, "max")[1]),
        ("low_k_min", worst.band_worst(freq, stability.rollett_k(s), *STABILITY_BAND, "min")[1]),
        ("low_delta_max", worst.band_worst(freq, stability.delta_mag(s), *STABILITY_BAND, "max")[1]),
    ]


def main():
    folder = post.run_folder()
    post.print_figures(figures(os.path.join(folder, "sp_high.s2p"), os.path.join(folder, "sp_low.s2p")))


if __name__ == "__main__":
    post.run(main)
