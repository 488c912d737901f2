"""Judging a block cell: its matched groups, its other devices by their nets, and the rings that hold them.

Every gate, resistor body, MIM plate and pnp emitter of the block is given
its owners, the names of the matches and devices of the expectation that it
belongs to. A piece with no owner fails, and a ring's hole must hold every
piece of the names it holds and no other piece.
"""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from ustile.geometry import check
from ustile.geometry import expectation as expectation_module
from ustile.geometry.check import (UNNAMED_RING_LAYERS, _count, _dummy_body, _dummy_plate, _end_run, _plural,
                                   _series, array_dummies, centroid_item, unit_item)

NOUNS = ("gate", "resistor body", "MIM plate", "pnp emitter")


@dataclass
class Piece:
    noun: str
    polygon: object
    owners: set

    def region(self):
        return kdb.Region(self.polygon)


class Judgement:
    """What the block's handlers find, before the items are printed in the expectation's order."""

    def __init__(self, expected, connectivity, report):
        self.expected = expected
        self.connectivity = connectivity
        self.report = report
        self.supplies = set(expected.supplies)
        self.dbu = Fraction(repr(connectivity.dbu))
        self.pieces = []
        self.items = {}   # match or device name -> [(item, passed, detail)]

    def add(self, name, item, passed, detail):
        self.items.setdefault(name, []).append((item, passed, detail))

    def where(self, box):
        return self.connectivity.where(box)


class Into:
    """A report that files each item under a match or device, for printing in the expectation's order."""

    def __init__(self, judgement, name):
        self.judgement = judgement
        self.name = name

    def item(self, item, passed, detail):
        self.judgement.add(self.name, item, passed, detail)


def judge(expected, connectivity, report):
    judgement = Judgement(expected, connectivity, report)
    _nets(judgement)
    rows, bodies, plates, emitters = check.devices(connectivity, report)

    _mos(judgement, rows)
    _resistors(judgement, bodies)
    _mims(judgement, plates)
    _pnps(judgement, emitters)
    for entry in expected.matches + expected.devices:
        for item, passed, detail in judgement.items.get(entry.name, []):
            report.item(item, passed, detail)
    _rings(judgement)


def _nets(judgement):
    expected = judgement.expected
    names = judgement.connectivity.names()
    wanted = [(net, "supplies") for net in expected.supplies]
    for match in expected.matches:
        nets = [net for group in match.nets for net in (expectation_module.end_nets(group) or (group,))]
        nets += [net for net in (match.source, match.unit) if net]
        wanted += [(net, f"match {match.name}") for net in dict.fromkeys(nets)]
    for device in expected.devices:
        wanted += [(net, f"device {device.name}") for net in dict.fromkeys(device.nets)]
    wanted += [(ring.net, f"ring {ring.name}") for ring in expected.rings]
    for net, where in wanted:
        if net not in names:
            judgement.report.error(f"net {net} ({where}) is not in the layout")


def _matches(judgement, kind):
    return [match for match in judgement.expected.matches if match.kind == kind]


def _devices(judgement, kind):
    return {expectation_module.device_key(device): device
            for device in judgement.expected.devices if device.kind == kind}


def _centroids(judgement, match, members, noun, conflicted, missing):
    """One centroid item a group of the match; members maps each net or X:Y of the match to its pieces."""
    reference = match.reference
    for group in match.groups:
        item = f"centroid/{match.name}/{group}"
        if not members[group]:
            judgement.add(match.name, item, False, missing(group))
        elif not members[reference]:
            judgement.add(match.name, item, False, f"the reference {reference} is not read: {missing(reference)}")
        elif group in conflicted or reference in conflicted:
            judgement.add(match.name, item, False, f"{group} or {reference} shares a {noun} with another group")
        else:
            centroid_item(Into(judgement, match.name), item, noun, members[group], reference, members[reference],
                          judgement.dbu)


# MOS

