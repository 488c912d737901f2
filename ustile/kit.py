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
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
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
    "li.6": 56100,         # li area, nm2
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # the same, two adjacent edges
    "m1.6": 83000,         # met1 area, nm2
    "via.1a": 150,         # via1 size
    "via.2": 170,          # via1 spacing
    "via.4a": 55,          # met1 enclosure of via1
    "via.5a": 85,          # the same, two adjacent edges
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via1
    "m2.5": 85,            # the same, two adjacent edges
    "m2.6": 67600,         # met2 area, nm2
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

    # pnp_05v5
    "difftap.8": 180,      # nwell enclosure of p diffusion
    "difftap.10": 180,     # nwell enclosure of n tap
    "m1.3ab": 280,         # spacing of met1 wider than 3 um

    # cap_mim_m3_1
    "capm.1": 1000,        # capm width
    "capm.2a": 840,        # capm spacing
    "capm.2b": 1200,       # bottom plate spacing, met3 under capm grown by capm.3
    "capm.3": 140,         # met3 enclosure of capm
    "capm.4": 140,         # capm enclosure of via3
    "capm.5": 140,         # capm to via3 outside it
    "capm.8": 140,         # capm to via2
    "capm.11": 1340,       # capm to unrelated met3, Magic's value (the KLayout deck has 500)
    "via2.1a": 200,        # via2 size
    "via2.2": 200,         # via2 spacing
    "via2.4": 40,          # met2 enclosure of via2
    "via2.5": 85,          # the same, two adjacent edges
    "m3.1": 300,           # met3 width
    "m3.2": 300,           # met3 spacing
    "m3.3cd": 400,         # spacing to met3 wider than 3 um
    "m3.6": 240000,        # met3 area, nm2
    "m3.4": 65,            # met3 enclosure of via2
    "via3.1": 200,         # via3 size
    "via3.2": 200,         # via3 spacing
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # the same, two adjacent edges
    "m4.1": 300,           # met4 width
    "m4.2": 300,           # met4 spacing
    "m4.3": 65,            # met4 enclosure of via3
    "m4.4a": 240000,       # met4 area, nm2
    "m4.5ab": 400,         # spacing to met4 wider than 3 um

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

# drawn capacitors
MIM = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1"},
}


# drawn pnp_05v5 emitters by their side; Magic tells them apart by the emitter area
PNP = {
    3400: "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}

# modelled by the kit, but no test cell of the library proves it, so it is not drawn
PNP_NOT_DRAWN = {
    680: "sky130_fd_pr__pnp_05v5_W0p68L0p68",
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
