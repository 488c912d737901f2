import os
import subprocess
import sys
from fractions import Fraction

import klayout.db as kdb
import pytest

from ustile import kit, shapes
from ustile.devices import mim
from ustile.primitives import mim_array as array_module
from ustile.primitives.mim_array import check_pattern, mim_array

from standin import ROOT

PATTERN = "ABBA/BAAB/BAAB/ABBA"


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name))).merged()


LAYOUTS = []


def draw_unit(w=30, l=30, **options):
    layout = shapes.new_layout()
    LAYOUTS.append(layout)
    cell = layout.create_cell("unit")
    return mim.unit(cell, w, l, **options)


def draw(pattern=PATTERN, w=30, l=30, **options):
    layout = shapes.new_layout()
    return mim_array(layout, w, l, pattern, plates={"A": "TA", "B": "TB"}, bottom="BOT", supply="VSS", **options)


# unit

def test_unit_enclosures():
    unit = draw_unit()
    cell = unit.cell
    capm, met3, met4, via3 = (region(cell, name) for name in ("capm", "met3", "met4", "via3"))
    assert unit.capm == (0, 0, 30000, 30000)
    assert unit.bottom == (-140, -140, 30140, 30140)
    assert met3.enclosing_check(capm, kit.RULES["capm.3"] + 5).count() == 4
    assert met3.enclosing_check(capm, kit.RULES["capm.3"]).is_empty()
    assert capm.enclosing_check(via3, kit.RULES["capm.4"]).is_empty()
    assert met4.enclosing_check(via3, kit.RULES["m4.3"]).is_empty()
    assert (via3 - capm).is_empty()
    assert unit.vias == 74 * 74


def test_unit_top_plate_is_the_first_port():
    unit = draw_unit(top="T", bottom="B")
    assert [(port.name, port.layer) for port in unit.ports] == [("T", "met4"), ("B", "met3")]
    assert unit.model == "sky130_fd_pr__cap_mim_m3_1"


def test_unit_side_just_below_minimum():
    with pytest.raises(ValueError, match=r"W = 995 nm .* 1000 nm \(capm.1\)"):
        draw_unit(w=0.995)
    with pytest.raises(ValueError, match=r"L = 995 nm .*capm.1"):
        draw_unit(l=0.995)
    assert draw_unit(w=1, l=1).vias == 4


def test_unit_off_grid():
    with pytest.raises(ValueError, match=r"30.002 um .*grid \(x.1b\)"):
        draw_unit(w=30.002)


def test_unit_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        draw_unit(kit_name="nokit")


# pattern rules

@pytest.mark.parametrize("pattern, words", [
    ("ABBA/BAA", "rows of 3, 4 units"),
    ("ABBA/baab", "capital letters"),
    ("AB-A/BAAB", "capital letters"),
    ("", "capital letters"),
    ("AAAA/AAAA", "1 group"),
    ("ABC/CBA", "3 group"),
    ("AB/AB", "centred"),
    ("AAB/BBA", "centred"),
])
def test_bad_pattern_raises(pattern, words):
    with pytest.raises(ValueError, match=words):
        check_pattern(pattern)


def test_common_centroid_patterns_pass():
    assert check_pattern(PATTERN) == (["ABBA", "BAAB", "BAAB", "ABBA"], ["A", "B"])
    assert check_pattern(["AB", "BA"])[1] == ["A", "B"]
    assert check_pattern("ABBA")[1] == ["A", "B"]


def test_ratio_that_the_pattern_does_not_give_raises():
    with pytest.raises(ValueError, match="not the ratio"):
        check_pattern("BAB/ABA/BAB", ratio=(1, 2))
    check_pattern("BAB/ABA/BAB", ratio=(4, 5))
    check_pattern(PATTERN, ratio=(1, 1))


def test_pattern_letter_without_a_net():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="letter B has no top-plate net"):
        mim_array(layout, 30, 30, PATTERN, {"A": "TA"}, "BOT", "VSS")
    with pytest.raises(ValueError, match="letter C, which the pattern lacks"):
        mim_array(layout, 30, 30, PATTERN, {"A": "TA", "B": "TB", "C": "TC"}, "BOT", "VSS")


