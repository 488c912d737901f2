import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from judging import failures, item, judge, write_expectation

CASES = Path(__file__).parent / "cases" / "geometry"

spec = importlib.util.spec_from_file_location("geometry_draw", CASES / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)

WIDTH = 350
LENGTH = 2000
PITCH = 1500


def expectation(path, supplies=("VSS",), reference=None, groups=(), strings=(), arrays=(), unit=None,
                rings=(), extra=""):
    return write_expectation(path, supplies, reference, groups, strings=strings, arrays=arrays, unit=unit,
                             rings=rings, extra=extra)


# resistor strings

def string_nets(dummies=(1, 1)):
    """T0 to T4 and T4 to T8 in four bodies each, placed A B B A A B B A between end dummies."""
    active = [("T0", "a1"), ("T4", "b1"), ("b1", "b2"), ("a1", "a2"),
              ("a2", "a3"), ("b2", "b3"), ("b3", "T8"), ("a3", "T4")]
    return [("VSS", "VSS")] * dummies[0] + active + [("VSS", "VSS")] * dummies[1]


def string_layout(nets=None, axis="y", left=0, bottom=0, cell=None):
    layout = None
    if cell is None:
        layout, cell = draw.new()
    for index, (low, high) in enumerate(nets or string_nets()):
        if axis == "y":
            draw.resistor(cell, left + index * PITCH, bottom, WIDTH, LENGTH, low, high)
        else:
            draw.resistor(cell, left, bottom + index * PITCH, WIDTH, LENGTH, low, high, axis="x")
    return layout, cell


def string_expectation(tmp_path, dummies=(1, 1), groups=("T4:T8",), reference="T0:T4", **options):
    return expectation(tmp_path / "e.toml", reference=reference, groups=groups,
                       strings=(("string", *dummies),), **options)


@pytest.mark.parametrize("axis, sides", [("y", "1 left, 1 right"), ("x", "1 bottom, 1 top")])
def test_string_passes(tmp_path, axis, sides):
    layout, _ = string_layout(axis=axis)
    report = judge(layout, tmp_path, CASES / "string.geometry.toml")
    assert not report.failed, report.lines
    assert item(report, "centroid/T4:T8") == (
        "PASS centroid/T4:T8 dx +0.0000 um, dy +0.0000 um from T0:T4 (4 bodies against 4), "
        "worse axis x and y alike, limit 0.010 um")
    assert item(report, "dummies/string") == f"PASS dummies/string {sides}, expected 1, 1 (10 bodies)"
    assert report.lines[-1] == "GEOMETRY PASS cell"


def test_group_ends_may_be_named_in_either_order(tmp_path):
    layout, _ = string_layout()
    report = judge(layout, tmp_path, string_expectation(tmp_path, reference="T4:T0", groups=("T8:T4",)))
    assert not report.failed, report.lines


def limit_string(cell, move=(0, 0)):
    """Reference A0:A1, one body at x = 0; group B0:B4 at -3, -1, +2 and +3 pitches, the -1 body twice as long.

    Every body is centred on y = 0. Moving the first B body by d moves B's
    centroid by d / 5, because it carries a fifth of B's area.
    """
    def place(index, low, high, length=LENGTH, shift=(0, 0)):
        draw.resistor(cell, index * PITCH - WIDTH // 2 + shift[0], -length // 2 + shift[1], WIDTH, length, low, high)
    place(0, "A0", "A1")
    draw.contact(cell, "VSS", 0, 5000)
    place(-3, "B0", "b1", shift=move)
    place(-1, "b1", "b2", length=2 * LENGTH)
    place(2, "b2", "b3")
    place(3, "b3", "B4")


LIMIT_CASES = [
    ((50, 0), "dx +0.0100 um, dy +0.0000 um", "x", True),
    ((55, 0), "dx +0.0110 um, dy +0.0000 um", "x", False),
    ((-50, 0), "dx -0.0100 um, dy +0.0000 um", "x", True),
    ((-55, 0), "dx -0.0110 um, dy +0.0000 um", "x", False),
    ((0, 50), "dx +0.0000 um, dy +0.0100 um", "y", True),
    ((0, 55), "dx +0.0000 um, dy +0.0110 um", "y", False),
    ((0, -55), "dx +0.0000 um, dy -0.0110 um", "y", False),
    ((50, 25), "dx +0.0100 um, dy +0.0050 um", "x", True),
    ((25, 50), "dx +0.0050 um, dy +0.0100 um", "y", True),
    ((55, 25), "dx +0.0110 um, dy +0.0050 um", "x", False),
    ((25, 55), "dx +0.0050 um, dy +0.0110 um", "y", False),
]


@pytest.mark.parametrize("move, text, worse, passed", LIMIT_CASES)
def test_resistor_centroid_limit(tmp_path, move, text, worse, passed):
    layout, cell = draw.new()
    limit_string(cell, move)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A0:A1", groups=("B0:B4",),
                                                 strings=(("s", 0, 0),)))
    line = item(report, "centroid/B0:B4")
    verdict = "PASS" if passed else "FAIL"
    assert line.startswith(f"{verdict} centroid/B0:B4 {text} from A0:A1 (4 bodies against 1)"), line
    assert f"worse axis {worse}," in line
    assert report.failed != passed, report.lines


