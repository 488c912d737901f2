"""Substrate and well taps: a contacted tap strip and a closed tap ring, with li and met1."""

from dataclasses import dataclass

import klayout.db as kdb

from ustile import kit, shapes

HEIGHT = kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]
INSET = 40


def strip(cell, left, top, right, kind):
    """A horizontal tap strip whose top edge is at `top`.

    kind "p" is a substrate tap (psdm), "n" a well tap (nsdm); the caller
    draws the well around an n tap.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r} is not p or n")
    bottom = top - HEIGHT
    if right - left < kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]:
        raise ValueError(f"tap of {right - left} nm is too short for one contact (licon.7)")
    diff = shapes.box(cell, "tap", left, bottom, right, top)
    implant = kit.RULES["nsdm.enclosure"]
    shapes.box(cell, "psdm" if kind == "p" else "nsdm",
               left - implant, bottom - implant, right + implant, top + implant)
    enclosure = kit.RULES["licon.7"]
    row = (left + enclosure, bottom + enclosure, right - enclosure, top - enclosure)
    shapes.licon_array(cell, *row)
    metal = (left + INSET, bottom + INSET, right - INSET, top - INSET)
    shapes.box(cell, "li", *metal)
    shapes.mcon_array(cell, *row)
    shapes.box(cell, "met1", *metal)
    return {"diff": diff, "metal": metal}


# Each side's contact row stops at least this far short of the corner squares,
# so the rows of two sides never meet there (licon.1, licon.3).
CORNER_GAP = 50


@dataclass
class Ring:
    cell: object
    ports: list
    kind: str
    opening: tuple   # the hole of the ring's outer layer, in the cell's coordinates
    outline: tuple
    metal: dict      # met1 of each side
    layers: list
    keep_out: tuple  # no other n-well may reach into this box (nwell.7)

    def at(self, x, y):
        """The same ring described where an instance of it is placed."""
        def move(box):
            return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
        return Ring(self.cell, [shapes.Port(port.name, port.layer, move(port.box)) for port in self.ports],
                    self.kind, move(self.opening), move(self.outline),
                    {side: move(box) for side, box in self.metal.items()}, self.layers, move(self.keep_out))


def grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def sides(inner, width):
    """The four sides of a frame around `inner`; top and bottom hold the corners."""
    left, bottom, right, top = inner
    return {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "right": (right, bottom, right + width, top),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
    }


def frame(cell, name, inner, width):
    """One polygon with one hole, so a corner never needs a patch."""
    region = kdb.Region()
    for box in sides(inner, width).values():
        shapes.check_grid(*box)
        region.insert(kdb.Box(*box))
    cell.shapes(shapes.layer(cell.layout(), name)).insert(region.merged())


def contact_rows(cell, name, inner, width, size, space):
    """A row of cuts along each side of a tap frame."""
    enclosure = kit.RULES["licon.7"]
    gap = max(CORNER_GAP, space - enclosure)
    for side, (left, bottom, right, top) in sides(inner, width).items():
        if side in ("bottom", "top"):
            span = (inner[0] + gap, bottom + enclosure, inner[2] - gap, top - enclosure)
        else:
            span = (left + enclosure, inner[1] + gap, right - enclosure, inner[3] - gap)
        shapes.cut_array(cell, name, *span, size, space)


def least_opening():
    """The smallest side of a tap frame's hole that holds a cut of each kind on every side."""
    return max(
        (kit.RULES["licon.1"] + 2 * max(CORNER_GAP, kit.RULES["licon.2"] - kit.RULES["licon.7"]), "licon.2"),
        (kit.RULES["ct.1"] + 2 * max(CORNER_GAP, kit.RULES["ct.2"] - kit.RULES["licon.7"]), "ct.2"),
    )


def strapped_tap(cell, inner, width):
    """Tap, contacts, li and met1 all round; returns the met1 sides."""
    frame(cell, "tap", inner, width)
    contact_rows(cell, "licon", inner, width, kit.RULES["licon.1"], kit.RULES["licon.2"])
    metal_inner = grow(inner, INSET)
    metal_width = width - 2 * INSET
    frame(cell, "li", metal_inner, metal_width)
    contact_rows(cell, "mcon", inner, width, kit.RULES["ct.1"], kit.RULES["ct.2"])
    frame(cell, "met1", metal_inner, metal_width)
    return sides(metal_inner, metal_width)


def check_opening(kind, width, height, least, rule):
    if min(width, height) < least:
        raise ValueError(
            f"{kind} ring opening {width} x {height} nm is below {least} nm on a side ({rule})"
        )


def ports(net, metal):
    return [shapes.Port(net, "met1", box) for box in metal.values()]


def ring(layout, width, height, ring_width, net):
    """A closed p+ tap ring in its own cell, whose tap hole is width x height nm from the origin."""
    least_ring = kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]
    if ring_width < least_ring:
        raise ValueError(f"ptap ring width {ring_width} nm is below {least_ring} nm, one contact with its tap "
                         f"enclosure (licon.7)")
    least, rule = max((kit.RULES["difftap.3"], "difftap.3"), least_opening())
    check_opening("ptap", width, height, least, rule)

    cell = layout.create_cell(f"ptap_ring_{width}x{height}_r{ring_width}")
    opening = (0, 0, width, height)
    metal = strapped_tap(cell, opening, ring_width)
    implant = kit.RULES["nsdm.enclosure"]
    frame(cell, "psdm", grow(opening, -implant), ring_width + 2 * implant)
    outline = grow(opening, ring_width)
    return Ring(cell, ports(net, metal), "ptap", opening, outline, metal, ["tap", "li", "met1"], outline)
