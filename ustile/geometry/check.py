"""Judging a layout against its expectation: centroid, dummies, the pnp unit and rings."""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from ustile import kit
from ustile.geometry import expectation as expectation_module
from ustile.geometry import layout as layout_module

CENTROID_LIMIT_NM = 10
UNNAMED_RING_LAYERS = ("tap", "nwell", "li", "met1", "met2")
PLURALS = {"body": "bodies", "resistor body": "resistor bodies", "dummy": "dummies"}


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


def run(cell, gds, expect, block=None):
    """Judge a cell; block True or False insists on that expectation format, None reads it from the file."""
    report = Report()
    try:
        _run(cell, gds, expect, report, block)
    except Exception as error:  # a crash is a failed check, never a pass
        first_line = (str(error).splitlines() or [""])[0]
        report.error(f"crash: {type(error).__name__}: {first_line}")
    if report.items == 0:
        report.error("no item judged")
    verdict = "FAIL" if report.failed else "PASS"
    report.lines.append(f"GEOMETRY {verdict} {cell}")
    return report


def _run(cell, gds, expect, report, block=None):
    layout = top = expected = None
    try:
        layout, top = layout_module.read(gds, cell)
    except layout_module.LayoutError as error:
        report.error(str(error))
    try:
        expected = expectation_module.load(expect, block)
    except expectation_module.ExpectationError as error:
        for problem in error.problems:
            report.error(f"expectation {problem}")
    if layout is None or expected is None:
        return

    # grid
    misplaced = layout_module.off_grid(layout, top)
    if misplaced:
        shown = ", ".join(
            f"({point.x * layout.dbu:.4f}, {point.y * layout.dbu:.4f}) um on {info.layer}/{info.datatype}"
            for info, point in misplaced[:3]
        )
        count = f"{len(misplaced)} vertex" if len(misplaced) == 1 else f"{len(misplaced)} vertices"
        report.error(f"grid: {count} off the {kit.GRID} nm grid (x.1b), first {shown}")

    # nets
    connectivity = layout_module.Connectivity(layout, top)
    for labels in connectivity.shorts:
        report.error(f"net: one net carries the labels {', '.join(labels)}")
    if isinstance(expected, expectation_module.Block):
        from ustile.geometry import block as block_module  # here, since the block module builds on this one
        block_module.judge(expected, connectivity, report)
        return
    names = connectivity.names()
    wanted = [(net, "supplies") for net in expected.supplies]
    if expected.reference is not None:
        wanted += [(net, "centroid reference") for net in _nets_of(expected.reference)]
    wanted += [(net, "centroid groups") for group in expected.groups for net in _nets_of(group)]
    wanted += [(ring.net, f"ring {ring.name}") for ring in expected.rings]
    if expected.unit is not None:
        wanted.append((expected.unit, "pnp unit"))
    for net, where in wanted:
        if net not in names:
            report.error(f"net {net} ({where}) is not in the layout")

    # devices
    rows, bodies, plates, emitters = devices(connectivity, report)
    found = Found(rows, connectivity.strings(bodies), connectivity.arrays(plates), emitters)

    _centroid(expected, found, connectivity, report)
    _dummies(expected, rows, report)
    _string_dummies(expected, found.strings, report)
    _array_dummies(expected, found.arrays, report)
    _unit(expected, emitters, connectivity, report)
    _rings(expected, connectivity, connectivity.devices(emitters), report)


def devices(connectivity, report):
    """MOS rows, resistor bodies, MIM plates and pnp emitters; what cannot be read is an error."""
    rows, problems = connectivity.rows()
    bodies, body_problems = connectivity.bodies()
    plates, plate_problems = connectivity.plates()
    emitters, emitter_problems = connectivity.emitters()
    for problem in problems + body_problems + plate_problems + emitter_problems:
        report.error(problem)
    return rows, bodies, plates, emitters


@dataclass
class Found:
    rows: list
    strings: list
    arrays: list
    emitters: list


def _nets_of(group):
    return expectation_module.end_nets(group) or (group,)


def _groups_of_row(row, supplies):
    """Active fingers with the nets that name their groups, and the row's group nets."""
    active = [finger for finger in row.fingers if finger.gate_net not in supplies]
    if not active:
        return [], set()
    common = set.intersection(*(finger.nets() for finger in active))
    members = [(finger, finger.nets() - common) for finger in active]
    return members, set().union(*(nets for _, nets in members))


def _dummy_body(body, supplies):
    return set(body.ends) <= supplies