def test_resistor_centroid_matches_hand_calculation(tmp_path):
    layout, cell = draw.new()
    draw.resistor(cell, 0, 0, 350, 2000, "A", "B")
    draw.resistor(cell, 3000, 0, 700, 4000, "C", "m")
    draw.resistor(cell, -2000, 0, 350, 2000, "m", "D")
    draw.contact(cell, "VSS", 0, 5000)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A:B", groups=("C:D",),
                                                 strings=(("s", 0, 0),)))

    # bodies in um: A:B 0.35 x 2 centred (0.175, 1.0); C:D 0.7 x 4 at (3.35, 2.0) and 0.35 x 2 at (-1.825, 1.0)
    x = (0.7 * 4 * 3.35 + 0.35 * 2 * -1.825) / (0.7 * 4 + 0.35 * 2)
    y = (0.7 * 4 * 2.0 + 0.35 * 2 * 1.0) / (0.7 * 4 + 0.35 * 2)
    dx, dy = x - 0.175, y - 1.0
    assert (round(dx, 6), round(dy, 6)) == (2.14, 0.8)
    line = item(report, "centroid/C:D")
    assert line.startswith(f"FAIL centroid/C:D dx {dx:+.4f} um, dy {dy:+.4f} um from A:B (2 bodies against 1)"), line
    assert "worse axis x," in line


@pytest.mark.parametrize("drawn", [(0, 1), (2, 1), (1, 0), (1, 2)])
def test_one_string_dummy_fewer_or_more_fails(tmp_path, drawn):
    layout, _ = string_layout(string_nets(drawn))
    report = judge(layout, tmp_path, string_expectation(tmp_path))
    line = item(report, "dummies/string")
    assert line.startswith(f"FAIL dummies/string {drawn[0]} left, {drawn[1]} right, expected 1, 1"), line
    assert item(report, "centroid/T4:T8").startswith("PASS")
    assert report.failed


@pytest.mark.parametrize("axis, sides", [("y", ("left", "right")), ("x", ("bottom", "top"))])
@pytest.mark.parametrize("drawn, expected, passed", [
    ((2, 1), (1, 2), False),
    ((1, 2), (2, 1), False),
    ((2, 1), (2, 1), True),
    ((1, 2), (1, 2), True),
])
def test_string_dummy_sides_are_not_swapped(tmp_path, drawn, expected, passed, axis, sides):
    layout, _ = string_layout(string_nets(drawn), axis=axis)
    report = judge(layout, tmp_path, string_expectation(tmp_path, dummies=expected))
    line = item(report, "dummies/string")
    assert line.startswith(f"{'PASS' if passed else 'FAIL'} dummies/string "
                           f"{drawn[0]} {sides[0]}, {drawn[1]} {sides[1]}"), line


def test_dummy_needs_both_ends_on_supplies(tmp_path):
    nets = string_nets()
    nets[0] = ("VSS", "spare")
    layout, _ = string_layout(nets)
    report = judge(layout, tmp_path, string_expectation(tmp_path))
    assert item(report, "dummies/string").startswith("FAIL dummies/string 0 left, 1 right")


def test_unnamed_string_fails(tmp_path):
    layout, cell = string_layout()
    string_layout([("VSS", "VSS")] * 3, bottom=10000, cell=cell)
    report = judge(layout, tmp_path, string_expectation(tmp_path))
    assert "FAIL strings: the layout has 2 resistor strings, the expectation names 1" in report.lines
    assert item(report, "dummies/string").startswith("FAIL dummies/string not judged, because the string count")
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_string_left_out_of_the_expectation_fails(tmp_path):
    layout, _ = string_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="T0:T4", groups=("T4:T8",)))
    assert "FAIL strings: the layout has 1 resistor string and the expectation names none" in report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_strings_are_ordered_bottom_first(tmp_path):
    layout, cell = string_layout(string_nets((2, 1)), bottom=10000)
    string_layout(string_nets((1, 2)), left=20000, bottom=0, cell=cell)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", strings=(("lower", 1, 2), ("upper", 2, 1))))
    assert item(report, "dummies/lower").startswith("PASS dummies/lower 1 left, 2 right")
    assert item(report, "dummies/upper").startswith("PASS dummies/upper 2 left, 1 right")


@pytest.mark.xfail(strict=True, reason="bodies at one height form one string however far apart they lie, "
                   "so two strings side by side read as one")
def test_two_strings_at_one_height_are_two(tmp_path):
    layout, cell = string_layout()
    string_layout([("VSS", "VSS")] * 3, left=40000, cell=cell)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="T0:T4", groups=("T4:T8",),
                                                 strings=(("string", 1, 1), ("spare", 3, 3))))
    assert not report.failed, report.lines


def test_body_outside_every_named_group_fails(tmp_path):
    nets = string_nets((1, 0)) + [("T8", "c1"), ("c1", "T12"), ("VSS", "VSS")]
    layout, _ = string_layout(nets)
    report = judge(layout, tmp_path, string_expectation(tmp_path))
    lost = [line for line in failures(report) if "is in no named group" in line]
    assert lost == [f"FAIL group: the resistor body at ({9 * PITCH / 1000:.3f}, 0.000) um between T8 and c1 "
                    f"is in no named group",
                    f"FAIL group: the resistor body at ({10 * PITCH / 1000:.3f}, 0.000) um between c1 and T12 "
                    f"is in no named group"], report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_tapped_string_needs_a_centroid_section(tmp_path):
    layout, _ = string_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", strings=(("string", 1, 1),)))
    assert len([line for line in failures(report) if "is in no named group" in line]) == 8, report.lines
    assert item(report, "dummies/string").startswith("PASS")


