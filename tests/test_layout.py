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
    assert sum(1 for path in devices if path.startswith("xfilter.xcf")) == 15
    assert devices["xcascode.xpq2"] == ("sg13_hv_pmos", ["cbase", "lg", "xcascode.gq2", "vdd"], {"w": 120.0, "l": 0.4, "ng": 12})
    assert devices["xcascode.xnq2"] == ("sg13_hv_nmos", ["xcascode.gq2", "lg", "xcascode.mid", "gnd"], {"w": 4.0, "l": 0.45})
    assert devices["xcascode.xq3a"] == ("npn13G2", ["vtank", "xcascode.gdump", "xcascode.e3a", "gnd"], {"nx": 9})
    assert devices["xcascode.xre3a"] == ("rppd", ["xcascode.e3a", "xcascode.mid", "gnd"], {"w": 10.0, "l": 0.5})
    assert devices["xmode.xnh1"][1] == ["xmode.hg_b", "en", "xmode.hgn", "gnd"]
    assert devices["xmode.xphd"][1] == ["hg", "xmode.hg_b", "vdd", "vdd"]
    assert sum(1 for path in devices if path.startswith("xmode.")) == 20


def test_mos_pcells_take_strings_and_their_finger_count():
    assert lna_core.pcell_params("sg13_hv_pmos", {"w": 120.0, "l": 0.4, "ng": 12}) == {"w": "120u", "l": "0.4u", "ng": "12"}
    assert lna_core.pcell_params("sg13_hv_nmos", {"w": 0.3, "l": 10.0}) == {"w": "0.3u", "l": "10u", "ng": "1"}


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
    layout, top, _ = lna_core.build(folder)
    region = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0)))
    sides = sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in region.each())
    assert 17.0 in sides and 18.5 not in sides


def test_ports_and_unit_emitters_are_labelled():
    layout, top, _ = lna_core.build()
    labels = set()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype == 25:
            labels.update(shape.text_string for shape in top.shapes(layer).each() if shape.is_text())
    emitters = {"xcascode_e2" + letter for letter in "abcd"} | {"xcascode_e3" + letter for letter in "abc"}
    assert labels == set(lna_core.PORTS) | emitters


# WIRING ARITHMETIC
# A small drawn case with a known answer: 0.088 ohm a square on Metal2 and 9 ohm a Via1 cut
# at typical, 0.103 and 20 at the highest.

@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return lna_core.Canvas(layout, layout.create_cell("case"))


def count(canvas, layer):
    index = canvas.layout.find_layer(*lna_core.LAYERS[layer])
    return canvas.cell.shapes(index).size()


def test_wire_of_known_squares(canvas):
    box = canvas.box("Metal2", 0.0, 0.0, 10.0, 1.0)
    route = lna_core.Route("case", "a", 1.0).wire("Metal2", box, "x")
    assert route.resistance("typ") == pytest.approx(0.88, rel=1e-6)
    assert route.resistance("high") == pytest.approx(1.03, rel=1e-6)
    across = lna_core.Route("case", "a", 1.0).wire("Metal2", box, "y")
    assert across.resistance("typ") == pytest.approx(0.0088, rel=1e-6)


def test_spread_and_parallel_wires(canvas):
    box = canvas.box("Metal2", 0.0, 0.0, 9.0, 1.0)
    spread = lna_core.Route("case", "a", 1.0).wire("Metal2", box, "x", spread=True)
    assert spread.resistance("typ") == pytest.approx(0.264, rel=1e-6)
    stacked = lna_core.Route("case", "a", 1.0).wire(("Metal2", "Metal3"), box, "x")
    assert stacked.resistance("typ") == pytest.approx(0.396, rel=1e-6)


def test_via_array_of_known_cuts(canvas):
    cuts = canvas.vias("Via1", 0.0, 0.0, 1.0, 1.0)
    assert cuts == 4 == count(canvas, "Via1")
    route = lna_core.Route("case", "a", 1.0).vias("Via1", cuts)
    assert route.resistance("typ") == pytest.approx(2.25)
    assert route.resistance("high") == pytest.approx(5.0)


