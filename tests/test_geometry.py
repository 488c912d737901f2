import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ustile import kit
from ustile.geometry import run
from judging import failures, item, judge, write_expectation

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "geometry"

spec = importlib.util.spec_from_file_location("geometry_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def expectation(path, supplies=("VSS",), reference="IN", groups=("OUT",), rows=(("core", 1, 1),), rings=()):
    return write_expectation(path, supplies, reference, groups, rows=rows, rings=rings)


def core_row(cell, left=0, bottom=0, dummies=(1, 1)):
    """OUT IN IN OUT on a shared diffusion, sources on VSS, with end dummies."""
    before, after = dummies
    gates = ["VSS"] * before + ["G"] * 4 + ["VSS"] * after
    strips = ["VSS"] * before + ["OUT", "VSS", "IN", "VSS", "OUT"] + ["VSS"] * after
    return draw.row(cell, left, bottom, gates, strips)


def core_layout(dummies=(1, 1), name="cell"):
    layout, cell = draw.new(name)
    core_row(cell, dummies=dummies)
    return layout, cell


# a clean row

def test_row_passes(tmp_path):
    layout, _ = core_layout()
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert not report.failed, report.lines
    assert item(report, "centroid/OUT").startswith("PASS centroid/OUT dx +0.0000 um, dy +0.0000 um")
    assert item(report, "dummies/core").startswith("PASS dummies/core 1 left, 1 right")
    assert report.lines[-1] == "GEOMETRY PASS cell"


# centroid limit, exact at 0.010 um

def islands_x(cell, out_left, out_right, sign=1):
    """IN: two 0.5 um gates; OUT: a 0.5 um and a 0.75 um gate, all 1 um wide in one line."""
    def place(left, length, net):
        if sign < 0:
            left = -(left + length)
        draw.finger(cell, left, 0, length, 1000, "G", "VSS", net)
    place(0, 500, "IN")
    place(3000, 500, "IN")
    place(out_left, 500, "OUT")
    place(out_right, 750, "OUT")


def islands_y(cell, out_low, out_high):
    """The same weights stacked in y, every gate centred on x = 0."""
    draw.finger(cell, -250, 0, 500, 1000, "G", "VSS", "IN")
    draw.finger(cell, -250, 3000, 500, 1000, "G", "VSS", "IN")
    draw.finger(cell, -250, out_low, 500, 1000, "G", "VSS", "OUT")
    draw.finger(cell, -375, out_high, 750, 1000, "G", "VSS", "OUT")


FOUR_ROWS = tuple((f"r{index}", 0, 0) for index in range(4))

# with the OUT gates' left edges a and d in um, OUT's centroid in x is
# (0.5 (a + 0.25) + 0.75 (d + 0.375)) / 1.25 and IN's is 1.75
X_CASES = [
    (-5420, 6005, 1, "dx +0.0100", True),
    (-5410, 6000, 1, "dx +0.0110", False),
    (-5420, 6005, -1, "dx -0.0100", True),
    (-5410, 6000, -1, "dx -0.0110", False),
]


@pytest.mark.parametrize("out_left, out_right, sign, text, passed", X_CASES)
def test_centroid_limit_in_x(tmp_path, out_left, out_right, sign, text, passed):
    layout, cell = draw.new()
    islands_x(cell, out_left, out_right, sign)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=FOUR_ROWS))
    line = item(report, "centroid/OUT")
    assert line.startswith(("PASS" if passed else "FAIL") + f" centroid/OUT {text} um, dy +0.0000 um"), line
    assert "worse axis x," in line
    assert report.failed != passed


