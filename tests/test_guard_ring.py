import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ustile import kit, shapes
from ustile.primitives.guard_ring import guard_ring, nwell_ring, ptap_ring


LAYOUTS = []


def draw(kind="ptap", width=6, height=4, ring=None, **options):
    layout = shapes.new_layout()
    LAYOUTS.append(layout)  # a cell dies with its layout
    return guard_ring(layout, kind, width, height, ring, **options)


def region(ring, name):
    cell = ring.cell
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name)))


def boxes(ring, name):
    cell = ring.cell
    return [shape.box for shape in cell.shapes(shapes.layer(cell.layout(), name)).each()]


def gap(first, second):
    """Distance between two boxes along x and along y (0 where they overlap in that axis)."""
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return dx, dy


def contains(outer, inner):
    left, bottom, right, top = outer
    return left <= inner[0] and bottom <= inner[1] and right >= inner[2] and top >= inner[3]


RINGS = [("ptap", 0.41), ("ptap", 1.0), ("nwell", 1.43), ("nwell", 2.0)]


# closed frames

@pytest.mark.parametrize("kind, width", RINGS)
def test_every_ring_layer_is_one_polygon_with_one_hole(kind, width):
    ring = draw(kind, 7.2, 3.4, width)
    implant = "psdm" if kind == "ptap" else "nsdm"
    for name in ring.layers + [implant]:
        drawn = list(ring.cell.shapes(shapes.layer(ring.cell.layout(), name)).each())
        assert len(drawn) == 1, f"{name} is drawn as {len(drawn)} shapes"
        assert drawn[0].is_polygon() and drawn[0].polygon.holes() == 1, name


@pytest.mark.parametrize("kind, width", RINGS)
def test_hole_of_the_outer_layer_is_the_opening(kind, width):
    ring = draw(kind, 7.2, 3.4, width)
    outer = "tap" if kind == "ptap" else "nwell"
    polygon = next(iter(region(ring, outer).merged().each()))
    hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert (hole.left, hole.bottom, hole.right, hole.top) == ring.opening == (0, 0, 7200, 3400)
    hull = polygon.bbox()
    assert (hull.left, hull.bottom, hull.right, hull.top) == ring.outline


# contacts

# Openings whose side rows would reach the corner squares exactly without the
# corner gap (licon, mcon), openings that the rows fill exactly with it, and one
# that leaves slack.
OPENINGS = {"ptap": [(0.51, 0.53), (3.23, 3.41), (0.61, 0.67), (3.33, 3.55), (4.3, 2.15)],
            "nwell": [(1.55, 1.67), (3.59, 3.83), (1.65, 1.45), (3.69, 3.05), (4.3, 2.15)]}


@pytest.mark.parametrize("kind, width", RINGS)
@pytest.mark.parametrize("name, size, space", [
    ("licon", kit.RULES["licon.1"], kit.RULES["licon.2"]),
    ("mcon", kit.RULES["ct.1"], kit.RULES["ct.2"]),
])
@pytest.mark.parametrize("opening", range(5))
def test_no_two_contacts_closer_than_their_spacing(kind, width, name, size, space, opening):
    ring = draw(kind, *OPENINGS[kind][opening], width)
    cuts = boxes(ring, name)
    assert cuts
    assert all(cut.width() == size and cut.height() == size for cut in cuts)

    # stricter than the decks' euclidean check: one axis alone clears the spacing
    for first, second in itertools.combinations(cuts, 2):
        assert max(gap(first, second)) >= space, (first, second)


@pytest.mark.parametrize("kind, width", RINGS)
def test_no_contact_in_a_corner_square(kind, width):
    ring = draw(kind, 4.3, 2.15, width)
    tap = next(iter(region(ring, "tap").merged().each()))
    inner = kdb.Polygon(list(tap.each_point_hole(0))).bbox()
    for name in ("licon", "mcon"):
        for cut in boxes(ring, name):
            beside_x = inner.left <= cut.left and cut.right <= inner.right
            beside_y = inner.bottom <= cut.bottom and cut.top <= inner.top
            assert beside_x or beside_y, f"{name} {cut} sits in a corner"


