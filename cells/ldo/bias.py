import re

import klayout.db as kdb

from ustile import kit, route, shapes, testcell
from ustile.devices import mos
from ustile.primitives.guard_ring import ptap_ring
from ustile.primitives.mirror import mirror
from ustile.primitives.resistor_string import resistor_string

# finger pairs around a shared drain: the left half of each palindrome and its middle pair
PMOS_HALF, PMOS_MIDDLE = "BABDBCBCBA", "B"
NMOS_HALF, NMOS_MIDDLE = "DBADBDBABD", "C"
PMOS_GROUPS = {"A": ("MPREF", "PB"), "B": ("MPTAIL", "TAIL"), "C": ("MPRETURN", "NB"), "D": ("MPDETECT", "DETECT")}
NMOS_GROUPS = {"A": ("MNREF", "NB"), "B": ("MNTAIL", "SINK"), "C": ("MNHOLD", "H2"), "D": ("MNPULL", "PBU")}

ROW_GAP = 1400
WELL_SPACE = 2000
WELL_GAP = 1500
BAND_GAP = 1500
RING_CLEARANCE = 500
RING_WIDTH = 410
DROP = 260
STRAP = 330
GND_STRAPS = 4


def devices(script):
    sizes = testcell.sizes(script)
    return {entry["name"]: entry for entry in sizes["device"] if entry["cell"] == "bias"}


def unit_count(entry):
    if "units" in entry:
        return entry["units"]
    bus = re.fullmatch(r".*\[(\d+):(\d+)\]", entry["name"])
    return abs(int(bus.group(1)) - int(bus.group(2))) + 1 if bus else 1


def paired(half, middle, groups, sizes):
    """A palindrome of finger pairs; each group's pairs must give its device's finger count."""
    pairs = half + middle + half[::-1]
    for letter, (name, _) in groups.items():
        if 2 * pairs.count(letter) != sizes[name]["nf"]:
            raise ValueError(f"{name}: {2 * pairs.count(letter)} fingers in the pattern, nf = {sizes[name]['nf']}")
    return "".join(letter * 2 for letter in pairs)


def finger(groups, sizes):
    """Finger width and length in um, shared by every group of a row."""
    found = {(sizes[name]["w"] / sizes[name]["nf"], sizes[name]["l"]) for name, _ in groups.values()}
    if len(found) != 1:
        raise ValueError(f"the groups of one row differ in finger width or length: {sorted(found)}")
    return found.pop()


def single(layout, name, entry, strips, gate, body, substrate=None):
    """One device in a row of its own."""
    fingers = entry["nf"]
    polarity = kit.mos(entry["model"])["polarity"]
    return mos.row(layout, f"bias_{name.lower()}", entry["model"], kit.nm(entry["w"] / fingers),
                   kit.nm(entry["l"]), "A" * fingers, strips, gate_net=gate, body_net=body,
                   substrate_net=substrate if polarity == "p" else None)


def put(top, row, x, y):
    """Place a row with the left edge of its extent at x and its origin at y; its ports and tracks as placed."""
    x -= row.cell.bbox().left
    testcell.place(top, row.cell, x, y)
    tracks = [shapes.Port(net, "met2", box) for net, box in row.tracks]
    return route.moved(row.ports + tracks, x, y), row.cell.bbox().moved(x, y)


def track(row, net):
    return next(box for name, box in row.tracks if name == net)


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


size = devices(__file__)
layout = shapes.new_layout()
top = testcell.top_cell(layout, "bias")

# place the pfet band, gate bars level with the mirror's
pmos_w, pmos_l = finger(PMOS_GROUPS, size)
pmos = mirror(layout, "pfet_g5v0d10v5", pmos_w, pmos_l, paired(PMOS_HALF, PMOS_MIDDLE, PMOS_GROUPS, size),
              drains={letter: net for letter, (_, net) in PMOS_GROUPS.items()}, supply="VIN", substrate="GND")
pullref = single(layout, "MPULLREF", size["MPULLREF"], ["VIN", "PBU"], "PBU", "VIN", "GND")
pshift = single(layout, "MPSHIFT", size["MPSHIFT"], ["D0", "VIN"], "PB", "VIN", "GND")
pclamp = single(layout, "MPCLAMP", size["MPCLAMP"], ["VIN", "NK"], "PB", "VIN", "GND")
start = single(layout, "MSTART", size["MSTART"], ["VIN", "D0"], "VPRE", "GND")

