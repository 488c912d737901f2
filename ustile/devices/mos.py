"""Multi-finger MOS rows with shared source and drain strips.

The row runs along x. Active gates join a poly bar above the diffusion,
or, where fingers have their own gate nets, each gate is contacted above
the diffusion and joined to its net's met2 track there. Dummy gates are
contacted below and tied to the body, strips on the body net run down to
the body tap, and every other strip net gets a met2 track between the
diffusion and the tap.
"""

from dataclasses import dataclass, field

from ustile import kit, shapes
from ustile.devices import tap

CONTACT = kit.RULES["licon.1"]
GATE_TO_CONTACT = kit.RULES["licon.11"]
INNER_STRIP = CONTACT + 2 * GATE_TO_CONTACT
END_STRIP = GATE_TO_CONTACT + CONTACT + kit.RULES["licon.5c"]
GATE_BAR_GAP = 250
PAD_GAP = 250
PAD_HEIGHT = CONTACT + 2 * kit.RULES["licon.8a"]
TRACK_HEIGHT = kit.RULES["via.1a"] + 2 * kit.RULES["m2.4"]
TRACK_PITCH = TRACK_HEIGHT + 160
STRIP_METAL = kit.RULES["via.1a"] + 2 * kit.RULES["via.4a"]
PAD_METAL = kit.RULES["ct.1"] + 2 * kit.RULES["m1.4"]
TAP_CLEARANCE = 400
GATE_PAD = CONTACT + 2 * kit.RULES["licon.8"]
GATE_TRACK_GAP = 200


@dataclass
class Row:
    cell: object
    ports: list
    layout: object = None
    gates: list = field(default_factory=list)     # (finger label, box)
    strips: list = field(default_factory=list)    # (net, box)
    tracks: list = field(default_factory=list)    # (net, met2 box)
    width: int = 0
    height: int = 0


def validate(device, w, l, labels):
    info = kit.mos(device)
    if l < info["l_min"]:
        raise ValueError(f"{device}: L = {l} nm is below the kit's minimum {info['l_min']} nm (poly.1a)")
    if w < info["w_min"]:
        raise ValueError(f"{device}: W = {w} nm is below the kit's minimum {info['w_min']} nm (difftap.2)")
    shapes.check_grid(w, l)
    if not labels:
        raise ValueError("a row needs at least one finger")
    return info


def check_gate_nets(device, l, labels, gate_net, gate_nets, dummy):
    if gate_net is not None:
        raise ValueError("give either one gate net or a gate net for each finger letter, not both")
    missing = sorted({label for label in labels if label != dummy} - set(gate_nets))
    if missing:
        raise ValueError(f"no gate net for finger {', '.join(missing)}")
    pad = max(l, GATE_PAD)
    gap = l + INNER_STRIP - pad
    if gap < kit.RULES["poly.2"]:
        raise ValueError(
            f"{device}: L = {l} nm puts the gate contacts {gap} nm apart, "
            f"below {kit.RULES['poly.2']} nm (poly.2)"
        )