def test_two_terminal_string_needs_no_group(tmp_path):
    nets = [("VSS", "VSS"), ("P", ""), ("", ""), ("", "N"), ("VSS", "VSS")]
    layout, cell = string_layout(nets)

    # unlabelled li straps, top heads of bodies 1 and 2, bottom heads of bodies 2 and 3
    for first, y in ((1, LENGTH + 250), (2, -250)):
        x = first * PITCH + WIDTH // 2 // 5 * 5
        draw.insert(cell, "li", kdb.Box(x - 125, y - 125, x + PITCH + 125, y + 125))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", supplies=("VSS",),
                                                 strings=(("string", 1, 1),)))
    assert not report.failed, report.lines


def test_group_path_that_does_not_exist_fails(tmp_path):
    layout, cell = string_layout()
    draw.contact(cell, "T9", 30000, 0)
    report = judge(layout, tmp_path, string_expectation(tmp_path, groups=("T4:T8", "T4:T9")))
    assert item(report, "centroid/T4:T9") == \
        "FAIL centroid/T4:T9 no series path of active resistor bodies joins T4 and T9"
    assert item(report, "centroid/T4:T8").startswith("PASS")


def test_path_does_not_run_through_a_supply_or_a_dummy(tmp_path):
    nets = [("VSS", "VSS"), ("P", "VSS"), ("VSS", "N"), ("VSS", "VSS")]
    layout, _ = string_layout(nets)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="P:VSS", groups=("P:N",),
                                                 strings=(("string", 1, 1),)))
    assert item(report, "centroid/P:N") == "FAIL centroid/P:N no series path of active resistor bodies joins P and N"


def test_group_that_shares_a_body_fails(tmp_path):
    layout, _ = string_layout()
    report = judge(layout, tmp_path, string_expectation(tmp_path, groups=("T4:T8", "T0:T8")))
    shared = [line for line in failures(report) if line.startswith("FAIL group: the resistor body")]
    assert len(shared) == 8 and all(line.endswith(("is in T0:T4 and T0:T8", "is in T4:T8 and T0:T8"))
                                    for line in shared), report.lines
    assert item(report, "centroid/T0:T8") == "FAIL centroid/T0:T8 T0:T8 or T0:T4 shares a body with another group"
    assert item(report, "centroid/T4:T8").startswith("FAIL centroid/T4:T8 T4:T8 or T0:T4 shares a body")


def test_parallel_bodies_between_two_nets_are_one_group(tmp_path):
    nets = [("VSS", "VSS"), ("A", "B"), ("C", "D"), ("C", "D"), ("A", "B"), ("VSS", "VSS")]
    layout, _ = string_layout(nets)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A:B", groups=("C:D",),
                                                 strings=(("string", 1, 1),)))
    assert item(report, "centroid/C:D").startswith("PASS centroid/C:D dx +0.0000 um, dy +0.0000 um from A:B "
                                                   "(2 bodies against 2)")


def body_with_heads(cell, heads):
    """A 0.35 x 2 um body at the origin and poly pieces on the named sides."""
    draw.insert(cell, "poly", kdb.Box(0, 0, 350, 2000))
    draw.insert(cell, "poly_res", kdb.Box(0, 0, 350, 2000))
    pieces = {"bottom": kdb.Box(0, -500, 350, 0), "top": kdb.Box(0, 2000, 350, 2500),
              "left": kdb.Box(-500, 800, 0, 1200), "right": kdb.Box(350, 800, 850, 1200)}
    for index, side in enumerate(heads):
        draw.insert(cell, "poly", pieces[side])
        centre = pieces[side].center()
        draw.contact(cell, f"N{index}", centre.x // 5 * 5, centre.y // 5 * 5)


@pytest.mark.parametrize("heads, words", [
    (("bottom",), "has 1 poly end; a body needs exactly two"),
    ((), "has 0 poly ends; a body needs exactly two"),
    (("bottom", "top", "left"), "has 3 poly ends; a body needs exactly two"),
    (("bottom", "left"), "has its ends on its bottom and left sides; they must be on opposite sides"),
])
def test_body_without_two_opposite_ends_fails(tmp_path, heads, words):
    layout, cell = draw.new()
    body_with_heads(cell, heads)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", strings=(("s", 0, 0),)))
    assert f"FAIL resistor: the body at (0.000, 0.000) um {words}" in report.lines, report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_body_with_a_head_wrapped_around_two_sides_fails(tmp_path):
    layout, cell = draw.new()
    draw.insert(cell, "poly", kdb.Polygon([kdb.Point(0, 0), kdb.Point(350, 0), kdb.Point(350, 2000),
                                           kdb.Point(0, 2000)]))
    draw.insert(cell, "poly_res", kdb.Box(0, 0, 350, 2000))
    draw.insert(cell, "poly", kdb.Polygon([kdb.Point(-500, -500), kdb.Point(350, -500), kdb.Point(350, 0),
                                           kdb.Point(0, 0), kdb.Point(0, 1000), kdb.Point(-500, 1000)]))
    draw.insert(cell, "poly", kdb.Box(0, 2000, 350, 2500))
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", strings=(("s", 0, 0),)))
    assert any(line.startswith("FAIL resistor: the body at (0.000, 0.000) um has its ends on its bottom and left")
               for line in report.lines), report.lines


def test_resistor_marker_over_no_poly_fails(tmp_path):
    layout, _ = string_layout()
    cell = layout.top_cell()
    draw.insert(cell, "poly_res", kdb.Box(40000, 0, 41000, 1000))
    report = judge(layout, tmp_path, string_expectation(tmp_path))
    assert "FAIL resistor: the poly resistor marker at (40.000, 0.000) um covers no poly" in report.lines


def test_bent_body_is_refused(tmp_path):
    layout, cell = draw.new()
    shape = kdb.Polygon([kdb.Point(0, 0), kdb.Point(350, 0), kdb.Point(350, 1000), kdb.Point(1000, 1000),
                         kdb.Point(1000, 1350), kdb.Point(0, 1350)])
    draw.insert(cell, "poly", shape)
    draw.insert(cell, "poly_res", shape)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", strings=(("s", 0, 0),)))
    assert any(line.startswith("FAIL resistor: the body at (0.000, 0.000) um is not a rectangle")
               for line in report.lines), report.lines


def test_heads_of_one_body_are_separate_nets(tmp_path):
    layout, cell = draw.new()
    draw.resistor(cell, 0, 0, WIDTH, LENGTH, "P", "N")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", supplies=("P", "N"),
                                                 strings=(("s", 1, 1),)))
    assert not any(line.startswith("FAIL net: one net carries") for line in report.lines), report.lines
    assert item(report, "dummies/s") == "PASS dummies/s 1 left, 1 right, expected 1, 1 (1 body)"


