"""The LDO's budgets, as the architecture sets them.

Every figure here is a design target of the ustile architecture (sections
Wide-input LDO, Headroom, Loop, Currents and Accuracy); the specification's
own limits are repeated where a budget is checked against them.
"""

# specification
VOUT_V = 2.5
VIN_MIN_V = 2.8
VIN_MAX_V = 5.5
LOAD_MAX_A = 10e-3
LOAD_MIN_A = 0.1e-3
COUT_F = 1e-6
ESR_OHM = 10e-3
DROPOUT_MAX_V = 0.300
IQ_MAX_A = 120e-6
ACCURACY_V = 0.075
PHASE_MARGIN_MIN_DEG = 45
UNDERSHOOT_MAX_V = 0.050
THIN_OXIDE_MAX_V = 1.8
MAXIMUM_LENGTH_UM = 20.0

# headroom
DROPOUT_READ_VIN_V = 2.75
VPRE_FLOOR_V = 1.70
VPRE_FLOOR_VIN_V = 2.7
VPRE_TARGET_V = 2.2
VPRE_CEILING_V = 2.6
VPRE_REGULATION_FROM_V = 3.2
M2_MIN_WIDTH_UM = 100.0
R3_MIN_OHM = 600e3
LOAD_HEADROOM_V = 1.33
TAP_FRACTION_MIN = 0.9
DRIVER_LOW_V = 0.1

# loop
MID_BAND_GAIN = 60.0
ZERO_BELOW_CROSSOVER = 3.0
GATE_POLE_ABOVE_CROSSOVER = 3.0
AMPLIFIER_DC_GAIN_MIN = 1000.0
PASS_WIDTH_UM = 800.0
PASS_LENGTH_UM = 0.5
PASS_MARGIN_MIN = 1.5

# currents at tt, 27 C, 3.3 V and at ff, low resistance, 125 C, 5.5 V
CURRENTS_A = {
    "bandgap core and its op amp": (20e-6, 32e-6),
    "pre-regulator": (2e-6, 5e-6),
    "error amplifier first stage": (3e-6, 5e-6),
    "driver stage": (15e-6, 24e-6),
    "feedback string": (5e-6, 6e-6),
    "pass gate hold": (3e-6, 4e-6),
    "bias": (8e-6, 13e-6),
}
CURRENT_TOTAL_A = (56e-6, 89e-6)

# accuracy at VOUT: 3 sigma mismatch terms, then spans
MISMATCH_TERMS_V = {
    "bandgap op amp offset": 20e-3,
    "core resistor mismatch": 10e-3,
    "error amplifier offset": 8e-3,
    "feedback string ratio": 5e-3,
}
SPAN_TERMS_V = {
    "reference over corners and temperature": 15e-3,
    "resistor coefficient Vbe shift at 125 C": 18e-3,
    "line and load regulation": 10e-3,
    "start-up branch current": 3e-3,
}
ACCURACY_TOTAL_V = 70e-3

# res_xhigh_po temperature coefficient that ngspice drops: tc1 = -1.47e-3 - 5e-7 Rs,
# so it follows the sheet resistance of the corner
RES_SHEET_OHM = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0}
RES_TC2 = 2.7e-6
RES_TNOM_C = 25.0


def resistor_tc1(corner="tt"):
    if corner not in RES_SHEET_OHM:
        raise ValueError(f"unknown corner {corner!r}")
    return -1.47e-3 - 5e-7 * RES_SHEET_OHM[corner]


def resistor_factor(temp_c, corner="tt"):
    """res_xhigh_po body resistance at temp_c over the value ngspice simulates at every
    temperature, which is the card's value at its tnom of 25 C."""
    dt = temp_c - RES_TNOM_C
    return 1 + resistor_tc1(corner) * dt + RES_TC2 * dt * dt