def _mos(judgement, rows):
    report, supplies = judgement.report, judgement.supplies
    devices = _devices(judgement, "mos")
    matches = _matches(judgement, "mos")
    claimed = {match.name: [] for match in matches}
    members = {device.name: [] for device in devices.values()}

    def device_of(finger):
        return devices.get(("mos", finger.gate_net, frozenset(finger.nets())))

    for row in rows:
        where = judgement.where(row.box)
        active = [finger for finger in row.fingers if finger.gate_net not in supplies or device_of(finger)]
        active_ids = {id(finger) for finger in active}
        if not active:
            report.error(f"row: the MOS row at {where} holds only dummies, of no match or device")
            judgement.pieces += [Piece("gate", finger.gate, set()) for finger in row.fingers]
            continue
        common = set.intersection(*(finger.nets() for finger in active))
        group_nets = set().union(*(finger.nets() for finger in active)) - common

        # a row whose fingers differ in a net is a matched row, and only a match names it
        if len(group_nets) >= 2:
            found = [match for match in matches if match.source in common and set(match.nets) == group_nets]
            owners = set()
            if found:
                owners = {found[0].name}
                claimed[found[0].name].append(row)
                for finger in active:
                    device = device_of(finger)
                    if device:
                        report.error(f"group: the finger at {judgement.where(finger.gate.bbox())} of device "
                                     f"{device.name} lies in the matched row of {found[0].name}")
            else:
                around = " and ".join(sorted(common)) or "no common net"
                report.error(f"group: the matched row at {where} (drains {', '.join(sorted(group_nets))} "
                             f"around {around}) is named by no match")
            judgement.pieces += [Piece("gate", finger.gate, set(owners)) for finger in row.fingers]
            continue

        row_owners = set()
        for finger in active:
            device = device_of(finger)
            if device is None:
                report.error(f"device: the finger at {judgement.where(finger.gate.bbox())} (gate {finger.gate_net}, "
                             f"strips {finger.left} and {finger.right}) is of no match or device")
                judgement.pieces.append(Piece("gate", finger.gate, set()))
            else:
                members[device.name].append(finger)
                row_owners.add(device.name)
                judgement.pieces.append(Piece("gate", finger.gate, {device.name}))
        judgement.pieces += [Piece("gate", finger.gate, set(row_owners))
                             for finger in row.fingers if id(finger) not in active_ids]

    for device in devices.values():
        drain, gate, source = device.nets
        found = members[device.name]
        strips = f"strips {drain} and {source}" if drain != source else f"both strips on {drain}"
        if found:
            judgement.add(device.name, f"device/{device.name}", True,
                          f"{_count(len(found), 'finger')}, gate {gate}, {strips}")
        else:
            judgement.add(device.name, f"device/{device.name}", False,
                          f"no finger outside a matched row has gate {gate} and {strips}")

    for match in matches:
        rows_here = claimed[match.name]
        if not rows_here:
            why = (f"no MOS row has the drains {', '.join(sorted(match.nets))} "
                   f"on fingers that share {match.source}")
            for group in match.groups:
                judgement.add(match.name, f"centroid/{match.name}/{group}", False, why)
            judgement.add(match.name, f"dummies/{match.name}", False, f"not judged, because {why}")
            continue
        fingers = [finger for row in rows_here for finger in row.fingers if finger.gate_net not in supplies]
        group_members = {net: [finger for finger in fingers if net in finger.nets()] for net in match.nets}
        conflicted = set()
        for finger in fingers:
            owners = [net for net in match.nets if net in finger.nets()]
            if len(owners) > 1:
                conflicted.update(owners)
                report.error(f"group: the finger at {judgement.where(finger.gate.bbox())} "
                             f"is in {' and '.join(owners)}")
        _centroids(judgement, match, group_members, "finger", conflicted,
                   lambda net: f"no active finger has {net} on a source or drain")

        counts = [(_end_run(row.fingers, supplies, "left"), _end_run(list(reversed(row.fingers)), supplies, "right"),
                   len(row.fingers)) for row in rows_here]
        passed = all((left, right) == tuple(match.dummies) for left, right, _ in counts)
        expected = f"expected {match.dummies[0]}, {match.dummies[1]}"
        if len(counts) == 1:
            left, right, number = counts[0]
            detail = f"{left} left, {right} right, {expected} ({_count(number, 'finger')})"
        else:
            detail = "; ".join(f"row {index + 1}: {left} left, {right} right ({_count(number, 'finger')})"
                               for index, (left, right, number) in enumerate(counts)) + f"; {expected} in each"
        judgement.add(match.name, f"dummies/{match.name}", passed, detail)


# resistors

