from fractions import Fraction

import klayout.db as kdb
import pytest

from ustile import kit, shapes, testcell
from ustile.devices import mos
from ustile.geometry import run as geometry
from ustile.primitives import pair as pair_module
from ustile.primitives.pair import DUMMY, centroids, check_pattern, pair

GATES = {"A": "INP", "B": "INN"}
DRAINS = {"A": "DP", "B": "DN"}


def draw(pattern="ABBA", device="nfet_g5v0d10v5", w=2, l=1, **options):
    layout = shapes.new_layout()
    p_row = device.startswith("pfet")
    options.setdefault("supply", "VDD" if p_row else "VSS")
    options.setdefault("substrate", "VSS" if p_row else None)
    options.setdefault("gates", GATES)
    options.setdefault("drains", DRAINS)
    return pair(layout, device, w, l, pattern, tail="TAIL", **options)


def gate_centroid(quad, letter):
    """Gate-area-weighted centre of one group, exact."""
    area = x = y = 0
    for _, label, (left, bottom, right, top) in quad.gates:
        if label != letter:
            continue
        weight = (right - left) * (top - bottom)
        area += weight
        x += Fraction(left + right, 2) * weight
        y += Fraction(bottom + top, 2) * weight
    return x / area, y / area


# patterns

@pytest.mark.parametrize("pattern", ["AB", "ABBA", "BAAB", "ABBAABBA", "AABB"])
def test_balanced_patterns_share_one_centre(pattern):
    check_pattern(pattern)
    centres = centroids(pattern)
    assert centres["A"] == centres["B"]


@pytest.mark.parametrize("pattern, words", [
    ("ABA", "even finger count"),
    ("A", "even finger count"),
    ("ABBAB", "even finger count"),
    ("AABA", "even finger count"),
    ("ABAB", "share a drain strip"),
    ("abba", "only A and B"),
    ("ABCA", "only A and B"),
    ("", "only A and B"),
])
def test_bad_pattern_raises(pattern, words):
    with pytest.raises(ValueError, match=words):
        check_pattern(pattern)


# drawn pairs

@pytest.mark.parametrize("device", sorted(kit.MOS))
def test_drawn_groups_share_the_centroid(device):
    quad = draw(device=device, w=3, l=1)
    assert gate_centroid(quad, "A") == gate_centroid(quad, "B")
    lower = [box for row, label, box in quad.gates if row == "lower"]
    upper = [box for row, label, box in quad.gates if row == "upper"]
    assert max(box[3] for box in lower) < min(box[1] for box in upper)


def test_rows_hold_the_pattern_and_its_swap_with_end_dummies():
    quad = draw("ABBA")
    assert quad.rows["upper"][0] == "-ABBA-"
    assert quad.rows["lower"][0] == "-BAAB-"
    assert quad.rows["upper"][1] == ["VSS", "DP", "TAIL", "DN", "TAIL", "DP", "VSS"]
    assert quad.rows["lower"][1] == ["VSS", "DN", "TAIL", "DP", "TAIL", "DN", "VSS"]


@pytest.mark.parametrize("pattern", ["ABBA", "AB", "AABB"])
def test_each_dummy_has_its_outer_strip_on_the_supply_and_its_inner_on_its_finger(pattern):
    quad = draw(pattern)
    for labels, strips in quad.rows.values():
        assert labels[0] == labels[-1] == DUMMY
        assert DUMMY not in labels[1:-1]
        assert strips[0] == strips[-1] == "VSS"
        for inner, finger in ((strips[1], labels[1]), (strips[-2], labels[-2])):
            assert inner in (DRAINS[finger], "TAIL")


def test_two_dummies_at_each_end():
    quad = draw("ABBA", dummies=2)
    assert quad.rows["upper"][0] == "--ABBA--"
    assert quad.rows["upper"][1][:3] == ["VSS", "VSS", "DP"]


@pytest.mark.parametrize("device, names", [
    ("nfet_g5v0d10v5", ["DN", "DP", "INN", "INP", "TAIL", "VSS"]),
    ("nfet_01v8", ["DN", "DP", "INN", "INP", "TAIL", "VSS"]),
    ("pfet_g5v0d10v5", ["DN", "DP", "INN", "INP", "TAIL", "VDD", "VSS"]),
])
def test_ports_carry_every_net_once_on_met1(device, names):
    quad = draw(device=device)
    assert sorted(port.name for port in quad.ports) == names
    assert {port.layer for port in quad.ports} == {"met1"}


def test_every_shape_is_on_grid():
    quad = draw(w=1.5, l=0.65)
    layout = quad.cell.layout()
    for index in layout.layer_indexes():
        for shape in quad.cell.begin_shapes_rec(index).each():
            box = shape.shape().bbox().transformed(shape.trans())
            assert all(v % kit.GRID == 0 for v in (box.left, box.bottom, box.right, box.top))


def test_gate_tracks_are_one_per_net_in_each_row():
    quad = draw()
    layout = quad.cell.layout()
    met2 = kdb.Region(quad.cell.begin_shapes_rec(shapes.layer(layout, "met2"))).merged()
    # five tracks a row (two drains, tail, two gates), each joined to its column by met2
    assert met2.count() == 10