def test_via_stack_of_known_cuts(canvas):
    cuts = canvas.stack(0.0, 0.0, 1.0, 2.0, "Metal1", "Metal3")
    assert cuts == [10, 10]
    assert count(canvas, "Via1") == 10 and count(canvas, "Via2") == 10
    route = lna_core.Route("case", "a", 1.0).vias("Via1", cuts[0]).vias("Via2", cuts[1])
    assert route.resistance("typ") == pytest.approx(1.8)
    assert route.resistance("high") == pytest.approx(4.0)


def test_large_via_array_keeps_its_wider_space(canvas):
    assert canvas.vias("Via1", 0.0, 0.0, 2.0, 2.0) == 20
    index = canvas.layout.find_layer(*lna_core.LAYERS["Via1"])
    lefts = sorted({round(shape.dbox.left, 3) for shape in canvas.cell.shapes(index).each()})
    bottoms = sorted({round(shape.dbox.bottom, 3) for shape in canvas.cell.shapes(index).each()})
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == [0.48] * 3
    assert [round(b - a, 3) for a, b in zip(bottoms, bottoms[1:])] == [0.41] * 4


def test_densities_of_a_wire_and_a_via_array(canvas):
    box = canvas.box("Metal1", 0.0, 0.0, 5.0, 2.0)
    route = lna_core.Route("case", "a", 3.0).wire("Metal1", box, "x").vias("Via1", 4)
    (wire, per_um, wire_limit), (via, per_cut, cut_limit) = route.densities()
    assert (per_um, wire_limit) == (pytest.approx(1.5), 1.0)
    assert (per_cut, cut_limit) == (pytest.approx(0.75), 0.4)


def test_wire_with_no_width_fails(canvas):
    with pytest.raises(lna_core.LayoutError, match="route case"):
        lna_core.Route("case", "a", 1.0).run("Metal2", 1.0, 0.0)


def test_via_array_with_no_cut_fails():
    with pytest.raises(lna_core.LayoutError, match="no Via2 cut"):
        lna_core.Route("case", "a", 1.0).vias("Via2", 0)


# DRAWN WIRING AGAINST ITS BUDGETS

@pytest.fixture(scope="module")
def drawn():
    return lna_core.build()


def test_every_budget_and_density_met(drawn):
    assert lna_core.misses(drawn[2]) == []


def test_budget_over_its_limit_is_named(drawn):
    routes = dict(drawn[2])
    routes["vtank_feed"] = lna_core.Route("vtank_feed", "vtank", 6.7).vias("Via1", 5)
    found = lna_core.misses(routes)
    assert any(line.startswith("supply:") and "at typ" in line for line in found)
    assert any(line.startswith("supply:") and "at high" in line for line in found)
    assert any(line.startswith("vtank_feed, Via1 5 cuts") for line in found)


def test_unequal_emitter_legs_are_named(drawn):
    routes = dict(drawn[2])
    for letter, extra in (("a", 0.0), ("d", 0.15)):
        routes["emit_q1" + letter] = lna_core.Route("emit_q1" + letter, "emit", 2.0).run("Metal4", 0.0, 1.0).vias("Via2", 9 if extra == 0.0 else 36)
    found = lna_core.misses(routes)
    assert any(line.startswith("emitter legs") for line in found)


def test_ballast_leg_over_its_budget_is_named(drawn):
    routes = dict(drawn[2])
    routes["e_q3b"] = lna_core.Route("e_q3b", "xcascode.e3b", 2.5).vias("Via1", 3)
    found = lna_core.misses(routes)
    assert any(line.startswith("ballast_q3b:") for line in found)
    assert any(line.startswith("ballast legs:") for line in found)
    assert not any(line.startswith("ballast_q2a:") for line in found)