# MIM arrays

MIM_SIZE = 2000
MIM_PITCH = 3000


def mim_array(cell, columns, rows, rings=1, left=0, bottom=0, nets=None):
    """Plates in a grid, the outer rings dummies and a checkerboard of A and B inside."""
    for column in range(columns):
        for row in range(rows):
            depth = min(column, row, columns - 1 - column, rows - 1 - row)
            if nets and (column, row) in nets:
                top, bottom_net = nets[(column, row)]
            elif depth < rings:
                top, bottom_net = "VSS", "VSS"
            else:
                top, bottom_net = ("A" if (column + row) % 2 == 0 else "B"), "BOT"
            draw.plate(cell, left + column * MIM_PITCH, bottom + row * MIM_PITCH, MIM_SIZE, top, bottom_net)


def mim_layout(columns=6, rows=6, rings=1, nets=None):
    layout, cell = draw.new()
    mim_array(cell, columns, rows, rings, nets=nets)
    return layout, cell


def mim_expectation(tmp_path, rings=1, groups=("B",)):
    return expectation(tmp_path / "e.toml", reference="A", groups=groups, arrays=(("mim", rings),))


def test_mim_array_passes(tmp_path):
    layout, _ = mim_layout()
    report = judge(layout, tmp_path, CASES / "mim.geometry.toml")
    assert not report.failed, report.lines
    assert item(report, "centroid/B") == ("PASS centroid/B dx +0.0000 um, dy +0.0000 um from A "
                                          "(8 plates against 8), worse axis x and y alike, limit 0.010 um")
    assert item(report, "dummies/mim") == \
        "PASS dummies/mim 1 complete ring of dummies, 0 dummies inside, expected 1 (6 x 6 plates)"


@pytest.mark.parametrize("rings, text", [
    (0, "0 complete rings of dummies, 0 dummies inside, expected 1"),
    (2, "2 complete rings of dummies, 0 dummies inside, expected 1"),
])
def test_one_dummy_ring_fewer_or_more_fails(tmp_path, rings, text):
    layout, _ = mim_layout(rings=rings)
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert item(report, "dummies/mim") == f"FAIL dummies/mim {text} (6 x 6 plates)"
    assert item(report, "centroid/B").startswith("PASS")


@pytest.mark.parametrize("rings", [0, 2])
def test_dummy_ring_count_as_drawn_passes(tmp_path, rings):
    layout, _ = mim_layout(rings=rings)
    report = judge(layout, tmp_path, mim_expectation(tmp_path, rings=rings))
    assert item(report, "dummies/mim").startswith(f"PASS dummies/mim {rings} complete ring")


@pytest.mark.parametrize("place", [(0, 0), (5, 3), (2, 5)])
def test_outer_ring_with_an_active_unit_fails(tmp_path, place):
    layout, _ = mim_layout(nets={place: ("A", "BOT")})
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert item(report, "dummies/mim").startswith("FAIL dummies/mim 0 complete rings of dummies, 19 dummies inside")


def test_dummy_inside_the_rings_fails(tmp_path):
    layout, _ = mim_layout(nets={(2, 3): ("VSS", "VSS")})
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert item(report, "dummies/mim") == \
        "FAIL dummies/mim 1 complete ring of dummies, 1 dummy inside, expected 1 (6 x 6 plates)"


def test_mim_dummy_needs_both_plates_on_supplies(tmp_path):
    layout, _ = mim_layout(nets={(0, 0): ("VSS", "BOT")})
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert item(report, "dummies/mim").startswith("FAIL dummies/mim 0 complete rings")


def test_array_with_an_empty_place_is_not_judged(tmp_path):
    layout, cell = draw.new()
    for column in range(3):
        for row in range(3):
            if (column, row) != (2, 2):
                draw.plate(cell, column * MIM_PITCH, row * MIM_PITCH, MIM_SIZE, "A" if column else "B", "BOT")
    report = judge(layout, tmp_path, mim_expectation(tmp_path, rings=0))
    assert item(report, "dummies/mim") == \
        "FAIL dummies/mim not judged, because the 8 plates do not fill a grid of 3 x 3 places one each"