def _dummy_plate(plate, supplies):
    return plate.top in supplies and plate.bottom in supplies


def _series(bodies, ends, supplies):
    """Active bodies between two end nets, with the network cut at both of them and at the supplies."""
    cut = set(supplies) | set(ends)
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for body in bodies:
        first, second = body.ends
        if first not in cut and second not in cut:
            parent[find(first)] = find(second)
    reaches = {}
    for body in bodies:
        for end, other in (body.ends, body.ends[::-1]):
            if end in ends and other not in cut:
                reaches.setdefault(find(other), set()).add(end)
    between = {root for root, touched in reaches.items() if touched == set(ends)}

    chosen = []
    for body in bodies:
        if set(body.ends) == set(ends):
            chosen.append(body)
            continue
        inner = [net for net in body.ends if net not in cut]
        outer = [net for net in body.ends if net in cut]
        if inner and all(find(net) in between for net in inner) and all(net in ends for net in outer):
            chosen.append(body)
    return chosen


def _members(name, found, supplies):
    """The kind and members of a named group, or a reason why it has none."""
    ends = expectation_module.end_nets(name)
    if ends:
        active = [body for string in found.strings for body in string.bodies if not _dummy_body(body, supplies)]
        bodies = _series(active, ends, supplies)
        if not bodies:
            return None, [], f"no series path of active resistor bodies joins {ends[0]} and {ends[1]}"
        return "body", bodies, None

    kinds = [
        ("finger", [finger for row in found.rows for finger in row.fingers
                    if finger.gate_net not in supplies and name in finger.nets()]),
        ("plate", [plate for array in found.arrays for plate in array.plates
                   if plate.top == name and not _dummy_plate(plate, supplies)]),
        ("emitter", [emitter for emitter in found.emitters if emitter.net == name]),
    ]
    held = [(kind, members) for kind, members in kinds if members]
    if len(held) > 1:
        return None, [], f"{name} is on {' and '.join(_plural(kind) for kind, _ in held)}"
    if held:
        return held[0][0], held[0][1], None

    reasons = []
    if any(row.fingers for row in found.rows) or not (found.arrays or found.emitters):
        reasons.append(f"no active finger has {name} on a source or drain")
    if found.arrays:
        reasons.append(f"no active MIM plate has {name} on its top plate")
    if found.emitters:
        reasons.append(f"no pnp emitter is on {name}")
    return None, [], ", ".join(reasons)


def _centroid(expected, found, connectivity, report):
    supplies = set(expected.supplies)
    named = ([expected.reference] if expected.reference else []) + list(expected.groups)
    net_named = {name for name in named if not expectation_module.end_nets(name)}

    # matched groups that the expectation must name
    for row in found.rows:
        _, group_nets = _groups_of_row(row, supplies)
        if len(group_nets) < 2:
            continue
        for net in sorted(group_nets - net_named):
            report.error(f"group {net}: a matched group in the row at {connectivity.where(row.box)} "
                         f"that the expectation does not name")
    for array in found.arrays:
        tops = {plate.top for plate in array.plates if not _dummy_plate(plate, supplies)}
        if len(tops) < 2:
            continue
        for net in sorted(tops - net_named):
            report.error(f"group {net}: a matched group in the MIM array at {connectivity.where(array.box)} "
                         f"that the expectation does not name")
    emitter_nets = {emitter.net for emitter in found.emitters}
    if len(emitter_nets) > 1:
        for net in sorted(emitter_nets - net_named):
            report.error(f"group {net}: a matched group of pnp emitters that the expectation does not name")

    # members of each named group
    members = {name: _members(name, found, supplies) for name in named}
    conflicted = set()
    for row in found.rows:
        for finger in row.fingers:
            if finger.gate_net in supplies:
                continue
            owners = [net for net in named if net in finger.nets()]
            if len(owners) > 1:
                conflicted.update(owners)
                report.error(f"group: the finger at {connectivity.where(finger.gate.bbox())} "
                             f"is in {' and '.join(owners)}")
    resistor_groups = [name for name in named if members[name][0] == "body"]
    owners = {}
    for name in resistor_groups:
        for body in members[name][1]:
            owners.setdefault(id(body), []).append(name)
    for string in found.strings:
        for body in string.bodies:
            if len(owners.get(id(body), [])) > 1:
                conflicted.update(owners[id(body)])
                report.error(f"group: the resistor body at {connectivity.where(body.polygon.bbox())} "
                             f"is in {' and '.join(owners[id(body)])}")

    # every active body of a matched string is in a named group
    labels = connectivity.names()
    for string in found.strings:
        active = [body for body in string.bodies if not _dummy_body(body, supplies)]
        groups_here = {name for body in active for name in owners.get(id(body), [])}
        labelled = {net for body in active for net in body.ends if net in labels}
        if len(groups_here) < 2 and len(labelled) < 3:
            continue
        for body in active:
            if id(body) not in owners:
                report.error(f"group: the resistor body at {connectivity.where(body.polygon.bbox())} "
                             f"between {body.ends[0]} and {body.ends[1]} is in no named group")
    if not named:
        return

    dbu = Fraction(repr(connectivity.dbu))
    reference = expected.reference
    reference_kind, reference_members, reference_problem = members[reference]
    for group in expected.groups:
        item = f"centroid/{group}"
        kind, group_members, problem = members[group]
        if problem:
            report.item(item, False, problem)
            continue
        if reference_problem:
            report.item(item, False, f"the reference {reference} is not read: {reference_problem}")
            continue
        if kind != reference_kind:
            report.item(item, False, f"{group} holds {_plural(kind)} and the reference {reference} "
                        f"holds {_plural(reference_kind)}")
            continue
        if group in conflicted or reference in conflicted:
            report.item(item, False, f"{group} or {reference} shares a {kind} with another group")
            continue
        centroid_item(report, item, kind, group_members, reference, reference_members, dbu)


