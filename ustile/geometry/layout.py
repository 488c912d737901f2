"""Reading the GDS: top cell, grid, connectivity and the devices that the check judges."""

from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ustile import kit

DRAWN = ("nwell", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
         "met3", "via3", "met4", "capm", "diff", "tap", "nsdm")
CONDUCTORS = ("nwell", "poly", "licon", "li", "mcon", "met1", "via1",
              "met2", "via2", "met3", "via3_metal", "via3_capm", "met4", "capm")
VIAS = (("licon", ("sd", "ntap", "ptap", "poly", "li")), ("mcon", ("li", "met1")),
        ("via1", ("met1", "met2")), ("via2", ("met2", "met3")), ("via3_metal", ("met3", "met4")),
        ("via3_capm", ("capm", "met4")))
LABELS = (("li_label", "li"), ("met1_label", "met1"), ("met2_label", "met2"),
          ("met3_label", "met3"), ("met4_label", "met4"))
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


@dataclass
class Body:
    polygon: object
    axis: str
    ends: tuple
    area2: int
    sx6: int
    sy6: int


@dataclass
class String:
    axis: str
    box: object
    bodies: list


@dataclass
class Plate:
    polygon: object
    top: str
    bottom: str
    area2: int
    sx6: int
    sy6: int


@dataclass
class Array:
    box: object
    plates: list
    columns: int
    rows: int
    places: dict


@dataclass
class Emitter:
    polygon: object
    net: str
    area2: int
    sx6: int
    sy6: int


def _spans(items, span):
    """Items split where their spans stop overlapping, in span order."""
    groups, reach = [], None
    for item in sorted(items, key=lambda item: span(item)[0]):
        low, high = span(item)
        if groups and low < reach:
            groups[-1].append(item)
            reach = max(reach, high)
        else:
            groups.append([item])
            reach = high
    return groups


def _bbox(polygons):
    box = kdb.Box()
    for polygon in polygons:
        box += polygon.bbox()
    return box