# with the OUT gates' lower edges a and d in um, OUT's centroid in y is
# (0.5 (a + 0.5) + 0.75 (d + 0.5)) / 1.25 and IN's is 2.0
@pytest.mark.parametrize("out_low, out_high, text, passed", [
    (-5225, 6000, "dy +0.0100", True),
    (-5230, 6005, "dy +0.0110", False),
    (-5275, 6000, "dy -0.0100", True),
    (-5270, 5995, "dy -0.0110", False),
])
def test_centroid_limit_in_y(tmp_path, out_low, out_high, text, passed):
    layout, cell = draw.new()
    islands_y(cell, out_low, out_high)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=FOUR_ROWS))
    line = item(report, "centroid/OUT")
    assert line.startswith(("PASS" if passed else "FAIL") + f" centroid/OUT dx +0.0000 um, {text} um"), line
    assert "worse axis y," in line
    assert report.failed != passed


def test_centroid_matches_hand_calculation(tmp_path):
    layout, cell = draw.new()
    draw.finger(cell, 0, 0, 500, 1000, "G", "VSS", "IN")
    draw.finger(cell, -3000, 0, 500, 2000, "G", "VSS", "OUT")
    draw.finger(cell, 2000, 500, 1500, 1000, "G", "VSS", "OUT")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("a", 0, 0), ("b", 0, 0), ("c", 0, 0))))

    # gates in um: IN 0.5 x 1 centred (0.25, 0.5); OUT 0.5 x 2 at (-2.75, 1.0) and 1.5 x 1 at (2.75, 1.0)
    out_x = (0.5 * 2 * -2.75 + 1.5 * 1 * 2.75) / (0.5 * 2 + 1.5 * 1)
    out_y = (0.5 * 2 * 1.0 + 1.5 * 1 * 1.0) / (0.5 * 2 + 1.5 * 1)
    dx, dy = out_x - 0.25, out_y - 0.5
    assert (round(dx, 6), round(dy, 6)) == (0.3, 0.5)
    line = item(report, "centroid/OUT")
    assert line.startswith(f"FAIL centroid/OUT dx {dx:+.4f} um, dy {dy:+.4f} um from IN"), line
    assert "worse axis y," in line


@pytest.mark.parametrize("dx, dy, worse", [(10, 5, "x"), (5, 10, "y"), (15, 5, "x"), (5, 15, "y")])
def test_worse_axis_is_the_larger_offset(tmp_path, dx, dy, worse):
    layout, cell = draw.new()
    draw.finger(cell, -250, 0, 500, 1000, "G", "VSS", "IN")
    draw.finger(cell, -3250 + dx, dy, 500, 1000, "G", "VSS", "OUT")
    draw.finger(cell, 2750 + dx, dy, 500, 1000, "G", "VSS", "OUT")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("a", 0, 0), ("b", 0, 0), ("c", 0, 0))))
    line = item(report, "centroid/OUT")
    assert f"dx {dx / 1000:+.4f} um, dy {dy / 1000:+.4f} um" in line
    assert f"worse axis {worse}," in line
    assert line.startswith("PASS" if max(dx, dy) <= 10 else "FAIL")


@pytest.mark.parametrize("listed", [("OUT1", "OUT2"), ("OUT2", "OUT1")])
@pytest.mark.parametrize("offsets", [(5, 15), (15, 5)])
def test_each_group_is_judged_on_its_own_offset(tmp_path, listed, offsets):
    layout, cell = draw.new()
    draw.finger(cell, -250, 3000, 500, 1000, "G", "VSS", "IN")
    for group, (offset, spread) in zip(("OUT1", "OUT2"), zip(offsets, (0, 3000))):
        draw.finger(cell, -250 + offset - spread, 0, 500, 1000, "G", "VSS", group)
        draw.finger(cell, -250 + offset + spread, 6000, 500, 1000, "G", "VSS", group)
    rows = tuple((f"r{index}", 0, 0) for index in range(5))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", groups=listed, rows=rows))
    for group, offset in zip(("OUT1", "OUT2"), offsets):
        line = item(report, f"centroid/{group}")
        assert f"dx {offset / 1000:+.4f} um, dy +0.0000 um" in line
        assert line.startswith("PASS" if offset <= 10 else "FAIL")
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_pair_row_with_a_common_tail_passes(tmp_path):
    layout, cell = draw.new()
    gates = ["VSS", "INP", "INN", "INN", "INP", "VSS"]
    draw.row(cell, 0, 0, gates, ["VSS", "OUTN", "TAIL", "OUTP", "TAIL", "OUTN", "VSS"])
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="OUTP", groups=("OUTN",)))
    assert not report.failed, report.lines
    assert item(report, "centroid/OUTN").startswith("PASS centroid/OUTN dx +0.0000 um, dy +0.0000 um from OUTP")