def enclosed(cut, region, enclosure):
    return (kdb.Region(cut.enlarged(enclosure, enclosure)) - region).is_empty()


@pytest.mark.parametrize("kind, width", RINGS)
def test_contacts_are_enclosed_all_round(kind, width):
    # the rules ask for these in one direction only, and the corner gap counts on them across the side too
    ring = draw(kind, 4.3, 2.15, width)
    tap, li, met1 = (region(ring, name).merged() for name in ("tap", "li", "met1"))
    for cut in boxes(ring, "licon"):
        assert enclosed(cut, tap, kit.RULES["licon.7"])
        assert enclosed(cut, li, kit.RULES["li.5"])
    for cut in boxes(ring, "mcon"):
        assert enclosed(cut, li, 0)
        assert enclosed(cut, met1, kit.RULES["m1.5"])


@pytest.mark.parametrize("kind, width", RINGS)
def test_each_side_holds_contacts(kind, width):
    ring = draw(kind, 4.3, 2.15, width)
    for side in ring.metal.values():
        for name in ("licon", "mcon"):
            assert any(contains(side, (cut.left, cut.bottom, cut.right, cut.top)) for cut in boxes(ring, name)), \
                f"no {name} under {side}"


# n-well ring rules

@pytest.mark.parametrize("width", [1.43, 2.0])
def test_nwell_overlaps_the_deep_nwell(width):
    ring = draw("nwell", 5, 1.5, width)
    (dnwell,) = boxes(ring, "dnwell")
    left, bottom, right, top = ring.opening
    assert dnwell.left == left - kit.RULES["nwell.6"] and dnwell.top == top + kit.RULES["nwell.6"]
    assert ring.outline[0] <= dnwell.left - kit.RULES["nwell.5a"]
    assert ring.outline[3] >= dnwell.top + kit.RULES["nwell.5a"]
    assert min(dnwell.width(), dnwell.height()) >= kit.RULES["dnwell.1"]


def test_keep_out_clears_the_deep_nwell_by_nwell_7():
    ring = draw("nwell", 5, 1.5, 1.43)
    (dnwell,) = boxes(ring, "dnwell")
    assert ring.keep_out == (dnwell.left - 4500, dnwell.bottom - 4500, dnwell.right + 4500, dnwell.top + 4500)
    ptap = draw("ptap")
    assert ptap.keep_out == ptap.outline


def test_nwell_ring_lies_in_its_hvi_and_encloses_its_tap():
    ring = draw("nwell", 5, 1.5, 1.43)
    nwell = region(ring, "nwell").merged()
    assert (nwell - region(ring, "hvi")).is_empty()
    tap = region(ring, "tap")
    assert (tap.sized(kit.RULES["difftap.19"]) - nwell).is_empty()


# grid, names, ports

@pytest.mark.parametrize("kind, width", RINGS)
def test_every_shape_is_on_grid(kind, width):
    ring = draw(kind, 7.215, 3.405, width)
    layout = ring.cell.layout()
    for index in layout.layer_indexes():
        for shape in ring.cell.shapes(index).each():
            polygon = shape.polygon
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            assert all(point.x % kit.GRID == 0 and point.y % kit.GRID == 0 for point in points)


def test_same_parameters_give_the_same_cell_name():
    assert draw().cell.name == draw().cell.name
    assert draw(ring=0.5).cell.name != draw().cell.name
    assert draw(width=6.5).cell.name != draw().cell.name
    assert draw("nwell").cell.name != draw().cell.name


def test_ports_are_the_met1_of_every_side():
    ring = draw(net="GUARD")
    assert [port.name for port in ring.ports] == ["GUARD"] * 4
    assert all(port.layer == "met1" for port in ring.ports)
    metal = region(ring, "met1")
    for port in ring.ports:
        assert (kdb.Region(kdb.Box(*port.box)) - metal).is_empty()


