import re

import klayout.db as kdb
import pytest

from ustile import kit, shapes
from ustile.devices import tap

LAYOUTS = []
SHORTEST = kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]


def new_cell():
    layout = shapes.new_layout()
    LAYOUTS.append(layout)  # a cell dies with its layout
    return layout.create_cell("strip")


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(shapes.layer(cell.layout(), name)))


# strip length at licon.7

def test_strip_of_one_contact_is_drawn():
    assert SHORTEST == 410
    cell = new_cell()
    strip = tap.strip(cell, 0, tap.HEIGHT, SHORTEST, "p")
    assert strip["diff"] == (0, 0, SHORTEST, tap.HEIGHT)
    cuts = list(region(cell, "licon").each())
    assert len(cuts) == 1
    enclosure = kit.RULES["licon.7"]
    assert cuts[0].bbox() == kdb.Box(enclosure, enclosure, SHORTEST - enclosure, tap.HEIGHT - enclosure)
    assert region(cell, "mcon").count() == 1


def test_strip_five_nm_short_raises_with_its_length():
    with pytest.raises(ValueError, match=re.escape("tap of 405 nm is too short for one contact (licon.7)")):
        tap.strip(new_cell(), 1000, tap.HEIGHT, 1000 + SHORTEST - 5, "n")


@pytest.mark.parametrize("kind", ["", "N", "ptap", None])
def test_strip_of_unknown_kind_raises(kind):
    with pytest.raises(ValueError, match=re.escape(f"tap kind {kind!r} is not p or n")):
        tap.strip(new_cell(), 0, tap.HEIGHT, 1000, kind)


# closed ring

def test_ring_of_one_contact_width_is_drawn():
    layout = shapes.new_layout()
    ring = tap.ring(layout, 4000, 3000, SHORTEST, "VSS")
    assert ring.cell.name == f"ptap_ring_4000x3000_r{SHORTEST}"
    assert ring.outline == (-SHORTEST, -SHORTEST, 4000 + SHORTEST, 3000 + SHORTEST)
    assert {port.name for port in ring.ports} == {"VSS"}


def test_ring_five_nm_narrow_raises_with_its_width():
    words = "ptap ring width 405 nm is below 410 nm, one contact with its tap enclosure (licon.7)"
    with pytest.raises(ValueError, match=re.escape(words)):
        tap.ring(shapes.new_layout(), 4000, 3000, SHORTEST - 5, "VSS")
