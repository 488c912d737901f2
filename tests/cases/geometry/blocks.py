"""Small block-like layouts for the geometric check, drawn with the project's primitives.

A Block places primitive cells in one top cell and labels every port it is
given, so pieces of one net join by their labels as the check reads them.
"""

import klayout.db as kdb

from ustile import kit, shapes
from ustile.devices import mos
from ustile.primitives.guard_ring import ptap_ring
from ustile.primitives.mirror import mirror
from ustile.primitives.resistor_string import resistor_string

DEVICE = "nfet_g5v0d10v5"
CLEARANCE = 2000


def moved(port, x, y):
    left, bottom, right, top = port.box
    return shapes.Port(port.name, port.layer, (left + x, bottom + y, right + x, top + y))


class Block:
    def __init__(self, name="cell"):
        self.layout = shapes.new_layout()
        self.top = self.layout.create_cell(name)
        self.ports = []

    def place(self, cell, ports, x=0, y=0, skip=()):
        """An instance of cell at x, y; its ports are labelled unless their net is in skip."""
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))
        self.ports += [moved(port, x, y) for port in ports if port.name not in skip]
        return cell.bbox().moved(x, y)

    def mirror(self, pattern="BAAB", drains=None, supply="GND", x=0, y=0):
        """An interdigitated nfet mirror row with one dummy at each end."""
        row = mirror(self.layout, DEVICE, 2, 1, pattern, drains=drains or {"A": "NB", "B": "NOUT"}, supply=supply)
        return self.place(row.cell, row.ports, x, y)

    def single(self, drain="XD", gate="XG", source="GND", x=0, y=0, fingers=1):
        """One nfet apart, its source strips on the body tap's net."""
        strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        row = mos.row(self.layout, f"single_{gate}", DEVICE, 2000, 1000, "A" * fingers, strips,
                      gate_net=gate, body_net=source)
        return self.place(row.cell, row.ports, x, y)

    def ring(self, around, net="GND", clearance=CLEARANCE):
        """A closed p-tap ring whose opening is the box around grown by clearance."""
        drawn = ptap_ring(self.layout, (around.width() + 2 * clearance) / 1000,
                          (around.height() + 2 * clearance) / 1000, net=net)
        x, y = around.left - clearance, around.bottom - clearance
        self.place(drawn.cell, drawn.ports, x, y)
        return kdb.Box(*drawn.at(x, y).outline)

    def string(self, pattern, nets, supply="GND", x=0, y=0, skip=()):
        """A res_xhigh_po string; the junction nets in skip stay unlabelled."""
        drawn = resistor_string(self.layout, 0.35, 4, pattern, nets, supply)
        return self.place(drawn.cell, drawn.ports, x, y, skip)

    def metal(self, layer, box):
        shapes.box(self.top, layer, box.left, box.bottom, box.right, box.top)

    def finish(self):
        self.top.flatten(True)
        for port in self.ports:
            x, y = port.centre
            shapes.label(self.top, port.layer + "_label", port.name, kit.snap_down(x), kit.snap_down(y))
        return self.layout
