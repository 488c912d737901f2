import re

import klayout.db as kdb

from ustile import kit, route, shapes, testcell
from ustile.devices import mos
from ustile.primitives.guard_ring import ptap_ring
from ustile.primitives.mirror import mirror
from ustile.primitives.resistor_string import resistor_string

# finger pairs around a shared drain: the left half of each palindrome, then its middle pair
PMOS_PAIRS = ("BABDBCBCBA", "B")
NMOS_PAIRS = ("DBADBDBABD", "C")
PMOS_GROUPS = {"A": ("MPREF", "PB"), "B": ("MPTAIL", "TAIL"), "C": ("MPRETURN", "NB"), "D": ("MPDETECT", "DETECT")}
NMOS_GROUPS = {"A": ("MNREF", "NB"), "B": ("MNTAIL", "SINK"), "C": ("MNHOLD", "H2"), "D": ("MNPULL", "PBU")}

# spacing in nm; the pfet rows abut, so their n-wells merge (nwell.8 asks 2 um between separate ones)
ROW_GAP = 1400
WELL_GAP = 1500
BAND_GAP = 1000
RING_CLEARANCE = 500
RING_WIDTH = 410
DROP = 260
STRAP = 330
GND_STRAPS = 4
STRAP_CLEARANCE = 2000


def devices(script):
    sizes = testcell.sizes(script)
    return {entry["name"]: entry for entry in sizes["device"] if entry["cell"] == "bias"}


def unit_count(entry):
    if "units" in entry:
        return entry["units"]
    bus = re.fullmatch(r".*\[(\d+):(\d+)\]", entry["name"])
    return abs(int(bus.group(1)) - int(bus.group(2))) + 1 if bus else 1


def pattern(pairs, groups, sizes):
    """Fingers of a palindrome of pairs; each group's pairs must give its device's finger count."""
    half, centre_pair = pairs
    row = half + centre_pair + half[::-1]
    for letter, (name, _) in groups.items():
        if 2 * row.count(letter) != sizes[name]["nf"]:
            raise ValueError(f"{name}: {2 * row.count(letter)} fingers in the pattern, nf = {sizes[name]['nf']}")
    return "".join(letter * 2 for letter in row)


def finger(groups, sizes):
    """Finger width and length in um, shared by every group of a row."""
    found = {(sizes[name]["w"] / sizes[name]["nf"], sizes[name]["l"]) for name, _ in groups.values()}
    if len(found) != 1:
        raise ValueError(f"the groups of one row differ in finger width or length: {sorted(found)}")
    return found.pop()


def matched(layout, device, groups, pairs, sizes, supply, substrate=None):
    width, length = finger(groups, sizes)
    return mirror(layout, device, width, length, pattern(pairs, groups, sizes),
                  drains={letter: net for letter, (_, net) in groups.items()}, supply=supply, substrate=substrate)


def single(layout, name, entry, strips, gate, body, substrate=None):
    """One device in a row of its own."""
    fingers = entry["nf"]
    polarity = kit.mos(entry["model"])["polarity"]
    return mos.row(layout, f"bias_{name.lower()}", entry["model"], kit.nm(entry["w"] / fingers),
                   kit.nm(entry["l"]), "A" * fingers, strips, gate_net=gate, body_net=body,
                   substrate_net=substrate if polarity == "p" else None)


def track(row, net):
    return next(box for name, box in row.tracks if name == net)


def put(top, row, left, y):
    """A row placed with its extent's left edge at `left`: its ports and met2 tracks, and its extent."""
    x = left - row.cell.bbox().left
    testcell.place(top, row.cell, x, y)
    tracks = [shapes.Port(net, "met2", box) for net, box in row.tracks]
    return route.moved(row.ports + tracks, x, y), row.cell.bbox().moved(x, y)


def turned(ports, trans):
    """Ports of a cell placed with a rotation."""
    placed = []
    for item in ports:
        box = trans * kdb.Box(*item.box)
        placed.append(shapes.Port(item.name, item.layer, (box.left, box.bottom, box.right, box.top)))
    return placed


