import re

import klayout.db as kdb

from ustile import kit, route, shapes, testcell
from ustile.devices import mos
from ustile.primitives.guard_ring import ptap_ring
from ustile.primitives.mirror import mirror
from ustile.primitives.resistor_string import resistor_string

# finger pairs around a shared drain: the left half of each palindrome, then its middle pair.
# MPRETURN's pairs come after MPDETECT's, so NB gets the lowest track and drops to the nmos row clear of the others.
PMOS_PAIRS = ("BABDBCBCBA", "B")
NMOS_PAIRS = ("DBADBDBABD", "C")
PMOS_GROUPS = {"A": ("MPREF", "PB"), "B": ("MPTAIL", "TAIL"), "C": ("MPRETURN", "NB"), "D": ("MPDETECT", "DETECT")}
NMOS_GROUPS = {"A": ("MNREF", "NB"), "B": ("MNTAIL", "SINK"), "C": ("MNHOLD", "H2"), "D": ("MNPULL", "PBU")}

# spacing in nm; the pfet rows abut, so their n-wells merge (nwell.8 asks 2 um between separate ones)
ROW_GAP = 1400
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


def single(layout, name, entry, strips, gate, body, substrate=None, track_slots=0):
    """One device in a row of its own."""
    fingers = entry["nf"]
    polarity = kit.mos(entry["model"])["polarity"]
    return mos.row(layout, f"bias_{name.lower()}", entry["model"], kit.nm(entry["w"] / fingers),
                   kit.nm(entry["l"]), "A" * fingers, strips, gate_net=gate, body_net=body,
                   substrate_net=substrate if polarity == "p" else None, track_slots=track_slots)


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

# place the pfet band: MPULLREF, the pmos mirror, MPCLAMP and MPSHIFT, gate bars level, n-wells merged
pmos = matched(layout, "pfet_g5v0d10v5", PMOS_GROUPS, PMOS_PAIRS, size, "VIN", "GND")
pullref = single(layout, "MPULLREF", size["MPULLREF"], ["VIN", "PBU"], "PBU", "VIN", "GND")
# the mirror's three drain tracks set its taps' height, and the rows beside it keep room for as many
slots = len(pmos.tracks)
pclamp = single(layout, "MPCLAMP", size["MPCLAMP"], ["VIN", "NK", "VIN"], "PB", "VIN", "GND", slots)
pshift = single(layout, "MPSHIFT", size["MPSHIFT"], ["VIN", "D0", "VIN"], "PB", "VIN", "GND", slots)

bar = box_of(pmos.ports, "PB")[1]
pullref_ports, pullref_box = put(top, pullref, 0, bar - box_of(pullref.ports, "PBU")[1])
pmos_ports, pmos_box = put(top, pmos, pullref_box.right, 0)
pclamp_ports, pclamp_box = put(top, pclamp, pmos_box.right, bar - box_of(pclamp.ports, "PB")[1])
pshift_ports, pshift_box = put(top, pshift, pclamp_box.right, bar - box_of(pshift.ports, "PB")[1])
band = min(box.bottom for box in (pullref_box, pmos_box, pclamp_box, pshift_box)) - BAND_GAP

# place the nfet band: the nmos mirror in its ring, RBIAS turned along x, and MSTART under MPSHIFT's n-tap
nmos = matched(layout, "nfet_g5v0d10v5", NMOS_GROUPS, NMOS_PAIRS, size, "GND")
resistor = next(entry for name, entry in size.items() if re.fullmatch(r"RBIAS(\[\d+:\d+\])?", name))
units = unit_count(resistor)
string = resistor_string(layout, resistor["w"], resistor["l"], "A" * units,
                         ["X"] + [f"XR{index}" for index in range(1, units)] + ["RBOT"], "GND")
start = single(layout, "MSTART", size["MSTART"], ["VIN", "D0"], "VPRE", "GND")

extent = nmos.cell.bbox()
hole = (extent.width() + 2 * RING_CLEARANCE, extent.height() + 2 * RING_CLEARANCE)
ring_y = band - RING_WIDTH - hole[1]
ring = ptap_ring(layout, hole[0] / 1000, hole[1] / 1000, RING_WIDTH / 1000, net="GND")
testcell.place(top, ring.cell, RING_WIDTH, ring_y)
ring = ring.at(RING_WIDTH, ring_y)
nmos_ports, nmos_box = put(top, nmos, RING_WIDTH + RING_CLEARANCE, ring_y + RING_CLEARANCE - extent.bottom)
floor = ring.outline[1]

# the column beside both bands: MFOLLOW and MSHIFT, standing on the ring's floor
follow = single(layout, "MFOLLOW", size["MFOLLOW"], ["PB", "X", "PB", "X", "PB"], "D0", "GND")
shift = single(layout, "MSHIFT", size["MSHIFT"], ["VREF", "D0"], "D0", "GND")
follow_y = floor - follow.cell.bbox().bottom

