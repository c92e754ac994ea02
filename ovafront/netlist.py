import os
import re

from .errors import InputError

COUNTS = ("nx", "ng")  # emitters of an npn13G2, fingers of a MOS
BLOCKS = ["cascode", "mirror_bias", "cascode_bias", "lc_load", "supply_filter", "mode_control"]


def _lines(path):
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            yield line


def read_subckts(paths):
    """Subcircuits of the files as {name: (ports, [instance lines])}."""
    subckts = {}
    for path in paths:
        current = None
        for line in _lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                subckts[current] = (words[2:], [])
            elif head == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(words)
    return subckts


def _value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u?)", text.lower())
    if not match:
        raise InputError("size %r is not a number in um" % text)
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def read_devices(folder, top="lna_core", blocks=BLOCKS):
    """Every kit device of the core, flattened, as {path: (model, nets, sizes)}."""
    paths = [os.path.join(folder, name + ".spice") for name in [top] + list(blocks)]
    for path in paths:
        if not os.path.isfile(path):
            raise InputError("missing schematic %s" % path)
    subckts = read_subckts(paths)
    if top not in subckts:
        raise InputError("no .subckt %s in %s" % (top, folder))
    devices = {}
    ports, instances = subckts[top]
    for words in instances:
        if not words[0].lower().startswith("x"):
            raise InputError("%s: %s is not a block instance; the drawn core holds no ideal elements" % (top, words[0]))
        block = words[-1]
        if block not in subckts:
            raise InputError("%s: block %s has no .subckt" % (top, block))
        block_ports, block_lines = subckts[block]
        outer = dict(zip(block_ports, words[1:-1]))
        for device in block_lines:
            name = device[0].lower()
            params = [word for word in device[1:] if "=" in word]
            nodes = [word for word in device[1:] if "=" not in word]
            if not name.startswith("x") or len(nodes) < 2:
                raise InputError("%s: %s is not a kit device" % (block, device[0]))
            model = nodes[-1]
            nets = [outer.get(node, words[0].lower() + "." + node) for node in nodes[:-1]]
            sizes = {}
            for param in params:
                key, text = param.split("=", 1)
                sizes[key.lower()] = int(text) if key.lower() in COUNTS else _value(text)
            devices[words[0].lower() + "." + name] = (model, nets, sizes)
    return devices
