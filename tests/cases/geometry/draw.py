"""Small layouts for the geometric check, in nanometres.

These are connectivity sketches, not DRC-clean devices: every strip and gate
gets one contact, an li pad and a label, which is all the check traces.
"""

import klayout.db as kdb

from ustile import kit

STRIP = 500
CONTACT = 170
PAD = 300


def new(name="cell"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def insert(cell, name, shape):
    cell.shapes(cell.layout().layer(*kit.LAYERS[name])).insert(shape)


def text(cell, name, net, x, y):
    insert(cell, name, kdb.Text(net, kdb.Trans(x, y)))


def contact(cell, net, x, y):
    """A licon centred at x, y under an li pad, labelled on li."""
    half = CONTACT // 2
    insert(cell, "licon", kdb.Box(x - half, y - half, x + half, y + half))
    insert(cell, "li", kdb.Box(x - half - 40, y - half - 40, x + half + 40, y + half + 40))
    if net:
        text(cell, "li_label", net, x, y)


def row(cell, left, bottom, gates, strips, length=500, width=1000, strip=STRIP):
    """One diffusion island with fingers at a regular pitch.

    gates: one gate net a finger; strips: one net a strip, one more than gates;
    length: one gate length, or one a finger.
    """
    lengths = length if isinstance(length, (list, tuple)) else [length] * len(gates)
    assert len(strips) == len(gates) + 1 and len(lengths) == len(gates)
    x = left
    for index, net in enumerate(strips):
        contact(cell, net, x + strip // 2, bottom + width // 2)
        x += strip
        if index < len(gates):
            gate(cell, x, bottom, lengths[index], width, gates[index])
            x += lengths[index]
    insert(cell, "diff", kdb.Box(left, bottom, x, bottom + width))
    return kdb.Box(left, bottom, x, bottom + width)


def gate(cell, left, bottom, length, width, net):
    """Poly across the diffusion, contacted above it."""
    top = bottom + width + 200 + PAD
    insert(cell, "poly", kdb.Box(left, bottom - 130, left + length, top))
    centre = left + length // 2 // kit.GRID * kit.GRID
    insert(cell, "poly", kdb.Box(centre - PAD // 2, top - PAD, centre + PAD // 2, top))
    contact(cell, net, centre, top - PAD // 2)


def finger(cell, left, bottom, length, width, gate_net, left_net, right_net):
    """One finger on its own diffusion island; left is the gate's left edge."""
    return row(cell, left - STRIP, bottom, [gate_net], [left_net, right_net], length, width)


def ring(cell, outer, width, net, layers=("tap", "li", "met1"), gap=None, gap_layers=(), bar=None):
    """A closed ring on each layer, contacted at its lower left corner.

    gap: a box cut out of the ring on gap_layers; bar: a box of the ring's
    own net added on every layer.
    """
    inner = kdb.Box(outer.left + width, outer.bottom + width, outer.right - width, outer.top - width)
    for name in layers:
        region = kdb.Region(outer) - kdb.Region(inner)
        if bar is not None:
            region += kdb.Region(bar)
        if gap is not None and name in gap_layers:
            region -= kdb.Region(gap)
        for polygon in region.merged().each():
            insert(cell, name, polygon)
    x = outer.left + width // 2 // kit.GRID * kit.GRID
    y = outer.bottom + width // 2 // kit.GRID * kit.GRID
    half = CONTACT // 2
    if "tap" in layers:
        insert(cell, "licon", kdb.Box(x - half, y - half, x + half, y + half))
    if "met1" in layers:
        insert(cell, "mcon", kdb.Box(x - half, y - half, x + half, y + half))
    if "met2" in layers:
        insert(cell, "via1", kdb.Box(x - 75, y - 75, x + 75, y + 75))
    label = {"li": "li_label", "met1": "met1_label", "met2": "met2_label"}
    for name in ("met2", "met1", "li"):
        if name in layers:
            text(cell, label[name], net, x, y)
            break


def resistor(cell, left, bottom, width, length, low_net, high_net, axis="y", head=500):
    """A poly resistor body between two contacted heads; left, bottom is the body's corner.

    The body runs along y from bottom, or along x from left, with the low
    net's head below or to the left of it.
    """
    if axis == "y":
        body = kdb.Box(left, bottom, left + width, bottom + length)
        poly = kdb.Box(left, bottom - head, left + width, bottom + length + head)
        centres = [(left + width // 2, bottom - head // 2), (left + width // 2, bottom + length + head // 2)]
    else:
        body = kdb.Box(left, bottom, left + length, bottom + width)
        poly = kdb.Box(left - head, bottom, left + length + head, bottom + width)
        centres = [(left - head // 2, bottom + width // 2), (left + length + head // 2, bottom + width // 2)]
    insert(cell, "poly", poly)
    insert(cell, "poly_res", body)
    insert(cell, "urpm", poly.enlarged(200, 200))
    for net, (x, y) in zip((low_net, high_net), centres):
        contact(cell, net, x // kit.GRID * kit.GRID, y // kit.GRID * kit.GRID)
    return body


def plate(cell, left, bottom, size, top_net, bottom_net, height=None):
    """A MIM unit: capm over its own met3, met4 over a via3 on the capm, labelled on met4 and met3."""
    height = height or size
    capm = kdb.Box(left, bottom, left + size, bottom + height)
    insert(cell, "met3", capm.enlarged(200, 200))
    insert(cell, "capm", capm)
    centre = capm.center()
    insert(cell, "via3", kdb.Box(centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100))
    insert(cell, "met4", capm.enlarged(-100, -100))
    if top_net:
        text(cell, "met4_label", top_net, centre.x, centre.y)
    if bottom_net:
        text(cell, "met3_label", bottom_net, left - 100, bottom - 100)
    return capm


def emitter(cell, x, y, net, size=3400, base="B", collector="VSS"):
    """A pnp unit centred at x, y: emitter, n+ base ring in the n-well, p+ collector ring, under one marker.

    base or collector None leaves that ring out.
    """
    half = size // 2
    box = kdb.Box(x - half, y - half, x + half, y + half)
    insert(cell, "diff", box)
    insert(cell, "psdm", box.enlarged(125, 125))
    contact(cell, net, x, y)
    well = box.enlarged(1200, 1200)
    insert(cell, "nwell", well)
    if base is not None:
        ring(cell, box.enlarged(900, 900), 400, base, layers=("tap", "li"))
        insert(cell, "nsdm", box.enlarged(1025, 1025))
    if collector is not None:
        ring(cell, well.enlarged(800, 800), 400, collector, layers=("tap", "li"))
    insert(cell, "pnp", well.enlarged(800, 800))
    return box
