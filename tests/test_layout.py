import shutil
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lna_core  # noqa: E402

CIRCUITS = ROOT / "circuits"


def copy_circuits(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(CIRCUITS, folder)
    return folder


# DEVICE LIST

def test_devices_of_the_core():
    devices = lna_core.read_devices()
    assert devices["xcascode.xq1a"] == ("npn13G2", ["xcascode.mid", "base", "emit", "gnd"], {"nx": 10})
    assert devices["xfilter.xrf"] == ("rppd", ["vdd", "vtank", "gnd"], {"w": 46.0, "l": 0.5})
    assert devices["xmirror.xcma"][2] == {"w": 57.7, "l": 57.7}
    assert sum(1 for path in devices if path.startswith("xfilter.xcf")) == 13


def test_sizes_in_metres_read_as_um(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "cascode_bias.spice"
    path.write_text(path.read_text().replace("w=2u l=7.5u", "w=2e-6 l=7.5e-6"))
    assert lna_core.read_devices(folder)["xcbias.xrcb"][2] == {"w": 2.0, "l": 7.5}


def test_same_lists_pass():
    lna_core.compare({"xa.r1": None, "xa.r2": None}, {"xa.r2": (0, 0, 0), "xa.r1": (0, 0, 0)})


@pytest.mark.parametrize("schematic, placed, named", [
    ({"xa.r1", "xa.r2"}, {"xa.r1"}, "in the schematic, not placed: xa.r2"),
    ({"xa.r1"}, {"xa.r1", "xa.r2"}, "placed, not in the schematic: xa.r2"),
])
def test_one_device_in_one_view_fails(schematic, placed, named):
    with pytest.raises(lna_core.LayoutError, match=named):
        lna_core.compare(dict.fromkeys(schematic), dict.fromkeys(placed))


def test_schematic_device_without_a_place_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "cascode.spice"
    path.write_text(path.read_text().replace(".ends cascode", "xrextra mid gnd gnd rhigh w=1u l=13.4u\n.ends cascode"))
    with pytest.raises(lna_core.LayoutError, match="not placed: xcascode.xrextra"):
        lna_core.build(folder)


def test_removed_schematic_device_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "cascode.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("xrbl")))
    with pytest.raises(lna_core.LayoutError, match="not in the schematic: xcascode.xrbl"):
        lna_core.build(folder)


# BAD SCHEMATICS

def test_missing_block_file_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    (folder / "lc_load.spice").unlink()
    with pytest.raises(lna_core.LayoutError, match="missing schematic"):
        lna_core.read_devices(folder)


def test_garbled_size_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "lc_load.spice"
    path.write_text(path.read_text().replace("w=18.5u", "w=18.5x"))
    with pytest.raises(lna_core.LayoutError, match="not a number"):
        lna_core.read_devices(folder)


def test_ideal_element_in_the_core_fails(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "lna_core.spice"
    path.write_text(path.read_text().replace(".ends lna_core", "cw base gnd 20f\n.ends lna_core"))
    with pytest.raises(lna_core.LayoutError, match="no ideal elements"):
        lna_core.read_devices(folder)


# DRAWN CORE

def test_drawn_sizes_follow_the_schematic(tmp_path):
    folder = copy_circuits(tmp_path)
    path = folder / "lc_load.spice"
    path.write_text(path.read_text().replace("w=18.5u l=18.5u", "w=17u l=17u"))
    layout, top = lna_core.build(folder)
    region = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0)))
    sides = sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in region.each())
    assert 17.0 in sides and 18.5 not in sides


def test_ports_are_labelled():
    layout, top = lna_core.build()
    labels = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype == 25:
            labels.update(shape.text_string for shape in top.shapes(layer).each() if shape.is_text())
    assert labels == set(lna_core.PORTS)