def test_switch_tie_and_driver_paths_over_their_budgets_are_named(drawn):
    routes = dict(drawn[2])
    routes["gq2_riser"] = lna_core.Route("gq2_riser", "xcascode.gq2", 0.1).vias("Via4", 1)
    routes["mid_ndump"] = lna_core.Route("mid_ndump", "xcascode.mid", 0.0).run("Metal2", 100.0, 0.05)
    routes["lg_pld_nq2"] = lna_core.Route("lg_pld_nq2", "lg", 0.0).vias("Via2", 1).run("Metal3", 1000.0, 0.5)
    found = [line.split(":")[0] for line in lna_core.misses(routes)]
    assert {"gq2_switch", "gdump_tie", "drive_lg_pld_nq2"} <= set(found)
    assert "gdump_switch" not in found and "drive_lg_nld_nq2" not in found


def test_each_mode_puts_four_cascode_units_on_the_core_current():
    rows = {mode: units for mode, units in lna_core.MODES.items()}
    assert [unit for unit in rows["high_gain"] if unit not in lna_core.Q1_UNITS] == lna_core.Q2_UNITS
    assert [unit for unit in rows["low_gain"] if unit not in lna_core.Q1_UNITS] == ["xcascode.xq2a"] + lna_core.Q3_UNITS
    assert lna_core.CORE_MA / 4 <= lna_core.UNIT_MA


def test_unit_stub_over_its_limit_is_named_in_the_modes_that_use_it(drawn):
    routes = dict(drawn[2])
    routes["e_q3a"] = lna_core.Route("e_q3a", "xcascode.e3a", 2.5, unit="xcascode.xq3a").run("Metal2", 1.0, 1.0)
    found = lna_core.misses(routes)
    assert any(line.startswith("low_gain, e_q3a:Metal2") for line in found)
    assert not any(line.startswith("high_gain") for line in found)


def test_path_table_beside_the_gds(tmp_path):
    gds = tmp_path / "lna_core.gds"
    assert lna_core.main(["lna_core.py", str(gds)]) == 0
    lines = (tmp_path / "lna_core.paths.txt").read_text().splitlines()
    assert "at 9.0 mA into the core and 2.5 mA in a unit's stubs and ballast" in lines[3]
    budgets = [line.split() for line in lines if line.startswith("budget ")]
    assert {row[1] for row in budgets} >= {"base_feed_q1a", "emit_leg_q1d", "collector_q2c", "supply", "ccb_ground", "c2_ground",
                                           "gq2_base_q2b", "gq2_base_q2d", "gdump_base_q3a", "gdump_base_q3c",
                                           "ballast_q2a", "ballast_q3c", "ballast_spread", "gq2_switch", "gq2_tie",
                                           "gdump_switch", "gdump_tie", "drive_hg_phd_pdump", "drive_hg_nhd_ndump",
                                           "drive_lg_pld_nq2", "drive_lg_nld_pq2"}
    assert sum(1 for row in budgets if row[1].startswith("ballast_q")) == 7
    assert all(row[-1] == "met" for row in budgets)
    modes = {line.split()[1]: line.split() for line in lines if line.startswith("density ") and line.split()[1].endswith("_gain")}
    assert set(modes) == {"high_gain", "low_gain"}
    assert all(float(row[3]) <= float(row[4]) for row in modes.values())
    leads = [line.split() for line in lines if line.startswith("lead ")]
    assert ["vdd_feed", "rppd:[vdd],vtank,gnd", "1"] in [row[1:4] for row in leads]
    assert ["mid_q2c", "rppd:[xcascode_mid],xcascode_e2c,gnd", "1"] in [row[1:4] for row in leads]
    assert ["e_q3a", "npn13g2:*,*,[xcascode_e3a],gnd", "1"] in [row[1:4] for row in leads]
    assert all(float(row[5]) > float(row[4]) > 0 for row in leads)


# FLOORPLAN

def test_mirror_at_the_centroid_of_q1(drawn):
    layout, top, _ = drawn
    emitters = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            index = layout.find_layer(33, 0)
            region = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)
            xs = [polygon.bbox().center().x * layout.dbu for polygon in region.each()]
            emitters.setdefault(len(xs), []).append(sum(xs) / len(xs))
    q1_column = [x for x in emitters[10] if x < lna_core.MID_BAR[0]]
    q1_centroid = sum(q1_column) / len(q1_column)
    assert len(emitters[1]) == 2
    assert emitters[1] == [pytest.approx(q1_centroid, abs=0.005)] * 2