def centroid_item(report, item, kind, group_members, reference, reference_members, dbu):
    """One centroid line: the group's offset from the reference, exact, against the limit."""
    limit = Fraction(CENTROID_LIMIT_NM, 1000)
    reference_centre = _centre(reference_members)
    x, y = _centre(group_members)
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
                f"({_count(len(group_members), kind)} against {len(reference_members)}), "
                f"worse axis {worse}, limit {float(limit):.3f} um")


def _plural(noun):
    return PLURALS.get(noun, noun + "s")


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {_plural(noun)}"


def _centre(members):
    if not members:
        return None
    area = 3 * sum(member.area2 for member in members)
    return (Fraction(sum(member.sx6 for member in members), area),
            Fraction(sum(member.sy6 for member in members), area))


def _counts_differ(named, drawn, kind, noun, report):
    """Fails every named entry when the layout's count differs; True when it did."""
    if not named:
        if drawn:
            report.error(f"{kind}s: the layout has {_count(len(drawn), noun)} and the expectation names none")
        return True
    if len(drawn) != len(named):
        report.error(f"{kind}s: the layout has {_count(len(drawn), noun)}, the expectation names {len(named)}")
        for entry in named:
            report.item(f"dummies/{entry.name}", False,
                        f"not judged, because the {kind} count differs ({len(drawn)} drawn, {len(named)} named)")
        return True
    return False


def _dummies(expected, rows, report):
    if _counts_differ(expected.rows, rows, "row", "MOS row", report):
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


def _string_dummies(expected, strings, report):
    if _counts_differ(expected.strings, strings, "string", "resistor string", report):
        return
    supplies = set(expected.supplies)
    for named, string in zip(expected.strings, strings):
        counts = []
        for bodies in (string.bodies, string.bodies[::-1]):
            count = 0
            while count < len(bodies) and _dummy_body(bodies[count], supplies):
                count += 1
            counts.append(count)
        first, last = ("left", "right") if string.axis == "y" else ("bottom", "top")
        report.item(f"dummies/{named.name}", tuple(counts) == tuple(named.dummies),
                    f"{counts[0]} {first}, {counts[1]} {last}, expected {named.dummies[0]}, {named.dummies[1]} "
                    f"({_count(len(string.bodies), 'body')})")


def _array_dummies(expected, arrays, report):
    if _counts_differ(expected.arrays, arrays, "array", "MIM array", report):
        return
    supplies = set(expected.supplies)
    for named, array in zip(expected.arrays, arrays):
        report.item(f"dummies/{named.name}", *array_dummies(array, named.dummies, supplies))