def limit_array(cell, move=(0, 0)):
    """A 3 x 3 grid, A at the centre and the corners, B at the edge centres.

    Moving the lower left A plate by d moves A's centroid by d / 5.
    """
    for column in range(3):
        for row in range(3):
            net = "A" if (column + row) % 2 == 0 else "B"
            shift = move if (column, row) == (0, 0) else (0, 0)
            draw.plate(cell, column * MIM_PITCH + shift[0], row * MIM_PITCH + shift[1], MIM_SIZE, net, "BOT")
    draw.contact(cell, "VSS", 0, 10000)


@pytest.mark.parametrize("move, text, worse, passed", LIMIT_CASES)
def test_mim_centroid_limit(tmp_path, move, text, worse, passed):
    layout, cell = draw.new()
    limit_array(cell, move)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="B", groups=("A",),
                                                 arrays=(("mim", 0),)))
    line = item(report, "centroid/A")
    assert line.startswith(("PASS" if passed else "FAIL") + f" centroid/A {text} from B (5 plates against 4)"), line
    assert f"worse axis {worse}," in line
    assert item(report, "dummies/mim").startswith("PASS")
    assert report.failed != passed, report.lines


def test_mim_centroid_matches_hand_calculation(tmp_path):
    layout, cell = draw.new()
    draw.plate(cell, 0, 0, 2000, "A", "BOT")
    draw.plate(cell, 3000, 3000, 2000, "A", "BOT")
    draw.plate(cell, 3000, 0, 1000, "B", "BOT")
    draw.plate(cell, 0, 3000, 2000, "B", "BOT", height=3000)
    draw.contact(cell, "VSS", 0, 10000)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A", groups=("B",),
                                                 arrays=(("mim", 0),)))

    # plates in um: A 2 x 2 at (1, 1) and (4, 4); B 1 x 1 at (3.5, 0.5) and 2 x 3 at (1, 4.5)
    x = (1 * 3.5 + 6 * 1.0) / 7 - (4 * 1 + 4 * 4) / 8
    y = (1 * 0.5 + 6 * 4.5) / 7 - (4 * 1 + 4 * 4) / 8
    assert (round(x, 6), round(y, 6)) == (round(-8 / 7, 6), round(10 / 7, 6))
    line = item(report, "centroid/B")
    assert line.startswith(f"FAIL centroid/B dx {x:+.4f} um, dy {y:+.4f} um from A (2 plates against 2)"), line
    assert "worse axis y," in line
    assert item(report, "dummies/mim").startswith("PASS dummies/mim 0 complete rings")


def test_unnamed_array_fails(tmp_path):
    layout, cell = mim_layout()
    mim_array(cell, 2, 2, rings=1, left=40000)
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert "FAIL arrays: the layout has 2 MIM arrays, the expectation names 1" in report.lines
    assert item(report, "dummies/mim").startswith("FAIL dummies/mim not judged, because the array count differs")


def test_array_left_out_of_the_expectation_fails(tmp_path):
    layout, _ = mim_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A", groups=("B",)))
    assert "FAIL arrays: the layout has 1 MIM array and the expectation names none" in report.lines


def test_arrays_are_ordered_bottom_first(tmp_path):
    layout, cell = draw.new()
    mim_array(cell, 4, 4, rings=1, left=0, bottom=30000)
    mim_array(cell, 6, 6, rings=2, left=40000, bottom=0)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="A", groups=("B",),
                                                 arrays=(("lower", 2), ("upper", 1))))
    assert item(report, "dummies/lower").startswith("PASS dummies/lower 2 complete rings")
    assert item(report, "dummies/upper").startswith("PASS dummies/upper 1 complete ring")


def test_unnamed_mim_group_fails(tmp_path):
    layout, _ = mim_layout(nets={(2, 2): ("C", "BOT")})
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert "FAIL group C: a matched group in the MIM array at (0.000, 0.000) um that the expectation " \
           "does not name" in report.lines, report.lines


def test_mim_groups_need_a_centroid_section(tmp_path):
    layout, _ = mim_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", arrays=(("mim", 1),)))
    assert [line.split()[2] for line in failures(report) if line.startswith("FAIL group")] == ["A:", "B:"]


@pytest.mark.parametrize("met3", [None, kdb.Box(-200, -200, 1000, 2200)])
def test_plate_not_inside_met3_fails(tmp_path, met3):
    layout, cell = mim_layout()
    draw.insert(cell, "capm", kdb.Box(0, 30000, 2000, 32000))
    if met3 is not None:
        draw.insert(cell, "met3", met3.moved(0, 30000))
    report = judge(layout, tmp_path, mim_expectation(tmp_path))
    assert "FAIL mim: the plate at (0.000, 30.000) um is not inside met3" in report.lines, report.lines


def test_via3_on_capm_does_not_reach_the_met3_under_it(tmp_path):
    layout, cell = draw.new()
    draw.plate(cell, 0, 0, MIM_SIZE, "TOP", "VSS")
    draw.plate(cell, 3000, 0, MIM_SIZE, "VSS", "VSS")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", arrays=(("mim", 0),)))
    assert not any(line.startswith("FAIL net") for line in report.lines), report.lines
    assert item(report, "dummies/mim") == \
        "FAIL dummies/mim 0 complete rings of dummies, 1 dummy inside, expected 0 (2 x 1 plates)"