def test_every_ballast_stands_between_the_mid_bar_and_its_unit_at_its_emitter(drawn):
    layout, top, _ = drawn
    devices = lna_core.read_devices()
    places = {}
    for instance in top.each_inst():
        places.setdefault(instance.cell.name.split("$")[0], []).append(instance.dbbox())
    between = [box for box in places["rppd"] if box.left > lna_core.MID_BAR[0] and box.right < lna_core.Q2_X - 3.35]
    assert len(between) == len(lna_core.BALLAST_UNITS)
    assert all(box.bottom > lna_core.TIE_BOTTOM + 1.0 and box.top < lna_core.TIE_TOP for box in between)
    for path, unit in lna_core.BALLAST_UNITS.items():
        assert devices[path][1][0] == devices[unit][1][2]
        x, y, angle = lna_core.PLACES[path]
        row = lna_core.PLACES[unit][1]
        assert angle == 90 and lna_core.MID_BAR[1] < x < lna_core.Q2_X - 3.35
        assert y + 2.0 < row < y + 8.0


def test_dump_units_take_the_empty_slots_of_the_q2_column():
    q2_slots = {lna_core.PLACES[path][1] for path in lna_core.Q2_UNITS}
    for path in lna_core.Q3_UNITS:
        x, y, _ = lna_core.PLACES[path]
        assert x == lna_core.Q2_X and y not in q2_slots
    assert len({lna_core.PLACES[path][1] for path in lna_core.Q3_UNITS}) == 3


def test_mode_pins_reach_the_top_edge_on_metal4(drawn):
    layout, top, _ = drawn
    edge = top.dbbox().top
    metal4 = db.Region(top.begin_shapes_rec(layout.find_layer(50, 0)))
    texts = top.shapes(layout.find_layer(50, 25))
    found = {shape.text_string: shape.text_dpos for shape in texts.each() if shape.is_text()}
    for net in ("en", "gain"):
        at = found[net]
        assert edge - at.y < 1.0
        under = [polygon.bbox().to_dtype(layout.dbu) for polygon in metal4.merged().each()
                 if polygon.bbox().to_dtype(layout.dbu).contains(at)]
        assert under and under[0].top == pytest.approx(edge)


def test_bounding_box_within_a_tenth_of_a_square_millimetre(drawn):
    box = drawn[1].dbbox()
    assert box.width() * box.height() <= 100000.0


def test_filter_units_fill_a_rectangle():
    assert len(lna_core.CF_UNITS) % lna_core.CF_COLUMNS == 0
    places = {lna_core.PLACES[path][:2] for path in lna_core.CF_UNITS}
    xs = sorted({x for x, _ in places})
    ys = sorted({y for _, y in places})
    assert len(places) == len(xs) * len(ys) == len(lna_core.CF_UNITS)


def test_every_transistor_unit_has_ties_on_two_sides(drawn):
    layout, top, _ = drawn
    units, ties = [], []
    for instance in top.each_inst():
        box = instance.dbbox()
        if instance.cell.name.startswith("npn13G2"):
            units.append(box)
        elif instance.cell.name.startswith("ptap1"):
            ties.append(box)
    assert len(units) == 15 and ties

    def sides(unit):
        found = set()
        for tie in ties:
            beside = tie.bottom < unit.top and tie.top > unit.bottom
            above = tie.left < unit.right and tie.right > unit.left
            if beside and 0 <= unit.left - tie.right <= 10.0:
                found.add("left")
            if beside and 0 <= tie.left - unit.right <= 10.0:
                found.add("right")
            if above and 0 <= unit.bottom - tie.top <= 10.0:
                found.add("below")
            if above and 0 <= tie.bottom - unit.top <= 10.0:
                found.add("above")
        return found

    assert all(len(sides(unit)) >= 2 for unit in units)
