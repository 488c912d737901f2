"""res_xhigh_po string: equal segments side by side along x, joined in series."""

import re
from dataclasses import dataclass

from ustile import kit, shapes
from ustile.devices import resistor as device
from ustile.devices import tap
from ustile.primitives.mirror import centroids

DUMMY = "-"
TRACK_GAP = 400
TAP_GAP = 400

# Junction tracks and their columns are 2 um wide with a via array at each head.
# A single-via track of 0.26 um put 28 ohm (0.3 % of a 5.73 x 25.7 um segment)
# into the longest junction, which only an rc extraction shows.
TRACK_HEIGHT = 2000
TRACK_PITCH = TRACK_HEIGHT + 160
COLUMN = 2000

# a dummy's tie to the tap stays below 3 um, so it is not wide metal (m1.3ab)
TIE = 1000

# the p-tap's implant stays clear of the resistor's psdm, and the tap of the poly (poly.9)
TAP_CLEARANCE = max(kit.RULES["poly.9"],
                    kit.RULES["rpm.4"] + kit.RULES["psdm.1"] + kit.RULES["nsdm.enclosure"])


@dataclass
class String:
    cell: object
    ports: list
    segments: list   # (letter, Resistor) from left to right, DUMMY for a dummy
    chain: list      # index into segments of each active segment, in series order
    tracks: list     # (net, met2 box)
    layout: object = None


def check_pattern(pattern):
    """The groups of a pattern, in series order; ValueError if they share no centroid."""
    if not pattern:
        raise ValueError("an empty pattern has no segments")
    unknown = sorted(set(re.sub("[A-Z]", "", pattern)))
    if unknown:
        raise ValueError(f"pattern {pattern!r}: unknown letter {', '.join(map(repr, unknown))} "
                         f"(capital letters, one a segment)")
    groups = sorted(set(pattern))
    expected = [chr(ord("A") + index) for index in range(len(groups))]
    if groups != expected:
        raise ValueError(f"pattern {pattern!r}: groups {''.join(groups)} skip a letter "
                         f"(expected {''.join(expected)})")
    centres = centroids(pattern)
    for letter in groups[1:]:
        if centres[letter] != centres["A"]:
            raise ValueError(
                f"pattern {pattern!r}: group {letter} is centred at segment {float(centres[letter]):g}, "
                f"group A at {float(centres['A']):g}, so they share no centroid"
            )
    return groups


def series_order(pattern):
    """Segment indices in series order: groups in letter order, each from left to right."""
    return [index for letter in check_pattern(pattern)
            for index, other in enumerate(pattern) if other == letter]


def assign_tracks(spans):
    """First-fit rows for (net, left, right) spans; returns {net: row}."""
    ends = []
    rows = {}
    for net, left, right in sorted(spans, key=lambda span: span[1]):
        row = next((row for row, end in enumerate(ends) if left > end), len(ends))
        if row == len(ends):
            ends.append(right)
        ends[row] = right
        rows[net] = row
    return rows