def test_via3_off_capm_joins_met3_and_met4(tmp_path):
    layout, cell = draw.new()
    draw.plate(cell, 0, 0, MIM_SIZE, "TOP", "VSS")
    draw.insert(cell, "met3", kdb.Box(4000, 0, 5000, 1000))
    draw.insert(cell, "via3", kdb.Box(4400, 400, 4600, 600))
    draw.insert(cell, "met4", kdb.Box(4000, 0, 5000, 1000))
    draw.text(cell, "met3_label", "LOW", 4100, 100)
    draw.text(cell, "met4_label", "HIGH", 4100, 100)
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", arrays=(("mim", 0),)))
    assert "FAIL net: one net carries the labels HIGH, LOW" in report.lines, report.lines


# pnp arrays

PNP_PITCH = 8000


def pnp_array(cell, unit=(1, 1), move=(0, 0), nets=None):
    for column in range(3):
        for row in range(3):
            net = "E1" if (column, row) == unit else "E8"
            if nets and (column, row) in nets:
                net = nets[(column, row)]
            shift = move if net == "E1" else (0, 0)
            draw.emitter(cell, column * PNP_PITCH + shift[0], row * PNP_PITCH + shift[1], net)


def pnp_layout(**options):
    layout, cell = draw.new()
    pnp_array(cell, **options)
    return layout, cell


def pnp_expectation(tmp_path, groups=("E8",), **options):
    return expectation(tmp_path / "e.toml", reference="E1", groups=groups, unit="E1", **options)


def test_pnp_array_passes(tmp_path):
    layout, _ = pnp_layout()
    report = judge(layout, tmp_path, CASES / "pnp.geometry.toml")
    assert not report.failed, report.lines
    assert item(report, "centroid/E8") == ("PASS centroid/E8 dx +0.0000 um, dy +0.0000 um from E1 "
                                           "(8 emitters against 1), worse axis x and y alike, limit 0.010 um")
    assert item(report, "unit/E1") == \
        "PASS unit/E1 E1 sits in the middle of a 3 x 3 grid of emitters, pitch 8.0000 um in x and 8.0000 um in y"


@pytest.mark.parametrize("move, values", [
    ((5, 0), "4 x values and 3 y values"),
    ((0, 5), "3 x values and 4 y values"),
    ((-5, 0), "4 x values and 3 y values"),
    ((0, -5), "3 x values and 4 y values"),
])
def test_unit_moved_by_one_grid_step_fails(tmp_path, move, values):
    layout, _ = pnp_layout(move=move)
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert item(report, "unit/E1") == f"FAIL unit/E1 the emitter centres take {values}, a 3 x 3 grid has three of each"

    # E8 stays put, so its centroid is 5 nm off E1's, within the limit
    dx, dy = (-move[0] / 1000, -move[1] / 1000)
    assert item(report, "centroid/E8").startswith(f"PASS centroid/E8 dx {dx:+.4f} um, dy {dy:+.4f} um from E1")


@pytest.mark.parametrize("unit, place", [((0, 1), "column 1, row 2"), ((1, 2), "column 2, row 3"),
                                         ((2, 1), "column 3, row 2"), ((1, 0), "column 2, row 1")])
def test_unit_moved_by_one_pitch_fails(tmp_path, unit, place):
    layout, _ = pnp_layout(unit=unit)
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert item(report, "unit/E1") == (f"FAIL unit/E1 E1 sits in {place} of the 3 x 3 grid, "
                                       f"counted from the lower left, not in the middle")
    assert [line for line in report.lines if line.startswith("FAIL centroid")] == [item(report, "centroid/E8")]


def test_unit_off_centre_fails_the_centroid_by_nine_eighths_of_a_pitch(tmp_path):
    layout, _ = pnp_layout(unit=(0, 1))
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))

    # E1 at x = 0 um in the first column; E8 holds two places there and three in each of the others
    e8_x = (2 * 0.0 + 3 * 8.0 + 3 * 16.0) / 8
    assert e8_x - 0.0 == 9 * PNP_PITCH / 1000 / 8
    assert item(report, "centroid/E8").startswith(f"FAIL centroid/E8 dx {e8_x:+.4f} um, dy +0.0000 um from E1")


def test_column_off_its_spacing_fails(tmp_path):
    layout, cell = draw.new()
    for column in range(3):
        for row in range(3):
            draw.emitter(cell, column * PNP_PITCH + (5 if column == 2 else 0), row * PNP_PITCH,
                         "E1" if (column, row) == (1, 1) else "E8")
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert item(report, "unit/E1") == \
        "FAIL unit/E1 the emitter centres' x values 0.0000, 8.0000, 16.0050 um are not equally spaced"


def test_empty_place_fails(tmp_path):
    layout, cell = draw.new()
    for column in range(3):
        for row in range(3):
            if (column, row) != (2, 2):
                draw.emitter(cell, column * PNP_PITCH, row * PNP_PITCH, "E1" if (column, row) == (1, 1) else "E8")
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert item(report, "unit/E1") == "FAIL unit/E1 8 emitters fill 8 of the nine places, each place holds exactly one"


