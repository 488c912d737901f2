"""pnp_05v5 emitters on a grid in one shared n-well base.

Each emitter is a square of p+ diffusion with its own island of the pnp
marker, so Magic extracts one device an emitter while the n-well stays one
base net. Horizontal n-tap strips run between the rows and join a spine on
the left; the spine carries the base's met1. A closed p-tap ring around the
well ties the substrate, which is every device's collector.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from ustile import kit, shapes
from ustile.devices import tap

EMITTER_TO_TAP = kit.RULES["difftap.3"]
TAP_WIDTH = kit.RULES["licon.1"] + 2 * kit.RULES["licon.7"]
CHANNEL = 2 * EMITTER_TO_TAP + TAP_WIDTH
METAL_INSET = 40
CONTACT_INSET = max(kit.RULES["licon.5c"], kit.RULES["li.5"])
PAD_INSET = CONTACT_INSET - kit.RULES["m1.5"]


@dataclass
class Emitter:
    net: str
    row: int
    column: int
    diff: tuple
    pad: tuple   # met1 over the emitter


@dataclass
class Grid:
    cell: object
    ports: list
    emitters: list = field(default_factory=list)
    pitch: int = 0
    well: tuple = None
    ring: object = None

    def at(self, row, column):
        return next(placed for placed in self.emitters if (placed.row, placed.column) == (row, column))


def model(emitter_um, kit_name=kit.NAME):
    """The kit's model name of a drawn emitter side; anything else raises."""
    kit.check_kit(kit_name)
    side = kit.nm(emitter_um)
    if side in kit.PNP:
        return kit.PNP[side]
    drawn = ", ".join(f"{value / 1000:.2f}" for value in sorted(kit.PNP))
    if side in kit.PNP_NOT_DRAWN:
        raise ValueError(
            f"pnp_05v5 emitter {emitter_um} um ({kit.PNP_NOT_DRAWN[side]}) is modelled by the kit "
            f"but not drawn here, because no test cell proves it (drawn: {drawn} um)"
        )
    raise ValueError(f"pnp_05v5 emitter {emitter_um} um has no model in the kit (drawn: {drawn} um)")


def merged(cell, name, boxes):
    region = kdb.Region()
    for box in boxes:
        shapes.check_grid(*box)
        region.insert(kdb.Box(*box))
    cell.shapes(shapes.layer(cell.layout(), name)).insert(region.merged())


def grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def emitter(cell, left, bottom, side):
    """One contacted emitter with its marker island; returns the diffusion and the met1 pad."""
    diff = shapes.box(cell, "diff", left, bottom, left + side, bottom + side)
    shapes.box(cell, "psdm", *grow(diff, kit.RULES["nsdm.enclosure"]))
    contacts = grow(diff, -CONTACT_INSET)
    shapes.licon_array(cell, *contacts)
    shapes.box(cell, "li", *diff)
    shapes.mcon_array(cell, *contacts)
    pad = shapes.box(cell, "met1", *grow(diff, -PAD_INSET))

    # the island stops at the n-tap, so neighbouring islands never merge into one device
    shapes.box(cell, "pnp", *grow(diff, EMITTER_TO_TAP))
    return diff, pad


def base_taps(cell, rows, columns, side, pitch):
    """N-tap strips between the rows, joined by a spine on the left; returns the spine's met1."""
    left = -EMITTER_TO_TAP - TAP_WIDTH
    right = (columns - 1) * pitch + side + EMITTER_TO_TAP + TAP_WIDTH
    strips = []
    for index in range(rows + 1):
        top = index * pitch - EMITTER_TO_TAP
        strips.append((left, top - TAP_WIDTH, right, top))
    spine = (left, strips[0][1], left + TAP_WIDTH, strips[-1][3])
    bars = strips + [spine]

    merged(cell, "tap", bars)
    merged(cell, "nsdm", [grow(bar, kit.RULES["nsdm.enclosure"]) for bar in bars])
    merged(cell, "li", [grow(bar, -METAL_INSET) for bar in bars])
    for strip in strips:
        shapes.licon_array(cell, *grow(strip, -kit.RULES["licon.7"]))
    shapes.mcon_array(cell, *grow(spine, -kit.RULES["licon.7"]))
    metal = shapes.box(cell, "met1", *grow(spine, -METAL_INSET))
    return metal, (left, strips[0][1], right, strips[-1][3])


def grid(layout, name, emitter_um, nets, base, collector, kit_name=kit.NAME):
    """Emitters in rows and columns, nets[row][column] bottom row first, in one n-well."""
    model(emitter_um, kit_name)
    side = kit.nm(emitter_um)
    rows, columns = len(nets), len(nets[0]) if nets else 0
    if rows < 1 or columns < 1 or any(len(row) != columns for row in nets):
        raise ValueError(f"emitter nets {nets!r} are not a full grid of rows and columns")
    cell = layout.create_cell(name)
    pitch = side + CHANNEL
    result = Grid(cell, [], pitch=pitch)

    # emitters
    for row in range(rows):
        for column in range(columns):
            diff, pad = emitter(cell, column * pitch, row * pitch, side)
            net = nets[row][column]
            result.emitters.append(Emitter(net, row, column, diff, pad))
            result.ports.append(shapes.Port(net, "met1", pad))

    # base
    spine, taps = base_taps(cell, rows, columns, side, pitch)
    result.ports.append(shapes.Port(base, "met1", spine))
    around_taps = grow(taps, kit.RULES["difftap.10"])
    around_emitters = grow((0, 0, (columns - 1) * pitch + side, (rows - 1) * pitch + side), kit.RULES["difftap.8"])
    well = [min(around_taps[0], around_emitters[0]), min(around_taps[1], around_emitters[1]),
            max(around_taps[2], around_emitters[2]), max(around_taps[3], around_emitters[3])]
    result.well = shapes.box(cell, "nwell", *well)

    # collector ring, outside the well by the p-tap spacing
    opening = grow(result.well, kit.RULES["difftap.11"])
    ring = tap.ring(layout, opening[2] - opening[0], opening[3] - opening[1], TAP_WIDTH, collector)
    cell.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans(opening[0], opening[1])))
    result.ring = ring.at(opening[0], opening[1])
    result.ports += result.ring.ports
    return result


def pnp(layout, emitter_um=3.4, emitter_net="E", base="B", collector="VSS", kit_name=kit.NAME):
    """One pnp_05v5 with its own n-well, n-tap and p-tap ring."""
    model(emitter_um, kit_name)
    return grid(layout, f"pnp_05v5_e{kit.nm(emitter_um)}", emitter_um, [[emitter_net]], base, collector,
                kit_name)
