import math
import os

import numpy as np

from ovafront import errors, noise, post, worst, wrdata

SOURCE_RESISTANCE = 50.0
SOURCE_TOLERANCE = 0.002  # relative, on the density


def source_share(data):
    """rsrc's own density referred to vsrc, from its share of the output."""
    output = data["onoise_spectrum"]
    if np.any(output <= 0):
        raise errors.InputError("output noise density must be positive")
    return data["onoise_rsrc"] * data["inoise_spectrum"] / output


def check_source(density):
    # Every NF below is off unless rsrc sits at T0, whatever the corner.
    expected = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * SOURCE_RESISTANCE)
    error = np.max(np.abs(density / expected - 1))
    if error > SOURCE_TOLERANCE:
        raise errors.InputError(
            "rsrc reads %.4g V/sqrt(Hz) at the input, not %.4g: it is not at 290 K"
            % (density[np.argmax(np.abs(density / expected - 1))], expected)
        )


def nf_curve(path):
    """Frequencies, NF at 50 ohm in dB and rsrc's density at the input, from a noise.txt."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rsrc"]
    data = wrdata.read(path, names=names)
    source = source_share(data)
    check_source(source)
    return data["frequency"], noise.nf_db(data["inoise_spectrum"], SOURCE_RESISTANCE), source


def figures(path):
    frequencies, nf, source = nf_curve(path)
    frequency, nf_max = worst.band_worst(frequencies, nf, 5.1e9, 5.3e9, "max")
    return {
        "nf_max_db": nf_max,
        "nf_max_ghz": frequency / 1e9,
        "source_noise_nv": float(np.mean(source)) * 1e9,
    }


def main():
    results = figures(os.path.join(post.run_folder(), "noise.txt"))
    post.print_figures((name, results[name]) for name in ("nf_max_db", "nf_max_ghz"))
    post.print_figures([("source_noise_nv", results["source_noise_nv"])], "%.5f")


if __name__ == "__main__":
    post.run(main)