def gate_contacts(cell, result, labels, gate_left, w, l, gate_nets, dummy, columns_metal):
    """Contact each active gate above the row and join each net on a met2 track.

    Returns the top of the poly.
    """
    pad_bottom = w + GATE_BAR_GAP
    pad_top = pad_bottom + PAD_HEIGHT
    nets = []
    for label in labels:
        if label != dummy and gate_nets[label] not in nets:
            nets.append(gate_nets[label])
    track_bottom = {net: pad_top + GATE_TRACK_GAP + k * TRACK_PITCH for k, net in enumerate(nets)}

    # poly pads and contacts
    cuts = []
    for label, left in zip(labels, gate_left):
        if label == dummy:
            continue
        net = gate_nets[label]
        centre = left + l // 2
        pad = max(l, GATE_PAD)
        pad_left = kit.snap_down(centre - pad // 2)
        shapes.box(cell, "poly", left, -kit.RULES["poly.8"], left + l, pad_bottom)
        shapes.box(cell, "poly", pad_left, pad_bottom, pad_left + pad, pad_top)
        contact_left = kit.snap_down(centre - CONTACT // 2)
        cut = (contact_left, pad_bottom + kit.RULES["licon.8a"], contact_left + CONTACT, pad_top - kit.RULES["licon.8a"])
        shapes.box(cell, "licon", *cut)
        shapes.box(cell, "li", cut[0] - 10, pad_bottom, cut[2] + 10, pad_top)
        shapes.box(cell, "mcon", *cut)
        cuts.append(cut)

        # met1 column up to the net's track
        via_bottom = track_bottom[net] + kit.RULES["m2.4"]
        via_left = kit.snap_down(centre - kit.RULES["via.1a"] // 2)
        shapes.box(cell, "via1", via_left, via_bottom, via_left + kit.RULES["via.1a"], via_bottom + kit.RULES["via.1a"])
        metal_left = kit.snap_down(centre - STRIP_METAL // 2)
        columns_metal.append((metal_left, metal_left + STRIP_METAL, cut[1] - kit.RULES["m1.5"],
                              via_bottom + kit.RULES["via.1a"] + kit.RULES["via.5a"], net))

    # one npc box over every contact, so neighbours never leave a narrow gap (npc.2)
    npc = kit.RULES["licon.15"]
    shapes.box(cell, "npc", cuts[0][0] - npc, cuts[0][1] - npc, cuts[-1][2] + npc, cuts[-1][3] + npc)

    # tracks
    reach = kit.RULES["m2.5"] - kit.RULES["m2.4"]
    for net in nets:
        lefts = [column[0] for column in columns_metal if column[4] == net and column[2] > w]
        bottom = track_bottom[net]
        track = shapes.box(cell, "met2", min(lefts) - reach, bottom,
                           max(lefts) + STRIP_METAL + reach, bottom + TRACK_HEIGHT)
        result.tracks.append((net, track))
        result.ports.append(shapes.Port(net, "met2", track))
    return pad_top


def row(layout, name, device, w, l, labels, strips, gate_net, body_net,
        substrate_net=None, dummy="D", gate_nets=None, track_slots=0):
    """Draw one row of fingers.

    labels: one letter a finger, `dummy` for a dummy finger.
    strips: one net a diffusion strip, len(labels) + 1 of them.
    gate_nets: optional, the gate net of each finger letter; gate_net is
    then None and every active gate gets its own contact.
    track_slots: room for at least this many tracks below the row, so that
    rows of one width placed side by side have their taps level.
    """
    info = validate(device, w, l, labels)
    if len(strips) != len(labels) + 1:
        raise ValueError(f"{len(labels)} fingers need {len(labels) + 1} strip nets, got {len(strips)}")
    if gate_nets is not None:
        check_gate_nets(device, l, labels, gate_net, gate_nets, dummy)
    polarity = info["polarity"]
    cell = layout.create_cell(name)
    pitch = l + INNER_STRIP
    count = len(labels)
    length = 2 * END_STRIP + count * l + (count - 1) * INNER_STRIP

    # diffusion and gates
    shapes.box(cell, "diff", 0, 0, length, w)
    gate_left = [END_STRIP + i * pitch for i in range(count)]
    result = Row(cell, [], layout)
    for label, left in zip(labels, gate_left):
        result.gates.append((label, (left, 0, left + l, w)))

    # strip contacts
    columns = []
    for index in range(count + 1):
        if index == 0:
            x = END_STRIP - GATE_TO_CONTACT - CONTACT
        else:
            x = gate_left[index - 1] + l + GATE_TO_CONTACT
        columns.append(x)
    contact_bottom = kit.RULES["licon.5c"]
    contact_top = w - kit.RULES["licon.5c"]
    metal_reach = {}
    for net, x in zip(strips, columns):
        shapes.licon_array(cell, x, contact_bottom, x + CONTACT, contact_top)
        shapes.box(cell, "li", x, contact_bottom - kit.RULES["li.5"], x + CONTACT, contact_top + kit.RULES["li.5"])
        shapes.mcon_array(cell, x, contact_bottom, x + CONTACT, contact_top)
        centre = x + CONTACT // 2
        metal_reach[x] = [centre - STRIP_METAL // 2, centre + STRIP_METAL // 2]
        result.strips.append((net, (x, 0, x + CONTACT, w)))

    # nets below the row, each on its own met2 track
    track_nets = []
    for net in strips:
        if net not in (body_net, gate_net) and net not in track_nets:
            track_nets.append(net)
    track_top = [-PAD_GAP - k * TRACK_PITCH for k in range(len(track_nets))]
    slots = [-PAD_GAP - k * TRACK_PITCH for k in range(max(len(track_nets), track_slots))]
    lowest = min([-PAD_GAP - PAD_HEIGHT] + [top - TRACK_HEIGHT for top in slots])
    tap_top = lowest - TAP_CLEARANCE
    body_tap = tap.strip(cell, 0, tap_top, length, "n" if polarity == "p" else "p")
    tap_metal_top = body_tap["metal"][3]

    # gate bar
    active = [left for label, left in zip(labels, gate_left) if label != dummy]
    bar_bottom = w + GATE_BAR_GAP
    bar_top = bar_bottom + PAD_HEIGHT
    columns_metal = []  # (left, right, bottom, top, net)
    if active and gate_nets is not None:
        bar_top = gate_contacts(cell, result, labels, gate_left, w, l, gate_nets, dummy, columns_metal)
    elif active:
        bar_left, bar_right = min(active), max(active) + l
        for left in active:
            shapes.box(cell, "poly", left, -kit.RULES["poly.8"], left + l, bar_bottom)
        shapes.box(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
        contact_span = (bar_left + kit.RULES["licon.8"], bar_bottom + kit.RULES["licon.8a"],
                        bar_right - kit.RULES["licon.8"], bar_top - kit.RULES["licon.8a"])
        shapes.licon_array(cell, *contact_span)
        npc = kit.RULES["licon.15"]
        shapes.box(cell, "npc", contact_span[0] - npc, contact_span[1] - npc,
                   contact_span[2] + npc, contact_span[3] + npc)
        shapes.box(cell, "li", bar_left, bar_bottom, bar_right, bar_top)
        shapes.mcon_array(cell, bar_left + kit.RULES["m1.5"], bar_bottom, bar_right - kit.RULES["m1.5"], bar_top)
        metal_left, metal_right = bar_left, bar_right
        for net, x in zip(strips, columns):
            if net == gate_net:
                left, right = metal_reach[x]
                metal_left = min(metal_left, left)
                metal_right = max(metal_right, right)
        shapes.box(cell, "met1", metal_left, bar_bottom, metal_right, bar_top)
        result.ports.append(shapes.Port(gate_net, "met1", (bar_left, bar_bottom, bar_right, bar_top)))

    # dummy gates to the body
    for label, left in zip(labels, gate_left):
        if label != dummy:
            continue
        centre = left + l // 2
        pad = max(l, CONTACT + 2 * kit.RULES["licon.8"])
        pad_left = kit.snap_down(centre - pad // 2)
        pad_top = -PAD_GAP
        pad_bottom = pad_top - PAD_HEIGHT
        shapes.box(cell, "poly", left, pad_top, left + l, w + kit.RULES["poly.8"])
        shapes.box(cell, "poly", pad_left, pad_bottom, pad_left + pad, pad_top)
        contact_left = kit.snap_down(centre - CONTACT // 2)
        cut = (contact_left, pad_bottom + kit.RULES["licon.8a"], contact_left + CONTACT, pad_top - kit.RULES["licon.8a"])
        shapes.box(cell, "licon", *cut)
        npc = kit.RULES["licon.15"]
        shapes.box(cell, "npc", cut[0] - npc, cut[1] - npc, cut[2] + npc, cut[3] + npc)
        shapes.box(cell, "li", cut[0] - 10, pad_bottom, cut[2] + 10, pad_top)
        shapes.box(cell, "mcon", *cut)
        metal_left = kit.snap_down(centre - PAD_METAL // 2)
        columns_metal.append((metal_left, metal_left + PAD_METAL, tap_metal_top - 10,
                              cut[3] + kit.RULES["m1.5"], body_net))

    # strip metal, up to the gate bar, down to the tap or a track
    for net, x in zip(strips, columns):
        left, right = metal_reach[x]
        top = w
        if net == gate_net and active:
            top = bar_top
        if net == body_net:
            bottom = tap_metal_top - 10
        elif net == gate_net:
            bottom = 0
        else:
            track = track_top[track_nets.index(net)]
            bottom = track - TRACK_HEIGHT - (kit.RULES["via.5a"] - kit.RULES["m2.4"])
            via_bottom = track - TRACK_HEIGHT + kit.RULES["m2.4"]
            via_left = x + (CONTACT - kit.RULES["via.1a"]) // 2
            shapes.box(cell, "via1", via_left, via_bottom, via_left + kit.RULES["via.1a"],
                       via_bottom + kit.RULES["via.1a"])
        columns_metal.append((left, right, bottom, top, net))

    # met1 columns: join neighbours on one net, refuse a short gap between two
    columns_metal.sort()
    for (left, right, bottom, top, net) in columns_metal:
        shapes.box(cell, "met1", left, bottom, right, top)
    for first, second in zip(columns_metal, columns_metal[1:]):
        gap = second[0] - first[1]
        low, high = max(first[2], second[2]), min(first[3], second[3])
        if low >= high or gap >= kit.RULES["m1.2"]:
            continue
        if first[4] != second[4]:
            raise ValueError(
                f"{name}: met1 of {first[4]} and {second[4]} are {gap} nm apart (m1.2); "
                f"use a longer gate or another pattern"
            )
        if gap > 0:
            shapes.box(cell, "met1", first[1], low, second[0], high)

    # tracks
    for net, top in zip(track_nets, track_top):
        xs = [x for strip_net, x in zip(strips, columns) if strip_net == net]
        reach = kit.RULES["m2.5"] - kit.RULES["m2.4"]
        left = min(metal_reach[x][0] for x in xs) - reach
        right = max(metal_reach[x][1] for x in xs) + reach
        result.tracks.append((net, shapes.box(cell, "met2", left, top - TRACK_HEIGHT, right, top)))
        x = xs[0]
        result.ports.append(shapes.Port(net, "met1", (metal_reach[x][0], 0, metal_reach[x][1], w)))

    # implants, well and thick oxide
    implant = kit.RULES["nsdm.enclosure"]
    device_implant = "nsdm" if polarity == "n" else "psdm"
    shapes.box(cell, device_implant, -implant, -implant, length + implant, w + implant)
    result.ports.append(shapes.Port(body_net, "met1", body_tap["metal"]))
    outline = [0, body_tap["diff"][1], length, bar_top if active else w]
    if polarity == "p":
        enclosure = kit.RULES["difftap.17"]
        well = (-enclosure, body_tap["diff"][1] - enclosure, length + enclosure, w + enclosure)
        shapes.box(cell, "nwell", *well)
        if substrate_net is None:
            raise ValueError(f"{device}: a p row needs a substrate net for its p-tap")
        substrate_top = body_tap["diff"][1] - kit.RULES["difftap.20"]
        substrate = tap.strip(cell, 0, substrate_top, length, "p")
        result.ports.append(shapes.Port(substrate_net, "met1", substrate["metal"]))
        outline[1] = substrate["diff"][1]
    if info["thick_oxide"]:
        grow = kit.RULES["hvi.enclosure"]
        hvi = [outline[0] - grow, outline[1] - grow, outline[2] + grow, outline[3] + grow]
        if polarity == "p":
            hvi = [min(hvi[0], well[0]), min(hvi[1], well[1]), max(hvi[2], well[2]), max(hvi[3], well[3])]
        shapes.box(cell, "hvi", *hvi)

    bbox = cell.bbox()
    result.width = bbox.width()
    result.height = bbox.height()
    return result