class Connectivity:
    """Nets of the flattened top cell, traced with klayout.db's netlist extraction."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        regions = {}
        for name in DRAWN + ("poly", "poly_res", "pnp"):
            regions[name] = l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
        drawn_poly = regions["poly"]

        # a resistor body cuts its poly, so the two heads are separate nets
        self.bodies_region = (drawn_poly & regions["poly_res"]).merged()
        regions["poly"] = drawn_poly - regions["poly_res"]
        l2n.register(regions["poly"], "conducting_poly")

        # via3 on capm reaches the top plate and not the met3 under it
        regions["via3_capm"] = regions["via3"] & regions["capm"]
        regions["via3_metal"] = regions["via3"] - regions["capm"]
        l2n.register(regions["via3_capm"], "via3_capm")
        l2n.register(regions["via3_metal"], "via3_metal")

        # an n-well is tied only by an n+ tap
        regions["ntap"] = regions["tap"] & regions["nsdm"]
        regions["ptap"] = regions["tap"] - regions["nsdm"]
        l2n.register(regions["ntap"], "ntap")
        l2n.register(regions["ptap"], "ptap")

        # source and drain are the diffusion outside the gates
        regions["sd"] = regions["diff"] - drawn_poly
        l2n.register(regions["sd"], "sd")
        self.gates = (drawn_poly & regions["diff"]).merged()
        self.drawn_poly = drawn_poly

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

    def devices(self, emitters):
        """Every device of the cell by kind, for ring holes."""
        emitter_region = kdb.Region()
        for emitter in emitters:
            emitter_region.insert(emitter.polygon)
        return (("gate", self.gates), ("resistor body", self.bodies_region),
                ("MIM plate", self.merged("capm")), ("pnp emitter", emitter_region))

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

    def bodies(self):
        """Resistor bodies, and the bodies and markers that cannot be read."""
        bodies, problems = [], []
        for marker in self.regions["poly_res"].merged().each():
            if self.drawn_poly.interacting(kdb.Region(marker)).is_empty():
                problems.append(f"resistor: the poly resistor marker at {self.where(marker.bbox())} covers no poly")
        heads = self.regions["poly"].merged()
        for polygon in self.bodies_region.each():
            body, problem = self._body(polygon, heads)
            if problem:
                problems.append(problem)
            else:
                bodies.append(body)
        return bodies, problems

    def _body(self, polygon, heads):
        box = polygon.bbox()
        where = self.where(box)
        if not polygon.is_box():
            return None, f"resistor: the body at {where} is not a rectangle; only straight bodies are read"
        edges = kdb.Region(polygon).edges()
        ends = []
        for piece in heads.interacting(kdb.Region(polygon)).each():
            sides = set()
            for edge in (edges & kdb.Region(piece).edges()).each():
                if edge.dy() == 0:
                    sides.add("bottom" if edge.p1.y == box.bottom else "top")
                else:
                    sides.add("left" if edge.p1.x == box.left else "right")
            if sides:
                ends.append((sides, piece))
        if len(ends) != 2:
            return None, (f"resistor: the body at {where} has {len(ends)} poly "
                          f"{'end' if len(ends) == 1 else 'ends'}; a body needs exactly two")
        touched = [" and ".join(sorted(sides)) for sides, _ in ends]
        if sorted(touched) == ["bottom", "top"]:
            axis, low = "y", "bottom"
        elif sorted(touched) == ["left", "right"]:
            axis, low = "x", "left"
        else:
            return None, (f"resistor: the body at {where} has its ends on its {touched[0]} and {touched[1]} "
                          f"sides; they must be on opposite sides")
        ends.sort(key=lambda end: low not in end[0])
        nets = tuple(self.name_at("poly", piece) for _, piece in ends)
        return Body(polygon, axis, nets, *moments(polygon)), None

    def strings(self, bodies):
        """Bodies side by side across their length; bodies whose spans along it overlap form one string."""
        strings = []
        for axis in ("y", "x"):
            along = [body for body in bodies if body.axis == axis]
            if axis == "y":
                span, across = (lambda body: (body.polygon.bbox().bottom, body.polygon.bbox().top),
                                lambda body: body.polygon.bbox().left)
            else:
                span, across = (lambda body: (body.polygon.bbox().left, body.polygon.bbox().right),
                                lambda body: body.polygon.bbox().bottom)
            for group in _spans(along, span):
                group.sort(key=across)
                strings.append(String(axis, _bbox(body.polygon for body in group), group))
        strings.sort(key=lambda string: (string.box.bottom, string.box.left))
        return strings

    def plates(self):
        """MIM plates with their top and bottom nets, and the plates that cannot be read."""
        plates, problems = [], []
        met3 = self.merged("met3")
        for polygon in self.merged("capm").each():
            region = kdb.Region(polygon)
            if not (region - met3).is_empty():
                problems.append(f"mim: the plate at {self.where(polygon.bbox())} is not inside met3")
                continue
            top = self.name_at("capm", polygon)
            bottom = self.name_at("met3", polygon)
            plates.append(Plate(polygon, top, bottom, *moments(polygon)))
        return plates, problems

    def arrays(self, plates):
        """Plates within one plate width of each other form an array, read as a grid."""
        boxes = [plate.polygon.bbox() for plate in plates]
        parent = list(range(len(plates)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(plates)):
            for second in range(first + 1, len(plates)):
                reach = min(boxes[first].width(), boxes[first].height(),
                            boxes[second].width(), boxes[second].height())
                if boxes[first].enlarged(reach, reach).touches(boxes[second]):
                    parent[find(first)] = find(second)
        clusters = {}
        for index, plate in enumerate(plates):
            clusters.setdefault(find(index), []).append(plate)

        arrays = []
        for members in clusters.values():
            columns = _spans(members, lambda plate: (plate.polygon.bbox().left, plate.polygon.bbox().right))
            rows = _spans(members, lambda plate: (plate.polygon.bbox().bottom, plate.polygon.bbox().top))
            places = {}
            for column, column_plates in enumerate(columns):
                for row, row_plates in enumerate(rows):
                    found = [plate for plate in column_plates if any(plate is other for other in row_plates)]
                    if found:
                        places[(column, row)] = found
            arrays.append(Array(_bbox(plate.polygon for plate in members), members,
                                len(columns), len(rows), places))
        arrays.sort(key=lambda array: (array.box.bottom, array.box.left))
        return arrays

    def emitters(self):
        """Emitters of pnp transistors, and the markers and islands that cannot be read."""
        emitters, problems = [], []
        marker = self.merged("pnp")
        for island in self.merged("diff").interacting(marker).each():
            region = kdb.Region(island)
            if not self.gates.interacting(region).is_empty():
                continue
            if not (region - marker).is_empty():
                problems.append(f"pnp: the diffusion at {self.where(island.bbox())} crosses the edge of the pnp marker")
                continue
            emitters.append(Emitter(island, self.name_at("sd", island), *moments(island)))
        for polygon in marker.each():
            inside = [emitter for emitter in emitters
                      if not kdb.Region(emitter.polygon).interacting(kdb.Region(polygon)).is_empty()]
            if not inside:
                problems.append(f"pnp: the marker at {self.where(polygon.bbox())} covers no emitter")
        emitters.sort(key=lambda emitter: (emitter.polygon.bbox().bottom, emitter.polygon.bbox().left))
        return emitters, problems

    def where(self, box):
        return f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) um"