def test_placed_ring_moves_every_box():
    ring = draw()
    placed = ring.at(1000, -2000)
    assert placed.opening == (1000, -2000, 7000, 2000)
    assert placed.ports[0].box == tuple(v + d for v, d in zip(ring.ports[0].box, (1000, -2000, 1000, -2000)))
    assert placed.metal["left"][0] == ring.metal["left"][0] + 1000
    assert placed.keep_out[1] == ring.keep_out[1] - 2000


# bad input

def test_width_just_below_the_rule_raises():
    with pytest.raises(ValueError, match=r"licon\.7"):
        draw("ptap", ring=0.405)
    draw("ptap", ring=0.41)
    with pytest.raises(ValueError, match=r"nwell\.5a.*nwell\.6"):
        draw("nwell", ring=1.425)
    draw("nwell", ring=1.43)


def test_opening_too_small_raises():
    with pytest.raises(ValueError, match=r"ct\.2"):
        draw("ptap", width=0.305)
    draw("ptap", width=0.31, height=0.31)
    with pytest.raises(ValueError, match=r"nwell\.2a"):
        draw("nwell", height=1.265)
    draw("nwell", width=1.27, height=1.27)


def test_binding_opening_rule_is_named_either_way(monkeypatch):
    monkeypatch.setitem(kit.RULES, "difftap.3", 400)
    with pytest.raises(ValueError, match=r"below 400 nm on a side \(difftap\.3\)"):
        draw("ptap", width=0.395)
    monkeypatch.setitem(kit.RULES, "difftap.3", 270)
    with pytest.raises(ValueError, match=r"below 310 nm on a side \(ct\.2\)"):
        draw("ptap", width=0.305)

    monkeypatch.setitem(kit.RULES, "nwell.2a", 500)
    with pytest.raises(ValueError, match=r"below 940 nm on a side \(dnwell\.1\)"):
        draw("nwell", width=0.935)
    draw("nwell", width=0.94)


def test_unknown_ring_kind():
    with pytest.raises(ValueError, match="unknown ring kind 'ntap'"):
        draw("ntap")


def test_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        draw("ptap", kit_name="nokit")
    with pytest.raises(ValueError, match="nokit"):
        nwell_ring(shapes.new_layout(), 5, 5, kit_name="nokit")


def test_off_grid_parameter():
    with pytest.raises(ValueError, match=r"x\.1b"):
        ptap_ring(shapes.new_layout(), 5.0025, 5)
    with pytest.raises(ValueError, match=r"x\.1b"):
        nwell_ring(shapes.new_layout(), 5, 5, 1.4321)


# test cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["ptap_ring", "nwell_ring"])
def test_test_cell_passes_the_geometric_check(cell, tmp_path):
    from ustile import geometry

    gds = tmp_path / f"{cell}.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(ROOT / "cells" / cell / f"{cell}.py"), str(gds)],
                   check=True, env=environment, cwd=ROOT)
    report = geometry.run(cell, gds, ROOT / "cells" / cell / f"{cell}.geometry.toml")
    assert not report.failed, "\n".join(report.lines)
    assert any(line.startswith("PASS ring/guard") for line in report.lines)


def test_ring_segment_fault_opens_the_ring(tmp_path):
    patch = ROOT / "tests" / "faults" / "ring_segment_deleted.patch"
    assert patch.read_text().startswith("Deliberate test bug (fault ring_segment_deleted)")
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.splitlines()
    copy = tmp_path / "tree"
    for name in listed:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, check=True)
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    gds = copy / "build" / "gds" / "ptap_ring.gds"
    gds.parent.mkdir(parents=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, str(copy / "cells" / "ptap_ring" / "ptap_ring.py"), str(gds)],
                   check=True, env=environment, cwd=copy)
    run = subprocess.run([sys.executable, "-m", "ustile.geometry", "ptap_ring"], cwd=copy, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert any(line.startswith("FAIL ring/guard VSS: tap holds 0 polygons with a hole") for line in lines), run.stdout
    assert lines[-1] == "GEOMETRY FAIL ptap_ring"
