import os
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from ustile import kit, shapes
from ustile.devices import pnp
from ustile.primitives.pnp_array import bridges, check_pattern, pnp_array

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pnp_off_centre.patch"
LAYOUTS = []


def draw(pattern="BBB/BAB/BBB", **options):
    layout = shapes.new_layout()
    LAYOUTS.append(layout)  # a cell dies with its layout
    return pnp_array(layout, pattern, **options)


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name))).merged()


def polygons(cell, name):
    return list(region(cell, name).each())


def centre(box):
    return (Fraction(box[0] + box[2], 2), Fraction(box[1] + box[3], 2))


# device

def test_drawn_emitter_names_its_model():
    assert pnp.model(3.4) == "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def test_small_emitter_is_modelled_but_not_drawn():
    with pytest.raises(ValueError, match=r"0\.68 um \(sky130_fd_pr__pnp_05v5_W0p68L0p68\) is modelled .* not drawn"):
        pnp.model(0.68)
    with pytest.raises(ValueError, match="not drawn"):
        pnp.pnp(shapes.new_layout(), 0.68)


@pytest.mark.parametrize("side", [3.395, 3.405, 1.0, 0.675])
def test_emitter_without_a_model_raises(side):
    with pytest.raises(ValueError, match=f"{side} um has no model"):
        pnp.model(side)


def test_off_grid_emitter_raises():
    with pytest.raises(ValueError, match=r"x\.1b"):
        pnp.model(3.4001)


def test_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        pnp.model(3.4, kit_name="nokit")
    with pytest.raises(ValueError, match="nokit"):
        pnp.pnp(shapes.new_layout(), kit_name="nokit")
    with pytest.raises(ValueError, match="nokit"):
        draw(kit_name="nokit")


def test_emitter_grid_must_be_full():
    with pytest.raises(ValueError, match="full grid"):
        pnp.grid(shapes.new_layout(), "ragged", 3.4, [["E", "E"], ["E"]], "B", "VSS")
    with pytest.raises(ValueError, match="full grid"):
        pnp.grid(shapes.new_layout(), "empty", 3.4, [], "B", "VSS")


def test_single_device():
    layout = shapes.new_layout()
    device = pnp.pnp(layout)
    cell = device.cell
    emitters = polygons(cell, "diff")
    assert len(emitters) == 1
    box = emitters[0].bbox()
    assert (box.width(), box.height()) == (3400, 3400)
    assert sorted({port.name for port in device.ports}) == ["B", "E", "VSS"]
    assert cell.name == "pnp_05v5_e3400"


# drawn array

def test_every_emitter_is_the_modelled_square():
    array = draw()
    emitters = polygons(array.cell, "diff")
    assert len(emitters) == 9
    for polygon in emitters:
        box = polygon.bbox()
        assert polygon.is_box() and (box.width(), box.height()) == (3400, 3400)

        # Magic takes the device by an emitter area from 11.55 to 11.57 um2
        assert 11.55 < polygon.area() / 1e6 < 11.57


def test_each_emitter_has_its_own_marker_island():
    array = draw()
    islands = polygons(array.cell, "pnp")
    emitters = polygons(array.cell, "diff")
    assert len(islands) == 9
    for island in islands:
        inside = [e for e in emitters if kdb.Region(e).inside(kdb.Region(island)).count()]
        assert len(inside) == 1


def test_well_encloses_emitters_and_taps():
    array = draw()
    cell = array.cell
    well = region(cell, "nwell")
    assert well.count() == 1
    assert (region(cell, "diff").sized(kit.RULES["difftap.8"]) - well).is_empty()
    ring_outline = kdb.Region(kdb.Box(*array.ring.outline))
    base_tap = region(cell, "tap") & well
    assert not base_tap.is_empty()
    assert (base_tap.sized(kit.RULES["difftap.10"]) - well).is_empty()

    # the collector ring keeps its distance from the well
    ring_tap = region(cell, "tap") - well
    assert (ring_tap - ring_outline).is_empty()
    assert ring_tap.separation_check(well, kit.RULES["difftap.11"]).is_empty()


def test_base_tap_is_n_type_and_contacted():
    array = draw()
    cell = array.cell
    base_tap = region(cell, "tap") & region(cell, "nwell")
    assert (base_tap - region(cell, "nsdm")).is_empty()
    assert (base_tap & region(cell, "psdm")).is_empty()
    assert not region(cell, "licon").interacting(base_tap).is_empty()
    assert (region(cell, "diff") - region(cell, "psdm")).is_empty()


def test_emitters_keep_the_tap_spacing():
    array = draw()
    cell = array.cell
    base_tap = region(cell, "tap") & region(cell, "nwell")
    spacing = kit.RULES["difftap.3"]
    assert region(cell, "diff").separation_check(base_tap, spacing).is_empty()
    assert not region(cell, "diff").separation_check(base_tap, spacing + 5).is_empty()


def test_ports_carry_every_net():
    array = draw()
    assert sorted({port.name for port in array.ports}) == ["B", "E1", "E8", "VSS"]


