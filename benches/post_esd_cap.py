import math
import os

import numpy as np

from ovafront import errors, post, wrdata

FREQUENCY = 5.2e9


def capacitance_ff(path, frequency=FREQUENCY):
    """Im(Y11) / omega at the frequency, in fF, from a record of y11 against frequency."""
    data = wrdata.read(path, names=["frequency", "y11"], complex_vectors=True)
    freq = data["frequency"].real
    if np.any(np.diff(freq) <= 0):
        raise errors.InputError("%s: frequencies do not rise" % path)
    if not freq[0] <= frequency <= freq[-1]:
        raise errors.InputError("%s: %.4g Hz lies outside %.4g to %.4g Hz" % (path, frequency, freq[0], freq[-1]))
    susceptance = np.interp(frequency, freq, data["y11"].imag)
    if susceptance <= 0:
        raise errors.InputError("%s: rfin is not capacitive at %.4g Hz" % (path, frequency))
    return susceptance / (2 * math.pi * frequency) * 1e15


def main():
    post.print_figures([("cap_ff", capacitance_ff(os.path.join(post.run_folder(), "esd_y.txt")))])


if __name__ == "__main__":
    post.run(main)
