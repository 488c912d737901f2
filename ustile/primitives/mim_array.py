"""cap_mim_m3_1 units in a grid: two groups on a common centroid inside a ring of dummy units, or one bank.

The active units sit on one met3 sheet, the common bottom plate. In the
array one group joins its top plates on met4 inside the grid, the other
through a path in the gap around the active units. A bank holds one group
and no dummies, its top plates strapped on met4 inside the grid.
"""

import re
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from ustile import kit, shapes
from ustile.devices import mim

DUMMY = "-"

# different nets on met4 keep this far from a plate's metal (m4.5ab, with margin)
CLEARANCE = 500
STRAP = 2000
LINK = 1000
OVERLAP = 500
TAB = 2000
TAB_LENGTH = 3000
STACK = 1000
# one enclosure of via2 and via1 on every side, metals above and below
STACK_ENCLOSURE = max(kit.RULES[rule] for rule in ("m3.4", "via2.5", "m2.5", "via.5a"))

# the bottom plates of two nets must clear each other (capm.2b) and the
# other net's capm (capm.11) across one gap
GAP_RULES = (
    (kit.RULES["capm.11"] + kit.RULES["capm.3"], "capm.11"),
    (kit.RULES["capm.2b"] + 2 * kit.RULES["capm.3"], "capm.2b"),
    (kit.RULES["capm.2a"], "capm.2a"),
)
# Magic takes a strap within 0.4 um of each plate as part of that plate's halo, and the two halo
# pieces on one strap must touch or stand 0.4 um apart (met4.5a), so the plates stand 1.2 um apart
BANK_GAP_RULES = (
    (kit.RULES["capm.2a"], "capm.2a"),
    (3 * kit.RULES["m4.5ab"] - 2 * mim.TOP_INSET, "met4.5a"),
)
BAND_OFFSET = CLEARANCE - mim.TOP_INSET
SIDE_FOR_ROUTING = 2 * (mim.TOP_INSET + LINK + CLEARANCE) + STRAP


@dataclass
class Bank:
    cell: object
    ports: list        # top plate (met4), then bottom plate (met3)
    units: list        # (row, column, capm box)
    rows: list
    layout: object = None
    width: int = 0
    height: int = 0


@dataclass
class Array:
    cell: object
    ports: list
    units: list        # (letter, row, column, capm box); dummies carry DUMMY
    inner: str         # the group joined inside the grid
    rows: list
    layout: object = None
    width: int = 0
    height: int = 0


class UnionFind:

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return False
        self.parent[second] = first
        return True


def split(pattern):
    if isinstance(pattern, str):
        return pattern.split("/")
    return list(pattern)


def centroids(rows):
    """Mean row and column of each group, as exact fractions."""
    places = {}
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            places.setdefault(letter, []).append((row, column))
    return {letter: (Fraction(sum(r for r, _ in spots), len(spots)),
                     Fraction(sum(c for _, c in spots), len(spots)))
            for letter, spots in places.items()}


def grid_rows(pattern):
    """The rows of a pattern, which must be capital letters in a rectangle."""
    rows = split(pattern)
    if not rows or not all(re.fullmatch(r"[A-Z]+", row or "") for row in rows):
        raise ValueError(f"pattern {pattern!r} must be rows of capital letters, one a unit")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise ValueError(f"pattern {pattern!r} has rows of {', '.join(map(str, lengths))} units; the grid must be rectangular")
    return rows


def check_pattern(pattern, ratio=None):
    rows = grid_rows(pattern)
    groups = sorted(set("".join(rows)))
    if len(groups) != 2:
        raise ValueError(f"pattern {pattern!r} has {len(groups)} group(s) ({''.join(groups)}); an array holds exactly two")
    centres = centroids(rows)
    first, second = groups
    if centres[first] != centres[second]:
        raise ValueError(
            f"pattern {pattern!r}: group {second} is centred at row {float(centres[second][0]):g}, "
            f"column {float(centres[second][1]):g}, group {first} at row {float(centres[first][0]):g}, "
            f"column {float(centres[first][1]):g}"
        )
    if ratio is not None:
        counts = ["".join(rows).count(letter) for letter in groups]
        if len(ratio) != 2 or any(r <= 0 for r in ratio):
            raise ValueError(f"ratio {ratio} does not name one positive number for each of {''.join(groups)}")
        if Fraction(counts[1], counts[0]) != Fraction(ratio[1], ratio[0]):
            raise ValueError(f"pattern {pattern!r} gives {counts[0]}:{counts[1]}, not the ratio {ratio}")
    return rows, groups