def resistor_string(layout, w_um, l_um, pattern, nets, supply, dummies=1, kit_name=kit.NAME):
    """A row of equal segments, wired in series through the nets T0, T1, ...

    nets[k] and nets[k + 1] are the ends of the k-th segment in series order.
    Dummies at both ends have both heads on `supply`, which is also the net
    of the p-tap below the row.
    """
    w, l = device.validate(w_um, l_um, kit_name)
    chain = series_order(pattern)
    if len(nets) != len(pattern) + 1:
        raise ValueError(f"{len(pattern)} segments need {len(pattern) + 1} nets, got {len(nets)}")
    if len(set(nets)) != len(nets) or supply in nets:
        raise ValueError(f"nets {', '.join(nets)} must differ from each other and from the supply {supply}")
    if dummies < 1:
        raise ValueError(f"{dummies} dummies: the string needs at least one at each end")
    cell = layout.create_cell(f"resistor_string_w{w}_l{l}_{pattern}_d{dummies}")
    pitch = w + kit.RULES["poly.9"]
    labels = DUMMY * dummies + pattern + DUMMY * dummies
    chain = [dummies + index for index in chain]

    # segments; odd places in the chain run from top to bottom, so each junction lies on one side
    ends = {index: (supply, supply) for index in range(len(labels))}
    for place, index in enumerate(chain):
        low, high = nets[place], nets[place + 1]
        ends[index] = (low, high) if place % 2 == 0 else (high, low)
    segments = []
    for index, letter in enumerate(labels):
        bottom_net, top_net = ends[index]
        segments.append((letter, device.resistor(cell, w / 1000, l / 1000, bottom_net, top_net,
                                                 x=index * pitch, implants=False, kit_name=kit_name)))
    poly_top = segments[0][1].poly[3]
    right = segments[-1][1].poly[2]
    device.implant(cell, 0, 0, right, poly_top)
    result = String(cell, [], segments, chain, [], layout)

    # junctions on met2 tracks above and below the row
    heads = {"top": {}, "bottom": {}}
    for letter, segment in segments:
        if letter == DUMMY:
            continue
        for side in heads:
            net = segment.ports[0 if side == "bottom" else 1].name
            heads[side].setdefault(net, []).append(segment.heads[side])
    lowest = 0
    for side, found in heads.items():
        spans = [(net, min(box[0] for box in boxes), max(box[2] for box in boxes))
                 for net, boxes in found.items() if len(boxes) > 1]
        rows = assign_tracks(spans)
        for net, row in rows.items():
            if side == "top":
                track_bottom = poly_top + TRACK_GAP + row * TRACK_PITCH
            else:
                track_bottom = -TRACK_GAP - TRACK_HEIGHT - row * TRACK_PITCH
                lowest = min(lowest, track_bottom)
            result.tracks.append((net, junction(cell, found[net], side, track_bottom)))

    # p-tap and dummies
    tap_top = min(lowest - TAP_GAP, -TAP_CLEARANCE)
    substrate = tap.strip(cell, 0, tap_top, right, "p")
    for letter, segment in segments:
        if letter == DUMMY:
            tie_left, tie_right = segment.poly[0], segment.poly[2]
            if tie_right - tie_left > TIE:
                tie_left = kit.snap_down((tie_left + tie_right - TIE) // 2)
                tie_right = tie_left + TIE
            shapes.box(cell, "met1", tie_left, substrate["metal"][3] - 10, tie_right, segment.heads["top"][3])

    # ports, one a net
    seen = set()
    for letter, segment in segments:
        for port in segment.ports:
            if letter != DUMMY and port.name not in seen:
                seen.add(port.name)
                result.ports.append(port)
    result.ports.sort(key=lambda port: nets.index(port.name))
    result.ports.append(shapes.Port(supply, "met1", substrate["metal"]))
    return result


def junction(cell, boxes, side, track_bottom):
    """A met2 track over the heads, each head joined by a met1 column and a via1 array."""
    track_top = track_bottom + TRACK_HEIGHT
    enclosure = max(kit.RULES["via.5a"], kit.RULES["m2.5"])
    lefts = []
    rights = []
    for box in boxes:
        width = min(COLUMN, box[2] - box[0])
        left = kit.snap_down((box[0] + box[2] - width) // 2)
        lefts.append(left)
        rights.append(left + width)
        if side == "top":
            shapes.box(cell, "met1", left, box[3] - 10, left + width, track_top)
        else:
            shapes.box(cell, "met1", left, track_bottom, left + width, box[1] + 10)
        shapes.cut_array(cell, "via1", left + enclosure, track_bottom + enclosure,
                         left + width - enclosure, track_top - enclosure,
                         kit.RULES["via.1a"], kit.RULES["via.2"])
    return shapes.box(cell, "met2", min(lefts), track_bottom, max(rights), track_top)
