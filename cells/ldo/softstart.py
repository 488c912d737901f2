import re

import klayout.db as kdb

from ustile import kit, route, shapes, testcell
from ustile.devices import mos
from ustile.primitives.mim_array import bank_pattern, mim_bank
from ustile.primitives.mirror import assign_strips, mirror
from ustile.primitives.resistor_string import resistor_string

DETECT_PATTERN = "BBAABB"
LOAD_PATTERN = "ABBA"
DUMMY = "-"
BANK_COLUMNS = 2

# clearances between the placed cells, in nm
STRING_TO_ROWS = 2500
ROW_GAP = 1500
COLUMN_GAP = 2000
LINE_PITCH = 800
BANK_KEEP_OUT = 3000

# wires: signal lines, the joins between row tracks (as tall as a track) and the plate feeds
WIRE = 300
TRACK = mos.TRACK_HEIGHT
PLATE_FEED = 1000
TAB = 2000

size = testcell.sizes(__file__)
devices = {entry["name"]: entry for entry in size["device"] if entry["cell"] == "softstart"}
layout = shapes.new_layout()
top = testcell.top_cell(layout, "softstart")


def finger_um(pattern, groups):
    """The one finger width of a row, from the devices that its letters stand for."""
    widths = set()
    for letter, name in groups.items():
        device = devices[name]
        if pattern.count(letter) != device["nf"]:
            raise SystemExit(f"{name} has nf = {device['nf']}, the pattern {pattern} gives it {pattern.count(letter)}")
        widths.add(device["w"] / device["nf"])
    if len(widths) != 1:
        raise SystemExit(f"{', '.join(groups.values())} have unequal fingers ({sorted(widths)} um)")
    return widths.pop()


def bus_width(name):
    first, last = re.fullmatch(r"\w+\[(\d+):(\d+)\]", name).groups()
    return abs(int(first) - int(last)) + 1


def turned_box(box, trans):
    box = kdb.Box(*box).transformed(trans)
    return (box.left, box.bottom, box.right, box.top)


def turned(ports, trans):
    """Ports of a cell placed with a rotation or mirror."""
    return [shapes.Port(item.name, item.layer, turned_box(item.box, trans)) for item in ports]


def moved_box(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def middle(box):
    return ((box[0] + box[2]) // 2 // kit.GRID * kit.GRID, (box[1] + box[3]) // 2 // kit.GRID * kit.GRID)


def place_turned(child, x, y, trans):
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y) * trans))


def pin(name, layer, x, y):
    """A small box on the pin's wire, for its label."""
    half = 100
    return shapes.Port(name, layer, (x - half, y - half, x + half, y + half))


# comparator pair, one row in its own n-well on DETECT
detect_groups = {"A": "MDETECTA", "B": "MDETECTB"}
detect_finger = finger_um(DETECT_PATTERN, detect_groups)
detect_strips = [{"A": "DOWN", "B": "MB"}.get(net, net) for net in assign_strips(DETECT_PATTERN, "DETECT")]
detector = mos.row(layout, "softstart_detect", "pfet_g5v0d10v5", kit.nm(detect_finger),
                   kit.nm(devices["MDETECTA"]["l"]), DUMMY + DETECT_PATTERN + DUMMY,
                   ["DETECT"] + detect_strips + ["DETECT"], gate_net=None, body_net="DETECT",
                   substrate_net="GND", dummy=DUMMY, gate_nets={"A": "VREFS", "B": "VFB"})

# load mirror, MDLOADB the diode on MB
load_groups = {"A": "MDLOADB", "B": "MDLOADA"}
load = mirror(layout, "nfet_g5v0d10v5", finger_um(LOAD_PATTERN, load_groups), devices["MDLOADB"]["l"],
              LOAD_PATTERN, drains={"A": "MB", "B": "DOWN"}, supply="GND", ratio=(1, 1))

pull_down_size = devices["MPULLDOWN"]
if pull_down_size["nf"] != 1:
    raise SystemExit(f"MPULLDOWN has nf = {pull_down_size['nf']}; the layout draws one finger")
pull_down = mos.row(layout, "softstart_pull_down", "nfet_g5v0d10v5", kit.nm(pull_down_size["w"]),
                    kit.nm(pull_down_size["l"]), "A", ["VOUT", "GND"], gate_net="DOWN", body_net="GND")

# filter: RSS from VREF to VREFS through SS1 to SS7, CSS from VREFS to GND
resistor_size = devices["RSS[7:0]"]
units = bus_width("RSS[7:0]")
string = resistor_string(layout, resistor_size["w"], resistor_size["l"], "A" * units,
                         ["VREF"] + [f"SS{index}" for index in range(1, units)] + ["VREFS"], supply="GND")
capacitor_size = devices["CSS[7:0]"]
if capacitor_size["units"] != bus_width("CSS[7:0]"):
    raise SystemExit(f"CSS has {capacitor_size['units']} units in sizes.toml and {bus_width('CSS[7:0]')} in its name")
