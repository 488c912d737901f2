"""pnp_05v5 array: one unit in the centre, the others wired as one device around it."""

import re
from fractions import Fraction

from ustile import kit, shapes
from ustile.devices import pnp

UNIT = "A"
OTHERS = "B"
BRIDGE = 500


def parse(pattern):
    """Rows of the pattern, top row first, as written."""
    if not isinstance(pattern, str) or not re.fullmatch(rf"[{UNIT}{OTHERS}]+(/[{UNIT}{OTHERS}]+)*", pattern):
        raise ValueError(f"pattern {pattern!r} must be rows of {UNIT} and {OTHERS} separated by /")
    rows = pattern.split("/")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"pattern {pattern!r} has rows of unequal length")
    return rows


def centroids(rows):
    """Mean place of each letter as (row, column), exact."""
    places = {}
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            places.setdefault(letter, []).append((row, column))
    return {letter: (Fraction(sum(r for r, _ in found), len(found)), Fraction(sum(c for _, c in found), len(found)))
            for letter, found in places.items()}


def check_pattern(pattern, ratio=8):
    rows = parse(pattern)
    units = pattern.count(UNIT)
    if units != 1:
        raise ValueError(f"pattern {pattern!r} has {units} units {UNIT}; it needs exactly one")
    others = pattern.count(OTHERS)
    if others != ratio:
        raise ValueError(f"pattern {pattern!r} gives 1:{others}, not 1:{ratio}")
    height, width = len(rows), len(rows[0])
    if height % 2 == 0 or width % 2 == 0:
        raise ValueError(f"pattern {pattern!r}: a {height} x {width} grid has no centre place for the unit")
    if height < 3 or width < 3:
        raise ValueError(f"pattern {pattern!r}: a {height} x {width} grid cannot join {OTHERS} around the unit; "
                         f"it needs at least 3 x 3")
    centres = centroids(rows)
    unit, group = centres[UNIT], centres[OTHERS]
    if unit != group or unit != (height // 2, width // 2):
        raise ValueError(
            f"pattern {pattern!r}: the unit sits at row {unit[0]}, column {unit[1]}, not in the centre "
            f"(row {height // 2}, column {width // 2}), so {OTHERS} is centred "
            f"{float(group[0] - unit[0]):+g} rows, {float(group[1] - unit[1]):+g} columns away"
        )
    return rows


def bridges(letters):
    """Pairs of neighbouring places, bottom row first, that join the group as a tree.

    A tree never closes a met1 loop around the unit. The search starts at the
    lower left and takes neighbours right, up, left, then down.
    """
    height, width = len(letters), len(letters[0])
    start = next((row, column) for row in range(height) for column in range(width)
                 if letters[row][column] == OTHERS)
    seen, queue, pairs = {start}, [start], []
    while queue:
        row, column = queue.pop(0)
        for step_row, step_column in ((0, 1), (1, 0), (0, -1), (-1, 0)):
            place = (row + step_row, column + step_column)
            if not (0 <= place[0] < height and 0 <= place[1] < width) or place in seen:
                continue
            if letters[place[0]][place[1]] != OTHERS:
                continue
            seen.add(place)
            queue.append(place)
            pairs.append(((row, column), place))
    return pairs


def pnp_array(layout, pattern="BBB/BAB/BBB", emitter_um=3.4, unit="E1", others="E8", base="B",
              collector="VSS", ratio=8, kit_name=kit.NAME):
    """The unit A and the group B, each on its own emitter net, in one n-well base."""
    pnp.model(emitter_um, kit_name)
    rows = check_pattern(pattern, ratio)
    terminals = (unit, others, base, collector)
    if len(set(terminals)) != len(terminals):
        raise ValueError(f"unit, others, base and collector nets {', '.join(terminals)} must all differ")
    letters = list(reversed(rows))
    nets = [[unit if letter == UNIT else others for letter in row] for row in letters]
    name = f"pnp_array_e{kit.nm(emitter_um)}_{pattern.replace('/', '_')}"
    grid = pnp.grid(layout, name, emitter_um, nets, base, collector, kit_name)

    # group emitters joined on met1
    for first, second in bridges(letters):
        one, two = sorted((grid.at(*first).pad, grid.at(*second).pad))
        if one[1] == two[1]:
            centre = kit.snap_down((one[1] + one[3]) // 2)
            shapes.box(grid.cell, "met1", one[2], centre - BRIDGE // 2, two[0], centre + BRIDGE // 2)
        else:
            centre = kit.snap_down((one[0] + one[2]) // 2)
            shapes.box(grid.cell, "met1", centre - BRIDGE // 2, one[3], centre + BRIDGE // 2, two[1])
    return grid