def test_same_parameters_give_the_same_cell_name():
    assert draw().cell.name == draw().cell.name
    assert draw(l=2).cell.name != draw().cell.name
    assert draw("AB").cell.name != draw().cell.name
    assert draw(dummies=2).cell.name != draw().cell.name


# geometric check

EXPECTATION = """supplies = ["VSS"]
[centroid]
reference = "DP"
groups = ["DN"]
[[row]]
name = "lower"
dummies = [1, 1]
[[row]]
name = "upper"
dummies = [1, 1]
"""


def judged(tmp_path, pattern="ABBA", **options):
    layout = shapes.new_layout()
    top = testcell.top_cell(layout, "probe")
    quad = pair(layout, "nfet_g5v0d10v5", 2, 1, pattern, GATES, DRAINS, "TAIL", "VSS", **options)
    testcell.place(top, quad.cell)
    testcell.write(layout, top, quad.ports, ["probe", str(tmp_path / "probe.gds")])
    expect = tmp_path / "probe.geometry.toml"
    expect.write_text(EXPECTATION)
    return geometry("probe", str(tmp_path / "probe.gds"), str(expect)).lines


@pytest.mark.parametrize("pattern", ["ABBA", "AB"])
def test_drawn_pair_passes_the_geometric_check(pattern, tmp_path):
    assert judged(tmp_path, pattern)[-1] == "GEOMETRY PASS probe"


def test_lower_row_without_the_swap_fails_the_centroid(tmp_path, monkeypatch):
    monkeypatch.setattr(pair_module, "swapped", lambda pattern: pattern)
    monkeypatch.setattr(pair_module, "check_pattern", lambda pattern: None)
    lines = judged(tmp_path, "AABB")
    assert any(line.startswith("FAIL centroid/DN") for line in lines)
    assert lines[-1] == "GEOMETRY FAIL probe"


def test_two_dummies_fail_an_expectation_of_one(tmp_path):
    lines = judged(tmp_path, dummies=2)
    assert any(line.startswith("FAIL dummies/lower") for line in lines)


# bad input

def test_unknown_device():
    with pytest.raises(ValueError, match="unknown device 'nfet_05v0'"):
        draw(device="nfet_05v0")


def test_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        draw(kit_name="nokit")
    draw(kit_name="sky130")


def test_width_just_below_minimum():
    with pytest.raises(ValueError, match="difftap.2"):
        draw(w=0.415)
    draw(w=0.42)


def test_length_just_below_minimum():
    with pytest.raises(ValueError, match="poly.1a"):
        draw(l=0.495)
    draw(l=0.5)


def test_short_thin_gate_raises():
    with pytest.raises(ValueError, match="poly.1a"):
        draw(device="nfet_01v8", l=0.145)
    with pytest.raises(ValueError, match="poly.2"):
        draw(device="nfet_01v8", l=0.195)
    # a dummy's tie then comes within 0.14 um of a drain strip, as in the mirror
    with pytest.raises(ValueError, match="m1.2"):
        draw(device="nfet_01v8", l=0.475)
    draw(device="nfet_01v8", l=0.49)


def test_gate_contacts_need_a_gate_of_0u2():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="poly.2"):
        mos.row(layout, "short", "nfet_01v8", 2000, 195, "AB", ["DP", "T", "DN"],
                gate_net=None, body_net="VSS", gate_nets=GATES)
    mos.row(layout, "long_enough", "nfet_01v8", 2000, 200, "AB", ["DP", "T", "DN"],
            gate_net=None, body_net="VSS", gate_nets=GATES)


def test_off_grid_width():
    with pytest.raises(ValueError, match="grid"):
        draw(w=2.002)


def test_odd_finger_count_raises_before_drawing():
    with pytest.raises(ValueError, match="even finger count"):
        draw("ABB")
    draw("AB")


def test_gates_and_drains_must_name_a_and_b():
    with pytest.raises(ValueError, match="gates"):
        draw(gates={"A": "INP"})
    with pytest.raises(ValueError, match="drains"):
        draw(drains={"A": "DP", "B": "DN", "C": "DX"})


def test_nets_must_differ():
    with pytest.raises(ValueError, match="must all differ"):
        draw(drains={"A": "DP", "B": "TAIL"})


def test_p_pair_needs_a_substrate():
    with pytest.raises(ValueError, match="substrate"):
        draw(device="pfet_g5v0d10v5", substrate=None)


def test_no_dummies_refused():
    with pytest.raises(ValueError, match="dummies"):
        draw(dummies=0)
    draw(dummies=1)


# the row's own gate contacts

def test_row_refuses_one_gate_net_and_gate_nets_together():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="not both"):
        mos.row(layout, "row", "nfet_g5v0d10v5", 2000, 1000, "DABD", ["VSS", "DP", "T", "DN", "VSS"],
                gate_net="G", body_net="VSS", gate_nets=GATES)


def test_row_refuses_a_finger_without_a_gate_net():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="no gate net for finger B"):
        mos.row(layout, "row", "nfet_g5v0d10v5", 2000, 1000, "DABD", ["VSS", "DP", "T", "DN", "VSS"],
                gate_net=None, body_net="VSS", gate_nets={"A": "INP"})