def test_unit_emitter_sits_exactly_at_the_array_centre():
    array = draw()
    places = [centre(emitter.diff) for emitter in array.emitters]
    middle = (sum(x for x, _ in places) / 9, sum(y for _, y in places) / 9)
    units = [emitter for emitter in array.emitters if emitter.net == "E1"]
    assert len(units) == 1
    assert centre(units[0].diff) == middle
    others = [centre(emitter.diff) for emitter in array.emitters if emitter.net == "E8"]
    assert len(others) == 8
    assert (sum(x for x, _ in others) / 8, sum(y for _, y in others) / 8) == middle
    port = next(port for port in array.ports if port.name == "E1")
    assert port.box == units[0].pad


def test_group_metal_joins_the_eight_without_a_loop():
    array = draw()
    metal = region(array.cell, "met1")
    unit_pad = kdb.Region(kdb.Box(*array.at(1, 1).pad))
    group = metal.interacting(kdb.Region(kdb.Box(*array.at(0, 0).pad)))
    assert group.count() == 1
    assert next(iter(group.each())).holes() == 0
    for emitter in array.emitters:
        touches = not group.interacting(kdb.Region(kdb.Box(*emitter.pad))).is_empty()
        assert touches == (emitter.net == "E8")
    assert metal.interacting(unit_pad).count() == 1
    assert group.separation_check(unit_pad, kit.RULES["m1.3ab"]).is_empty()


def test_bridges_form_a_tree_over_the_group():
    pairs = bridges(["BBB", "BAB", "BBB"])
    assert len(pairs) == 7
    places = {place for pair in pairs for place in pair}
    assert (1, 1) not in places and len(places) == 8


