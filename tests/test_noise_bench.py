import math
import shutil
import subprocess

import pytest

from bench_post import ROOT, run_post

T0 = 290.0
LOSS = 2.0  # 3.01 dB pad

# matched T pad of loss LOSS in 50 ohm, in place of the core, and coils and ESD cell that are plain wires
K = math.sqrt(LOSS)
PAD = f"""
.subckt lna_core rfin emit coll vtank rfout vdd iref gnd en gain
rseries1 rfin mid {50 * (K - 1) / (K + 1):.6f}
rshunt mid gnd {2 * 50 * K / (K * K - 1):.6f}
rseries2 mid rfout {50 * (K - 1) / (K + 1):.6f}
remit emit gnd 1k noisy=0
rcoll coll gnd 1k noisy=0
rvtank vtank gnd 1k noisy=0
ren en gnd 1k noisy=0
rgain gain gnd 1k noisy=0
.ends lna_core
.subckt lna_coils rfin rfcore emit coll vtank gnd
vwire rfin rfcore dc 0
.ends lna_coils
.subckt lna_pad pad rfcore vdd gnd
vwire pad rfcore dc 0
.ends lna_pad
"""


def bench_with_pad(temp):
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f".temp {temp}", ".param vdd=1.5", PAD] + body) + "\n"


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_pad_reads_its_noise_figure(tmp_path, temp):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run.sp").write_text(bench_with_pad(temp))
    completed = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True
    )
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert f"corner temperature {temp} C" in completed.stdout

    result = run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    # a passive pad at T with the source at T0
    expected = 10 * math.log10(1 + (LOSS - 1) * (temp + 273.15) / T0)
    assert result.figures["nf_max_db"] == pytest.approx(expected, abs=0.005)
    assert result.figures["source_noise_nv"] == pytest.approx(0.89486, abs=1e-4)