# dummies

@pytest.mark.parametrize("drawn", [(0, 1), (2, 1), (1, 0), (1, 2)])
def test_one_dummy_fewer_or_more_fails(tmp_path, drawn):
    layout, _ = core_layout(dummies=drawn)
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    line = item(report, "dummies/core")
    assert line.startswith(f"FAIL dummies/core {drawn[0]} left, {drawn[1]} right, expected 1, 1"), line
    assert item(report, "centroid/OUT").startswith("PASS")
    assert report.failed


@pytest.mark.parametrize("drawn, expected, passed", [
    ((2, 1), (1, 2), False),
    ((1, 2), (2, 1), False),
    ((2, 1), (2, 1), True),
    ((1, 2), (1, 2), True),
])
def test_dummy_sides_are_not_swapped(tmp_path, drawn, expected, passed):
    layout, _ = core_layout(dummies=drawn)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("core", *expected),)))
    line = item(report, "dummies/core")
    assert line.startswith(f"{'PASS' if passed else 'FAIL'} dummies/core {drawn[0]} left, {drawn[1]} right")
    assert report.failed != passed


@pytest.mark.parametrize("upper_left", [-20000, 20000])
def test_rows_are_ordered_bottom_first(tmp_path, upper_left):
    layout, cell = draw.new()
    core_row(cell, 0, 0, dummies=(1, 1))
    core_row(cell, upper_left, 5000, dummies=(2, 0))
    rows = (("lower", 1, 1), ("upper", 2, 0))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference=None, rows=rows))
    assert item(report, "dummies/lower").startswith("PASS")
    assert item(report, "dummies/upper").startswith("PASS")


def test_rows_at_one_height_are_ordered_left_first(tmp_path):
    layout, cell = draw.new()
    core_row(cell, 20000, 0, dummies=(1, 1))
    core_row(cell, 0, 0, dummies=(2, 0))
    rows = (("left", 2, 0), ("right", 1, 1))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference=None, rows=rows))
    assert item(report, "dummies/left").startswith("PASS")
    assert item(report, "dummies/right").startswith("PASS")


def test_dummy_needs_its_outer_terminal_on_a_supply(tmp_path):
    layout, cell = draw.new()
    gates = ["VSS", "G", "G", "G", "G", "VSS"]
    draw.row(cell, 0, 0, gates, ["OUT", "OUT", "VSS", "IN", "VSS", "OUT", "VSS"])
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert item(report, "dummies/core").startswith("FAIL dummies/core 0 left, 1 right")


# rings

RING = kdb.Box(-2000, -2000, 8500, 3500)
RING_WIDTH = 500


def ring_layout(**options):
    layout, cell = core_layout()
    draw.ring(cell, RING, RING_WIDTH, "VSS", **options)
    return layout, cell