def check_nets(groups, plates, bottom, supply):
    unknown = sorted(set(groups) - set(plates))
    if unknown:
        raise ValueError(f"pattern letter {', '.join(unknown)} has no top-plate net in plates")
    extra = sorted(set(plates) - set(groups))
    if extra:
        raise ValueError(f"plates name letter {', '.join(extra)}, which the pattern lacks")
    nets = [plates[letter] for letter in groups] + [bottom, supply]
    if len(set(nets)) != len(nets):
        raise ValueError(f"nets {', '.join(nets)} must all differ")


def check_spacing(w, l, gap):
    least = max(value for value, _ in GAP_RULES)
    if gap < least:
        rules = " and ".join(rule for value, rule in GAP_RULES if value == least)
        raise ValueError(f"gap of {gap} nm between units is below {least} nm ({rules})")
    for side, value in (("W", w), ("L", l)):
        if value < SIDE_FOR_ROUTING:
            raise ValueError(
                f"unit {side} = {value} nm leaves no room for the met4 straps and links "
                f"({SIDE_FOR_ROUTING} nm needed, m4.2)"
            )


# wiring plan

def on_edge(rows, row, column):
    return row in (0, len(rows) - 1) or column in (0, len(rows[0]) - 1)


def edge_side(rows, row, column):
    """The side a unit on the grid's edge reaches the path from."""
    if row == 0:
        return "top"
    if row == len(rows) - 1:
        return "bottom"
    if column == 0:
        return "left"
    return "right"


def plan(rows, letter, inner):
    """Straps, links and path stubs that join one group, or None when they cannot."""
    joins = UnionFind()
    units = [(r, c) for r, text in enumerate(rows) for c, x in enumerate(text) if x == letter]
    members = set(units)
    straps, links, stubs = [], [], []

    for r, c in units:
        for other in ((r, c + 1), (r + 1, c)):
            if other in members and joins.join((r, c), other):
                straps.append(((r, c), other))

    if inner:
        for r in range(len(rows) - 1):
            for c in range(len(rows[0]) - 1):
                left_top, right_top = rows[r][c], rows[r][c + 1]
                left_bottom, right_bottom = rows[r + 1][c], rows[r + 1][c + 1]
                if left_top == right_bottom == letter and right_top == left_bottom != letter:
                    if joins.join((r, c), (r + 1, c + 1)):
                        links.append((r, c, "falling"))
                elif right_top == left_bottom == letter and left_top == right_bottom != letter:
                    if joins.join((r, c + 1), (r + 1, c)):
                        links.append((r, c, "rising"))
        if len({joins.find(spot) for spot in units}) != 1:
            return None
        return straps, links, stubs

    components = {}
    for spot in units:
        components.setdefault(joins.find(spot), []).append(spot)
    if len(components) == 1:
        return straps, links, stubs
    for component in components.values():
        outer = [spot for spot in component if on_edge(rows, *spot)]
        if not outer:
            return None
        stubs.append((outer[0], edge_side(rows, *outer[0])))
    return straps, links, stubs


def wiring(rows, groups):
    """The inner group and each group's plan; the first group is tried inside first."""
    for inner in (groups[0], groups[1]):
        outer = groups[1] if inner == groups[0] else groups[0]
        inside, outside = plan(rows, inner, True), plan(rows, outer, False)
        if inside is not None and outside is not None:
            return inner, {inner: inside, outer: outside}
    raise ValueError(
        f"pattern {'/'.join(rows)} cannot be wired on met4: neither group joins inside "
        f"the grid while the other reaches the edge"
    )


# drawing

class Grid:
    def __init__(self, rows, w, l, gap):
        self.rows, self.w, self.l, self.gap = rows, w, l, gap
        self.pitch_x, self.pitch_y = w + gap, l + gap

    def capm(self, row, column):
        x = column * self.pitch_x
        y = (len(self.rows) - 1 - row) * self.pitch_y
        return (x, y, x + self.w, y + self.l)

    def top(self, row, column):
        left, bottom, right, top = self.capm(row, column)
        inset = mim.TOP_INSET
        return (left + inset, bottom + inset, right - inset, top - inset)

    def core(self):
        left, bottom, _, _ = self.capm(len(self.rows) - 1, 0)
        _, _, right, top = self.capm(0, len(self.rows[0]) - 1)
        return (left, bottom, right, top)