def _resistors(judgement, bodies):
    report, supplies, connectivity = judgement.report, judgement.supplies, judgement.connectivity
    labels = connectivity.names()
    claims = {id(body): [] for body in bodies}

    def series(ends):
        candidates = [body for body in bodies if not _dummy_body(body, supplies) or set(body.ends) == set(ends)]
        return _series(candidates, ends, supplies)

    group_members = {}
    for match in _matches(judgement, "resistor"):
        for group in match.nets:
            found = series(expectation_module.end_nets(group))
            group_members[(match.name, group)] = found
            for body in found:
                claims[id(body)].append((match.name, group))
    device_members = {}
    for device in _devices(judgement, "resistor").values():
        found = series(device.nets)
        device_members[device.name] = found
        for body in found:
            claims[id(body)].append((device.name, None))

    conflicted = set()
    for body in bodies:
        where = judgement.where(body.polygon.bbox())
        if len(claims[id(body)]) > 1:
            conflicted.update(claims[id(body)])
            shown = " and ".join(f"{name} ({group})" if group else name for name, group in claims[id(body)])
            report.error(f"group: the resistor body at {where} is in {shown}")
        elif not claims[id(body)] and not _dummy_body(body, supplies):
            report.error(f"device: the resistor body at {where} between {body.ends[0]} and {body.ends[1]} "
                         f"is of no match or device")

    # dummies beside each owner's bodies, in each string
    owners = {id(body): {name for name, _ in claims[id(body)]} for body in bodies}
    runs = {}
    for string in connectivity.strings(bodies):
        order = string.bodies
        spare = [_dummy_body(body, supplies) and not claims[id(body)] for body in order]
        names = list(dict.fromkeys(name for body in order for name, _ in claims[id(body)]))
        for name in names:
            places = [index for index, body in enumerate(order) if any(owner == name for owner, _ in claims[id(body)])]
            low, high = min(places), max(places)
            left = 0
            while low - left - 1 >= 0 and spare[low - left - 1]:
                left += 1
            right = 0
            while high + right + 1 < len(order) and spare[high + right + 1]:
                right += 1
            for index in range(low - left, high + right + 1):
                if spare[index]:
                    owners[id(order[index])].add(name)
            runs.setdefault(name, []).append((string, left, right))
    for body in bodies:
        if not owners[id(body)]:
            if _dummy_body(body, supplies):
                report.error(f"resistor: the dummy body at {judgement.where(body.polygon.bbox())} "
                             f"lies beside no body of a match or device")
        judgement.pieces.append(Piece("resistor body", body.polygon, owners[id(body)]))

    for device in _devices(judgement, "resistor").values():
        first, second = device.nets
        found = device_members[device.name]
        item = f"device/{device.name}"
        if not found:
            judgement.add(device.name, item, False, f"no series path of resistor bodies joins {first} and {second}")
            continue
        taps = sorted({net for body in found for net in body.ends if net in labels} - set(device.nets))
        if taps:
            judgement.add(device.name, item, False,
                          f"its {_count(len(found), 'body')} between {first} and {second} reach the labelled "
                          f"{'net' if len(taps) == 1 else 'nets'} {', '.join(taps)}; a tapped string is a match")
        elif (device.name, None) in conflicted:
            judgement.add(device.name, item, False, "it shares a body with another match or device")
        else:
            judgement.add(device.name, item, True, f"{_count(len(found), 'body')} between {first} and {second}")

    for match in _matches(judgement, "resistor"):
        members = {group: group_members[(match.name, group)] for group in match.nets}
        clashing = {group for group in match.nets if (match.name, group) in conflicted}

        def missing(group):
            first, second = expectation_module.end_nets(group)
            return f"no series path of active resistor bodies joins {first} and {second}"

        _centroids(judgement, match, members, "body", clashing, missing)
        found = runs.get(match.name, [])
        expected = f"expected {match.dummies[0]}, {match.dummies[1]}"
        if not found:
            judgement.add(match.name, f"dummies/{match.name}", False, "not judged, because the match has no body")
            continue
        lines = []
        for string, left, right in found:
            first, last = ("left", "right") if string.axis == "y" else ("bottom", "top")
            lines.append(f"{left} {first}, {right} {last}")
        passed = all((left, right) == tuple(match.dummies) for _, left, right in found)
        if len(found) == 1:
            detail = f"{lines[0]}, {expected} ({_count(len(found[0][0].bodies), 'body')} in the string)"
        else:
            detail = "; ".join(f"string {index + 1}: {line}" for index, line in enumerate(lines)) + f"; {expected} in each"
        judgement.add(match.name, f"dummies/{match.name}", passed, detail)


# MIM

