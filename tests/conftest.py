import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ovafront import noiseparams  # noqa: E402

PAD_LOSS = 2.0  # 3.0103 dB
PAD_SERIES_OHM = 8.578643762690
PAD_SHUNT_OHM = 141.4213562373


def run_deck(workdir, name, text):
    """Write a deck into workdir, run it with ngspice and return its output."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    deck.write_text(text, encoding="utf-8")
    return noiseparams.run_ngspice(deck)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


@pytest.fixture(scope="session")
def pad_s2p(tmp_path_factory):
    """S-parameters of the 3 dB pad, written by ngspice wrs2p."""
    workdir = tmp_path_factory.mktemp("pad_sp")
    run_deck(workdir, "pad_sp", f"""pad s-parameters
vp1 nin 0 dc 0 ac 1 portnum 1 z0 50
vp2 nout 0 dc 0 ac 0 portnum 2 z0 50
r1 nin m {PAD_SERIES_OHM}
r2 m 0 {PAD_SHUNT_OHM}
r3 m nout {PAD_SERIES_OHM}
.control
set num_threads=1
sp lin 11 1e9 11e9 0
let Rbase = 50
wrs2p pad.s2p
.endc
.end
""")
    return workdir / "pad.s2p"