def test_every_shape_is_on_grid():
    array = draw()
    layout = array.cell.layout()
    for index in layout.layer_indexes():
        for shape in array.cell.begin_shapes_rec(index).each():
            box = shape.shape().bbox()
            assert all(value % kit.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_same_parameters_give_the_same_cell_name():
    assert draw().cell.name == draw().cell.name == "pnp_array_e3400_BBB_BAB_BBB"
    assert draw("BBBBB/BBABB/BBBBB", ratio=14).cell.name != draw().cell.name


# patterns

@pytest.mark.parametrize("pattern, ratio, words", [
    ("BAB/BBB/BBB", 8, "not in the centre"),
    ("BBB/BBA/BBB", 8, "not in the centre"),
    ("BBB/BBB/BBA", 8, "not in the centre"),
    ("BB/AB", 3, "no centre place"),
    ("BBBB/BABB/BBBB", 11, "no centre place"),
    ("BBB/BAB", 5, "no centre place"),
    ("BB/AB", 8, "1:3, not 1:8"),
    ("BBBBB/BBABB/BBBBB", 8, "1:14, not 1:8"),
    ("BAB", 2, "at least 3 x 3"),
    ("BBB/BBB/BBB", 8, "0 units"),
    ("ABB/BAB/BBB", 7, "2 units"),
    ("BBB/BCB/BBB", 8, "rows of A and B"),
    ("bbb/bab/bbb", 8, "rows of A and B"),
    ("BBB/BAB/BBB/", 8, "rows of A and B"),
    ("", 8, "rows of A and B"),
    (None, 8, "rows of A and B"),
    ("BBB/BAB/BB", 7, "unequal length"),
])
def test_bad_pattern_raises(pattern, ratio, words):
    with pytest.raises(ValueError, match=words):
        check_pattern(pattern, ratio)


@pytest.mark.parametrize("pattern, ratio, message", [
    # hand: the eight B of BAB/BBB/BBB lie on rows 0, 0, 1, 1, 1, 2, 2, 2, so their mean row is 9/8
    ("BAB/BBB/BBB", 8, "the unit sits at row 0, column 1, not in the centre (row 1, column 1), "
                       "so B is centred +1.125 rows, +0 columns away"),
    ("BBB/BBA/BBB", 8, "the unit sits at row 1, column 2, not in the centre (row 1, column 1), "
                       "so B is centred +0 rows, -1.125 columns away"),
    ("BBB/BBB/BBA", 8, "the unit sits at row 2, column 2, not in the centre (row 1, column 1), "
                       "so B is centred -1.125 rows, -1.125 columns away"),
    ("BB/AB", 3, "a 2 x 2 grid has no centre place for the unit"),
    ("BBBB/BABB/BBBB", 11, "a 3 x 4 grid has no centre place for the unit"),
    ("BAB", 2, "a 1 x 3 grid cannot join B around the unit; it needs at least 3 x 3"),
])
def test_pattern_messages_give_the_places(pattern, ratio, message):
    with pytest.raises(ValueError) as raised:
        check_pattern(pattern, ratio)
    assert str(raised.value) == f"pattern {pattern!r}: {message}"


@pytest.mark.parametrize("pattern, ratio, message", [
    ("ABB/BAB/BBB", 7, "has 2 units A; it needs exactly one"),
    ("BBBBB/BBABB/BBBBB", 8, "gives 1:14, not 1:8"),
    ("BB/AB", 8, "gives 1:3, not 1:8"),
])
def test_pattern_messages_give_the_counts(pattern, ratio, message):
    with pytest.raises(ValueError) as raised:
        check_pattern(pattern, ratio)
    assert str(raised.value) == f"pattern {pattern!r} {message}"


def test_off_centre_unit_is_refused_by_the_primitive():
    with pytest.raises(ValueError, match="not in the centre"):
        draw("BAB/BBB/BBB")


def test_terminal_nets_must_differ():
    with pytest.raises(ValueError, match="must all differ"):
        draw(others="E1")
    with pytest.raises(ValueError, match="must all differ"):
        draw(base="VSS")


def test_accepted_patterns():
    assert check_pattern("BBB/BAB/BBB") == ["BBB", "BAB", "BBB"]
    assert check_pattern("BBBBB/BBABB/BBBBB", 14) == ["BBBBB", "BBABB", "BBBBB"]


# test cell and fault

def build(root, gds):
    environment = dict(os.environ, PYTHONPATH=str(root))
    subprocess.run([sys.executable, str(root / "cells" / "pnp_array" / "pnp_array.py"), str(gds)],
                   check=True, env=environment, cwd=root)


def emitters_by_net(gds):
    """Emitter centres of the GDS, by the met1 label over each."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    labels = [(shape.text.string, shape.text.trans.disp)
              for shape in top.shapes(layout.layer(*kit.LAYERS["met1_label"])).each() if shape.is_text()]
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["met1"]))).merged()
    found = {}
    for polygon in kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"]))).merged().each():
        box = polygon.bbox()
        over = metal.interacting(kdb.Region(polygon))
        names = [name for name, point in labels if over.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count()]
        found.setdefault(tuple(names), []).append((box.center().x, box.center().y))
    return top.name, found


def test_test_cell_labels_and_unit_place(tmp_path):
    gds = tmp_path / "pnp_array.gds"
    build(ROOT, gds)
    name, found = emitters_by_net(gds)
    assert name == "pnp_array"
    assert sorted(found) == [("E1",), ("E8",)]
    assert len(found[("E1",)]) == 1 and len(found[("E8",)]) == 8
    xs = sorted({x for x, _ in found[("E8",)]})
    ys = sorted({y for _, y in found[("E8",)]})
    assert found[("E1",)][0] == (xs[1], ys[1])


def tree_copy(destination):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.splitlines()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def test_fault_patch_moves_the_unit_one_pitch(tmp_path):
    good = tmp_path / "good.gds"
    build(ROOT, good)
    copy = tree_copy(tmp_path / "tree")
    subprocess.run(["git", "apply", "--check", str(PATCH)], cwd=copy, check=True)
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(PATCH)], cwd=copy, check=True,
                   capture_output=True)
    bad = tmp_path / "bad.gds"
    build(copy, bad)

    _, before = emitters_by_net(good)
    _, after = emitters_by_net(bad)
    places_before = sorted(before[("E1",)] + before[("E8",)])
    assert sorted(after[("E1",)] + after[("E8",)]) == places_before
    (x0, y0), (x1, y1) = before[("E1",)][0], after[("E1",)][0]
    assert (x1 - x0, y1 - y0) == (0, draw().pitch)


def test_fault_patch_says_what_it_is():
    lines = PATCH.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug (fault pnp_off_centre)")
    assert "FAIL centroid" in " ".join(lines[:5])


def test_test_cell_passes_the_geometric_check(tmp_path):
    from ustile import geometry

    gds = tmp_path / "pnp_array.gds"
    build(ROOT, gds)
    report = geometry.run("pnp_array", gds, ROOT / "cells" / "pnp_array" / "pnp_array.geometry.toml")
    assert not report.failed, "\n".join(report.lines)


def test_fault_fails_the_centroid_item(tmp_path):
    copy = tree_copy(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(PATCH)], cwd=copy, check=True,
                   capture_output=True)
    build(copy, copy / "build" / "gds" / "pnp_array.gds")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "ustile.geometry", "pnp_array"], cwd=copy, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert any(line.startswith("FAIL centroid/E8") for line in run.stdout.splitlines()), run.stdout
    assert any(line.startswith("FAIL unit/E1") for line in run.stdout.splitlines()), run.stdout
    assert not any(line.startswith("FAIL marker") or "unknown key" in line for line in run.stdout.splitlines())


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_unit_moved_by_one_grid_step_fails_the_geometric_check(tmp_path, dx, dy):
    from ustile import geometry

    gds = tmp_path / "pnp_array.gds"
    build(ROOT, gds)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diff = top.shapes(layout.layer(*kit.LAYERS["diff"]))
    centre = top.bbox().center()
    unit = [shape for shape in diff.each() if shape.bbox().contains(centre)]
    assert len(unit) == 1
    unit[0].transform(kdb.Trans(dx, dy))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))

    report = geometry.run("pnp_array", moved, ROOT / "cells" / "pnp_array" / "pnp_array.geometry.toml")
    assert report.failed
    assert any(line.startswith("FAIL unit/E1") for line in report.lines), "\n".join(report.lines)
    assert any(line.startswith("PASS centroid/E8") for line in report.lines), "\n".join(report.lines)