def middle(low, high):
    return kit.snap_down((low + high) // 2)


def centre(box):
    return middle(box[0], box[2]), middle(box[1], box[3])


def box_of(ports, name, layer=None):
    return route.port(ports, name, layer).box


def join(cell, first, second, width=STRAP):
    """met1 from the right end of one strip to the left end of the next, with a jog in the gap."""
    start = (first[2] - width // 2, centre(first)[1])
    end = (second[0] + width // 2, centre(second)[1])
    bend = middle(first[2], second[0])
    route.wire(cell, "met1", [start, (bend, start[1]), (bend, end[1]), end], width)


def drop(cell, x, upper, lower, lands_upper=False, lands_lower=False):
    """A met2 wire along y at x, with a via to the met1 below at either end."""
    route.straight(cell, "met2", (x, upper), (x, lower), DROP)
    for y, lands in ((upper, lands_upper), (lower, lands_lower)):
        if lands:
            route.via_stack(cell, (x, y), "met1", "met2")


def overlap(first, second, margin):
    """The stretch of x that two boxes share, less a margin at each end."""
    low, high = max(first[0], second[0]) + margin, min(first[2], second[2]) - margin
    if low > high:
        raise ValueError(f"boxes {first} and {second} share no stretch of x {2 * margin} nm long")
    return low, high


def spread(low, high, count, taken):
    """count places from low to high, each moved clear of the taken ones."""
    places = []
    for index in range(count):
        x = kit.snap_down(low + (high - low) * index // (count - 1))
        for other in taken:
            if abs(x - other) < STRAP_CLEARANCE:
                x = other + STRAP_CLEARANCE if x < high - STRAP_CLEARANCE else other - STRAP_CLEARANCE
        places.append(x)
    return places


size = devices(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "bias")

# place the pfet band: MPULLREF, the pmos mirror, MPSHIFT and MPCLAMP with their gate bars level, then MSTART
pmos = matched(layout, "pfet_g5v0d10v5", PMOS_GROUPS, PMOS_PAIRS, size, "VIN", "GND")
pullref = single(layout, "MPULLREF", size["MPULLREF"], ["VIN", "PBU"], "PBU", "VIN", "GND")
pshift = single(layout, "MPSHIFT", size["MPSHIFT"], ["D0", "VIN"], "PB", "VIN", "GND")
pclamp = single(layout, "MPCLAMP", size["MPCLAMP"], ["VIN", "NK"], "PB", "VIN", "GND")
start = single(layout, "MSTART", size["MSTART"], ["VIN", "D0"], "VPRE", "GND")

bar = box_of(pmos.ports, "PB")[1]
pullref_ports, pullref_box = put(top, pullref, 0, bar - box_of(pullref.ports, "PBU")[1])
pmos_ports, pmos_box = put(top, pmos, pullref_box.right, 0)
pshift_ports, pshift_box = put(top, pshift, pmos_box.right, bar - box_of(pshift.ports, "PB")[1])
pclamp_ports, pclamp_box = put(top, pclamp, pshift_box.right, bar - box_of(pclamp.ports, "PB")[1])
# MSTART's drain track level with the clamp's n-tap, so one met1 wire joins them
supply = centre(box_of(pclamp_ports, "VIN"))[1]
start_ports, start_box = put(top, start, pclamp_box.right + WELL_GAP, supply - centre(track(start, "VIN"))[1])
band = min(box.bottom for box in (pullref_box, pmos_box, pshift_box, pclamp_box, start_box)) - BAND_GAP

# place the nfet band: the nmos mirror in its ring, RBIAS turned along x, MFOLLOW and MSHIFT
nmos = matched(layout, "nfet_g5v0d10v5", NMOS_GROUPS, NMOS_PAIRS, size, "GND")
follow = single(layout, "MFOLLOW", size["MFOLLOW"], ["PB", "X", "PB", "X", "PB"], "D0", "GND")
shift = single(layout, "MSHIFT", size["MSHIFT"], ["VREF", "D0"], "D0", "GND")
resistor = size["RBIAS[1:0]"]
units = unit_count(resistor)
string = resistor_string(layout, resistor["w"], resistor["l"], "A" * units,
                         ["X"] + [f"XR{index}" for index in range(1, units)] + ["RBOT"], "GND")

follow_y = band - follow.cell.bbox().top
ring_y = follow_y + follow.cell.bbox().bottom + RING_WIDTH
extent = nmos.cell.bbox()
ring = ptap_ring(layout, (extent.width() + 2 * RING_CLEARANCE) / 1000, (extent.height() + 2 * RING_CLEARANCE) / 1000,
                 RING_WIDTH / 1000, net="GND")
testcell.place(top, ring.cell, RING_WIDTH, ring_y)
ring = ring.at(RING_WIDTH, ring_y)
nmos_ports, nmos_box = put(top, nmos, RING_WIDTH + RING_CLEARANCE, ring_y + RING_CLEARANCE - extent.bottom)

# RBIAS's X head level with MFOLLOW's X track, so one met2 wire joins them
quarter = kdb.Trans(kdb.Trans.R90, 0, 0)
head = centre(box_of(turned(string.ports, quarter), "X"))
string_trans = kdb.Trans(kdb.Trans.R90, ring.outline[2] + ROW_GAP - (quarter * string.cell.bbox()).left,
                         follow_y + centre(track(follow, "X"))[1] - head[1])
top.insert(kdb.CellInstArray(string.cell.cell_index(), string_trans))
string_ports = turned(string.ports, string_trans)
string_box = string_trans * string.cell.bbox()
follow_ports, follow_box = put(top, follow, string_box.right + ROW_GAP, follow_y)
shift_ports, shift_box = put(top, shift, follow_box.right + ROW_GAP, follow_y)

# wire PB: the mirror's gate bar through MPSHIFT's and MPCLAMP's, and down to MFOLLOW's drain track
gate = box_of(pmos_ports, "PB")
clamp_gate = box_of(pclamp_ports, "PB")
level = centre(gate)[1]
route.straight(top, "met1", (gate[2] - STRAP // 2, level), (clamp_gate[0] + STRAP // 2, level), gate[3] - gate[1])
drain = box_of(follow_ports, "PB", "met2")
drop(top, middle(*overlap(clamp_gate, drain, STRAP)), level, centre(drain)[1], lands_upper=True)

# wire D0: MSHIFT's and MFOLLOW's gate bars, MSTART's source and MPSHIFT's drain
shift_gate = box_of(shift_ports, "D0", "met1")
follow_gate = box_of(follow_ports, "D0")
shift_drain = centre(box_of(pshift_ports, "D0", "met2"))
start_source = centre(box_of(start_ports, "D0", "met2"))
level = centre(follow_gate)[1]
route.straight(top, "met1", (min(shift_drain[0], follow_gate[0] + STRAP // 2), level),
               (max(start_source[0], shift_gate[2] - STRAP // 2), level), follow_gate[3] - follow_gate[1])
drop(top, shift_drain[0], shift_drain[1], level, lands_lower=True)
drop(top, start_source[0], start_source[1], level, lands_lower=True)

# wire X: MFOLLOW's source track over the resistor's tap to its X head
source = box_of(follow_ports, "X", "met2")
head = centre(box_of(string_ports, "X"))
route.straight(top, "met2", (source[0] + DROP // 2, head[1]), head, DROP)
route.via_stack(top, head, "met1", "met2")

# wire NB: MPRETURN's drain track down to the nmos mirror's gate bar
drain = box_of(pmos_ports, "NB", "met2")
gate = box_of(nmos_ports, "NB")
nb_x = middle(*overlap(drain, gate, STRAP))
drop(top, nb_x, centre(drain)[1], centre(gate)[1], lands_lower=True)

# wire PBU: MNPULL's drain track out past the row's end and up to MPULLREF's gate bar
drain = box_of(nmos_ports, "PBU", "met2")
gate = centre(box_of(pullref_ports, "PBU"))
route.wire(top, "met2", [(drain[0] + DROP // 2, centre(drain)[1]), (gate[0], centre(drain)[1]), gate], DROP)
route.via_stack(top, gate, "met1", "met2")

# wire VIN: the n-taps in a chain, then MSTART's drain
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pshift_ports), (pshift_ports, pclamp_ports)):
    join(top, box_of(first, "VIN"), box_of(second, "VIN"))
tap = box_of(pclamp_ports, "VIN")
route.straight(top, "met1", (tap[2] - STRAP // 2, supply), (centre(box_of(start_ports, "VIN", "met2"))[0], supply),
               STRAP)

# wire GND: the pfet band's substrate taps, straps down to the ring, and RBIAS to the ring and MFOLLOW
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pshift_ports), (pshift_ports, pclamp_ports),
                      (pclamp_ports, start_ports)):
    join(top, box_of(first, "GND"), box_of(second, "GND"))
substrate = box_of(pmos_ports, "GND")
ring_top = ring.metal["top"]
for x in spread(*overlap(substrate, ring_top, STRAP_CLEARANCE), GND_STRAPS, [nb_x]):
    drop(top, x, centre(substrate)[1], centre(ring_top)[1], lands_upper=True, lands_lower=True)
# one column only: a second would close a met1 loop inside the ring
body = box_of(nmos_ports, "GND")
route.straight(top, "met1", (body[2] - STRAP_CLEARANCE, centre(body)[1]),
               (body[2] - STRAP_CLEARANCE, centre(ring.metal["bottom"])[1]), 2 * STRAP)
dummy = string_trans * kdb.Box(*string.segments[-1][1].heads["top"])
dummy = (dummy.left, dummy.bottom, dummy.right, dummy.top)
route.straight(top, "met1", (centre(ring.metal["right"])[0], centre(dummy)[1]), centre(dummy), dummy[3] - dummy[1])
string_tap = box_of(string_ports, "GND")
foot = box_of(string_ports, "RBOT")
route.straight(top, "met1", centre(foot), (centre(string_tap)[0], centre(foot)[1]), foot[3] - foot[1])
body = box_of(follow_ports, "GND")
route.straight(top, "met1", (centre(string_tap)[0], centre(body)[1]), (body[0] + STRAP // 2, centre(body)[1]), STRAP)
join(top, body, box_of(shift_ports, "GND"))

# label the pins, and PB, NB, D0 and X for the geometric check and the benches
pins = [route.port(pmos_ports, "VIN"), route.port(pmos_ports, "GND"), route.port(start_ports, "VPRE"),
        route.port(shift_ports, "VREF", "met1"), route.port(pmos_ports, "TAIL", "met2"),
        route.port(pmos_ports, "DETECT", "met2"), route.port(pclamp_ports, "NK", "met1"),
        route.port(nmos_ports, "SINK", "met2"), route.port(nmos_ports, "H2", "met2"),
        route.port(nmos_ports, "PBU", "met2")]
inner = [route.port(pmos_ports, "PB"), route.port(nmos_ports, "NB"), route.port(follow_ports, "D0"),
         route.port(follow_ports, "X", "met2")]
testcell.write(layout, top, pins + inner)
