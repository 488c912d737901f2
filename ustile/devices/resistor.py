"""res_xhigh_po: a straight poly body along y with a contacted head at each end.

The poly resistor marker (66/13) covers the body exactly between the contact
slots, which is how Magic writes the device and why it extracts L as the
marker's length. Each head carries one row of slots across the width, with
li, mcon and met1 over it.
"""

from dataclasses import dataclass

from ustile import kit, shapes

DEVICE = "res_xhigh_po"
SLOT = kit.RULES["licon.1b"]
SLOT_LENGTH = kit.RULES["licon.1c"]
SLOT_SPACE = kit.RULES["licon.2c"]
END = kit.RULES["licon.8a"]
HEAD = SLOT_LENGTH + END


@dataclass(frozen=True)
class Resistor:
    model: str
    w: int
    l: int
    poly: tuple
    body: tuple
    heads: dict    # met1 of the "bottom" and "top" heads
    ports: list    # bottom head, then top head


def model(w):
    """The kit's model of a width in nm, for example sky130_fd_pr__res_xhigh_po_5p73."""
    return f"{kit.RESISTORS[DEVICE]['model']}_{w // 1000}p{w % 1000 // 10:02d}"


def validate(w_um, l_um, kit_name=kit.NAME):
    """Width and length in nm, or ValueError naming the rule."""
    kit.check_kit(kit_name)
    info = kit.RESISTORS[DEVICE]
    w, l = kit.nm(w_um), kit.nm(l_um)
    if w not in info["widths"]:
        widths = ", ".join(f"{width / 1000:g}" for width in info["widths"])
        raise ValueError(f"{DEVICE}: W = {w_um} um is not a modelled width ({widths} um)")
    if l < info["l_min"]:
        raise ValueError(f"{DEVICE}: L = {l_um} um is below the kit's minimum {info['l_min'] / 1000:g} um (P+ poly.1a)")
    return w, l


def widen(low, high, least):
    """Grow an extent about its middle, on the grid, to at least `least`."""
    short = least - (high - low)
    if short <= 0:
        return low, high
    half = -(-short // 2)
    half += -half % kit.GRID
    return low - half, high + half


def implant(cell, left, bottom, right, top):
    """urpm and psdm around resistor poly that spans the given box."""
    grow = kit.RULES["rpm.3"]
    least = kit.RULES["urpm.1a"]
    urpm_left, urpm_right = widen(left - grow, right + grow, least)
    urpm_bottom, urpm_top = widen(bottom - grow, top + grow, least)
    urpm = shapes.box(cell, "urpm", urpm_left, urpm_bottom, urpm_right, urpm_top)
    grow = kit.RULES["rpm.4"]
    shapes.box(cell, "psdm", left - grow, bottom - grow, right + grow, top + grow)
    return urpm


def head(cell, left, bottom, right, slot_bottom):
    """Slots, li, mcon and met1 over one head; returns the met1 box."""
    count = shapes.centred_count(right - left - 2 * END, SLOT, SLOT_SPACE)
    span = count * SLOT + (count - 1) * SLOT_SPACE
    x = kit.snap_down(left + (right - left - span) // 2)
    for index in range(count):
        slot_left = x + index * (SLOT + SLOT_SPACE)
        shapes.box(cell, "licon", slot_left, slot_bottom, slot_left + SLOT, slot_bottom + SLOT_LENGTH)
    metal = (left, bottom, right, bottom + HEAD)
    shapes.box(cell, "li", *metal)
    inset = kit.RULES["m1.5"]
    shapes.mcon_array(cell, left + inset, bottom + inset, right - inset, bottom + HEAD - inset)
    shapes.box(cell, "met1", *metal)
    return metal


def resistor(cell, w_um, l_um, bottom_net, top_net, x=0, y=0, implants=True, kit_name=kit.NAME):
    """One resistor whose poly has its lower left corner at (x, y), in nm.

    implants=False leaves out urpm and psdm, for a caller that draws them
    once over several resistors (urpm.2, psdm.1).
    """
    w, l = validate(w_um, l_um, kit_name)
    shapes.check_grid(x, y)
    top = y + 2 * HEAD + l

    # poly and marker
    poly = shapes.box(cell, "poly", x, y, x + w, top)
    body = shapes.box(cell, "poly_res", x, y + HEAD, x + w, y + HEAD + l)
    grow = kit.RULES["rpm.5"]
    shapes.box(cell, "npc", x - grow, y - grow, x + w + grow, top + grow)
    if implants:
        implant(cell, *poly)

    # heads
    heads = {
        "bottom": head(cell, x, y, x + w, y + END),
        "top": head(cell, x, y + HEAD + l, x + w, y + HEAD + l),
    }
    ports = [shapes.Port(bottom_net, "met1", heads["bottom"]), shapes.Port(top_net, "met1", heads["top"])]
    return Resistor(model(w), w, l, poly, body, heads, ports)
