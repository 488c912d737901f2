"""Boxes, contact and via arrays, labels and ports, in nanometres."""

from dataclasses import dataclass

import klayout.db as kdb

from ustile import kit


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: tuple  # left, bottom, right, top

    @property
    def centre(self):
        left, bottom, right, top = self.box
        return ((left + right) // 2, (bottom + top) // 2)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def check_grid(*values):
    for value in values:
        if value % kit.GRID:
            raise ValueError(f"{value} nm is off the {kit.GRID} nm grid (x.1b)")


def box(cell, name, left, bottom, right, top):
    check_grid(left, bottom, right, top)
    if right <= left or top <= bottom:
        raise ValueError(f"empty {name} box {left},{bottom},{right},{top}")
    cell.shapes(layer(cell.layout(), name)).insert(kdb.Box(left, bottom, right, top))
    return (left, bottom, right, top)


def centred_count(span, size, space):
    """How many cuts of size and space fit in span."""
    if span < size:
        return 0
    return (span - size) // (size + space) + 1


def cut_array(cell, name, left, bottom, right, top, size, space):
    """Square cuts centred in a box; returns the count placed."""
    columns = centred_count(right - left, size, space)
    rows = centred_count(top - bottom, size, space)
    if columns < 1 or rows < 1:
        raise ValueError(
            f"no {name} fits in {right - left} x {top - bottom} nm"
        )
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0 = kit.snap_down(left + (right - left - width) // 2)
    y0 = kit.snap_down(bottom + (top - bottom - height) // 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, name, x, y, x + size, y + size)
    return columns * rows


def licon_array(cell, left, bottom, right, top):
    return cut_array(cell, "licon", left, bottom, right, top,
                     kit.RULES["licon.1"], kit.RULES["licon.2"])


def mcon_array(cell, left, bottom, right, top):
    return cut_array(cell, "mcon", left, bottom, right, top,
                     kit.RULES["ct.1"], kit.RULES["ct.2"])


def label(cell, name, text, x, y):
    check_grid(x, y)
    cell.shapes(layer(cell.layout(), name)).insert(kdb.Text(text, kdb.Trans(x, y)))


def label_ports(cell, ports):
    """Text on the port's metal, in the given (top) cell."""
    seen = set()
    for port in ports:
        if port.name in seen:
            continue
        seen.add(port.name)
        x, y = port.centre
        label(cell, port.layer + "_label", port.name, kit.snap_down(x), kit.snap_down(y))


def write(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
