"""cap_mim_m3_1: capm over a met3 bottom plate, top plate through via3 to met4."""

from dataclasses import dataclass

from ustile import kit, shapes

DEVICE = "cap_mim_m3_1"

# met4 stops this far inside the capm edge, just enough to enclose the via3 block
TOP_INSET = kit.RULES["capm.4"] - kit.RULES["m4.3"]


@dataclass
class Unit:
    cell: object
    ports: list     # top plate first, then bottom plate
    capm: tuple
    top: tuple      # met4
    bottom: tuple   # met3
    vias: int
    model: str = kit.MIM[DEVICE]["model"]


def check(w, l):
    least = kit.RULES["capm.1"]
    for side, value in (("W", w), ("L", l)):
        if value < least:
            raise ValueError(
                f"{DEVICE}: {side} = {value} nm is below the kit's minimum {least} nm (capm.1)"
            )


def unit(cell, w_um, l_um, top="TOP", bottom="BOTTOM", x=0, y=0, kit_name=kit.NAME):
    """One capacitor whose capm has its lower left corner at (x, y) nm."""
    kit.check_kit(kit_name)
    w, l = kit.nm(w_um), kit.nm(l_um)
    check(w, l)
    shapes.check_grid(x, y)

    capm = shapes.box(cell, "capm", x, y, x + w, y + l)
    enclosure = kit.RULES["capm.3"]
    plate = shapes.box(cell, "met3", x - enclosure, y - enclosure, x + w + enclosure, y + l + enclosure)

    inset = kit.RULES["capm.4"]
    vias = shapes.cut_array(cell, "via3", x + inset, y + inset, x + w - inset, y + l - inset,
                            kit.RULES["via3.1"], kit.RULES["via3.2"])
    metal = shapes.box(cell, "met4", x + TOP_INSET, y + TOP_INSET, x + w - TOP_INSET, y + l - TOP_INSET)

    ports = [shapes.Port(top, "met4", metal), shapes.Port(bottom, "met3", plate)]
    return Unit(cell, ports, capm, metal, plate, vias)
