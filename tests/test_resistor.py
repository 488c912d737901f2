from fractions import Fraction

import klayout.db as kdb
import pytest

from ustile import kit, shapes
from ustile.devices import resistor as device
from ustile.primitives.resistor_string import DUMMY, assign_tracks, check_pattern, resistor_string, series_order

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
NETS = [f"T{index}" for index in range(9)]


def draw_device(w=5.73, l=25.7, **options):
    """The layout too, which must outlive the cell."""
    layout = shapes.new_layout()
    cell = layout.create_cell("device")
    return layout, cell, device.resistor(cell, w, l, "R0", "R1", **options)


def boxes(cell, name):
    region = kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


def draw_string(pattern="ABBAABBA", w=5.73, l=25.7, nets=None, **options):
    layout = shapes.new_layout()
    nets = NETS[:len(pattern) + 1] if nets is None else nets
    return resistor_string(layout, w, l, pattern, nets, "VSS", **options)


# device

@pytest.mark.parametrize("w, model", [
    (0.35, "sky130_fd_pr__res_xhigh_po_0p35"), (0.69, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1.41, "sky130_fd_pr__res_xhigh_po_1p41"), (2.85, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5.73, "sky130_fd_pr__res_xhigh_po_5p73"),
])
def test_every_modelled_width_draws_with_its_model(w, model):
    _, _, drawn = draw_device(w, 1)
    assert drawn.model == model
    assert drawn.poly[2] - drawn.poly[0] == kit.nm(w)


@pytest.mark.parametrize("w", [0.3, 1.0, 5.725, 5.74])
def test_unmodelled_width_is_refused(w):
    with pytest.raises(ValueError, match="not a modelled width"):
        draw_device(w)


def test_length_just_below_minimum():
    with pytest.raises(ValueError, match=r"P\+ poly.1a"):
        draw_device(l=0.505)
    draw_device(l=0.51)


def test_off_grid_length_and_place():
    with pytest.raises(ValueError, match="grid"):
        draw_device(l=25.702)
    with pytest.raises(ValueError, match="grid"):
        draw_device(x=3)


def test_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        draw_device(kit_name="nokit")


@pytest.mark.parametrize("w", WIDTHS)
def test_marker_lies_exactly_between_the_slots(w):
    _, cell, drawn = draw_device(w, 3)
    slots = boxes(cell, "licon")
    body = boxes(cell, "poly_res")
    assert body == [drawn.body]
    below = [slot for slot in slots if slot[3] <= drawn.body[1]]
    above = [slot for slot in slots if slot[1] >= drawn.body[3]]
    assert len(below) + len(above) == len(slots)
    assert max(slot[3] for slot in below) == drawn.body[1]
    assert min(slot[1] for slot in above) == drawn.body[3]
    assert drawn.body[3] - drawn.body[1] == 3000
    assert (drawn.body[0], drawn.body[2]) == (drawn.poly[0], drawn.poly[2])