def test_closed_ring_passes(tmp_path):
    layout, _ = ring_layout()
    report = judge(layout, tmp_path, CASES / "ring.geometry.toml")
    assert not report.failed, report.lines
    assert item(report, "ring/guard") == "PASS ring/guard VSS closed on tap, li, met1, one hole around all 6 gates"


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_ring_with_a_one_grid_gap_fails(tmp_path, layer):
    gap = kdb.Box(RING.left - 10, 500, RING.left + RING_WIDTH + 10, 500 + kit.GRID)
    layout, _ = ring_layout(gap=gap, gap_layers=(layer,))
    report = judge(layout, tmp_path, CASES / "ring.geometry.toml")
    assert item(report, "ring/guard") == f"FAIL ring/guard VSS: {layer} holds 0 polygons with a hole"
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_ring_crossed_by_its_own_net_fails(tmp_path):
    bar = kdb.Box(RING.left, 2000, RING.right, 2500)
    layout, _ = ring_layout(bar=bar)
    report = judge(layout, tmp_path, CASES / "ring.geometry.toml")
    line = item(report, "ring/guard")
    assert line.startswith("FAIL ring/guard VSS: tap polygon has 2 holes; li polygon has 2 holes"), line


def test_second_closed_shape_of_the_ring_net_fails(tmp_path):
    layout, cell = ring_layout()
    draw.ring(cell, kdb.Box(12000, 0, 14000, 2000), 500, "VSS", layers=("met1",))
    report = judge(layout, tmp_path, CASES / "ring.geometry.toml")
    assert item(report, "ring/guard") == "FAIL ring/guard VSS: met1 holds 2 polygons with a hole"


def test_gate_outside_the_ring_fails(tmp_path):
    layout, cell = ring_layout()
    draw.finger(cell, 10000, 0, 500, 1000, "H", "VSS", "VSS")
    rows = (("core", 1, 1), ("outside", 0, 0))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=rows,
                                                 rings=(("guard", "VSS", ("tap", "li", "met1")),)))
    line = item(report, "ring/guard")
    assert line.startswith("FAIL ring/guard VSS: 1 of 7 gates lie outside the hole on tap"), line
    assert item(report, "dummies/outside").startswith("PASS")


def test_ring_net_over_part_of_a_gate_fails(tmp_path):
    layout, cell = ring_layout()
    draw.insert(cell, "met1", kdb.Box(RING.left + RING_WIDTH - 100, 200, 1700, 400))
    report = judge(layout, tmp_path, CASES / "ring.geometry.toml")
    assert item(report, "ring/guard") == "FAIL ring/guard VSS: 2 of 6 gates lie outside the hole on met1"