def strap(cell, grid, first, second):
    """Met4 across the gap between the middles of two neighbouring plates."""
    a, b = grid.top(*first), grid.top(*second)
    half = STRAP // 2
    if first[0] == second[0]:
        middle = kit.snap_down((a[1] + a[3]) // 2)
        shapes.box(cell, "met4", a[2] - OVERLAP, middle - half, b[0] + OVERLAP, middle + half)
    else:
        middle = kit.snap_down((a[0] + a[2]) // 2)
        shapes.box(cell, "met4", middle - half, b[3] - OVERLAP, middle + half, a[1] + OVERLAP)


def link(cell, grid, row, column, kind):
    """A bar down the gap where four units meet, with stubs to the two plates of one group.

    The bar clears the other group's plates by CLEARANCE, and each stub runs
    flush with its plate's edge so the corner leaves no notch.
    """
    upper_left = grid.top(row, column)
    lower_right = grid.top(row + 1, column + 1)
    bar_left = upper_left[2] + CLEARANCE
    bar_right = lower_right[0] - CLEARANCE
    upper = upper_left[1]
    lower = lower_right[3]
    shapes.box(cell, "met4", bar_left, lower - LINK, bar_right, upper + LINK)
    if kind == "falling":
        shapes.box(cell, "met4", upper_left[2] - OVERLAP, upper, bar_left, upper + LINK)
        shapes.box(cell, "met4", bar_right, lower - LINK, lower_right[0] + OVERLAP, lower)
    else:
        upper_right = grid.top(row, column + 1)
        lower_left = grid.top(row + 1, column)
        shapes.box(cell, "met4", bar_right, upper, upper_right[0] + OVERLAP, upper + LINK)
        shapes.box(cell, "met4", lower_left[2] - OVERLAP, lower - LINK, bar_left, lower)


def path(cell, grid, stubs):
    """Stubs out of the grid's edge and the shortest open path around the edge through them."""
    left, bottom, right, top = grid.core()
    near, far = BAND_OFFSET, grid.gap - BAND_OFFSET
    half = STRAP // 2
    bands = {
        "top": (top + near, top + far),
        "right": (right + near, right + far),
        "bottom": (bottom - far, bottom - near),
        "left": (left - far, left - near),
    }
    # along-coordinate where each side starts and stops, clockwise from the upper left
    ends = {
        "top": (left - far, right + far),
        "right": (top + far, bottom - far),
        "bottom": (right + far, left - far),
        "left": (bottom - far, top + far),
    }
    order = ["top", "right", "bottom", "left"]
    lengths = {side: abs(ends[side][1] - ends[side][0]) for side in order}
    perimeter = sum(lengths.values())

    # stubs, and each stub's place along the loop
    points = []
    for (row, column), side in stubs:
        plate = grid.top(row, column)
        centre_x = kit.snap_down((plate[0] + plate[2]) // 2)
        centre_y = kit.snap_down((plate[1] + plate[3]) // 2)
        if side == "top":
            shapes.box(cell, "met4", centre_x - half, plate[3] - OVERLAP, centre_x + half, top + far)
        elif side == "right":
            shapes.box(cell, "met4", plate[2] - OVERLAP, centre_y - half, right + far, centre_y + half)
        elif side == "bottom":
            shapes.box(cell, "met4", centre_x - half, bottom - far, centre_x + half, plate[1] + OVERLAP)
        else:
            shapes.box(cell, "met4", left - far, centre_y - half, plate[0] + OVERLAP, centre_y + half)
        along = centre_x if side in ("top", "bottom") else centre_y
        before = sum(lengths[name] for name in order[:order.index(side)])
        points.append((before + abs(along - ends[side][0]), side, along))
    if len(points) < 2:
        return

    # open the loop at its longest stretch without a stub
    points.sort()
    stretches = [((points[(k + 1) % len(points)][0] - points[k][0]) % perimeter, k)
                 for k in range(len(points))]
    _, widest = max(stretches)
    route = [points[(widest + 1 + k) % len(points)] for k in range(len(points))]

    # walk from stub to stub, turning at the corners between them
    for (place, side, along), (next_place, next_side, next_along) in zip(route, route[1:]):
        first = order.index(side)
        turns = (order.index(next_side) - first) % 4
        if turns == 0 and (next_place - place) % perimeter > lengths[side]:
            turns = 4
        if turns == 0:
            pieces = [(side, along, next_along, False, False)]
        else:
            pieces = [(side, along, ends[side][1], False, True)]
            for k in range(1, turns):
                middle = order[(first + k) % 4]
                pieces.append((middle, *ends[middle], True, True))
            pieces.append((next_side, ends[next_side][0], next_along, True, False))
        for piece_side, start, stop, start_corner, stop_corner in pieces:
            (low, low_corner), (high, high_corner) = sorted(((start, start_corner), (stop, stop_corner)))
            low = low if low_corner else low - half
            high = high if high_corner else high + half
            across = bands[piece_side]
            if piece_side in ("top", "bottom"):
                shapes.box(cell, "met4", low, across[0], high, across[1])
            else:
                shapes.box(cell, "met4", across[0], low, across[1], high)


def dummy_positions(rows, dummies):
    count_rows, count_columns = len(rows), len(rows[0])
    return [(r, c) for r in range(-dummies, count_rows + dummies)
            for c in range(-dummies, count_columns + dummies)
            if not (0 <= r < count_rows and 0 <= c < count_columns)]


def tie_dummies(cell, grid, positions):
    """Join the dummy plates in a tree, met3 and met4 across each gap with via3 between."""
    joins = UnionFind()
    spots = set(positions)
    inset = mim.TOP_INSET
    enclosure = kit.RULES["capm.3"]
    clear = kit.RULES["capm.5"]
    size, space = kit.RULES["via3.1"], kit.RULES["via3.2"]
    for spot in positions:
        r, c = spot
        for other in ((r, c + 1), (r + 1, c)):
            if other not in spots or not joins.join(spot, other):
                continue
            a, b = grid.capm(*spot), grid.capm(*other)
            if other[0] == r:
                shapes.box(cell, "met3", a[0] - enclosure, a[1] - enclosure, b[2] + enclosure, b[3] + enclosure)
                shapes.box(cell, "met4", a[0] + inset, a[1] + inset, b[2] - inset, b[3] - inset)
                shapes.cut_array(cell, "via3", a[2] + clear, a[1] + inset + kit.RULES["m4.3"],
                                 b[0] - clear, a[3] - inset - kit.RULES["m4.3"], size, space)
            else:
                shapes.box(cell, "met3", b[0] - enclosure, b[1] - enclosure, a[2] + enclosure, a[3] + enclosure)
                shapes.box(cell, "met4", b[0] + inset, b[1] + inset, a[2] - inset, a[3] - inset)
                shapes.cut_array(cell, "via3", a[0] + inset + kit.RULES["m4.3"], b[3] + clear,
                                 a[2] - inset - kit.RULES["m4.3"], a[1] - clear, size, space)


def supply_tab(cell, grid, row, column, net):
    """Met3 tab below one dummy with a via2 and via1 stack to a met1 pad."""
    capm = grid.capm(row, column)
    centre = kit.snap_down((capm[0] + capm[2]) // 2)
    plate_bottom = capm[1] - kit.RULES["capm.3"]
    tab_bottom = plate_bottom - TAB_LENGTH
    shapes.box(cell, "met3", centre - TAB // 2, tab_bottom, centre + TAB // 2, plate_bottom + OVERLAP)
    block = (centre - STACK // 2, tab_bottom + STACK_ENCLOSURE, centre + STACK // 2, tab_bottom + STACK_ENCLOSURE + STACK)
    shapes.cut_array(cell, "via2", *block, kit.RULES["via2.1a"], kit.RULES["via2.2"])
    pad = (block[0] - STACK_ENCLOSURE, block[1] - STACK_ENCLOSURE, block[2] + STACK_ENCLOSURE, block[3] + STACK_ENCLOSURE)
    shapes.box(cell, "met2", *pad)
    shapes.cut_array(cell, "via1", *block, kit.RULES["via.1a"], kit.RULES["via.2"])
    shapes.box(cell, "met1", *pad)
    return shapes.Port(net, "met1", pad)


def mim_array(layout, w_um, l_um, pattern, plates, bottom, supply, gap_um=2.0,
              dummies=1, ratio=None, kit_name=kit.NAME):
    """Units of w_um x l_um in the pattern's grid, rows listed top first.

    pattern: rows of group letters, as a list or separated by "/".
    plates: the top-plate net of each group letter.
    """
    kit.check_kit(kit_name)
    w, l, gap = kit.nm(w_um), kit.nm(l_um), kit.nm(gap_um)
    mim.check(w, l)
    rows, groups = check_pattern(pattern, ratio)
    check_nets(groups, plates, bottom, supply)
    if not isinstance(dummies, int) or dummies < 1:
        raise ValueError(f"{dummies} dummy rings: the array needs at least one")
    check_spacing(w, l, gap)
    inner, plans = wiring(rows, groups)

    name = f"mim_array_w{w}_l{l}_{'_'.join(rows)}_g{gap}_d{dummies}"
    cell = layout.create_cell(name)
    unit_cell = layout.create_cell(f"{mim.DEVICE}_w{w}_l{l}")
    mim.unit(unit_cell, w_um, l_um, kit_name=kit_name)
    grid = Grid(rows, w, l, gap)

    # units
    units = []
    for r, text in enumerate(rows):
        for c, letter in enumerate(text):
            units.append((letter, r, c, grid.capm(r, c)))
    positions = dummy_positions(rows, dummies)
    units += [(DUMMY, r, c, grid.capm(r, c)) for r, c in positions]
    for _, r, c, capm in units:
        cell.insert(kdb.CellInstArray(unit_cell.cell_index(), kdb.Trans(capm[0], capm[1])))

    # common bottom plate
    left, lower, right, upper = grid.core()
    enclosure = kit.RULES["capm.3"]
    sheet = shapes.box(cell, "met3", left - enclosure, lower - enclosure, right + enclosure, upper + enclosure)

    # top plates
    for letter in groups:
        straps, links, stubs = plans[letter]
        for first, second in straps:
            strap(cell, grid, first, second)
        for row, column, kind in links:
            link(cell, grid, row, column, kind)
        path(cell, grid, stubs)

    # dummies to the supply
    tie_dummies(cell, grid, positions)
    tab = supply_tab(cell, grid, len(rows) - 1 + dummies, (len(rows[0]) - 1) // 2, supply)

    ports = []
    for letter in groups:
        first = next((r, c) for kind, r, c, _ in units if kind == letter)
        ports.append(shapes.Port(plates[letter], "met4", grid.top(*first)))
    ports.append(shapes.Port(bottom, "met3", sheet))
    ports.append(tab)

    bbox = cell.bbox()
    return Array(cell, ports, units, inner, rows, layout, bbox.width(), bbox.height())


# one-group bank

def bank_pattern(units, columns, letter="A"):
    """The pattern of a full grid of `units` in rows of `columns`, top row first."""
    for name, value in (("units", units), ("columns", columns)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} = {value!r}: a bank needs a whole number of at least one")
    if units % columns:
        raise ValueError(f"{units} units do not fill rows of {columns}; a bank is a full grid")
    return "/".join([letter * columns] * (units // columns))


def check_bank(pattern):
    rows = grid_rows(pattern)
    groups = sorted(set("".join(rows)))
    if len(groups) != 1:
        raise ValueError(f"pattern {pattern!r} has {len(groups)} groups ({''.join(groups)}); a bank holds exactly one")
    return rows


def mim_bank(layout, w_um, l_um, pattern, top, bottom, gap_um=1.05, kit_name=kit.NAME):
    """One group of w_um x l_um units in the pattern's grid, with no dummies.

    Every unit stands on one met3 sheet, the bottom plate, and the top plates
    are strapped on met4 in a spanning tree, so no met4 shape closes a ring.
    """
    kit.check_kit(kit_name)
    w, l, gap = kit.nm(w_um), kit.nm(l_um), kit.nm(gap_um)
    mim.check(w, l)
    rows = check_bank(pattern)
    if top == bottom:
        raise ValueError(f"top and bottom plate are both {top}; they must differ")
    least, rule = max(BANK_GAP_RULES)
    if gap < least:
        raise ValueError(f"gap of {gap} nm between units is below {least} nm ({rule})")
    least_side = STRAP + 2 * mim.TOP_INSET
    if min(w, l) < least_side and len(rows) * len(rows[0]) > 1:
        raise ValueError(f"unit side of {min(w, l)} nm is narrower than the {STRAP} nm met4 strap on its plate "
                         f"({least_side} nm needed)")

    cell = layout.create_cell(f"mim_bank_w{w}_l{l}_{len(rows)}x{len(rows[0])}_g{gap}")
    unit_cell = layout.create_cell(f"{mim.DEVICE}_w{w}_l{l}")
    mim.unit(unit_cell, w_um, l_um, kit_name=kit_name)
    grid = Grid(rows, w, l, gap)

    # units
    units = [(r, c, grid.capm(r, c)) for r, text in enumerate(rows) for c in range(len(text))]
    for _, _, capm in units:
        cell.insert(kdb.CellInstArray(unit_cell.cell_index(), kdb.Trans(capm[0], capm[1])))

    # bottom plate
    left, lower, right, upper = grid.core()
    enclosure = kit.RULES["capm.3"]
    sheet = shapes.box(cell, "met3", left - enclosure, lower - enclosure, right + enclosure, upper + enclosure)

    # top plates
    straps, _, _ = plan(rows, rows[0][0], True)
    for first, second in straps:
        strap(cell, grid, first, second)

    ports = [shapes.Port(top, "met4", grid.top(0, 0)), shapes.Port(bottom, "met3", sheet)]
    bbox = cell.bbox()
    return Bank(cell, ports, units, rows, layout, bbox.width(), bbox.height())