def array_dummies(array, expected, supplies):
    """Whether exactly the expected outer rings of the array are dummies, and the line that says so."""
    size = f"{array.columns} x {array.rows}"
    full = (len(array.places) == array.columns * array.rows
            and all(len(plates) == 1 for plates in array.places.values()))
    if not full:
        return False, (f"not judged, because the {_count(len(array.plates), 'plate')} do not fill "
                       f"a grid of {size} places one each")

    # ring 0 is the outer ring of places
    def depth(place):
        column, row = place
        return min(column, row, array.columns - 1 - column, array.rows - 1 - row)

    dummy = {place: _dummy_plate(plates[0], supplies) for place, plates in array.places.items()}
    complete = 0
    while complete < (min(array.columns, array.rows) + 1) // 2 and all(
            dummy[place] for place in dummy if depth(place) == complete):
        complete += 1
    inside = sum(1 for place in dummy if dummy[place] and depth(place) >= complete)
    passed = complete == expected and inside == 0
    return passed, (f"{_count(complete, 'complete ring')} of dummies, {_count(inside, 'dummy')} "
                    f"inside, expected {expected} ({size} plates)")


def _unit(expected, emitters, connectivity, report):
    unit = expected.unit
    if unit is None:
        if emitters:
            report.error(f"pnp: the layout has {_count(len(emitters), 'pnp emitter')} "
                         f"and the expectation names no unit")
        return
    unit_item(report, f"unit/{unit}", unit, emitters, connectivity)


def unit_item(report, item, unit, emitters, connectivity):
    """The emitters form a 3 x 3 grid and the one on the unit's net sits at its middle."""
    units = [emitter for emitter in emitters if emitter.net == unit]
    if len(units) != 1:
        report.item(item, False, f"{unit} is on {_count(len(units), 'emitter')}, the unit has exactly one")
        return

    # exact centres, in database units
    def centre(emitter):
        return (Fraction(emitter.sx6, 3 * emitter.area2), Fraction(emitter.sy6, 3 * emitter.area2))

    centres = [centre(emitter) for emitter in emitters]
    dbu = Fraction(repr(connectivity.dbu))
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    if len(xs) != 3 or len(ys) != 3:
        report.item(item, False, f"the emitter centres take {len(xs)} x values and {len(ys)} y values, "
                    f"a 3 x 3 grid has three of each")
        return
    for axis, values in (("x", xs), ("y", ys)):
        if values[1] - values[0] != values[2] - values[1]:
            shown = ", ".join(f"{float(value * dbu):.4f}" for value in values)
            report.item(item, False, f"the emitter centres' {axis} values {shown} um are not equally spaced")
            return
    if len(emitters) != 9 or len(set(centres)) != 9:
        report.item(item, False, f"{_count(len(emitters), 'emitter')} fill {len(set(centres))} of the nine places, "
                    f"each place holds exactly one")
        return
    x, y = centre(units[0])
    column, row = xs.index(x) + 1, ys.index(y) + 1
    if (column, row) != (2, 2):
        report.item(item, False, f"{unit} sits in column {column}, row {row} of the 3 x 3 grid, "
                    f"counted from the lower left, not in the middle")
        return
    report.item(item, True, f"{unit} sits in the middle of a 3 x 3 grid of emitters, pitch "
                f"{float((xs[1] - xs[0]) * dbu):.4f} um in x and {float((ys[1] - ys[0]) * dbu):.4f} um in y")


def _own_pnp_ring(polygon, devices):
    """A closed shape each of whose holes holds one pnp emitter and no other device."""
    for index in range(polygon.holes()):
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
        for noun, region in devices:
            wanted = 1 if noun == "pnp emitter" else 0
            if region.interacting(hole).count() != wanted:
                return False
    return True


def _rings(expected, connectivity, devices, report):
    names = connectivity.names()
    present = [(noun, region, region.count()) for noun, region in devices]
    present = [entry for entry in present if entry[2]] or present[:1]
    held = ", ".join(_count(count, noun) for noun, _, count in present)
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
            outside = [(noun, region.not_inside(hole).count(), count) for noun, region, count in present]
            outside = [f"{number} of {count} {_plural(noun)}" for noun, number, count in outside if number]
            if outside:
                problems.append(f"{', '.join(outside)} lie outside the hole on {layer}")
        if problems:
            report.item(item, False, f"{ring.net}: " + "; ".join(problems))
        else:
            report.item(item, True, f"{ring.net} closed on {', '.join(ring.layers)}, one hole around all {held}")

    # closed shapes that no named ring accounts for; a pnp's own base and collector contacts are closed too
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
            if _own_pnp_ring(polygon, devices):
                continue
            net = connectivity.name_at(layer, polygon)
            report.error(f"unnamed ring on {layer} at {connectivity.where(polygon.bbox())} (net {net}): "
                         f"a closed shape that the expectation does not name")
