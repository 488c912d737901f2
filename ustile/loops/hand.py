"""Small-signal models of the two local loops from a probe run's operating point."""

import math

from . import margin

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# core string units, counted from VREF down to each tap and diode, and R1's
# three columns of five in parallel
UNITS_ABOVE_TAP = 16
UNITS_BELOW_TAP = 1
R1_UNITS = 5 / 3


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def prereg_gain(figures, vpre_extra_f, frequency, capacitance_scale=1.0):
    """The divider into M1's gate, M1 with R3 and the VG capacitance, then M2's follower.

    T = k / (1 + s R_div C_gate1) x gm1 / (1/R3 + gds1 + s C_VG)
    x gm2 / (gm2 + gds2 + G_div + s C_VPRE), where k is the divider's ratio,
    R_div its two halves in parallel and C_VG is CP and M2's gate.
    """
    s = 2j * math.pi * frequency
    ratio = figures["vs_v"] / figures["vpre_v"]
    divider_ohm = ratio * (1 - ratio) * figures["vpre_v"] / figures["rt_i"]
    ratio /= 1 + s * divider_ohm * figures["m1_cgg"]
    r3 = (figures["vin_v"] - figures["vg_v"]) / figures["m1_id"]
    c_vg = capacitance_scale * figures["cp_f"] + figures["m2_cgg"]
    divider = figures["rt_i"] / figures["vpre_v"]
    stage = ratio * figures["m1_gm"] / (1 / r3 + figures["m1_gds"] + s * c_vg)
    follower = figures["m2_gm"] / (figures["m2_gm"] + figures["m2_gds"] + divider + s * vpre_extra_f)
    return stage * follower


def core_fractions(figures, temp):
    """Fractions of a change of VREF that reach the taps TA and TB.

    Each unit drops the tap-to-diode voltage of branch A, and a diode's
    resistance is kT/q over its branch current, so both come in units.
    """
    unit_v = figures["ta_v"] - figures["qa_v"]
    unit_b_v = figures["tb_v"] - figures["rn_v"]
    diode_a = thermal_voltage(temp) / unit_v
    diode_b = thermal_voltage(temp) / unit_b_v
    total_a = UNITS_ABOVE_TAP + UNITS_BELOW_TAP + diode_a
    total_b = UNITS_ABOVE_TAP + UNITS_BELOW_TAP + R1_UNITS + diode_b
    return (UNITS_BELOW_TAP + diode_a) / total_a, (UNITS_BELOW_TAP + R1_UNITS + diode_b) / total_b, \
        total_a, total_b


def bandgap_gain(figures, temp, frequency, capacitance_scale=1.0):
    """Two-stage Miller loop with the mirror's pole on the TB side.

    The pair turns TB (through the mirror) and TA (directly) into current at
    OA; MOUTPUT drives VREF, loaded by both core branches, with the Miller
    capacitors from OA to VREF.
    """
    s = 2j * math.pi * frequency
    fraction_a, fraction_b, total_a, total_b = core_fractions(figures, temp)
    unit_ohm = (figures["ta_v"] - figures["qa_v"]) / figures["ra_i"]
    g_vref = 1 / (total_a * unit_ohm) + 1 / (total_b * unit_ohm) + figures["output_gds"]
    g_oa = figures["load_b_gds"]
    c_oa = figures["output_cgg"]
    miller = capacitance_scale * figures["cm_f"]
    gm_pair = (figures["pair_a_gm"] + figures["pair_b_gm"]) / 2
    gm_output = figures["output_gm"]
    mirror_load = figures["load_a_cgg"] + figures["load_b_cgg"] + figures["sense_cgg"]
    mirror = 1 / (1 + s * mirror_load / figures["load_a_gm"])
    determinant = ((g_oa + s * (c_oa + miller)) * (g_vref + s * miller)
                   + s * miller * (gm_output - s * miller))
    return gm_pair * (fraction_b * mirror - fraction_a) * (gm_output - s * miller) / determinant


def figure(result, frequencies, capacitance_scale=1.0):
    """The hand model's margin on the probe run's frequencies."""
    condition = result.condition
    if result.loop == "prereg":
        gains = [prereg_gain(result.figures, condition.vpre_extra_f, f, capacitance_scale) for f in frequencies]
    elif result.loop == "bandgap":
        gains = [bandgap_gain(result.figures, condition.temp, f, capacitance_scale) for f in frequencies]
    else:
        raise ValueError(f"no hand model of the loop {result.loop!r}")
    return margin.margins(frequencies, gains)