@pytest.mark.parametrize("w, count", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_slots_are_the_kit_size_in_one_row_on_each_head(w, count):
    _, cell, drawn = draw_device(w, 3)
    slots = boxes(cell, "licon")
    assert len(slots) == 2 * count
    assert {(slot[2] - slot[0], slot[3] - slot[1]) for slot in slots} == {(190, 2000)}
    for first, second in zip(slots, slots[1:]):
        if first[1] == second[1]:
            assert second[0] - first[2] >= kit.RULES["licon.2c"]
    assert min(slot[0] for slot in slots) - drawn.poly[0] >= kit.RULES["licon.8a"]
    assert drawn.poly[3] - max(slot[3] for slot in slots) == kit.RULES["licon.8a"]


@pytest.mark.parametrize("w", WIDTHS)
def test_implants_around_the_poly(w):
    _, cell, drawn = draw_device(w, 3)
    left, bottom, right, top = drawn.poly
    urpm = boxes(cell, "urpm")[0]
    assert (bottom - urpm[1], urpm[3] - top) == (200, 200)
    assert min(left - urpm[0], urpm[2] - right) >= 200
    assert urpm[2] - urpm[0] >= 1270
    if right - left + 400 >= 1270:
        assert (left - urpm[0], urpm[2] - right) == (200, 200)
    assert boxes(cell, "psdm") == [(left - 110, bottom - 110, right + 110, top + 110)]
    assert boxes(cell, "npc") == [(left - 95, bottom - 95, right + 95, top + 95)]


def test_narrow_urpm_is_widened_about_its_middle():
    _, cell, drawn = draw_device(0.35, 3)
    urpm = boxes(cell, "urpm")[0]
    assert urpm[2] - urpm[0] == 1270
    assert urpm[0] + urpm[2] == drawn.poly[0] + drawn.poly[2]


def test_implants_can_be_left_to_the_caller():
    layout, cell, _ = draw_device(implants=False)
    assert boxes(cell, "urpm") == [] and boxes(cell, "psdm") == []
    assert len(boxes(cell, "npc")) == 1


def test_device_ports_are_the_head_metal():
    _, cell, drawn = draw_device()
    assert [port.name for port in drawn.ports] == ["R0", "R1"]
    assert [port.box for port in drawn.ports] == [drawn.heads["bottom"], drawn.heads["top"]]
    metal = boxes(cell, "met1")
    assert sorted(drawn.heads.values()) == metal
    assert drawn.heads["bottom"][1] == drawn.poly[1] and drawn.heads["top"][3] == drawn.poly[3]


# patterns

def test_series_order_takes_groups_in_letter_order():
    assert series_order("ABBAABBA") == [0, 3, 4, 7, 1, 2, 5, 6]
    assert series_order("AAAA") == [0, 1, 2, 3]
    assert series_order("BAAB") == [1, 2, 0, 3]


@pytest.mark.parametrize("pattern, words", [
    ("", "empty"),
    ("abba", "unknown letter"),
    ("AB-BA", "unknown letter"),
    ("ACCA", "skip a letter"),
    ("BB", "skip a letter"),
    ("AB", "no centroid"),
    ("AAB", "no centroid"),
    ("ABAB", "no centroid"),
    ("ABBAB", "no centroid"),
    ("ABCABC", "no centroid"),
])
def test_bad_pattern_raises(pattern, words):
    with pytest.raises(ValueError, match=words):
        check_pattern(pattern)


def test_patterns_on_one_centre():
    assert check_pattern("A") == ["A"]
    assert check_pattern("AAA") == ["A"]
    assert check_pattern("ABBA") == ["A", "B"]
    assert check_pattern("ABCCBA") == ["A", "B", "C"]
    assert check_pattern("BBAABBBBAABB") == ["A", "B"]


def test_net_count_must_match_the_segments():
    with pytest.raises(ValueError, match="8 segments need 9 nets, got 8"):
        draw_string(nets=NETS[:8])
    with pytest.raises(ValueError, match="8 segments need 9 nets, got 10"):
        draw_string(nets=NETS + ["T9"])


def test_repeated_or_supply_net_is_refused():
    with pytest.raises(ValueError, match="must differ"):
        draw_string(nets=NETS[:8] + ["T0"])
    with pytest.raises(ValueError, match="must differ"):
        draw_string(nets=NETS[:8] + ["VSS"])


def test_no_dummies_refused():
    with pytest.raises(ValueError, match="dummies"):
        draw_string(dummies=0)


def test_string_checks_the_device():
    with pytest.raises(ValueError, match="not a modelled width"):
        draw_string(w=1.0)
    with pytest.raises(ValueError, match="nokit"):
        draw_string(kit_name="nokit")


# drawn strings

def test_cell_name_encodes_the_parameters():
    assert draw_string().cell.name == "resistor_string_w5730_l25700_ABBAABBA_d1"
    assert draw_string().cell.name == draw_string().cell.name
    assert draw_string(l=20).cell.name != draw_string().cell.name
    assert draw_string(dummies=2).cell.name != draw_string().cell.name


def test_segments_run_in_series_through_the_nets():
    string = draw_string()
    assert [letter for letter, _ in string.segments] == list("-ABBAABBA-")
    for place, index in enumerate(string.chain):
        ends = {port.name for port in string.segments[index][1].ports}
        assert ends == {NETS[place], NETS[place + 1]}
    for letter, segment in string.segments:
        if letter == DUMMY:
            assert [port.name for port in segment.ports] == ["VSS", "VSS"]


def test_groups_share_the_centroid_of_their_bodies():
    string = draw_string()
    centres = {}
    for letter, segment in string.segments:
        left, bottom, right, top = segment.body
        centres.setdefault(letter, []).append((Fraction(left + right, 2), Fraction(bottom + top, 2)))
    mean = {letter: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for letter, points in centres.items()}
    assert mean["A"] == mean["B"]


def test_segments_are_equal_and_spaced_by_poly_9():
    string = draw_string()
    polys = [segment.poly for _, segment in string.segments]
    assert len({(box[2] - box[0], box[3] - box[1]) for box in polys}) == 1
    assert {second[0] - first[2] for first, second in zip(polys, polys[1:])} == {kit.RULES["poly.9"]}


def test_overlapping_junctions_take_separate_tracks():
    assert assign_tracks([("T1", 0, 30), ("T5", 10, 20), ("T3", 40, 70), ("T7", 50, 60)]) == {
        "T1": 0, "T5": 1, "T3": 0, "T7": 1}
    assert assign_tracks([("T1", 0, 30), ("T2", 30, 40)]) == {"T1": 0, "T2": 1}
    string = draw_string()
    rows = {net: box[1] for net, box in string.tracks}
    assert len(rows) == 7
    assert len({rows[net] for net in ("T1", "T3", "T5", "T7")}) == 2
    assert len({rows[net] for net in ("T2", "T4", "T6")}) == 3


def test_ports_carry_every_net():
    string = draw_string()
    assert [port.name for port in string.ports] == NETS + ["VSS"]


def test_every_shape_is_on_grid():
    string = draw_string("ABCCBA", w=1.41, l=3.33)
    layout = string.cell.layout()
    for index in layout.layer_indexes():
        for shape in string.cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % kit.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


def nets_at_heads(string):
    """Connectivity of the drawn string, traced with klayout.db from its labels."""
    cell = string.cell
    layout = cell.layout()
    shapes.label_ports(cell, string.ports)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(shapes.layer(layout, name), name)
              for name in ("poly", "poly_res", "licon", "li", "mcon", "met1", "via1", "met2", "tap")}
    heads = layers["poly"] - layers["poly_res"]
    l2n.register(heads, "heads")
    label = l2n.make_text_layer(shapes.layer(layout, "met1_label"), "label")
    for name in ("li", "met1", "met2", "tap"):
        l2n.connect(layers[name])
    l2n.connect(heads)
    for lower, cut, upper in (("li", "licon", None), ("li", "mcon", "met1"), ("met1", "via1", "met2")):
        l2n.connect(layers[cut])
        l2n.connect(layers[lower], layers[cut])
        if upper:
            l2n.connect(layers[cut], layers[upper])
    l2n.connect(heads, layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    l2n.connect(layers["met1"], label)
    l2n.extract_netlist()
    found = []
    for _, segment in string.segments:
        ends = []
        for side in ("bottom", "top"):
            left, bottom, right, top = segment.heads[side]
            net = l2n.probe_net(heads, kdb.Point((left + right) // 2, (bottom + top) // 2))
            ends.append(net.name if net is not None else None)
        found.append(tuple(ends))
    return found, l2n


@pytest.mark.parametrize("pattern", ["ABBAABBA", "AAAA", "ABCCBA"])
def test_traced_heads_are_on_their_nets(pattern):
    string = draw_string(pattern)
    found, _ = nets_at_heads(string)
    drawn = [tuple(port.name for port in segment.ports) for _, segment in string.segments]
    assert found == drawn


def test_tracing_sees_a_lost_via():
    string = draw_string()
    string.cell.shapes(shapes.layer(string.layout, "via1")).clear()
    found, _ = nets_at_heads(string)
    drawn = [tuple(port.name for port in segment.ports) for _, segment in string.segments]
    assert found != drawn
