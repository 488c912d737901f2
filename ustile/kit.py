"""SKY130 layers, device models and the rule values the generators use.

Lengths are integers in nanometres. Rule names follow the kit's KLayout
deck and Magic's rule comments.
"""

NAME = "sky130"
GRID = 5

# layers (gds layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "poly_res": (66, 13),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "urpm": (79, 20),
    "pnp": (82, 44),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# rule values
RULES = {
    "difftap.1": 150,      # diff and tap width
    "difftap.2": 420,      # transistor width
    "difftap.3": 270,      # diff to diff and tap spacing
    "difftap.14": 290,     # mv diffusion width
    "difftap.15a": 300,    # mv diffusion spacing
    "difftap.17": 330,     # nwell enclosure of mv p diffusion
    "difftap.19": 330,     # nwell enclosure of mv n tap
    "difftap.20": 760,     # mv diffusion in nwell to p tap
    "difftap.9": 340,      # n diffusion to nwell
    "difftap.11": 130,     # p tap to nwell
    "poly.1a": 150,        # poly width
    "poly.2": 210,         # poly spacing
    "poly.7": 250,         # diffusion extension past a gate
    "poly.8": 130,         # poly extension past diffusion
    "licon.1": 170,        # contact size
    "licon.2": 170,        # contact spacing
    "licon.5a": 40,        # diffusion enclosure of contact
    "licon.5c": 60,        # the same, in one direction
    "licon.7": 120,        # tap enclosure of contact, in one direction
    "licon.8": 50,         # poly enclosure of poly contact
    "licon.8a": 80,        # the same, in one direction
    "licon.11": 55,        # diffusion contact to gate
    "licon.14": 190,       # poly contact to diffusion
    "licon.9": 235,        # poly contact to p diffusion
    "licon.15": 100,       # npc enclosure of poly contact
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of contact, two adjacent edges
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # the same, two adjacent edges
    "m1.6": 83000,         # met1 area, nm2 / 1000
    "via.1a": 150,         # via1 size
    "via.2": 170,          # via1 spacing
    "via.4a": 55,          # met1 enclosure of via1
    "via.5a": 85,          # the same, two adjacent edges
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via1
    "m2.5": 85,            # the same, two adjacent edges
    "hvi.1": 600,          # hvi width
    "hvi.enclosure": 185,  # hvi around diffusion, as Magic writes it
    "nsdm.enclosure": 125, # implant around diffusion
    "npc.1": 270,          # npc width
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    "nwell.5a": 400,       # nwell overlap of dnwell, outside
    "nwell.6": 1030,       # dnwell enclosure of an nwell hole
    "nwell.7": 4500,       # dnwell to other nwell
    "dnwell.1": 3000,      # dnwell width
    # res_xhigh_po, with the enclosures that Magic writes around its body and heads
    "poly.9": 480,         # poly resistor to poly, diffusion or tap
    "licon.1b": 190,       # resistor contact slot width
    "licon.1c": 2000,      # resistor contact slot length
    "licon.2c": 510,       # slot to slot along their long edges
    "rpm.3": 200,          # urpm enclosure of the resistor poly
    "rpm.4": 110,          # psdm enclosure of the resistor poly
    "rpm.5": 95,           # npc enclosure of the resistor poly
    "urpm.1a": 1270,       # urpm width
    "psdm.1": 380,         # psdm spacing
}

# drawn transistors
MOS = {
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "polarity": "n",
        "thick_oxide": True,
        "l_min": 500,
        "w_min": 420,
    },
    "pfet_g5v0d10v5": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "polarity": "p",
        "thick_oxide": True,
        "l_min": 500,
        "w_min": 420,
    },
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "polarity": "n",
        "thick_oxide": False,
        "l_min": 150,
        "w_min": 420,
    },
}

# drawn resistors; Magic reads 80 nm of the marker at each end as contact and
# needs 350 nm of body between (P+ poly.1a), so l_min is above the generator's 500
RESISTORS = {
    "res_xhigh_po": {
        "model": "sky130_fd_pr__res_xhigh_po",
        "widths": (350, 690, 1410, 2850, 5730),
        "l_min": 510,
    },
}


def check_kit(kit):
    if kit != NAME:
        raise ValueError(f"kit {kit!r} is not supported (only {NAME!r})")


def mos(device):
    try:
        return MOS[device]
    except KeyError:
        raise ValueError(
            f"unknown device {device!r} (one of {', '.join(sorted(MOS))})"
        ) from None


def nm(um):
    """Microns to nanometres on the 5 nm grid; off-grid values raise."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID:
        raise ValueError(f"{um} um is not on the {GRID} nm grid (x.1b)")
    return value


def snap_down(value):
    return value // GRID * GRID