def _mims(judgement, plates):
    report, supplies, connectivity = judgement.report, judgement.supplies, judgement.connectivity
    devices = _devices(judgement, "mim")
    matches = _matches(judgement, "mim")
    claimed = {match.name: [] for match in matches}
    members = {device.name: [] for device in devices.values()}

    def device_of(plate):
        return devices.get(("mim", plate.top, plate.bottom))

    for array in connectivity.arrays(plates):
        where = judgement.where(array.box)
        free = [plate for plate in array.plates if not device_of(plate) and not _dummy_plate(plate, supplies)]
        free_ids = {id(plate) for plate in free}
        tops = {plate.top for plate in free}
        match_owners = set()
        if len(tops) >= 2:
            found = [match for match in matches if set(match.nets) == tops]
            if found:
                match_owners = {found[0].name}
                claimed[found[0].name].append(array)
            else:
                report.error(f"group: the MIM array at {where} holds active plates on the top nets "
                             f"{', '.join(sorted(tops))}, which no match names")
        else:
            for plate in free:
                report.error(f"device: the MIM plate at {judgement.where(plate.polygon.bbox())} (top {plate.top}, "
                             f"bottom {plate.bottom}) is of no match or device")
        device_owners = set()
        for plate in array.plates:
            device = device_of(plate)
            if device:
                members[device.name].append(plate)
                device_owners.add(device.name)
        for plate in array.plates:
            device = device_of(plate)
            if device:
                owners = {device.name}
            elif id(plate) in free_ids:
                owners = set(match_owners)
            else:
                owners = set(match_owners) or set(device_owners)
                if not owners:
                    report.error(f"mim: the dummy plate at {judgement.where(plate.polygon.bbox())} lies in an "
                                 f"array of no match or device")
            judgement.pieces.append(Piece("MIM plate", plate.polygon, owners))

    for device in devices.values():
        top, bottom = device.nets
        found = members[device.name]
        judgement.add(device.name, f"device/{device.name}", bool(found),
                      f"{_count(len(found), 'plate')}, top {top}, bottom {bottom}" if found
                      else f"no MIM plate has top {top} and bottom {bottom}")

    for match in matches:
        arrays = claimed[match.name]
        active = [plate for array in arrays for plate in array.plates
                  if not device_of(plate) and not _dummy_plate(plate, supplies)]
        group_members = {net: [plate for plate in active if plate.top == net] for net in match.nets}
        why = f"no MIM array has active plates on exactly the top nets {', '.join(sorted(match.nets))}"
        _centroids(judgement, match, group_members, "plate", set(), lambda net: why)
        if not arrays:
            judgement.add(match.name, f"dummies/{match.name}", False, f"not judged, because {why}")
            continue
        verdicts = [array_dummies(array, match.dummies, supplies) for array in arrays]
        detail = "; ".join(line for _, line in verdicts)
        judgement.add(match.name, f"dummies/{match.name}", all(passed for passed, _ in verdicts), detail)


# pnp

def _pnps(judgement, emitters):
    matches = _matches(judgement, "pnp")
    for emitter in emitters:
        owners = {match.name for match in matches if emitter.net in match.nets}
        if not owners:
            judgement.report.error(f"pnp: the emitter at {judgement.where(emitter.polygon.bbox())} on {emitter.net} "
                                   f"is of no match")
        judgement.pieces.append(Piece("pnp emitter", emitter.polygon, owners))
    for match in matches:
        mine = [emitter for emitter in emitters if emitter.net in match.nets]
        group_members = {net: [emitter for emitter in mine if emitter.net == net] for net in match.nets}
        _centroids(judgement, match, group_members, "emitter", set(), lambda net: f"no pnp emitter is on {net}")
        if match.unit:
            unit_item(Into(judgement, match.name), f"unit/{match.name}", match.unit, mine, judgement.connectivity)


# rings

def _describe(pieces, totals=None):
    """Counts of pieces by owner and kind: '1 of 4 gates of MX, 2 resistor bodies of no match or device'."""
    counts = {}
    for piece in pieces:
        key = (" and ".join(sorted(piece.owners)) or "no match or device", piece.noun)
        counts[key] = counts.get(key, 0) + 1
    parts = []
    for (owner, noun), number in counts.items():
        if totals is not None:
            total = totals[(owner, noun)]
            parts.append(f"{number} of {total} {noun if total == 1 else _plural(noun)} of {owner}")
        else:
            parts.append(f"{_count(number, noun)} of {owner}")
    return ", ".join(parts)