bank = mim_bank(layout, capacitor_size["w"], capacitor_size["l"],
                bank_pattern(capacitor_size["units"], BANK_COLUMNS), "VREFS", "GND")

# place

# the string stands at the origin; the bank covers its upper part, its met3 plate a shield on GND
testcell.place(top, string.cell)
string_box = string.cell.bbox()
sheet = route.port(bank.ports, "GND").box
bank_x = string_box.left - sheet[0]
bank_y = string_box.top - sheet[3]
testcell.place(top, bank.cell, bank_x, bank_y)
bank_ports = route.moved(bank.ports, bank_x, bank_y)
sheet = route.port(bank_ports, "GND").box

# load row beside the string's foot, its tap in line with the string's tap
string_tap = route.port(string.ports, "GND").box
load_box = load.cell.bbox()
load_x = string_box.right + STRING_TO_ROWS - load_box.left
load_y = string_tap[1] - route.port(load.ports, "GND").box[1]
testcell.place(top, load.cell, load_x, load_y)
load_ports = route.moved(load.ports, load_x, load_y)
load_tracks = {net: moved_box(box, load_x, load_y) for net, box in load.tracks}

# comparator row above, the DOWN strips of both rows on one line
detect_down = route.port(detector.ports, "DOWN").box
load_down = route.port(load.ports, "DOWN").box
detect_x = load_x + middle(load_down)[0] - middle(detect_down)[0]
detect_y = load_y + load_box.top + ROW_GAP - detector.cell.bbox().bottom
testcell.place(top, detector.cell, detect_x, detect_y)
detect_ports = route.moved(detector.ports, detect_x, detect_y)
detect_tracks = {net: moved_box(box, detect_x, detect_y) for net, box in detector.tracks}

# pull-down turned over, its gate bar down at the level of the gap between the rows
gap_y = (route.port(load_ports, "MB").box[3] + route.port(detect_ports, "GND").box[1]) // 2 // kit.GRID * kit.GRID
turn = kdb.Trans(kdb.Trans.R180)
pull_down_box = pull_down.cell.bbox().transformed(turn)
pull_down_bar = kdb.Box(*route.port(pull_down.ports, "DOWN").box).transformed(turn)
pull_down_x = load_x + load_box.right + COLUMN_GAP - pull_down_box.left
pull_down_y = gap_y - (pull_down_bar.bottom + pull_down_bar.top) // 2
place_turned(pull_down.cell, pull_down_x, pull_down_y, turn)
pull_down_ports = route.moved(turned(pull_down.ports, turn), pull_down_x, pull_down_y)
pull_down_tracks = {net: moved_box(turned_box(box, turn), pull_down_x, pull_down_y) for net, box in pull_down.tracks}

# wire

right_edge = sheet[2]
lines_y = max(pull_down_y + pull_down_box.top, detect_y + detector.cell.bbox().top) + LINE_PITCH
vrefs_y, detect_line_y, vfb_y = (lines_y + index * LINE_PITCH for index in range(3))
column_x = pull_down_x + pull_down_box.right + COLUMN_GAP
spine_x = (string_box.right + load_x + load_box.left) // 2 // kit.GRID * kit.GRID
foot_y = string_box.bottom - LINE_PITCH
ports = []

# DOWN: both rows' tracks on one met2 line, and over to the pull-down's gate bar
centre_x = middle(detect_tracks["DOWN"])[0]
route.straight(top, "met2", (centre_x, middle(detect_tracks["DOWN"])[1]), (centre_x, middle(load_tracks["DOWN"])[1]),
               TRACK)