def test_nets_must_differ():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="must all differ"):
        mim_array(layout, 30, 30, PATTERN, {"A": "TA", "B": "VSS"}, "BOT", "VSS")


def test_no_dummy_ring_refused():
    with pytest.raises(ValueError, match="at least one"):
        draw(dummies=0)


def test_gap_just_below_the_bottom_plate_rules():
    with pytest.raises(ValueError, match=r"1475 nm .* 1480 nm \(capm.11 and capm.2b\)"):
        draw(gap_um=1.475)
    draw(gap_um=1.48)


def test_unit_too_small_to_route():
    least = array_module.SIDE_FOR_ROUTING
    with pytest.raises(ValueError, match="m4.2"):
        draw(w=(least - 5) / 1000)
    draw(w=least / 1000, l=least / 1000)


def test_unit_rules_apply_in_the_array():
    with pytest.raises(ValueError, match="capm.1"):
        draw(w=0.5)
    with pytest.raises(ValueError, match="x.1b"):
        draw(l=30.001)
    with pytest.raises(ValueError, match="nokit"):
        draw(kit_name="nokit")


def test_checkerboard_cannot_be_wired_on_met4():
    with pytest.raises(ValueError, match="cannot be wired on met4"):
        draw("ABAB/BABA/ABAB/BABA", w=6, l=6)


def test_cell_name_encodes_the_parameters():
    assert draw().cell.name == "mim_array_w30000_l30000_ABBA_BAAB_BAAB_ABBA_g2000_d1"
    assert draw(gap_um=3).cell.name != draw().cell.name


# drawn array

def capm_centre(units, letter):
    boxes = [box for kind, _, _, box in units if kind == letter]
    return (sum(Fraction(box[0] + box[2], 2) for box in boxes) / len(boxes),
            sum(Fraction(box[1] + box[3], 2) for box in boxes) / len(boxes))


def test_groups_share_the_centroid():
    array = draw()
    assert capm_centre(array.units, "A") == capm_centre(array.units, "B")
    assert capm_centre(array.units, "A") != capm_centre(draw("AB/BA", w=6, l=6).units, "A")