bar = route.port(pmos.ports, "PB").box[1]
pullref_ports, pullref_box = put(top, pullref, 0, bar - route.port(pullref.ports, "PBU").box[1])
pmos_ports, pmos_box = put(top, pmos, pullref_box.right + WELL_SPACE, 0)
pshift_ports, pshift_box = put(top, pshift, pmos_box.right + WELL_SPACE, bar - route.port(pshift.ports, "PB").box[1])
pclamp_ports, pclamp_box = put(top, pclamp, pshift_box.right + WELL_SPACE, bar - route.port(pclamp.ports, "PB").box[1])
# MSTART's drain strip level with the clamp's n-tap, so one met1 wire joins them
supply = centre(route.port(pclamp_ports, "VIN").box)[1]
start_ports, start_box = put(top, start, pclamp_box.right + WELL_GAP, supply - centre(track(start, "VIN"))[1])
band = min(box.bottom for box in (pullref_box, pmos_box, pshift_box, pclamp_box, start_box)) - BAND_GAP

# place the nfet band: the ringed nmos mirror, RBIAS turned along x, MFOLLOW and MSHIFT
nmos_w, nmos_l = finger(NMOS_GROUPS, size)
nmos = mirror(layout, "nfet_g5v0d10v5", nmos_w, nmos_l, paired(NMOS_HALF, NMOS_MIDDLE, NMOS_GROUPS, size),
              drains={letter: net for letter, (_, net) in NMOS_GROUPS.items()}, supply="GND")
follow = single(layout, "MFOLLOW", size["MFOLLOW"], ["PB", "X", "PB", "X", "PB"], "D0", "GND")
shift = single(layout, "MSHIFT", size["MSHIFT"], ["VREF", "D0"], "D0", "GND")
resistor = size["RBIAS[1:0]"]
units = unit_count(resistor)
string = resistor_string(layout, resistor["w"], resistor["l"], "A" * units,
                         ["X"] + [f"XR{index}" for index in range(1, units)] + ["RBOT"], "GND")

follow_y = band - follow.cell.bbox().top
# RBIAS's X head level with MFOLLOW's X track, so one met2 wire joins them
quarter = kdb.Trans(kdb.Trans.R90, 0, 0)
string_box = quarter * string.cell.bbox()
head = centre(route.port(turned(string.ports, quarter), "X").box)
x_track = centre(track(follow, "X"))
string_y = follow_y + x_track[1] - head[1]
lower_dummy = quarter * kdb.Box(*string.segments[0][1].poly)

extent = nmos.cell.bbox()
hole = (extent.width() + 2 * RING_CLEARANCE, extent.height() + 2 * RING_CLEARANCE)
ring_x, ring_y = RING_WIDTH, string_y + lower_dummy.bottom
ring = ptap_ring(layout, hole[0] / 1000, hole[1] / 1000, RING_WIDTH / 1000, net="GND")
testcell.place(top, ring.cell, ring_x, ring_y)
ring = ring.at(ring_x, ring_y)
nmos_ports, nmos_box = put(top, nmos, ring_x + RING_CLEARANCE, ring_y + RING_CLEARANCE - extent.bottom)

string_x = ring.outline[2] + ROW_GAP - string_box.left
string_trans = kdb.Trans(kdb.Trans.R90, string_x, string_y)
top.insert(kdb.CellInstArray(string.cell.cell_index(), string_trans))
string_ports = turned(string.ports, string_trans)
string_placed = string_trans * string.cell.bbox()
follow_ports, follow_box = put(top, follow, string_placed.right + ROW_GAP, follow_y)
shift_ports, shift_box = put(top, shift, follow_box.right + ROW_GAP, follow_y)