route.via_stack(top, (centre_x, gap_y), "met1", "met2")
route.straight(top, "met1", (centre_x, gap_y), (middle(route.port(pull_down_ports, "DOWN").box)[0], gap_y), WIRE)
# the geometric check names the drains of both rows, so the inner nets DOWN and MB carry labels too
ports.append(pin("DOWN", "met1", (centre_x + pull_down_x) // 2 // kit.GRID * kit.GRID, gap_y))

# MB: the comparator's MB track down to the load's gate bar
mb_x = middle(route.port(detect_ports, "MB").box)[0]
mb_bar = route.port(load_ports, "MB").box
route.straight(top, "met2", (mb_x, middle(detect_tracks["MB"])[1]), (mb_x, middle(mb_bar)[1]), TRACK)
route.via_stack(top, (mb_x, middle(mb_bar)[1]), "met1", "met2")
ports.append(pin("MB", "met2", mb_x, gap_y))

# GND: taps of the string, both rows and the pull-down, and the bank's plate
detect_substrate = route.port(detect_ports, "GND").box
load_tap = route.port(load_ports, "GND").box
ground_x = detect_substrate[2] - 2 * WIRE
route.via_stack(top, (ground_x, middle(detect_substrate)[1]), "met1", "met2")
route.straight(top, "met2", (ground_x, middle(detect_substrate)[1]), (ground_x, middle(load_tap)[1]), TRACK)
route.via_stack(top, (ground_x, middle(load_tap)[1]), "met1", "met2")
tap_y = middle(load_tap)[1]
route.straight(top, "met1", (middle(string_tap)[0], tap_y), (right_edge - WIRE, tap_y), load_tap[3] - load_tap[1])
pull_down_tap = route.port(pull_down_ports, "GND").box
route.straight(top, "met1", (middle(pull_down_tap)[0], middle(pull_down_tap)[1]), (column_x, middle(pull_down_tap)[1]),
               pull_down_tap[3] - pull_down_tap[1])
tab_y = sheet[1] - BANK_KEEP_OUT
shapes.box(top, "met3", column_x - TAB // 2, tab_y - TAB // 2, column_x + TAB // 2, sheet[1] + TAB // 2)
route.via_stack(top, (column_x, tab_y), "met1", "met3")
route.straight(top, "met2", (column_x, tab_y), (column_x, tap_y), WIRE)
for y in (middle(pull_down_tap)[1], tap_y):
    route.via_stack(top, (column_x, y), "met1", "met2")
ports.append(pin("GND", "met1", right_edge - 2 * WIRE, tap_y))

# VREFS: the string's end round its foot to a spine beside the rows, the comparator's gate track and the bank
vrefs_head = middle(route.port(string.ports, "VREFS").box)
route.via_stack(top, vrefs_head, "met1", "met2")
route.straight(top, "met2", vrefs_head, (vrefs_head[0], foot_y), WIRE)
route.via_stack(top, (vrefs_head[0], foot_y), "met1", "met2")
route.straight(top, "met1", (vrefs_head[0], foot_y), (spine_x, foot_y), WIRE)
route.via_stack(top, (spine_x, foot_y), "met1", "met2")
feed_y = sheet[1] - BANK_KEEP_OUT
route.straight(top, "met2", (spine_x, foot_y), (spine_x, feed_y), WIRE)
route.via_stack(top, (spine_x, feed_y), "met2", "met4")
plate = next(moved_box(capm, bank_x, bank_y) for row, column, capm in bank.units
             if row == len(bank.rows) - 1 and column == 0)
route.straight(top, "met4", (spine_x, feed_y), (spine_x, plate[1] + PLATE_FEED), PLATE_FEED)
vrefs_track = detect_tracks["VREFS"]
route.straight(top, "met2", (centre_x, middle(vrefs_track)[1]), (centre_x, vrefs_y), TRACK)
for x in (spine_x, centre_x):
    route.via_stack(top, (x, vrefs_y), "met1", "met2")
route.straight(top, "met1", (spine_x, vrefs_y), (right_edge - WIRE, vrefs_y), WIRE)
ports.append(pin("VREFS", "met1", right_edge - 2 * WIRE, vrefs_y))

# VREF: the string's other end, out at the foot
vref_head = middle(route.port(string.ports, "VREF").box)
route.via_stack(top, vref_head, "met1", "met2")
route.straight(top, "met2", vref_head, (vref_head[0], foot_y - LINE_PITCH), WIRE)
ports.append(pin("VREF", "met2", vref_head[0], foot_y - LINE_PITCH))

# DETECT: the well tap
well_tap = route.port(detect_ports, "DETECT").box
detect_column = well_tap[0] + 2 * WIRE
route.via_stack(top, (detect_column, middle(well_tap)[1]), "met1", "met2")
route.straight(top, "met2", (detect_column, middle(well_tap)[1]), (detect_column, detect_line_y), WIRE)
route.via_stack(top, (detect_column, detect_line_y), "met1", "met2")
route.straight(top, "met1", (detect_column, detect_line_y), (right_edge - WIRE, detect_line_y), WIRE)
ports.append(pin("DETECT", "met1", right_edge - 2 * WIRE, detect_line_y))

# VFB: the other gate track
vfb_track = detect_tracks["VFB"]
vfb_x = vfb_track[2] - 2 * WIRE
route.straight(top, "met2", (vfb_x, middle(vfb_track)[1]), (vfb_x, vfb_y), TRACK)
route.via_stack(top, (vfb_x, vfb_y), "met1", "met2")
route.straight(top, "met1", (vfb_x, vfb_y), (right_edge - WIRE, vfb_y), WIRE)
ports.append(pin("VFB", "met1", right_edge - 2 * WIRE, vfb_y))

# VOUT: the pull-down's drain track, out to the side
vout_track = pull_down_tracks["VOUT"]
vout_strip = route.port(pull_down_ports, "VOUT").box
vout_y = middle(vout_track)[1]
route.straight(top, "met1", (middle(vout_strip)[0], vout_y), (right_edge - WIRE, vout_y), WIRE)
ports.append(pin("VOUT", "met1", right_edge - 2 * WIRE, vout_y))

# label
testcell.write(layout, top, ports)
