"""Reading the GDS: top cell, grid, markers, connectivity and MOS rows."""

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ustile import kit

CONDUCTORS = ("nwell", "poly", "licon", "li", "mcon", "met1", "via1",
              "met2", "via2", "met3", "via3", "met4")
VIAS = (("licon", ("sd", "ntap", "ptap", "poly", "li")), ("mcon", ("li", "met1")),
        ("via1", ("met1", "met2")), ("via2", ("met2", "met3")), ("via3", ("met3", "met4")))
LABELS = (("li_label", "li"), ("met1_label", "met1"), ("met2_label", "met2"))
MARKERS = {
    "capm": "MIM capacitors",
    "pnp": "pnp transistors",
    "poly_res": "poly resistors",
    "urpm": "poly resistor implants",
}
UNNAMED = "(unlabelled)"
TAP_PARTS = {"tap": ("ntap", "ptap")}


class LayoutError(Exception):
    pass


def read(path, cell):
    """The layout flattened into its one top cell, which must be named `cell`."""
    layout = kdb.Layout()
    try:
        with open(path, "rb"):
            pass
    except FileNotFoundError:
        raise LayoutError(f"gds missing: {path}") from None
    except OSError as error:
        raise LayoutError(f"gds unreadable: {path} ({error})") from None
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "not a layout"
        raise LayoutError(f"gds unreadable: {path} ({reason})") from None

    grid_in_dbu(layout)
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"gds top cell: {path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"gds top cell: {path} has several top cells ({names})")
    top = tops[0]
    if top.name != cell:
        raise LayoutError(f"gds top cell: {path} has top cell {top.name}, not {cell}")
    top.flatten(-1, True)
    return layout, top


def grid_in_dbu(layout):
    grid = Fraction(kit.GRID, 1000) / Fraction(repr(layout.dbu))
    if grid.denominator != 1:
        raise LayoutError(f"gds database unit {layout.dbu} um does not divide the {kit.GRID} nm grid")
    return grid.numerator


def _polygon_points(shape):
    if shape.is_box():
        box = shape.box
        return [box.p1, box.p2]
    if shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        polygon = shape.polygon
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend(polygon.each_point_hole(hole))
        return points
    return []


def off_grid(layout, top):
    """Every vertex off the grid, as (layer info, point); labels are not vertices."""
    grid = grid_in_dbu(layout)
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            for point in _polygon_points(shape):
                if point.x % grid or point.y % grid:
                    found.append((layout.get_info(index), point))
    return found


def markers(layout, top):
    """Marker layers of devices that the check cannot read yet, with shapes on them."""
    found = []
    for name in MARKERS:
        index = layout.find_layer(*kit.LAYERS[name])
        if index is not None and not top.shapes(index).is_empty():
            found.append(name)
    return found


