"""Manhattan wires and via stacks between named ports."""

from ustile import kit, shapes

STACK = ("li", "met1", "met2", "met3", "met4")

MIN_WIDTH = {
    "li": ("li.1", kit.RULES["li.1"]),
    "met1": ("m1.1", kit.RULES["m1.1"]),
    "met2": ("m2.1", kit.RULES["m2.1"]),
    "met3": ("m3.1", kit.RULES["m3.1"]),
    "met4": ("m4.1", kit.RULES["m4.1"]),
}

MIN_AREA = {
    "li": ("li.6", kit.RULES["li.6"]),
    "met1": ("m1.6", kit.RULES["m1.6"]),
    "met2": ("m2.6", kit.RULES["m2.6"]),
    "met3": ("m3.6", kit.RULES["m3.6"]),
    "met4": ("m4.4a", kit.RULES["m4.4a"]),
}

# the cut between each layer and the next: name, size, spacing, and the
# enclosure of the layer below and of the layer above
CUTS = {
    "li": ("mcon", kit.RULES["ct.1"], kit.RULES["ct.2"], 0, kit.RULES["m1.5"]),
    "met1": ("via1", kit.RULES["via.1a"], kit.RULES["via.2"], kit.RULES["via.5a"], kit.RULES["m2.5"]),
    "met2": ("via2", kit.RULES["via2.1a"], kit.RULES["via2.2"], kit.RULES["via2.5"], kit.RULES["via2.5"]),
    "met3": ("via3", kit.RULES["via3.1"], kit.RULES["via3.2"], kit.RULES["via3.5"], kit.RULES["m4.3"]),
}


class RouteError(ValueError):
    """A wire or via stack that cannot be drawn as asked."""


def port(ports, name, layer=None):
    """The one port of that name (and layer) among ports."""
    found = [item for item in ports if item.name == name and (layer is None or item.layer == layer)]
    if not found:
        known = ", ".join(sorted({item.name for item in ports})) or "none"
        where = f" on {layer}" if layer else ""
        raise RouteError(f"no port {name}{where} (ports: {known})")
    if len(found) > 1:
        layers = ", ".join(item.layer for item in found)
        raise RouteError(f"{len(found)} ports named {name} ({layers}); name the layer")
    return found[0]


def moved(ports, x, y):
    """Ports of a cell placed with its origin at x, y."""
    return [shapes.Port(item.name, item.layer, (item.box[0] + x, item.box[1] + y, item.box[2] + x, item.box[3] + y))
            for item in ports]


def point(place):
    """A point from a port (its centre, which must be on the grid) or an x, y pair."""
    if isinstance(place, shapes.Port):
        x, y = place.centre
        if x % kit.GRID or y % kit.GRID:
            raise RouteError(f"the centre of port {place.name} ({x}, {y}) is off the {kit.GRID} nm grid (x.1b)")
        return x, y
    x, y = place
    if x % kit.GRID or y % kit.GRID:
        raise RouteError(f"point ({x}, {y}) is off the {kit.GRID} nm grid (x.1b)")
    return x, y


def check_width(layer, width):
    if layer not in MIN_WIDTH:
        raise RouteError(f"no wires on {layer!r} (one of {', '.join(STACK)})")
    rule, least = MIN_WIDTH[layer]
    if width < least:
        raise RouteError(f"{layer} width {width} nm is below {least} nm ({rule})")
    if width % kit.GRID:
        raise RouteError(f"{layer} width {width} nm is off the {kit.GRID} nm grid (x.1b)")