def test_ring_layer_left_out_of_the_expectation_fails(tmp_path):
    layout, _ = ring_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rings=(("guard", "VSS", ("tap", "li")),)))
    assert item(report, "ring/guard").startswith("PASS")
    assert [line for line in failures(report) if "unnamed ring" in line] == [
        "FAIL unnamed ring on met1 at (-2.000, -2.000) um (net VSS): a closed shape that the expectation does not name"
    ]


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    report = run("cell", str(tmp_path / "none.gds"), str(CASES / "row.geometry.toml"))
    assert failures(report)[0] == f"FAIL gds missing: {tmp_path / 'none.gds'}"
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    report = run("cell", str(gds), str(CASES / "row.geometry.toml"))
    assert failures(report)[0].startswith(f"FAIL gds unreadable: {gds}")
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_top_cell_must_be_one_and_named_as_the_cell(tmp_path):
    layout, _ = core_layout(name="other")
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert any("has top cell other, not cell" in line for line in failures(report)), report.lines

    layout, _ = core_layout()
    layout.create_cell("spare")
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert any("several top cells (cell, spare)" in line for line in failures(report)), report.lines

    layout, _ = draw.new()
    layout.delete_cell(layout.cell("cell").cell_index())
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert any("holds no cell" in line for line in failures(report)), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.parametrize("layer, corner", [("nsdm", (20501, 500)), ("met1", (20500, 501)), ("poly", (20499, 500))])
def test_off_grid_vertex_fails(tmp_path, layer, corner):
    layout, cell = core_layout()
    draw.insert(cell, layer, kdb.Polygon([kdb.Point(20000, 0), kdb.Point(20000, 500), kdb.Point(*corner)]))
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    number, datatype = kit.LAYERS[layer]
    assert any(line.startswith("FAIL grid: 1 vertex off the 5 nm grid") and f"{number}/{datatype}" in line
               for line in failures(report)), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.parametrize("name, words", [
    ("missing", "FAIL expectation missing:"),
    ("garbled", "FAIL expectation unreadable:"),
    ("empty", "FAIL expectation missing key supplies"),
    ("unknown_key", "FAIL expectation unknown key centriod"),
    ("unknown_row_key", "FAIL expectation unknown key row[0].dummy_gate"),
    ("no_item", "FAIL expectation names no item"),
])
def test_bad_expectation_fails(tmp_path, name, words):
    layout, _ = core_layout()
    report = judge(layout, tmp_path, CASES / f"{name}.geometry.toml")
    assert any(line.startswith(words) for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


ROW = '[[row]]\nname = "core"\ndummies = [1, 1]\n'


@pytest.mark.parametrize("text, words", [
    ('supplies = ["VSS"]\n[[row]]\nname = "core"\ndummies = [1]\n', "row[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[row]]\nname = "core"\ndummies = [-1, 1]\n', "row[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[row]]\nname = "core"\ndummies = [true, 1]\n', "row[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[row]]\nname = "core"\n', "missing key row[0].dummies"),
    ('supplies = "VSS"\n' + ROW, "supplies must be a list of net names"),
    ('supplies = ["VSS"]\n' + ROW + ROW, "row core is named twice"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "IN"\ngroups = []\n' + ROW, "centroid.groups names no group"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "IN"\ngroups = ["IN"]\n', "group IN is also the reference"),
    ('supplies = ["VSS"]\n[centroid]\ngroups = ["OUT"]\n', "missing key centroid.reference"),
    ('supplies = ["VSS"]\n[[ring]]\nname = "g"\nnet = "VSS"\nlayers = ["hvi"]\n', "ring[0].layers: hvi is not traced"),
    ('supplies = ["VSS"]\n[[ring]]\nname = "g"\nnet = "VSS"\nlayers = ["met9"]\n', "met9 is not a layer of the kit"),
    ('supplies = ["VSS"]\n[[ring]]\nname = "g"\nnet = "VSS"\nlayers = []\n', "ring[0].layers must be a list"),
    ('supplies = ["VSS"]\n[[ring]]\nname = "g"\nnet = "VSS"\nlayers = ["met1"]\nwidth = 1\n', "unknown key ring[0].width"),
    ('supplies = ["VSS"]\nrow = 1\n', "row must be an array of tables"),
    ('supplies = ["VSS"]\n' + ROW + '[[row]]\nname = ""\ndummies = [1, 1]\n', "row[1].name must be a string"),
])
def test_malformed_expectation_fails(tmp_path, text, words):
    layout, _ = core_layout()
    path = tmp_path / "e.toml"
    path.write_text(text)
    report = judge(layout, tmp_path, path)
    assert any(line.startswith("FAIL expectation") and words in line for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_empty_expectation_names_no_item(tmp_path):
    layout, _ = core_layout()
    report = judge(layout, tmp_path, CASES / "empty.geometry.toml")
    assert "FAIL expectation names no item" in report.lines


@pytest.mark.parametrize("options, words", [
    ({"groups": ("OUT", "NOPE")}, "FAIL net NOPE (centroid groups) is not in the layout"),
    ({"reference": "NOPE"}, "FAIL net NOPE (centroid reference) is not in the layout"),
    ({"supplies": ("VSS", "VDD")}, "FAIL net VDD (supplies) is not in the layout"),
    ({"rings": (("guard", "VPWR", ("met1",)),)}, "FAIL net VPWR (ring guard) is not in the layout"),
])
def test_net_that_the_layout_lacks_fails(tmp_path, options, words):
    layout, _ = core_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", **options))
    assert words in report.lines, report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_group_with_no_finger_fails(tmp_path):
    layout, cell = core_layout()
    draw.contact(cell, "SPARE", 20000, 0)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", groups=("OUT", "SPARE")))
    assert item(report, "centroid/SPARE") == "FAIL centroid/SPARE no active finger has SPARE on a source or drain"
    assert item(report, "centroid/OUT").startswith("PASS")


def test_finger_in_two_groups_fails(tmp_path):
    layout, cell = draw.new()
    draw.row(cell, 0, 0, ["G", "G", "G"], ["IN", "VSS", "OUT", "IN"])
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("core", 0, 0),)))
    assert any(line.startswith("FAIL group: the finger at") and "is in IN and OUT" in line
               for line in report.lines), report.lines
    assert item(report, "centroid/OUT").startswith("FAIL")