def ring_closed(units, gap):
    """Dummy capm grown by half a gap is one polygon whose one hole holds every active capm."""
    dummies = kdb.Region([kdb.Box(*box) for kind, _, _, box in units if kind == array_module.DUMMY])
    active = kdb.Region([kdb.Box(*box) for kind, _, _, box in units if kind != array_module.DUMMY])
    ring = list(dummies.sized(gap // 2).merged(True, 0).each())
    if len(ring) != 1 or ring[0].holes() != 1:
        return False
    hole = kdb.Region(kdb.Polygon(list(ring[0].each_point_hole(0))))
    return (active - hole).is_empty()


@pytest.mark.parametrize("dummies, count", [(1, 20), (2, 48)])
def test_ring_of_dummies_is_closed(dummies, count):
    array = draw(dummies=dummies)
    assert sum(kind == array_module.DUMMY for kind, *_ in array.units) == count
    assert ring_closed(array.units, 2000)


@pytest.mark.parametrize("row, column", [(-1, -1), (2, 4)])
def test_ring_with_a_missing_dummy_is_open(row, column):
    units = draw().units
    kept = [unit for unit in units if unit[1:3] != (row, column)]
    assert len(kept) == len(units) - 1
    assert not ring_closed(kept, 2000)


def nets(cell):
    """Trace met1 to met4; via3 over capm joins the top plate, anywhere else met3 to met4."""
    layout = cell.layout()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layer = {name: extractor.make_layer(shapes.layer(layout, name), name)
             for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")}
    plate_via = layer["via3"] & layer["capm"]
    wire_via = layer["via3"] - layer["capm"]
    extractor.register(plate_via, "plate_via")
    extractor.register(wire_via, "wire_via")
    for name in ("met1", "met2", "met3", "met4", "capm"):
        extractor.connect(layer[name])
    for low, via, high in (("met1", "via1", "met2"), ("met2", "via2", "met3")):
        extractor.connect(layer[low], layer[via])
        extractor.connect(layer[via], layer[high])
    extractor.connect(layer["met3"], wire_via)
    extractor.connect(wire_via, layer["met4"])
    extractor.connect(layer["capm"], plate_via)
    extractor.connect(plate_via, layer["met4"])
    extractor.extract_netlist()

    def probe(name, x, y):
        net = extractor.probe_net(layer[name], kdb.Point(x, y))
        assert net is not None, f"nothing on {name} at {x}, {y}"
        return net.cluster_id
    return probe


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


@pytest.mark.parametrize("pattern", [PATTERN, "ABBA", "AB/BA", "ABBA/BAAB"])
def test_plates_are_wired_to_their_nets(pattern):
    array = draw(pattern, w=8, l=8)
    probe = nets(array.cell)
    port = {p.name: probe(p.layer, *centre(p.box)) for p in array.ports}
    assert len(set(port.values())) == 4
    for kind, _, _, box in array.units:
        top = probe("met4", *centre(box))
        bottom = probe("met3", box[0] - 100, box[1] - 100)
        if kind == array_module.DUMMY:
            assert top == bottom == port["VSS"]
        else:
            assert top == port["T" + kind]
            assert bottom == port["BOT"]


def test_no_metal_closes_a_ring():
    array = draw(dummies=2)
    for name in ("met3", "met4"):
        assert all(polygon.holes() == 0 for polygon in region(array.cell, name).each())


def test_array_rules():
    array = draw()
    cell = array.cell
    capm, met3, met4, via3, via2 = (region(cell, name) for name in ("capm", "met3", "met4", "via3", "via2"))
    assert met4.space_check(kit.RULES["m4.5ab"]).is_empty()
    assert met4.width_check(kit.RULES["m4.1"]).is_empty()
    assert met3.space_check(kit.RULES["capm.2b"]).is_empty()
    assert (via3 - capm).separation_check(capm, kit.RULES["capm.5"]).is_empty()
    assert via2.separation_check(capm, kit.RULES["capm.8"]).is_empty()
    assert capm.space_check(kit.RULES["capm.2a"]).is_empty()

    # met3 of the supply stays clear of the active capm, and the bottom plate of the dummy capm
    sheet = kdb.Region(kdb.Box(*array.ports[2].box))
    supply = met3 - sheet
    active = capm & sheet
    assert supply.separation_check(active, kit.RULES["capm.11"]).is_empty()
    assert sheet.separation_check(capm - active, kit.RULES["capm.11"]).is_empty()


def test_ports_in_order():
    array = draw()
    assert [(port.name, port.layer) for port in array.ports] == [
        ("TA", "met4"), ("TB", "met4"), ("BOT", "met3"), ("VSS", "met1")]
    assert array.inner == "A"


def test_every_shape_is_on_grid():
    array = draw(w=6.005, l=7.5, gap_um=1.835)
    cell, layout = array.cell, array.layout
    for index in layout.layer_indexes():
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            assert all(v % kit.GRID == 0 for v in (box.left, box.bottom, box.right, box.top))
            iterator.next()


def test_same_parameters_give_the_same_cell_name():
    assert draw().cell.name == draw().cell.name


# test cell

def test_cell_labels_and_substrate_tap(tmp_path):
    gds = tmp_path / "mim_array.gds"
    subprocess.run([sys.executable, str(ROOT / "cells" / "mim_array" / "mim_array.py"), str(gds)],
                   check=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    layout = kdb.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    assert top.name == "mim_array"
    labels = {}
    for number, datatype in ((68, 5), (70, 5), (71, 5)):
        for shape in top.shapes(layout.layer(number, datatype)).each():
            labels[shape.text.string] = (number, datatype)
    assert labels == {"A": (71, 5), "B": (71, 5), "C": (70, 5), "VSS": (68, 5)}
    assert not top.shapes(layout.layer(*kit.LAYERS["tap"])).is_empty()
    assert not top.shapes(layout.layer(*kit.LAYERS["psdm"])).is_empty()
    assert sum(1 for _ in top.shapes(layout.layer(*kit.LAYERS["capm"])).each()) == 36


# one-group bank

def draw_bank(pattern="AA/AA/AA/AA", w=30, l=30, **options):
    layout = shapes.new_layout()
    return array_module.mim_bank(layout, w, l, pattern, "VREFS", "GND", **options)


@pytest.mark.parametrize("units, columns, pattern", [(8, 2, "AA/AA/AA/AA"), (8, 4, "AAAA/AAAA"), (1, 1, "A")])
def test_bank_pattern_fills_the_grid(units, columns, pattern):
    assert array_module.bank_pattern(units, columns) == pattern


@pytest.mark.parametrize("units, columns, words", [
    (7, 2, "7 units do not fill rows of 2"),
    (9, 4, "9 units do not fill rows of 4"),
    (0, 2, "units = 0"),
    (-8, 2, "units = -8"),
    (8, 0, "columns = 0"),
    (8.0, 2, "units = 8.0"),
])
def test_bank_pattern_refuses_a_bad_count(units, columns, words):
    with pytest.raises(ValueError, match=words):
        array_module.bank_pattern(units, columns)


@pytest.mark.parametrize("pattern", ["AB/BA", "AAAA/AAAB", "ABBA"])
def test_bank_refuses_a_second_group(pattern):
    with pytest.raises(ValueError, match="a bank holds exactly one"):
        draw_bank(pattern, w=8, l=8)


def test_bank_refuses_a_ragged_grid_and_shared_nets():
    with pytest.raises(ValueError, match="rectangular"):
        draw_bank("AA/A", w=8, l=8)
    with pytest.raises(ValueError, match="must differ"):
        array_module.mim_bank(shapes.new_layout(), 8, 8, "AA", "GND", "GND")


def test_bank_gap_just_below_the_strap_halo():
    with pytest.raises(ValueError, match=r"1045 nm .* 1050 nm \(met4.5a\)"):
        draw_bank(w=8, l=8, gap_um=1.045)
    with pytest.raises(ValueError, match="met4.5a"):
        draw_bank(w=8, l=8, gap_um=0.84)
    assert draw_bank(w=8, l=8, gap_um=1.05).cell.name == "mim_bank_w8000_l8000_4x2_g1050"


def test_bank_unit_too_narrow_for_a_strap():
    least = array_module.STRAP + 2 * mim.TOP_INSET
    with pytest.raises(ValueError, match="narrower than the 2000 nm met4 strap"):
        draw_bank(w=(least - 5) / 1000)
    draw_bank(w=least / 1000)
    assert len(draw_bank("A", w=1, l=1).units) == 1


def test_bank_units_and_strapping_read_back():
    bank = draw_bank()
    cell = bank.cell
    assert sum(1 for _ in cell.each_inst()) == 8

    # flat, so that a net inside one unit cell is not the same net in every unit
    cell.flatten(True)
    capm = region(cell, "capm")
    assert capm.count() == 8
    probe = nets(cell)
    top, bottom = (probe(port.layer, *centre(port.box)) for port in bank.ports)
    assert top != bottom
    for polygon in capm.each():
        box = polygon.bbox()
        assert probe("met4", box.center().x, box.center().y) == top
        assert probe("met3", box.left - 100, box.bottom - 100) == bottom
    assert region(cell, "met3").count() == 1
    assert all(polygon.holes() == 0 for polygon in region(cell, "met4").each())
    assert [(port.name, port.layer) for port in bank.ports] == [("VREFS", "met4"), ("GND", "met3")]


def test_bank_without_its_straps_reads_back_apart():
    bank = draw_bank("AA/AA", w=8, l=8)
    cell = bank.cell
    straps = cell.shapes(shapes.layer(cell.layout(), "met4"))
    assert straps.size() == 3
    straps.clear()
    cell.flatten(True)
    probe = nets(cell)
    plates = {probe("met4", *centre(box)) for _, _, box in bank.units}
    assert len(plates) == 4


def test_bank_rules():
    bank = draw_bank()
    cell = bank.cell
    cell.flatten(True)
    capm, met4 = region(cell, "capm"), region(cell, "met4")
    assert capm.space_check(kit.RULES["capm.2a"]).is_empty()
    assert met4.width_check(kit.RULES["m4.1"]).is_empty()

    # the halo pieces of the two plates on a strap (met4.5a)
    huge = met4.sized(-1500).sized(1500)
    halo = (huge.sized(400) - huge) & met4
    assert halo.space_check(kit.RULES["m4.5ab"]).is_empty()
    assert region(cell, "met3").enclosing_check(capm, kit.RULES["capm.3"]).is_empty()
