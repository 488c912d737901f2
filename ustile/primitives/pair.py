"""Common-centroid differential pair in two rows."""

import re
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from ustile import kit, shapes
from ustile.devices import mos, tap
from ustile.primitives.mirror import assign_strips

DUMMY = "-"
GROUPS = ("A", "B")
MIDDLE_CLEARANCE = 300
COLUMN_WIDTH = mos.STRIP_METAL
COLUMN_PITCH = COLUMN_WIDTH + 200
COLUMN_CLEARANCE = 300


@dataclass
class Pair:
    cell: object
    ports: list
    layout: object = None
    gates: list = field(default_factory=list)     # (row, finger letter, box)
    strips: list = field(default_factory=list)    # (row, net, box)
    rows: dict = field(default_factory=dict)      # row name: (labels, strip nets)


def swapped(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def centroids(pattern):
    """Mean (x, y) finger position of A and B over both rows, as fractions.

    The upper row (y = 1) holds the pattern, the lower row (y = 0) its swap.
    """
    places = {letter: [] for letter in GROUPS}
    for y, row in ((1, pattern), (0, swapped(pattern))):
        for x, letter in enumerate(row):
            places[letter].append((x, y))
    return {letter: (Fraction(sum(x for x, _ in points), len(points)),
                     Fraction(sum(y for _, y in points), len(points)))
            for letter, points in places.items()}


def check_pattern(pattern):
    if not re.fullmatch(r"[AB]+", pattern or ""):
        raise ValueError(f"pattern {pattern!r} must hold only A and B, one letter a finger")
    if len(pattern) % 2 or pattern.count("A") != pattern.count("B"):
        raise ValueError(
            f"pattern {pattern!r} has {pattern.count('A')} A and {pattern.count('B')} B fingers; "
            f"a pair needs an even finger count with as many A as B"
        )
    centres = centroids(pattern)
    if centres["A"] != centres["B"]:
        raise ValueError(f"pattern {pattern!r}: A and B are not centred on one point")
    if assign_strips(pattern, "S") is None:
        raise ValueError(f"pattern {pattern!r}: an A and a B finger would share a drain strip")


def row_nets(pattern, drains, tail, supply, dummies):
    strips = [drains.get(net, net) for net in assign_strips(pattern, tail)]
    labels = DUMMY * dummies + pattern + DUMMY * dummies
    return labels, [supply] * dummies + strips + [supply] * dummies


def pair(layout, device, w_um, l_um, pattern, gates, drains, tail, supply,
         substrate=None, dummies=1, kit_name=kit.NAME):
    """Two rows: the pattern above, its A/B swap below, each with end dummies.

    gates and drains map A and B to their nets; tail is the common source.
    The upper row is mirrored so that both rows face their gate tracks
    inward and their taps outward.
    """
    kit.check_kit(kit_name)
    info = kit.mos(device)
    check_pattern(pattern)
    for role, nets in (("gates", gates), ("drains", drains)):
        if set(nets) != set(GROUPS):
            raise ValueError(f"{role} name {''.join(sorted(nets))}, a pair needs A and B")
    named = [gates["A"], gates["B"], drains["A"], drains["B"], tail, supply]
    if info["polarity"] == "p":
        if substrate is None:
            raise ValueError(f"{device}: a p pair needs a substrate net for its p-tap")
        named.append(substrate)
    if len(set(named)) != len(named):
        raise ValueError(f"nets {', '.join(named)} must all differ")
    if dummies < 1:
        raise ValueError(f"{dummies} dummies: each row needs at least one at each end")
    w, l = kit.nm(w_um), kit.nm(l_um)
    name = f"pair_{device}_w{w}_l{l}_{pattern}_d{dummies}"
    cell = layout.create_cell(name)
    result = Pair(cell, [], layout)

    # rows
    drawn = {}
    for row_name, row_pattern in (("lower", swapped(pattern)), ("upper", pattern)):
        labels, strips = row_nets(row_pattern, drains, tail, supply, dummies)
        drawn[row_name] = mos.row(
            layout, f"{name}_{row_name}", device, w, l, labels, strips,
            gate_net=None, body_net=supply,
            substrate_net=substrate if info["polarity"] == "p" else None,
            dummy=DUMMY, gate_nets=gates)
        result.rows[row_name] = (labels, strips)
    reach = drawn["lower"].cell.bbox().top
    offset = 2 * (reach + MIDDLE_CLEARANCE) + tap.HEIGHT
    placements = {"lower": kdb.Trans(0, 0), "upper": kdb.Trans(kdb.Trans.M0, 0, offset)}
    for row_name, trans in placements.items():
        cell.insert(kdb.CellInstArray(drawn[row_name].cell.cell_index(), trans))

    def moved(row_name, box):
        moved_box = placements[row_name] * kdb.Box(*box)
        return (moved_box.left, moved_box.bottom, moved_box.right, moved_box.top)

    for row_name, row in drawn.items():
        result.gates += [(row_name, label, moved(row_name, box)) for label, box in row.gates]
        result.strips += [(row_name, net, moved(row_name, box)) for net, box in row.strips]

    length = drawn["lower"].cell.bbox_per_layer(shapes.layer(layout, "diff")).right

    # thick oxide and well across the gap between the rows
    bridged = ["hvi"] if info["thick_oxide"] else []
    if info["polarity"] == "p":
        bridged.append("nwell")
    for layer_name in bridged:
        index = shapes.layer(layout, layer_name)
        lower = drawn["lower"].cell.bbox_per_layer(index)
        upper = placements["upper"] * drawn["upper"].cell.bbox_per_layer(index)
        shapes.box(cell, layer_name, lower.left, lower.bottom, lower.right, upper.top)

    # body tap between the rows, which keeps wide fingers within the latch-up distance (LU.2, LU.3)
    middle = tap.strip(cell, 0, offset // 2 + tap.HEIGHT // 2, length, "n" if info["polarity"] == "p" else "p")

    # tracks and taps of both rows
    tracks, taps = {}, {supply: [middle["metal"]]}
    for row_name, row in drawn.items():
        for net, box in row.tracks:
            tracks.setdefault(net, []).append(moved(row_name, box))
        for port in row.ports:
            if port.name in (supply, substrate) and port.layer == "met1":
                taps.setdefault(port.name, []).append(moved(row_name, port.box))

    # met1 columns beside the rows, body tap innermost on the left
    left_nets = [supply, tail, drains["A"], drains["B"]]
    right_nets = [gates["A"], gates["B"]]
    if info["polarity"] == "p":
        right_nets.insert(0, substrate)
    for side, nets in (("left", left_nets), ("right", right_nets)):
        for k, net in enumerate(nets):
            if side == "left":
                right = -COLUMN_CLEARANCE - k * COLUMN_PITCH
                left = right - COLUMN_WIDTH
            else:
                left = length + COLUMN_CLEARANCE + k * COLUMN_PITCH
                right = left + COLUMN_WIDTH
            column = join_column(cell, left, right, side, tracks.get(net, []), taps.get(net, []))
            result.ports.append(shapes.Port(net, "met1", column))
    return result


def join_column(cell, left, right, side, tracks, taps):
    """A met1 column with a via1 on every track of its net and a met1 arm to every tap."""
    if len(tracks) + len(taps) < 2:
        raise ValueError("a column needs at least two tracks or taps to join")
    via = kit.RULES["via.1a"]
    centre = kit.snap_down((left + right) // 2)
    via_left = kit.snap_down(centre - via // 2)
    reach = kit.RULES["m2.5"] - kit.RULES["m2.4"]
    ends = []
    for track in tracks:
        via_bottom = kit.snap_down((track[1] + track[3]) // 2 - via // 2)
        shapes.box(cell, "via1", via_left, via_bottom, via_left + via, via_bottom + via)
        if side == "left":
            shapes.box(cell, "met2", left - reach, track[1], track[0], track[3])
        else:
            shapes.box(cell, "met2", track[2], track[1], right + reach, track[3])
        ends += [via_bottom - kit.RULES["via.5a"], via_bottom + via + kit.RULES["via.5a"]]
    for tap in taps:
        if side == "left":
            shapes.box(cell, "met1", left, tap[1], tap[0], tap[3])
        else:
            shapes.box(cell, "met1", tap[2], tap[1], right, tap[3])
        ends += [tap[1], tap[3]]
    return shapes.box(cell, "met1", left, min(ends), right, max(ends))