def test_unit_on_two_emitters_fails(tmp_path):
    layout, _ = pnp_layout(nets={(0, 0): "E1"})
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert item(report, "unit/E1") == "FAIL unit/E1 E1 is on 2 emitters, the unit has exactly one"


def test_unnamed_emitter_group_fails(tmp_path):
    layout, _ = pnp_layout(nets={(0, 0): "E2"})
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert "FAIL group E2: a matched group of pnp emitters that the expectation does not name" in report.lines


def test_pnp_array_needs_its_tables(tmp_path):
    layout, _ = pnp_layout()
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="E1", groups=("E8",)))
    assert "FAIL pnp: the layout has 9 pnp emitters and the expectation names no unit" in report.lines
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", unit="E1"))
    assert [line.split()[2] for line in failures(report) if line.startswith("FAIL group")] == ["E1:", "E8:"]


def test_pnp_marker_without_an_emitter_fails(tmp_path):
    layout, cell = pnp_layout()
    draw.insert(cell, "pnp", kdb.Box(40000, 0, 44000, 4000))
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert "FAIL pnp: the marker at (40.000, 0.000) um covers no emitter" in report.lines


def test_emitter_across_the_marker_edge_fails(tmp_path):
    layout, cell = pnp_layout()
    draw.insert(cell, "pnp", kdb.Box(40000, 0, 44000, 4000))
    draw.insert(cell, "diff", kdb.Box(43000, 1000, 45000, 3000))
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert "FAIL pnp: the diffusion at (43.000, 1.000) um crosses the edge of the pnp marker" in report.lines


def test_closed_ring_around_several_emitters_is_no_pnp_terminal(tmp_path):
    layout, cell = pnp_layout()
    draw.ring(cell, kdb.Box(-6000, -6000, 22000, 22000), 400, "X", layers=("li",))
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert [line for line in failures(report) if "unnamed ring" in line] == [
        "FAIL unnamed ring on li at (-6.000, -6.000) um (net X): a closed shape that the expectation does not name"
    ]


# rings around every device

@pytest.mark.parametrize("outside", [None, "gate", "body", "plate", "emitter"])
def test_ring_hole_holds_every_device(tmp_path, outside):
    layout, cell = draw.new()
    away = 60000
    draw.finger(cell, away if outside == "gate" else 0, 0, 500, 1000, "G", "VSS", "VSS")
    draw.resistor(cell, 3000 + (away if outside == "body" else 0), 0, WIDTH, LENGTH, "VSS", "VSS")
    draw.plate(cell, 6000 + (away if outside == "plate" else 0), 0, MIM_SIZE, "VSS", "VSS")
    draw.emitter(cell, 16000 + (away if outside == "emitter" else 0), 1000, "E1", collector=None)
    draw.ring(cell, kdb.Box(-3000, -4000, 24000, 7000), 500, "VSS")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", rings=(("guard", "VSS", ("tap", "li", "met1")),),
                                                 extra='[[row]]\nname = "r"\ndummies = [1, 1]\n'
                                                       '[[string]]\nname = "s"\ndummies = [1, 1]\n'
                                                       '[[array]]\nname = "m"\ndummies = 1\n'))
    line = item(report, "ring/guard")
    if outside is None:
        assert line == ("PASS ring/guard VSS closed on tap, li, met1, one hole around all 1 gate, "
                        "1 resistor body, 1 MIM plate, 1 pnp emitter"), report.lines
    else:
        noun = {"gate": "gates", "body": "resistor bodies", "plate": "MIM plates", "emitter": "pnp emitters"}[outside]
        assert line == f"FAIL ring/guard VSS: 1 of 1 {noun} lie outside the hole on tap; " \
                       f"1 of 1 {noun} lie outside the hole on li; 1 of 1 {noun} lie outside the hole on met1"


# expectation tables

STRING = '[[string]]\nname = "string"\ndummies = [1, 1]\n'