# RBIAS's X head level with MFOLLOW's X track, so one met2 wire joins them
quarter = kdb.Trans(kdb.Trans.R90, 0, 0)
head = centre(box_of(turned(string.ports, quarter), "X"))
string_trans = kdb.Trans(kdb.Trans.R90, ring.outline[2] + ROW_GAP - (quarter * string.cell.bbox()).left,
                         follow_y + centre(track(follow, "X"))[1] - head[1])
top.insert(kdb.CellInstArray(string.cell.cell_index(), string_trans))
string_ports = turned(string.ports, string_trans)
string_box = string_trans * string.cell.bbox()

# MSTART's drain strip under MPSHIFT's n-tap, so one met2 drop joins them
supply = box_of(pshift_ports, "VIN")
start_x = centre(supply)[0] - centre(track(start, "VIN"))[0] + start.cell.bbox().left
if start_x < string_box.right + ROW_GAP:
    raise ValueError("MSTART does not fit between RBIAS and the column")
start_ports, start_box = put(top, start, start_x, band - start.cell.bbox().top)

# two drops share the gap before the column: D0 on the left, PB on the right
d0_x = kit.snap_down(max(pshift_box.right, start_box.right) + ROW_GAP // 2)
pb_x = d0_x + DROP + 2 * STRAP
follow_ports, follow_box = put(top, follow, pb_x + ROW_GAP // 2, follow_y)
shift_ports, shift_box = put(top, shift, follow_box.right + ROW_GAP, follow_y)

# wire PB: the mirror's gate bar through MPCLAMP's and MPSHIFT's, down the gap and into MFOLLOW's drain track
gate = box_of(pmos_ports, "PB")
level = centre(gate)[1]
route.straight(top, "met1", (gate[2] - STRAP // 2, level), (pb_x, level), gate[3] - gate[1])
route.via_stack(top, (pb_x, level), "met1", "met2")
drain = box_of(follow_ports, "PB", "met2")
route.wire(top, "met2", [(pb_x, level), (pb_x, centre(drain)[1]), (drain[0] + DROP // 2, centre(drain)[1])], DROP)

# wire D0: MPSHIFT's drain and MSTART's source down the gap, across to MFOLLOW's and MSHIFT's gate bars
shift_drain = box_of(pshift_ports, "D0", "met2")
start_source = box_of(start_ports, "D0", "met2")
route.wire(top, "met2", [(shift_drain[0] + DROP // 2, centre(shift_drain)[1]), (d0_x, centre(shift_drain)[1]),
                         (d0_x, centre(start_source)[1]), (start_source[0] + DROP // 2, centre(start_source)[1])],
           DROP)
follow_gate = box_of(follow_ports, "D0")
shift_gate = box_of(shift_ports, "D0", "met1")
level = centre(follow_gate)[1]
route.via_stack(top, (d0_x, level), "met1", "met2")
route.straight(top, "met1", (d0_x, level), (shift_gate[2] - STRAP // 2, level), follow_gate[3] - follow_gate[1])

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

# wire VIN: the n-taps in a chain, and down to MSTART's drain
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pclamp_ports), (pclamp_ports, pshift_ports)):
    join(top, box_of(first, "VIN"), box_of(second, "VIN"))
drain = centre(box_of(start_ports, "VIN", "met2"))
drop(top, drain[0], centre(supply)[1], drain[1], lands_upper=True)

# wire GND: the pfet band's substrate taps, straps down to the ring, and along the floor through RBIAS's tap
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pclamp_ports), (pclamp_ports, pshift_ports)):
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
start_body = box_of(start_ports, "GND")
route.straight(top, "met1", (centre(start_body)[0], centre(start_body)[1]), (centre(start_body)[0], centre(body)[1]),
               STRAP)

# label the pins, and PB, NB, D0 and X for the geometric check and the benches
pins = [route.port(pmos_ports, "VIN"), route.port(pmos_ports, "GND"), route.port(start_ports, "VPRE"),
        route.port(shift_ports, "VREF", "met1"), route.port(pmos_ports, "TAIL", "met2"),
        route.port(pmos_ports, "DETECT", "met2"), route.port(pclamp_ports, "NK", "met1"),
        route.port(nmos_ports, "SINK", "met2"), route.port(nmos_ports, "H2", "met2"),
        route.port(nmos_ports, "PBU", "met2")]
inner = [route.port(pmos_ports, "PB"), route.port(nmos_ports, "NB"), route.port(follow_ports, "D0"),
         route.port(follow_ports, "X", "met2")]
testcell.write(layout, top, pins + inner)