def test_unnamed_group_fails(tmp_path):
    layout, cell = draw.new()
    gates = ["VSS"] + ["G"] * 6 + ["VSS"]
    draw.row(cell, 0, 0, gates, ["VSS", "OUT", "VSS", "IN", "VSS", "OUT2", "VSS", "OUT", "VSS"])
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert any(line.startswith("FAIL group OUT2: a matched group in the row at (0.000, 0.000) um")
               for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_unlabelled_drains_are_unnamed_groups(tmp_path):
    layout, cell = draw.new()
    draw.row(cell, 0, 0, ["VSS", "G", "G", "G", "G", "VSS"], ["VSS", "", "VSS", "", "VSS", "", "VSS"])
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference=None))
    assert len([line for line in failures(report) if line.startswith("FAIL group $")]) == 3, report.lines


def test_unnamed_row_fails(tmp_path):
    layout, cell = core_layout()
    core_row(cell, bottom=5000)
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert "FAIL rows: the layout has 2 MOS rows, the expectation names 1" in report.lines
    assert item(report, "dummies/core").startswith("FAIL dummies/core not judged")


def test_rows_left_out_of_the_expectation_fail(tmp_path):
    layout, _ = ring_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference=None, rows=(),
                                                 rings=(("guard", "VSS", ("tap", "li", "met1")),)))
    assert item(report, "ring/guard").startswith("PASS")
    assert "FAIL rows: the layout has 1 MOS row and the expectation names none" in report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_unnamed_ring_fails(tmp_path):
    layout, cell = core_layout()
    draw.ring(cell, RING, 300, "X", layers=("met2",))
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert [line for line in failures(report) if "unnamed ring" in line] == [
        "FAIL unnamed ring on met2 at (-2.000, -2.000) um (net X): a closed shape that the expectation does not name"
    ]
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_ring_missing_from_the_expectation_fails_on_every_layer(tmp_path):
    layout, _ = ring_layout()
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    layers = [line.split()[4] for line in failures(report) if "unnamed ring" in line]
    assert layers == ["tap", "li", "met1"]


@pytest.mark.parametrize("device, words", [
    ("capm", "FAIL arrays: the layout has 1 MIM array and the expectation names none"),
    ("pnp", "FAIL pnp: the layout has 1 pnp emitter and the expectation names no unit"),
    ("poly_res", "FAIL strings: the layout has 1 resistor string and the expectation names none"),
])
def test_device_markers_without_a_matching_expectation_fail(tmp_path, device, words):
    layout, cell = core_layout()
    if device == "capm":
        draw.plate(cell, 20000, 0, 2000, "VSS", "VSS")
    elif device == "pnp":
        draw.emitter(cell, 30000, 0, "E1")
    else:
        draw.resistor(cell, 20000, 0, 350, 2000, "VSS", "VSS")
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert words in report.lines, report.lines
    assert not any("not read" in line for line in report.lines)
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_urpm_alone_is_no_device(tmp_path):
    layout, cell = core_layout()
    draw.insert(cell, "urpm", kdb.Box(20000, 0, 21000, 1000))
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert not report.failed, report.lines


