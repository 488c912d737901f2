"""Substrate and well taps: a contacted tap strip with li and met1."""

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
