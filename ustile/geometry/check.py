"""Judging a layout against its expectation: centroid, dummies and rings."""

from fractions import Fraction

import klayout.db as kdb

from ustile import kit
from ustile.geometry import expectation as expectation_module
from ustile.geometry import layout as layout_module

CENTROID_LIMIT_NM = 10
UNNAMED_RING_LAYERS = ("tap", "nwell", "li", "met1", "met2")


class Report:
    def __init__(self):
        self.lines = []
        self.failed = False
        self.items = 0

    def error(self, text):
        self.lines.append(f"FAIL {text}")
        self.failed = True

    def item(self, name, passed, detail):
        self.lines.append(f"{'PASS' if passed else 'FAIL'} {name} {detail}")
        self.items += 1
        if not passed:
            self.failed = True


def um(value, places=4):
    return f"{float(value):+.{places}f}"


def offset_text(value, limit):
    """Signed um, with more places where four would hide which side of the limit it is."""
    text = um(value)
    if abs(value) != limit and f"{abs(float(value)):.4f}" == f"{float(limit):.4f}":
        text = um(value, 7)
    return text


def run(cell, gds, expect):
    report = Report()
    try:
        _run(cell, gds, expect, report)
    except Exception as error:  # a crash is a failed check, never a pass
        first_line = (str(error).splitlines() or [""])[0]
        report.error(f"crash: {type(error).__name__}: {first_line}")
    if report.items == 0:
        report.error("no item judged")
    verdict = "FAIL" if report.failed else "PASS"
    report.lines.append(f"GEOMETRY {verdict} {cell}")
    return report


def _run(cell, gds, expect, report):
    layout = top = expected = None
    try:
        layout, top = layout_module.read(gds, cell)
    except layout_module.LayoutError as error:
        report.error(str(error))
    try:
        expected = expectation_module.load(expect)
    except expectation_module.ExpectationError as error:
        for problem in error.problems:
            report.error(f"expectation {problem}")
    if layout is None or expected is None:
        return

    # grid and markers
    misplaced = layout_module.off_grid(layout, top)
    if misplaced:
        shown = ", ".join(
            f"({point.x * layout.dbu:.4f}, {point.y * layout.dbu:.4f}) um on {info.layer}/{info.datatype}"
            for info, point in misplaced[:3]
        )
        count = f"{len(misplaced)} vertex" if len(misplaced) == 1 else f"{len(misplaced)} vertices"
        report.error(f"grid: {count} off the {kit.GRID} nm grid (x.1b), first {shown}")
    for name in layout_module.markers(layout, top):
        number, datatype = kit.LAYERS[name]
        report.error(f"marker {name} ({number}/{datatype}): {layout_module.MARKERS[name]} are not read yet")

    # nets
    connectivity = layout_module.Connectivity(layout, top)
    for labels in connectivity.shorts:
        report.error(f"net: one net carries the labels {', '.join(labels)}")
    names = connectivity.names()
    wanted = [(net, "supplies") for net in expected.supplies]
    if expected.reference is not None:
        wanted.append((expected.reference, "centroid reference"))
    wanted += [(net, "centroid groups") for net in expected.groups]
    wanted += [(ring.net, f"ring {ring.name}") for ring in expected.rings]
    for net, where in wanted:
        if net not in names:
            report.error(f"net {net} ({where}) is not in the layout")

    rows, problems = connectivity.rows()
    for problem in problems:
        report.error(problem)
    _centroid(expected, rows, connectivity, report)
    _dummies(expected, rows, report)
    _rings(expected, connectivity, report)


def _groups_of_row(row, supplies):
    """Active fingers with the nets that name their groups, and the row's group nets."""
    active = [finger for finger in row.fingers if finger.gate_net not in supplies]
    if not active:
        return [], set()
    common = set.intersection(*(finger.nets() for finger in active))
    members = [(finger, finger.nets() - common) for finger in active]
    return members, set().union(*(nets for _, nets in members))


