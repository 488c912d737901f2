import pytest

from ustile import kit, shapes
from ustile.primitives import mirror as mirror_module
from ustile.primitives.mirror import assign_strips, check_pattern, mirror


def draw(pattern="BBAABBBBAABB", device="nfet_g5v0d10v5", w=2, l=1, **options):
    layout = shapes.new_layout()
    options.setdefault("ratio", None)
    supply = "VDD" if device.startswith("pfet") else "VSS"
    substrate = "VSS" if device.startswith("pfet") else None
    groups = sorted(set(pattern))
    drains = {"A": "IN"}
    drains.update({letter: f"OUT{letter}" for letter in groups if letter != "A"})
    return mirror(layout, device, w, l, pattern, drains, supply, substrate, **options)


def centre_x(row, letter):
    boxes = [box for label, box in row.gates if label == letter]
    return sum((box[0] + box[2]) / 2 for box in boxes) / len(boxes)


# patterns

def test_abba_puts_drains_at_the_row_ends():
    assert assign_strips("ABBA", "S") == ["A", "S", "B", "S", "A"]


def test_paired_pattern_puts_sources_at_the_row_ends():
    assert assign_strips("BBAABB", "S") == ["S", "B", "S", "A", "S", "B", "S"]


def test_pattern_that_mixes_a_drain_is_refused():
    assert assign_strips("ABAB", "S") is None


@pytest.mark.parametrize("pattern, words", [
    ("AB", "centred"),
    ("AAB", "centred"),
    ("ABBAB", "centred"),
    ("abba", "capital"),
    ("", "capital"),
    ("AAAA", "at least one output"),
    ("BBBB", "reference group A"),
    ("BAABBAAB" + "A", "centred"),
])
def test_bad_pattern_raises(pattern, words):
    with pytest.raises(ValueError, match=words):
        check_pattern(pattern)


def test_ratio_that_the_pattern_does_not_give_raises():
    with pytest.raises(ValueError, match="not the ratio"):
        check_pattern("BBAABBBBAABB", ratio=(1, 3))
    assert check_pattern("BBAABBBBAABB", ratio=(1, 2)) == ["A", "B"]
    assert check_pattern("BBAABBBBAABB", ratio=(2, 4)) == ["A", "B"]


def test_ratio_with_fewer_numbers_than_groups_raises():
    with pytest.raises(ValueError, match="one positive number for each of AB"):
        check_pattern("BBAABBBBAABB", ratio=(1,))


@pytest.mark.parametrize("ratio", [(0, 2), (1, 0), (-1, -2), (1, -2), (-1, 2)])
def test_ratio_with_a_zero_or_negative_number_raises(ratio):
    with pytest.raises(ValueError, match="positive"):
        check_pattern("BBAABBBBAABB", ratio=ratio)


def test_three_groups_on_one_centre():
    assert check_pattern("CCBBAABBCC") == ["A", "B", "C"]
    with pytest.raises(ValueError, match="group B"):
        check_pattern("CCBBAACCBB")


# drawn rows

@pytest.mark.parametrize("device", sorted(kit.MOS))
def test_groups_share_the_centroid(device):
    row = draw(device=device, l=0.5)
    assert centre_x(row, "A") == centre_x(row, "B")
    assert [label for label, _ in row.gates].count("-") == 2


def test_abba_row_draws_with_dummies_tied_to_the_supply():
    row = draw("ABBA")
    assert [label for label, _ in row.gates] == ["-", "A", "B", "B", "A", "-"]
    assert [net for net, _ in row.strips] == ["VSS", "IN", "VSS", "OUTB", "VSS", "IN", "VSS"]


def test_abba_is_drawn_with_the_drains_of_a_at_both_row_ends():
    row = draw("ABBA", ratio=(1, 1))
    active = [box for label, box in row.gates if label != "-"]
    left, right = min(box[0] for box in active), max(box[2] for box in active)
    outer = [net for net, box in row.strips if box[2] <= left or box[0] >= right]
    inner = [net for net, box in row.strips if box[0] >= left and box[2] <= right]
    assert [net for net, box in row.strips if box[2] <= left][-1] == "IN"
    assert [net for net, box in row.strips if box[0] >= right][0] == "IN"
    assert "IN" not in inner
    assert set(outer) == {"IN", "VSS"}


def test_ports_carry_every_net():
    row = draw(device="pfet_g5v0d10v5")
    assert sorted({port.name for port in row.ports}) == ["IN", "OUTB", "VDD", "VSS"]


def test_every_shape_is_on_grid():
    row = draw(w=1.5, l=0.65)
    layout = row.cell.layout()
    for index in layout.layer_indexes():
        for shape in row.cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % kit.GRID == 0 for v in (box.left, box.bottom, box.right, box.top))


def test_same_parameters_give_the_same_cell_name():
    assert draw().cell.name == draw().cell.name
    assert draw(l=2).cell.name != draw().cell.name


# bad input

def test_unknown_device():
    with pytest.raises(ValueError, match="unknown device 'nfet_05v0'"):
        draw(device="nfet_05v0")


def test_other_kit():
    with pytest.raises(ValueError, match="nokit"):
        draw(kit_name="nokit")


def test_length_just_below_minimum():
    with pytest.raises(ValueError, match="poly.1a"):
        draw(l=0.495)
    draw(l=0.5)
    with pytest.raises(ValueError, match="poly.1a"):
        draw(device="nfet_01v8", l=0.145)
    draw(device="nfet_01v8", l=0.15)


def test_width_just_below_minimum():
    with pytest.raises(ValueError, match="difftap.2"):
        draw(w=0.415)
    draw(w=0.42)


def test_off_grid_length():
    with pytest.raises(ValueError, match="grid"):
        draw(l=0.502)


def test_drains_must_name_every_group():
    layout = shapes.new_layout()
    with pytest.raises(ValueError, match="drains"):
        mirror(layout, "nfet_g5v0d10v5", 2, 1, "ABBA", {"A": "IN"}, "VSS")


def test_no_dummies_refused():
    with pytest.raises(ValueError, match="dummies"):
        draw(dummies=0)


def test_close_metal_of_two_nets_is_refused():
    # a short gate brings a dummy's tie onto the metal of an output strip
    with pytest.raises(ValueError, match="m1.2"):
        draw("BAAB", device="nfet_01v8", l=0.15)
    with pytest.raises(ValueError, match="m1.2"):
        draw("BAAB", device="nfet_01v8", l=0.475)
    draw("BAAB", device="nfet_01v8", l=0.49)


def test_reference_letter_is_a():
    assert mirror_module.REFERENCE == "A"


def test_track_slots_set_the_tap_level():
    from ustile.devices import mos
    from ustile import shapes as drawing

    layout = drawing.new_layout()
    three = mos.row(layout, "three_tracks", "pfet_g5v0d10v5", 1000, 4000, "AAAAAA",
                    ["VIN", "P", "VIN", "Q", "VIN", "R", "VIN"], "G", "VIN", substrate_net="GND")
    one = mos.row(layout, "one_track", "pfet_g5v0d10v5", 1000, 4000, "AA", ["VIN", "P", "VIN"], "G", "VIN",
                  substrate_net="GND")
    slotted = mos.row(layout, "one_track_three_slots", "pfet_g5v0d10v5", 1000, 4000, "AA", ["VIN", "P", "VIN"],
                      "G", "VIN", substrate_net="GND", track_slots=3)

    def tap(row):
        return next(port.box for port in row.ports if port.name == "VIN")[1]

    assert tap(slotted) == tap(three)
    assert tap(one) > tap(three)
    assert len(slotted.tracks) == 1