def interior_point(polygon, dbu):
    """A point inside the polygon, in um, for net probes."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda trapezoid: trapezoid.area2())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return kdb.DPoint(x * dbu, y * dbu)


def moments(polygon):
    """Twice the area and six times the first moments, exactly."""
    def contour(points):
        area2 = sx6 = sy6 = 0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area2 += cross
            sx6 += (first.x + second.x) * cross
            sy6 += (first.y + second.y) * cross
        if area2 < 0:
            return -area2, -sx6, -sy6
        return area2, sx6, sy6

    area2, sx6, sy6 = contour(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area2, hole_sx6, hole_sy6 = contour(list(polygon.each_point_hole(hole)))
        area2, sx6, sy6 = area2 - hole_area2, sx6 - hole_sx6, sy6 - hole_sy6
    return area2, sx6, sy6


@dataclass
class Finger:
    gate: object
    gate_net: str
    left: str
    right: str
    area2: int
    sx6: int
    sy6: int

    def nets(self):
        return {self.left, self.right}


@dataclass
class Row:
    box: object
    fingers: list = field(default_factory=list)


class Connectivity:
    """Nets of the flattened top cell, traced with klayout.db's netlist extraction."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        regions = {}
        for name in CONDUCTORS + ("diff", "tap", "nsdm"):
            regions[name] = l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)

        # an n-well is tied only by an n+ tap
        regions["ntap"] = regions["tap"] & regions["nsdm"]
        regions["ptap"] = regions["tap"] - regions["nsdm"]
        l2n.register(regions["ntap"], "ntap")
        l2n.register(regions["ptap"], "ptap")

        # source and drain are the diffusion outside the gates
        regions["sd"] = regions["diff"] - regions["poly"]
        l2n.register(regions["sd"], "sd")
        self.gates = (regions["poly"] & regions["diff"]).merged()

        for name in CONDUCTORS + ("sd", "ntap", "ptap"):
            l2n.connect(regions[name])
        for via, layers in VIAS:
            for name in layers:
                l2n.connect(regions[via], regions[name])
        l2n.connect(regions["nwell"], regions["ntap"])
        for label, metal in LABELS:
            text = l2n.make_text_layer(layout.layer(*kit.LAYERS[label]), label)
            l2n.connect(regions[metal], text)
        l2n.extract_netlist()
        self.regions = regions

        circuit = l2n.netlist().circuit_by_name(top.name)
        self.nets = {}
        self.shorts = []
        for net in circuit.each_net() if circuit else []:
            labels = sorted(set(net.name.split(","))) if net.name else []
            if len(labels) > 1:
                self.shorts.append(labels)
            for label in labels:
                self.nets.setdefault(label, []).append(net)

    def names(self):
        return set(self.nets)

    def name_at(self, layer, polygon):
        point = interior_point(polygon, self.dbu)
        for part in TAP_PARTS.get(layer, (layer,)):
            net = self.l2n.probe_net(self.regions[part], point)
            if net is not None:
                return net.name or net.expanded_name()
        return UNNAMED

    def shapes(self, name, layer):
        """The merged shapes of every net labelled `name` on a conductor layer."""
        region = kdb.Region()
        for net in self.nets.get(name, []):
            for part in TAP_PARTS.get(layer, (layer,)):
                region += self.l2n.shapes_of_net(net, self.regions[part], True)
        return region.merged()

    def merged(self, layer):
        return self.regions[layer].merged()

    def rows(self):
        """MOS rows bottom first, then left first, and the fingers that cannot be read."""
        rows, problems = [], []
        sd = self.regions["sd"].merged()
        gates = self.gates
        for island in self.regions["diff"].merged().each():
            island_region = kdb.Region(island)
            island_gates = sorted(gates.interacting(island_region).each(),
                                  key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
            if not island_gates:
                continue
            row = Row(island.bbox())
            pieces = list(sd.interacting(island_region).each())
            for gate in island_gates:
                finger, problem = self._finger(gate, pieces)
                if problem:
                    problems.append(problem)
                else:
                    row.fingers.append(finger)
            rows.append(row)
        rows.sort(key=lambda row: (row.box.bottom, row.box.left))
        return rows, problems

    def _finger(self, gate, pieces):
        gate_region = kdb.Region(gate)
        centre = gate.bbox().center().x
        left, right = [], []
        for piece in pieces:
            if kdb.Region(piece).interacting(gate_region).is_empty():
                continue
            (left if piece.bbox().center().x < centre else right).append(piece)
        where = self.where(gate.bbox())
        if len(left) != 1 or len(right) != 1:
            return None, (f"finger at {where} has {len(left)} source/drain strips on its left "
                          f"and {len(right)} on its right; only rows along x are read")
        area2, sx6, sy6 = moments(gate)
        finger = Finger(gate, self.name_at("poly", gate), self.name_at("sd", left[0]),
                        self.name_at("sd", right[0]), area2, sx6, sy6)
        return finger, None

    def where(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) um"
