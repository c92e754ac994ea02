import importlib.util
import sys

import klayout.db as db
import pytest
from PIL import Image

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout" / "plot.py")
layout_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_plot)

# Metal2 text carries most ports, with rfin on TopMetal1, gnd on Metal5 and the mode pins on Metal4
LABELS = {"rfin": (126, -35.0, 26.6), "emit": (50, 8.325, 26.6), "coll": (10, 51.75, 26.6), "vtank": (10, 33.0, 125.8),
          "rfout": (126, 68.25, 48.25), "vdd": (10, 33.0, 122.2), "iref": (126, -31.95, 89.95), "gnd": (67, 79.25, 48.0),
          "en": (50, -59.9, 127.7), "gain": (50, -58.4, 127.7)}


def write_gds(path, labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(-60, -70, 410, 128))
    for name, (layer, x, y) in labels.items():
        top.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(x, y)))
    top.shapes(layout.layer(10, 0)).insert(db.DText("rfin", db.DTrans(0, 0)))
    layout.write(str(path))
    return path


def test_ports_at_their_labels(tmp_path):
    layout = db.Layout()
    layout.read(str(write_gds(tmp_path / "core.gds")))
    found = layout_plot.ports(layout)
    assert found["rfin"] == pytest.approx((-35.0, 26.6, "TopMetal1"))
    assert found["gnd"] == pytest.approx((79.25, 48.0, "Metal5"))
    assert found["vdd"][2] == "Metal2" and found["vtank"][1] == pytest.approx(125.8)
    assert found["en"] == pytest.approx((-59.9, 127.7, "Metal4"))


def test_missing_port_label_fails(tmp_path):
    labels = {name: place for name, place in LABELS.items() if name != "iref"}
    layout = db.Layout()
    layout.read(str(write_gds(tmp_path / "core.gds", labels)))
    with pytest.raises(layout_plot.InputError, match="no label of port iref"):
        layout_plot.ports(layout)


def test_units_of_the_column():
    names = [name for name, _, _ in layout_plot.units()]
    assert sorted(names) == sorted(["Q1"] * 4 + ["Q2"] * 4 + ["Q3"] * 3 + ["Qref"] * 2 + ["dummy"] * 2)
    q2 = [x for name, x, _ in layout_plot.units() if name in ("Q2", "Q3")]
    assert q2 == [layout_plot.lna_core.Q2_X] * 7


def test_picture_is_written(tmp_path):
    output = tmp_path / "layout.png"
    assert layout_plot.main(["plot.py", str(write_gds(tmp_path / "core.gds")), str(output)]) == 0
    with Image.open(output) as image:
        assert image.size == (900, 864) and image.mode == "P"
    assert output.stat().st_size < 200_000


def test_missing_layout_fails(tmp_path):
    assert layout_plot.main(["plot.py", str(tmp_path / "absent.gds"), str(tmp_path / "layout.png")]) == 1
    assert not (tmp_path / "layout.png").exists()
