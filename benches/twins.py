from pathlib import Path

from ovafront import errors
from post_tone_sweep import instances


def core_net(node):
    """A net of lna_core as the schematic's cascode block names it."""
    return node.removeprefix("xcascode_").removeprefix("xcascode.")


def check(folder, twins):
    """Every twin of the run's deck has the emitter count of the units whose nodes it copies.

    twins maps a twin's instance name to the collector, base and emitter nets that it copies
    and the number of units on them in lna_core."""
    folder = Path(folder)
    netlist, deck = folder / "cells.spice", folder / "run.sp"
    units = [(tuple(core_net(node) for node in nodes[:3]), sizes.get("nx"))
             for _, nodes, sizes in instances(netlist) if nodes and nodes[-1] == "npn13g2"]
    found_twins = {name: sizes.get("nx") for name, nodes, sizes in instances(deck) if name in twins}
    for name, (nets, count) in twins.items():
        found = [nx for unit_nets, nx in units if unit_nets == tuple(nets)]
        if len(found) != count:
            raise errors.InputError(f"{netlist}: {len(found)} npn13G2 on {', '.join(nets)}, not {count}")
        if name not in found_twins:
            raise errors.InputError(f"{deck}: no twin {name}")
        if any(nx != found_twins[name] for nx in found):
            raise errors.InputError(f"{deck}: {name} has Nx={found_twins[name]}, the units on {', '.join(nets)} Nx={found[0]}")