def _hole_region(polygon, index):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


def _rings(judgement):
    connectivity, report = judgement.connectivity, judgement.report
    names = connectivity.names()
    regions = [piece.region() for piece in judgement.pieces]
    chosen = {}   # layer -> [(the net's polygon, its hole)]
    for ring in judgement.expected.rings:
        item = f"ring/{ring.name}"
        if ring.net not in names:
            report.item(item, False, f"the net {ring.net} is not in the layout")
            continue
        holds = set(ring.holds)
        held = [index for index, piece in enumerate(judgement.pieces) if piece.owners & holds]
        absent = [name for name in ring.holds if not any(name in piece.owners for piece in judgement.pieces)]
        problems = []
        if absent:
            problems.append(f"{', '.join(absent)} {'is' if len(absent) == 1 else 'are'} not in the layout")
        totals = {}
        for index in held:
            piece = judgement.pieces[index]
            key = (" and ".join(sorted(piece.owners)), piece.noun)
            totals[key] = totals.get(key, 0) + 1
        for layer in ring.layers if held else ():
            holes = []
            for polygon in connectivity.shapes(ring.net, layer).each():
                for number in range(polygon.holes()):
                    holes.append((polygon, _hole_region(polygon, number)))
            if not holes:
                problems.append(f"{layer} holds no polygon with a hole")
                continue
            inside = [[index for index in held if not regions[index].inside(hole).is_empty()] for _, hole in holes]
            full = [place for place, found in enumerate(inside) if len(found) == len(held)]
            if not full:
                best = max(range(len(holes)), key=lambda place: len(inside[place]))
                outside = [judgement.pieces[index] for index in held if index not in set(inside[best])]
                verb = "lies" if len(outside) == 1 else "lie"
                problems.append(f"{_describe(outside, totals)} {verb} outside the hole on {layer}")
                continue
            polygon, hole = min((holes[place] for place in full), key=lambda entry: entry[1].area())
            chosen.setdefault(layer, []).append((kdb.Region(polygon), hole))
            strangers = [piece for piece, region in zip(judgement.pieces, regions)
                         if not piece.owners & holds and not region.interacting(hole).is_empty()]
            if strangers:
                problems.append(f"the hole on {layer} also holds {_describe(strangers)}")
        if problems:
            report.item(item, False, f"{ring.net}: " + "; ".join(problems))
        else:
            kinds = {}
            for index in held:
                kinds[judgement.pieces[index].noun] = kinds.get(judgement.pieces[index].noun, 0) + 1
            counted = ", ".join(_count(number, noun) for noun, number in kinds.items())
            report.item(item, True, f"{ring.net} closed on {', '.join(ring.layers)}, one hole around "
                        f"{', '.join(ring.holds)} ({counted}) and nothing else")
    _unnamed_rings(judgement, regions, chosen)


def _own_pnp_hole(hole, judgement, regions):
    """A hole that holds exactly one pnp emitter and no other piece: that pnp's own base or collector contact."""
    touched = [piece for piece, region in zip(judgement.pieces, regions) if not region.interacting(hole).is_empty()]
    return len(touched) == 1 and touched[0].noun == "pnp emitter"


def _unnamed_rings(judgement, regions, chosen):
    """Every closed shape holds a named ring's hole, or is a pnp's own contact, and every hole around a piece is named."""
    connectivity = judgement.connectivity
    for layer in UNNAMED_RING_LAYERS:
        for polygon in connectivity.merged(layer).each():
            if not polygon.holes():
                continue
            holes = [_hole_region(polygon, number) for number in range(polygon.holes())]
            if all(_own_pnp_hole(hole, judgement, regions) for hole in holes):
                continue
            shape = kdb.Region(polygon)
            mine = [hole for net_polygon, hole in chosen.get(layer, []) if not (net_polygon & shape).is_empty()]
            net = connectivity.name_at(layer, polygon)
            if not mine:
                judgement.report.error(f"unnamed ring on {layer} at {connectivity.where(polygon.bbox())} (net {net}): "
                                       f"a closed shape that the expectation does not name")
                continue
            for hole in holes:
                if any((hole ^ named).is_empty() for named in mine) or _own_pnp_hole(hole, judgement, regions):
                    continue
                if any(not region.interacting(hole).is_empty() for region in regions):
                    judgement.report.error(f"unnamed ring on {layer} at {connectivity.where(hole.bbox())} "
                                           f"(net {net}): a hole around devices that no ring names")