def wire(cell, layer, points, width):
    """A path through points, each leg along x or y; ends and corners are squared off by half the width.

    Returns the boxes drawn.
    """
    check_width(layer, width)
    points = [point(place) for place in points]
    if len(points) < 2:
        raise RouteError("a wire needs at least two points")
    below = kit.snap_down(width // 2)
    above = width - below
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise RouteError(f"leg ({x0}, {y0}) to ({x1}, {y1}) is not along x or y")
        left, right = min(x0, x1), max(x0, x1)
        bottom, top = min(y0, y1), max(y0, y1)
        boxes.append(shapes.box(cell, layer, left - below, bottom - below, right + above, top + above))
    return boxes


def straight(cell, layer, start, end, width):
    return wire(cell, layer, [start, end], width)


def l_path(cell, layer, start, end, width, first="x"):
    """Along x then y (first="x") or along y then x."""
    (x0, y0), (x1, y1) = point(start), point(end)
    if first not in ("x", "y"):
        raise RouteError(f"first leg {first!r} is not x or y")
    corner = (x1, y0) if first == "x" else (x0, y1)
    return wire(cell, layer, [(x0, y0), corner, (x1, y1)], width)


def u_path(cell, layer, start, end, width, through, axis="y"):
    """Out from start to the line at `through`, along it, and back to end.

    axis="y": the middle leg runs along x at y = through; axis="x": along y at x = through.
    """
    (x0, y0), (x1, y1) = point(start), point(end)
    if axis == "y":
        middle = [(x0, through), (x1, through)]
    elif axis == "x":
        middle = [(through, y0), (through, y1)]
    else:
        raise RouteError(f"axis {axis!r} is not x or y")
    return wire(cell, layer, [(x0, y0), *middle, (x1, y1)], width)


def _half(layer, centre, cut_box, enclosure):
    """Half the side of a square pad around the cuts, grown to the layer's least width and area."""
    x, y = centre
    reach = max(x - cut_box[0], cut_box[2] - x, y - cut_box[1], cut_box[3] - y)
    half = max(reach + enclosure, MIN_WIDTH[layer][1] // 2)
    half = -(-half // kit.GRID) * kit.GRID
    while (2 * half) ** 2 < MIN_AREA[layer][1]:
        half += kit.GRID
    return half


def via_stack(cell, place, bottom, top, columns=1, rows=1):
    """Cuts and pads from `bottom` up to `top`, centred on place.

    Returns the pad drawn on each layer, bottom and top included.
    """
    if bottom not in STACK or top not in STACK:
        raise RouteError(f"a via stack runs between two of {', '.join(STACK)}, not {bottom} and {top}")
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise RouteError(f"a via stack runs upwards: {bottom} to {top}")
    if columns < 1 or rows < 1:
        raise RouteError(f"{columns} x {rows} cuts")
    x, y = point(place)

    # cuts
    halves = {}
    for layer in STACK[low:high]:
        name, size, space, enclose_below, enclose_above = CUTS[layer]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = kit.snap_down(x - width // 2)
        lower = kit.snap_down(y - height // 2)
        for column in range(columns):
            for row in range(rows):
                cut_left = left + column * (size + space)
                cut_bottom = lower + row * (size + space)
                shapes.box(cell, name, cut_left, cut_bottom, cut_left + size, cut_bottom + size)
        cut_box = (left, lower, left + width, lower + height)
        upper = STACK[STACK.index(layer) + 1]
        halves[layer] = max(halves.get(layer, 0), _half(layer, (x, y), cut_box, enclose_below))
        halves[upper] = max(halves.get(upper, 0), _half(upper, (x, y), cut_box, enclose_above))

    # pads
    return {layer: shapes.box(cell, layer, x - half, y - half, x + half, y + half)
            for layer, half in halves.items()}


def connect(cell, ports, first, second, layer, width, shape="l", first_leg="x", through=None, axis="y"):
    """Join two named ports of one list on one layer: shape is "straight", "l" or "u"."""
    start, end = port(ports, first), port(ports, second)
    if shape == "straight":
        return straight(cell, layer, start, end, width)
    if shape == "l":
        return l_path(cell, layer, start, end, width, first_leg)
    if shape == "u":
        if through is None:
            raise RouteError("a U path needs the coordinate of its middle leg")
        return u_path(cell, layer, start, end, width, through, axis)
    raise RouteError(f"unknown path shape {shape!r} (straight, l or u)")