def test_two_labels_on_one_net_fail(tmp_path):
    layout, cell = core_layout()
    draw.text(cell, "li_label", "VDD", 250, 500)
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert "FAIL net: one net carries the labels VDD, VSS" in report.lines



def test_matched_groups_need_a_centroid_section(tmp_path):
    layout, _ = core_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference=None))
    assert [line.split()[2] for line in failures(report) if line.startswith("FAIL group")] == ["IN:", "OUT:"]
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_row_along_y_is_refused(tmp_path):
    layout, cell = core_layout()
    draw.insert(cell, "diff", kdb.Box(20000, 0, 21000, 2000))
    draw.insert(cell, "poly", kdb.Box(19800, 800, 21200, 1300))
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert any("has 0 source/drain strips on its left" in line for line in failures(report)), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.xfail(strict=True, reason="pieces that carry one label are one net, so a dummy gate labelled "
                   "VSS counts as tied without a wire to the rail")
def test_dummy_gate_labelled_but_not_wired_fails(tmp_path):
    layout, cell = draw.new()
    gates = ["", "G", "G", "G", "G", "VSS"]
    draw.row(cell, 0, 0, gates, ["VSS", "OUT", "VSS", "IN", "VSS", "OUT", "VSS"])
    draw.text(cell, "li_label", "VSS", 500 + 250, 1350)
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert item(report, "dummies/core").startswith("FAIL")


@pytest.mark.parametrize("implant, passed", [("psdm", False), ("nsdm", True)])
def test_only_an_n_tap_ties_the_well(tmp_path, implant, passed):
    layout, cell = core_layout()
    outer = kdb.Box(-3000, -3000, 9500, 4500)
    draw.ring(cell, outer, 1000, "", layers=("nwell",))
    draw.insert(cell, "tap", kdb.Box(-2800, -2800, -2200, -2200))
    draw.insert(cell, implant, kdb.Box(-2925, -2925, -2075, -2075))
    draw.contact(cell, "VSS", -2500, -2500)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rings=(("well", "VSS", ("nwell",)),)))
    assert item(report, "ring/well").startswith("PASS" if passed else "FAIL")


def test_run_that_judges_no_item_fails(tmp_path, monkeypatch):
    from ustile.geometry import check
    for step in ("_centroid", "_dummies", "_rings"):
        monkeypatch.setattr(check, step, lambda *arguments: None)
    layout, _ = core_layout()
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert report.lines == ["FAIL no item judged", "GEOMETRY FAIL cell"]


def test_crash_fails(tmp_path, monkeypatch):
    from ustile.geometry import layout as layout_module

    def broken(*arguments):
        raise RuntimeError("extraction stopped")
    monkeypatch.setattr(layout_module, "Connectivity", broken)
    layout, _ = core_layout()
    report = judge(layout, tmp_path, CASES / "row.geometry.toml")
    assert report.lines == ["FAIL crash: RuntimeError: extraction stopped", "FAIL no item judged", "GEOMETRY FAIL cell"]


# command line

def command(tmp_path, gds, expect):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "ustile.geometry", "cell", "--gds", str(gds), "--expect", str(expect)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120,
    )


def test_command_line_pass_and_fail(tmp_path):
    layout, _ = core_layout()
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    passed = command(tmp_path, gds, CASES / "row.geometry.toml")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "GEOMETRY PASS cell"

    failed = command(tmp_path, gds, CASES / "garbled.geometry.toml")
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1] == "GEOMETRY FAIL cell"

    missing = command(tmp_path, tmp_path / "none.gds", CASES / "row.geometry.toml")
    assert missing.returncode == 1
    assert missing.stdout.splitlines()[-1] == "GEOMETRY FAIL cell"


# the mirror test cells, drawn by their own scripts