def _centroid(expected, rows, connectivity, report):
    supplies = set(expected.supplies)
    named = ([expected.reference] if expected.reference else []) + list(expected.groups)

    # matched groups that the expectation must name
    for row in rows:
        _, group_nets = _groups_of_row(row, supplies)
        if len(group_nets) < 2:
            continue
        for net in sorted(group_nets - set(named)):
            report.error(f"group {net}: a matched group in the row at {connectivity.where(row.box)} "
                         f"that the expectation does not name")
    if not named:
        return

    # members by source or drain net, active fingers only
    members = {net: [] for net in named}
    conflicted = set()
    for row in rows:
        for finger in row.fingers:
            if finger.gate_net in supplies:
                continue
            owners = [net for net in named if net in finger.nets()]
            for net in owners:
                members[net].append(finger)
            if len(owners) > 1:
                conflicted.update(owners)
                report.error(f"group: the finger at {connectivity.where(finger.gate.bbox())} "
                             f"is in {' and '.join(owners)}")

    dbu = Fraction(repr(connectivity.dbu))
    limit = Fraction(CENTROID_LIMIT_NM, 1000)
    reference = expected.reference
    reference_centre = _centre(members[reference])
    for group in expected.groups:
        item = f"centroid/{group}"
        if not members[group]:
            report.item(item, False, f"no active finger has {group} on a source or drain")
            continue
        if reference_centre is None:
            report.item(item, False, f"the reference {reference} has no active finger")
            continue
        if group in conflicted or reference in conflicted:
            report.item(item, False, f"{group} or {reference} shares a finger with another group")
            continue
        x, y = _centre(members[group])
        dx = (x - reference_centre[0]) * dbu
        dy = (y - reference_centre[1]) * dbu
        if abs(dx) > abs(dy):
            worse = "x"
        elif abs(dy) > abs(dx):
            worse = "y"
        else:
            worse = "x and y alike"
        passed = abs(dx) <= limit and abs(dy) <= limit
        report.item(item, passed,
                    f"dx {offset_text(dx, limit)} um, dy {offset_text(dy, limit)} um from {reference} "
                    f"({_count(len(members[group]), 'finger')} against {len(members[reference])}), "
                    f"worse axis {worse}, limit {float(limit):.3f} um")


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _centre(fingers):
    if not fingers:
        return None
    area = 3 * sum(finger.area2 for finger in fingers)
    return (Fraction(sum(finger.sx6 for finger in fingers), area),
            Fraction(sum(finger.sy6 for finger in fingers), area))


def _dummies(expected, rows, report):
    if not expected.rows:
        if rows:
            report.error(f"rows: the layout has {_count(len(rows), 'MOS row')} and the expectation names none")
        return
    if len(rows) != len(expected.rows):
        report.error(f"rows: the layout has {_count(len(rows), 'MOS row')}, the expectation names {len(expected.rows)}")
        for named in expected.rows:
            report.item(f"dummies/{named.name}", False,
                        f"not judged, because the row count differs ({len(rows)} drawn, {len(expected.rows)} named)")
        return
    supplies = set(expected.supplies)
    for named, row in zip(expected.rows, rows):
        left = _end_run(row.fingers, supplies, "left")
        right = _end_run(list(reversed(row.fingers)), supplies, "right")
        passed = (left, right) == tuple(named.dummies)
        report.item(f"dummies/{named.name}", passed,
                    f"{left} left, {right} right, expected {named.dummies[0]}, {named.dummies[1]} "
                    f"({_count(len(row.fingers), 'finger')})")


def _end_run(fingers, supplies, side):
    count = 0
    for finger in fingers:
        outer = finger.left if side == "left" else finger.right
        if finger.gate_net not in supplies or outer not in supplies:
            break
        count += 1
    return count


def _rings(expected, connectivity, report):
    gates = connectivity.gates
    gate_count = gates.count()
    names = connectivity.names()
    for ring in expected.rings:
        item = f"ring/{ring.name}"
        if ring.net not in names:
            report.item(item, False, f"the net {ring.net} is not in the layout")
            continue
        problems = []
        for layer in ring.layers:
            closed = [polygon for polygon in connectivity.shapes(ring.net, layer).each() if polygon.holes()]
            if len(closed) != 1:
                problems.append(f"{layer} holds {len(closed)} polygons with a hole")
                continue
            polygon = closed[0]
            if polygon.holes() != 1:
                problems.append(f"{layer} polygon has {polygon.holes()} holes")
                continue
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
            outside = gates.not_inside(hole).count()
            if outside:
                problems.append(f"{outside} of {gate_count} gates lie outside the hole on {layer}")
        if problems:
            report.item(item, False, f"{ring.net}: " + "; ".join(problems))
        else:
            report.item(item, True, f"{ring.net} closed on {', '.join(ring.layers)}, "
                        f"one hole around all {gate_count} gates")

    # closed shapes that no named ring accounts for
    for layer in UNNAMED_RING_LAYERS:
        named_shapes = kdb.Region()
        for ring in expected.rings:
            if layer in ring.layers:
                named_shapes += connectivity.shapes(ring.net, layer)
        for polygon in connectivity.merged(layer).each():
            if not polygon.holes():
                continue
            if not named_shapes.interacting(kdb.Region(polygon)).is_empty():
                continue
            net = connectivity.name_at(layer, polygon)
            report.error(f"unnamed ring on {layer} at {connectivity.where(polygon.bbox())} (net {net}): "
                         f"a closed shape that the expectation does not name")