@pytest.mark.parametrize("text, words", [
    ('supplies = ["VSS"]\n[[string]]\nname = "string"\ndummies = [1]\n', "string[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[string]]\nname = "string"\ndummies = 1\n', "string[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[string]]\nname = "string"\ndummies = [1, -1]\n', "string[0].dummies must be two counts"),
    ('supplies = ["VSS"]\n[[string]]\nname = "string"\n', "missing key string[0].dummies"),
    ('supplies = ["VSS"]\n[[string]]\nname = 3\ndummies = [1, 1]\n', "string[0].name must be a string"),
    ('supplies = ["VSS"]\n[[string]]\nname = "s"\ndummies = [1, 1]\npitch = 2\n', "unknown key string[0].pitch"),
    ('supplies = ["VSS"]\nstring = "s"\n', "string must be an array of tables"),
    ('supplies = ["VSS"]\n' + STRING + STRING, "string string is named twice"),
    ('supplies = ["VSS"]\n' + STRING + '[[row]]\nname = "string"\ndummies = [1, 1]\n',
     "dummies/string would name both a row and a string"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\ndummies = [1, 1]\n', "array[0].dummies must be a count of rings"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\ndummies = -1\n', "array[0].dummies must be a count of rings"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\ndummies = true\n', "array[0].dummies must be a count of rings"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\ndummies = 1.0\n', "array[0].dummies must be a count of rings"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\n', "missing key array[0].dummies"),
    ('supplies = ["VSS"]\n[[array]]\nname = "mim"\ndummies = 1\nrings = 1\n', "unknown key array[0].rings"),
    ('supplies = ["VSS"]\n' + STRING + '[[array]]\nname = ""\ndummies = 1\n', "array[0].name must be a string"),
    ('supplies = ["VSS"]\n[pnp]\nunit = "E1"\n[[array]]\nname = ""\ndummies = 1\n', "array[0].name must be a string"),
    ('supplies = ["VSS"]\n[pnp]\nunit = "E1"\n[[string]]\nname = ""\ndummies = [1, 1]\n',
     "string[0].name must be a string"),
    ('supplies = ["VSS"]\n[pnp]\nunit = 1\n', "pnp.unit must be a net name"),
    ('supplies = ["VSS"]\n[pnp]\nunit = ""\n', "pnp.unit must be a net name"),
    ('supplies = ["VSS"]\n[pnp]\nunit = "E1:E8"\n', "pnp.unit must be a net name"),
    ('supplies = ["VSS"]\n[pnp]\n', "missing key pnp.unit"),
    ('supplies = ["VSS"]\n[pnp]\nunit = "E1"\ncentre = "E1"\n', "unknown key pnp.centre"),
    ('supplies = ["VSS"]\npnp = "E1"\n', "pnp must be a table"),
    ('supplies = ["VSS"]\n[[pnp]]\nunit = "E1"\n', "pnp must be a table"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "T0:T4"\ngroups = ["T4:T8:T12"]\n' + STRING,
     "centroid: T4:T8:T12 is neither a net nor two end nets X:Y"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "T0:"\ngroups = ["T4:T8"]\n' + STRING,
     "centroid: T0: is neither a net nor two end nets X:Y"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "T0:T4"\ngroups = ["T4:T4"]\n' + STRING,
     "centroid: T4:T4 is neither a net nor two end nets X:Y"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "T0:T4"\ngroups = ["T4:T0"]\n' + STRING,
     "group T0:T4 is also the reference"),
    ('supplies = ["VSS"]\n[centroid]\nreference = "T0:T4"\ngroups = ["T4:T8", "T8:T4"]\n' + STRING,
     "group T4:T8 is named twice"),
])
def test_malformed_device_tables_fail(tmp_path, text, words):
    layout, _ = string_layout()
    path = tmp_path / "e.toml"
    path.write_text(text)
    report = judge(layout, tmp_path, path)
    assert any(line.startswith("FAIL expectation") and words in line for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.parametrize("options, words", [
    ({"groups": ("T4:T8", "T8:T99")}, "FAIL net T99 (centroid groups) is not in the layout"),
    ({"reference": "T0:T44"}, "FAIL net T44 (centroid reference) is not in the layout"),
    ({"unit": "E1"}, "FAIL net E1 (pnp unit) is not in the layout"),
])
def test_device_net_that_the_layout_lacks_fails(tmp_path, options, words):
    layout, _ = string_layout()
    report = judge(layout, tmp_path, string_expectation(tmp_path, **options))
    assert words in report.lines, report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_groups_of_two_kinds_are_not_compared(tmp_path):
    layout, cell = string_layout()
    draw.finger(cell, 0, 10000, 500, 1000, "G", "VSS", "IN")
    report = judge(layout, tmp_path, expectation(tmp_path / "e.toml", reference="IN", groups=("T4:T8",),
                                                 strings=(("string", 1, 1),),
                                                 extra='[[row]]\nname = "r"\ndummies = [0, 0]\n'))
    assert item(report, "centroid/T4:T8") == "FAIL centroid/T4:T8 T4:T8 holds bodies and the reference IN holds fingers"


def test_net_on_two_kinds_of_device_fails(tmp_path):
    layout, cell = pnp_layout()
    draw.finger(cell, 0, 40000, 500, 1000, "G", "VSS", "E8")
    report = judge(layout, tmp_path, pnp_expectation(tmp_path, extra='[[row]]\nname = "r"\ndummies = [0, 0]\n'))
    assert item(report, "centroid/E8") == "FAIL centroid/E8 E8 is on fingers and emitters"


def test_group_missing_from_every_kind_names_the_kinds_present(tmp_path):
    layout, cell = pnp_layout()
    draw.contact(cell, "SPARE", 40000, 0)
    report = judge(layout, tmp_path, pnp_expectation(tmp_path, groups=("E8", "SPARE")))
    assert item(report, "centroid/SPARE") == "FAIL centroid/SPARE no pnp emitter is on SPARE"


def test_device_run_that_judges_no_item_fails(tmp_path, monkeypatch):
    from ustile.geometry import check
    for step in ("_centroid", "_dummies", "_string_dummies", "_array_dummies", "_unit", "_rings"):
        monkeypatch.setattr(check, step, lambda *arguments: None)
    layout, _ = pnp_layout()
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert report.lines == ["FAIL no item judged", "GEOMETRY FAIL cell"]


@pytest.mark.parametrize("reader", ["bodies", "plates", "emitters"])
def test_device_reader_crash_fails(tmp_path, monkeypatch, reader):
    from ustile.geometry import layout as layout_module

    def broken(*arguments):
        raise RuntimeError("reader stopped")
    monkeypatch.setattr(layout_module.Connectivity, reader, broken)
    layout, _ = pnp_layout()
    report = judge(layout, tmp_path, pnp_expectation(tmp_path))
    assert report.lines == ["FAIL crash: RuntimeError: reader stopped", "FAIL no item judged", "GEOMETRY FAIL cell"]