@pytest.mark.parametrize("cell", ["mirror_n5v", "mirror_p5v", "mirror_n1v8"])
def test_mirror_cells_pass(tmp_path, cell):
    gds = tmp_path / f"{cell}.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(ROOT / "cells" / cell / f"{cell}.py"), str(gds)],
                   check=True, env=environment, timeout=120)
    report = run(cell, str(gds), str(ROOT / "cells" / cell / f"{cell}.geometry.toml"))
    assert not report.failed, report.lines
    assert item(report, "centroid/OUT").startswith("PASS centroid/OUT dx +0.0000 um, dy +0.0000 um")
    assert item(report, "dummies/mirror") == "PASS dummies/mirror 1 left, 1 right, expected 1, 1 (14 fingers)"


def test_mirror_row_off_centre_fails(tmp_path):
    from ustile import shapes
    from ustile.devices import mos
    from ustile.primitives.mirror import assign_strips

    layout = shapes.new_layout()
    top = layout.create_cell("cell")
    pattern = "BBBBAABBAABB"
    strips = ["VSS"] + [{"A": "IN", "B": "OUT"}.get(net, net) for net in assign_strips(pattern, "VSS")] + ["VSS"]
    row = mos.row(layout, "offcentre", "nfet_g5v0d10v5", 2000, 1000, "-" + pattern + "-", strips,
                  gate_net="IN", body_net="VSS", dummy="-")
    top.insert(kdb.CellInstArray(row.cell.cell_index(), kdb.Trans()))
    top.flatten(True)
    shapes.label_ports(top, row.ports)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("mirror", 1, 1),)))

    # B sits at fingers 0-3, 6, 7, 10, 11 (mean 5.0), A at 4, 5, 8, 9 (mean 6.5); pitch 1.0 + 0.17 + 2 x 0.055 um
    dx = ((0 + 1 + 2 + 3 + 6 + 7 + 10 + 11) / 8 - (4 + 5 + 8 + 9) / 4) * (1.0 + 0.17 + 2 * 0.055)
    line = item(report, "centroid/OUT")
    assert line.startswith(f"FAIL centroid/OUT dx {dx:+.4f} um, dy +0.0000 um"), line
    assert item(report, "dummies/mirror").startswith("PASS")


@pytest.mark.parametrize("sides, passed", [(("left",), True), (("left", "right"), False)])
def test_ring_net_may_reach_in_from_one_side_only(tmp_path, sides, passed):
    from ustile import shapes
    from ustile.primitives.mirror import mirror

    layout = shapes.new_layout()
    top = layout.create_cell("cell")
    row = mirror(layout, "nfet_g5v0d10v5", 2, 1, "BBAABBBBAABB", drains={"A": "IN", "B": "OUT"}, supply="VSS")
    top.insert(kdb.CellInstArray(row.cell.cell_index(), kdb.Trans()))
    top.flatten(True)
    shapes.label_ports(top, row.ports)
    box = top.bbox()
    outer = kdb.Box(box.left - 3000, box.bottom - 3000, box.right + 3000, box.top + 3000)
    draw.ring(top, outer, 1000, "VSS", layers=("tap", "li", "met1"))

    # met1 from the ring to the body tap, one strap each side
    body = [port for port in row.ports if port.name == "VSS"][0].box
    for side in sides:
        left, right = (outer.left + 500, body[0] + 500) if side == "left" else (body[2] - 500, outer.right - 500)
        draw.insert(top, "met1", kdb.Box(left, body[1], right, body[3]))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rows=(("mirror", 1, 1),),
                                                 rings=(("guard", "VSS", ("tap", "li", "met1")),)))
    line = item(report, "ring/guard")
    if passed:
        assert line == "PASS ring/guard VSS closed on tap, li, met1, one hole around all 14 gates"
    else:
        assert line == "FAIL ring/guard VSS: met1 polygon has 2 holes"