# wire PB: the mirror's gate bar through MPSHIFT's and MPCLAMP's, and down to MFOLLOW's drain track
gate = route.port(pmos_ports, "PB").box
clamp_gate = route.port(pclamp_ports, "PB").box
level = centre(gate)[1]
route.straight(top, "met1", (gate[2] - STRAP // 2, level), (clamp_gate[0] + STRAP // 2, level), gate[3] - gate[1])
drain = route.port(follow_ports, "PB", "met2").box
reach = (max(clamp_gate[0], drain[0]) + STRAP, min(clamp_gate[2], drain[2]) - STRAP)
if reach[0] > reach[1]:
    raise ValueError("MPCLAMP's gate bar does not stand over MFOLLOW's drain track")
drop(top, middle(*reach), level, centre(drain)[1], lands_upper=True)

# wire D0: MSHIFT's and MFOLLOW's gate bars, MSTART's source and MPSHIFT's drain
shift_gate = route.port(shift_ports, "D0", "met1").box
follow_gate = route.port(follow_ports, "D0").box
shifter = centre(route.port(pshift_ports, "D0", "met2").box)
starter = centre(route.port(start_ports, "D0", "met2").box)
level = centre(follow_gate)[1]
route.straight(top, "met1", (min(shifter[0], follow_gate[0] + STRAP // 2), level),
               (max(starter[0], shift_gate[2] - STRAP // 2), level), follow_gate[3] - follow_gate[1])
drop(top, shifter[0], shifter[1], level, lands_lower=True)
drop(top, starter[0], starter[1], level, lands_lower=True)

# wire X: MFOLLOW's source track over the resistor's tap to its X head
source = route.port(follow_ports, "X", "met2").box
head = centre(route.port(string_ports, "X").box)
route.straight(top, "met2", (source[0] + DROP // 2, head[1]), head, DROP)
route.via_stack(top, head, "met1", "met2")

# wire NB: MPRETURN's drain track down to the nmos mirror's gate bar
drain = route.port(pmos_ports, "NB", "met2").box
gate = route.port(nmos_ports, "NB").box
reach = (max(drain[0], gate[0]) + STRAP, min(drain[2], gate[2]) - STRAP)
nb_x = middle(*reach)
drop(top, nb_x, centre(drain)[1], centre(gate)[1], lands_lower=True)

# wire PBU: MNPULL's drain track out past the row's end and up to MPULLREF's gate bar
drain = route.port(nmos_ports, "PBU", "met2").box
gate = centre(route.port(pullref_ports, "PBU").box)
route.wire(top, "met2", [(drain[0] + DROP // 2, centre(drain)[1]), (gate[0], centre(drain)[1]), gate], DROP)
route.via_stack(top, gate, "met1", "met2")

# wire VIN: the n-taps in a chain, then MSTART's drain
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pshift_ports), (pshift_ports, pclamp_ports)):
    join(top, route.port(first, "VIN").box, route.port(second, "VIN").box)
tap = route.port(pclamp_ports, "VIN").box
route.straight(top, "met1", (tap[2] - STRAP // 2, supply), (centre(route.port(start_ports, "VIN", "met2").box)[0],
                                                            supply), STRAP)

# wire GND: the substrate taps of the pfet band, straps down to the ring, and the nfet band through RBIAS
for first, second in ((pullref_ports, pmos_ports), (pmos_ports, pshift_ports), (pshift_ports, pclamp_ports),
                      (pclamp_ports, start_ports)):
    join(top, route.port(first, "GND").box, route.port(second, "GND").box)
substrate = route.port(pmos_ports, "GND").box
ring_top = ring.metal["top"]
inner = (max(substrate[0], ring_top[0]) + 2000, min(substrate[2], ring_top[2]) - 2000)
for index in range(GND_STRAPS):
    x = kit.snap_down(inner[0] + (inner[1] - inner[0]) * index // (GND_STRAPS - 1))
    if abs(x - nb_x) < 2000:
        x += 4000 if index < GND_STRAPS - 1 else -4000
    drop(top, x, centre(substrate)[1], centre(ring_top)[1], lands_upper=True, lands_lower=True)
body = route.port(nmos_ports, "GND").box
ring_bottom = ring.metal["bottom"]
for x in (body[0] + 1000, body[2] - 1000):
    route.straight(top, "met1", (x, centre(body)[1]), (x, centre(ring_bottom)[1]), 500)
dummy = string_trans * kdb.Box(*string.segments[-1][1].heads["top"])
ring_side = ring.metal["right"]
route.straight(top, "met1", (centre(ring_side)[0], dummy.center().y), (dummy.center().x, dummy.center().y),
               dummy.height())
string_tap = route.port(string_ports, "GND").box
foot = route.port(string_ports, "RBOT").box
route.straight(top, "met1", (centre(foot)[0], centre(foot)[1]), (centre(string_tap)[0], centre(foot)[1]),
               foot[3] - foot[1])
body = route.port(follow_ports, "GND").box
route.straight(top, "met1", (centre(string_tap)[0], centre(body)[1]), (body[0] + STRAP // 2, centre(body)[1]),
               STRAP)
join(top, body, route.port(shift_ports, "GND").box)

# label
pins = [route.port(pmos_ports, "VIN"), route.port(pmos_ports, "GND"), route.port(start_ports, "VPRE"),
        route.port(shift_ports, "VREF", "met2"), route.port(pmos_ports, "TAIL", "met2"),
        route.port(pmos_ports, "DETECT", "met2"), route.port(pclamp_ports, "NK", "met2"),
        route.port(nmos_ports, "SINK", "met2"), route.port(nmos_ports, "H2", "met2"),
        route.port(nmos_ports, "PBU", "met2")]
testcell.write(layout, top, pins)
