import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import circles, noiseparams, stability, touchstone
from .errors import InputError
from .worst import band_worst


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def _impedance(text):
    try:
        value = complex(text.replace(" ", ""))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an impedance such as 25+10j: {text!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0:
        raise argparse.ArgumentTypeError(f"impedance needs a positive finite real part: {text!r}")
    return value


def _check_output(path, option):
    if not Path(path).parent.is_dir():
        raise InputError(f"{option} {path}: folder {Path(path).parent} does not exist")


def _print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# COMMANDS

def _noiseparams(arguments):
    if (arguments.s2p is None) != (arguments.png is None):
        raise InputError("--s2p and --png go together")
    _check_output(arguments.json, "--json")
    s = None
    if arguments.s2p is not None:
        _check_output(arguments.png, "--png")
        s = circles.s_at(touchstone.read(arguments.s2p), arguments.freq)
    run = noiseparams.measure(
        arguments.netlist,
        arguments.freq,
        arguments.workdir,
        source_impedances=arguments.zs,
        include_default=not arguments.no_default,
    )
    figures = run.figures()
    if s is not None:
        figures.update(circles.draw(arguments.png, run.params, s, arguments.freq))
    noiseparams.write_json(run, arguments.json)
    _print_figures(figures)


def _stability(arguments):
    network = touchstone.read(arguments.s2p)
    k = stability.rollett_k(network.s)
    delta = stability.delta_mag(network.s)
    if not np.all(np.isfinite(k)):
        raise InputError(f"{arguments.s2p}: S12 S21 is zero at some frequency, so K is not finite")
    k_freq, k_min = band_worst(network.f, k, arguments.fmin, arguments.fmax, "min")
    delta_freq, delta_max = band_worst(network.f, delta, arguments.fmin, arguments.fmax, "max")
    _print_figures({"k_min": k_min, "k_min_freq_hz": k_freq, "delta_max": delta_max, "delta_max_freq_hz": delta_freq})


def _circles(arguments):
    _check_output(arguments.png, "--png")
    freq, params = noiseparams.read_json(arguments.params)
    if not math.isclose(freq, arguments.freq, rel_tol=1e-6):
        raise InputError(f"{arguments.params}: noise parameters are for {freq:g} Hz, not {arguments.freq:g} Hz")
    s = circles.s_at(touchstone.read(arguments.s2p), arguments.freq)
    _print_figures(circles.draw(arguments.png, params, s, arguments.freq))


def parser():
    top = argparse.ArgumentParser(prog="ovafront", description="Noise parameters and stability of the LNA.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("noiseparams", help="noise parameters from ngspice .noise runs")
    command.add_argument("--netlist", required=True, help="two-port between nodes nin and nout, without source")
    command.add_argument("--freq", required=True, type=_number, help="Hz")
    command.add_argument("--workdir", required=True, help="folder for the decks and ngspice output")
    command.add_argument("--json", required=True, help="result file")
    command.add_argument("--zs", action="append", default=[], type=_impedance,
                         help="extra source impedance in ohm, such as 25+10j (repeatable)")
    command.add_argument("--no-default", action="store_true", help="use only the --zs impedances and z0")
    command.add_argument("--s2p", help="S-parameters of the same two-port, for the circles")
    command.add_argument("--png", help="Smith chart with noise and gain circles")
    command.set_defaults(handler=_noiseparams)

    command = commands.add_parser("stability", help="worst Rollett K and |Delta| over a band")
    command.add_argument("s2p")
    command.add_argument("--fmin", required=True, type=_number, help="Hz")
    command.add_argument("--fmax", required=True, type=_number, help="Hz")
    command.set_defaults(handler=_stability)

    command = commands.add_parser("circles", help="noise and available gain circles on a Smith chart")
    command.add_argument("--s2p", required=True)
    command.add_argument("--params", required=True, help="JSON written by noiseparams")
    command.add_argument("--freq", required=True, type=_number, help="Hz")
    command.add_argument("--png", required=True)
    command.set_defaults(handler=_circles)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
