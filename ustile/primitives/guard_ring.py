"""Closed p-tap and n-well guard rings."""

from dataclasses import dataclass

import klayout.db as kdb

from ustile import kit, shapes

KINDS = ("ptap", "nwell")
METAL_INSET = 40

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
    metal_inner = grow(inner, METAL_INSET)
    metal_width = width - 2 * METAL_INSET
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


def ptap_ring(layout, width_um, height_um, ring_um=0.41, net="VSS", kit_name=kit.NAME):
    """A p+ tap ring whose tap hole is width_um x height_um, lower left corner at the origin."""
    kit.check_kit(kit_name)
    width, height, ring = kit.nm(width_um), kit.nm(height_um), kit.nm(ring_um)
    least_ring = kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]
    if ring < least_ring:
        raise ValueError(f"ptap ring width {ring} nm is below {least_ring} nm, one contact with its tap enclosure (licon.7)")
    least, rule = max((kit.RULES["difftap.3"], "difftap.3"), least_opening())
    check_opening("ptap", width, height, least, rule)

    cell = layout.create_cell(f"ptap_ring_{width}x{height}_r{ring}")
    opening = (0, 0, width, height)
    metal = strapped_tap(cell, opening, ring)
    implant = kit.RULES["nsdm.enclosure"]
    frame(cell, "psdm", grow(opening, -implant), ring + 2 * implant)
    outline = grow(opening, ring)
    return Ring(cell, ports(net, metal), "ptap", opening, outline, metal, ["tap", "li", "met1"], outline)


def nwell_ring(layout, width_um, height_um, ring_um=1.43, net="VIN", kit_name=kit.NAME):
    """An n-well ring with an n+ tap around a deep n-well; the n-well hole is width_um x height_um.

    The whole ring and its opening lie under one hvi box, because a ring on a
    5 V supply is a high-voltage n-well (nwell.9).
    """
    kit.check_kit(kit_name)
    width, height, ring = kit.nm(width_um), kit.nm(height_um), kit.nm(ring_um)
    least_ring = kit.RULES["nwell.5a"] + kit.RULES["nwell.6"]
    if ring < least_ring:
        raise ValueError(
            f"nwell ring width {ring} nm is below {least_ring} nm, its overlap of the deep n-well "
            f"outside ({kit.RULES['nwell.5a']} nm, nwell.5a) and inside ({kit.RULES['nwell.6']} nm, nwell.6)"
        )
    least, rule = max((kit.RULES["nwell.2a"], "nwell.2a"),
                      (kit.RULES["dnwell.1"] - 2 * kit.RULES["nwell.6"], "dnwell.1"))
    check_opening("nwell", width, height, least, rule)

    cell = layout.create_cell(f"nwell_ring_{width}x{height}_r{ring}")
    opening = (0, 0, width, height)
    outline = grow(opening, ring)
    frame(cell, "nwell", opening, ring)
    dnwell = shapes.box(cell, "dnwell", *grow(opening, kit.RULES["nwell.6"]))

    tap_enclosure = kit.RULES["difftap.19"]
    tap_inner = grow(opening, tap_enclosure)
    tap_width = ring - 2 * tap_enclosure
    metal = strapped_tap(cell, tap_inner, tap_width)
    implant = kit.RULES["nsdm.enclosure"]
    frame(cell, "nsdm", grow(tap_inner, -implant), tap_width + 2 * implant)
    shapes.box(cell, "hvi", *outline)
    return Ring(cell, ports(net, metal), "nwell", opening, outline, metal, ["nwell", "tap", "li", "met1"],
                grow(dnwell, kit.RULES["nwell.7"]))


def guard_ring(layout, kind, width_um, height_um, ring_um=None, net=None, kit_name=kit.NAME):
    """Either ring by its kind name."""
    draw = {"ptap": ptap_ring, "nwell": nwell_ring}.get(kind)
    if draw is None:
        raise ValueError(f"unknown ring kind {kind!r} (one of {', '.join(KINDS)})")
    options = {"kit_name": kit_name}
    if ring_um is not None:
        options["ring_um"] = ring_um
    if net is not None:
        options["net"] = net
    return draw(layout, width_um, height_um, **options)
