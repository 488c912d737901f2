"""Closed p-tap and n-well guard rings."""

from ustile import kit, shapes
from ustile.devices import tap

KINDS = ("ptap", "nwell")


def ptap_ring(layout, width_um, height_um, ring_um=0.41, net="VSS", kit_name=kit.NAME):
    """A p+ tap ring whose tap hole is width_um x height_um, lower left corner at the origin."""
    kit.check_kit(kit_name)
    return tap.ring(layout, kit.nm(width_um), kit.nm(height_um), kit.nm(ring_um), net)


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
    tap.check_opening("nwell", width, height, least, rule)

    cell = layout.create_cell(f"nwell_ring_{width}x{height}_r{ring}")
    opening = (0, 0, width, height)
    outline = tap.grow(opening, ring)
    tap.frame(cell, "nwell", opening, ring)
    dnwell = shapes.box(cell, "dnwell", *tap.grow(opening, kit.RULES["nwell.6"]))

    tap_enclosure = kit.RULES["difftap.19"]
    tap_inner = tap.grow(opening, tap_enclosure)
    tap_width = ring - 2 * tap_enclosure
    metal = tap.strapped_tap(cell, tap_inner, tap_width)
    implant = kit.RULES["nsdm.enclosure"]
    tap.frame(cell, "nsdm", tap.grow(tap_inner, -implant), tap_width + 2 * implant)
    shapes.box(cell, "hvi", *outline)
    return tap.Ring(cell, tap.ports(net, metal), "nwell", opening, outline, metal, ["nwell", "tap", "li", "met1"],
                    tap.grow(dnwell, kit.RULES["nwell.7"]))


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
