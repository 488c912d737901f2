"""Two-stage Miller op amp design after "Designing wide-range LDO circuit
using 180 nm CMOS process", Section 3.1.

Every frequency is in hertz. The paper's pole, zero and GBW relations are
ratios, so they hold unchanged in hertz, and 2 pi appears only where a
transconductance meets a capacitance.
"""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Design:
    load_f: float
    gbw_hz: float
    slew_v_per_s: float
    phase_margin_deg: float
    zero_over_gbw: float
    minimum_second_pole_hz: float
    minimum_compensation_f: float
    compensation_f: float
    slew_current_a: float
    input_gm_s: float
    output_gm_s: float
    second_pole_hz: float
    zero_hz: float
    achieved_phase_margin_deg: float


# input checks

def _check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def _check_zero(zero_over_gbw):
    if not (math.isfinite(zero_over_gbw) and zero_over_gbw > 1):
        raise ValueError(
            f"zero_over_gbw must be above 1 (a zero above GBW), "
            f"got {zero_over_gbw!r}")


def _check_phase_margin(phase_margin_deg, zero_over_gbw):
    if not (math.isfinite(phase_margin_deg) and 0 < phase_margin_deg < 90):
        raise ValueError(
            f"phase_margin_deg must lie between 0 and 90 degrees exclusive, "
            f"got {phase_margin_deg!r}")
    _check_zero(zero_over_gbw)

    zero_lag_deg = math.degrees(math.atan(1 / zero_over_gbw))
    if phase_margin_deg + zero_lag_deg >= 90:
        raise ValueError(
            f"phase_margin_deg {phase_margin_deg!r} is unreachable with "
            f"zero_over_gbw {zero_over_gbw!r}, whose zero alone leaves at "
            f"most {90 - zero_lag_deg:.2f} degrees")


# relations

def second_pole(gbw_hz, phase_margin_deg, zero_over_gbw=10):
    """Lowest p2 that gives the phase margin with the zero at zero_over_gbw x GBW.

    At the crossover, PM = 180 - 90 - atan(GBW/p2) - atan(GBW/z), which
    solves to p2 = GBW tan(PM + atan(GBW/z)).
    """
    _check_positive("gbw_hz", gbw_hz)
    _check_phase_margin(phase_margin_deg, zero_over_gbw)

    angle = math.radians(phase_margin_deg) + math.atan(1 / zero_over_gbw)
    return gbw_hz * math.tan(angle)


def miller_capacitance(load_f, phase_margin_deg=60, zero_over_gbw=10):
    """Smallest Cc for the phase margin.

    GBW = gm1/Cc and z = gm2/Cc = n GBW give gm2 = n gm1. Then
    p2 = gm2/CL >= k GBW = k gm1/Cc gives Cc >= (k/n) CL, where k = p2/GBW.
    """
    _check_positive("load_f", load_f)
    pole_over_gbw = second_pole(1.0, phase_margin_deg, zero_over_gbw)
    return load_f * pole_over_gbw / zero_over_gbw


def slew_current(slew_v_per_s, cc_f):
    _check_positive("slew_v_per_s", slew_v_per_s)
    _check_positive("cc_f", cc_f)
    return slew_v_per_s * cc_f


def input_gm(cc_f, gbw_hz):
    _check_positive("cc_f", cc_f)
    _check_positive("gbw_hz", gbw_hz)
    return 2 * math.pi * cc_f * gbw_hz


def output_gm(input_gm_s, zero_over_gbw=10):
    _check_positive("input_gm_s", input_gm_s)
    _check_zero(zero_over_gbw)
    return zero_over_gbw * input_gm_s


def phase_margin(load_f, cc_f, input_gm_s, output_gm_s):
    """Phase margin in degrees from the element values.

    The dominant pole is taken as a full 90 degrees at the crossover, which
    the paper's DC gain above 3000 makes good to about 0.02 degrees.
    """
    _check_positive("load_f", load_f)
    _check_positive("cc_f", cc_f)
    _check_positive("input_gm_s", input_gm_s)
    _check_positive("output_gm_s", output_gm_s)

    gbw_hz = input_gm_s / (2 * math.pi * cc_f)
    pole_hz = output_gm_s / (2 * math.pi * load_f)
    zero_hz = output_gm_s / (2 * math.pi * cc_f)
    return 90 - math.degrees(math.atan(gbw_hz / pole_hz) + math.atan(gbw_hz / zero_hz))


# whole design

def design(load_f, gbw_hz, slew_v_per_s, phase_margin_deg=60, zero_over_gbw=10,
           compensation_f=None):
    """Size Cc, the slew current and both gm values for the specification.

    compensation_f is the Cc actually chosen (the paper takes 2 pF). It
    defaults to the minimum and must not lie below it.
    """
    _check_positive("load_f", load_f)
    _check_positive("gbw_hz", gbw_hz)
    _check_positive("slew_v_per_s", slew_v_per_s)
    _check_phase_margin(phase_margin_deg, zero_over_gbw)

    minimum_pole_hz = second_pole(gbw_hz, phase_margin_deg, zero_over_gbw)
    minimum_cc_f = miller_capacitance(load_f, phase_margin_deg, zero_over_gbw)

    if compensation_f is None:
        compensation_f = minimum_cc_f
    _check_positive("compensation_f", compensation_f)

    # allow for float round-off when the minimum is passed back in
    if compensation_f < minimum_cc_f * (1 - 1e-12):
        raise ValueError(
            f"compensation_f {compensation_f!r} is below the minimum "
            f"{minimum_cc_f!r} F for phase_margin_deg {phase_margin_deg!r}")

    gm1 = input_gm(compensation_f, gbw_hz)
    gm2 = output_gm(gm1, zero_over_gbw)

    return Design(
        load_f=load_f,
        gbw_hz=gbw_hz,
        slew_v_per_s=slew_v_per_s,
        phase_margin_deg=phase_margin_deg,
        zero_over_gbw=zero_over_gbw,
        minimum_second_pole_hz=minimum_pole_hz,
        minimum_compensation_f=minimum_cc_f,
        compensation_f=compensation_f,
        slew_current_a=slew_current(slew_v_per_s, compensation_f),
        input_gm_s=gm1,
        output_gm_s=gm2,
        second_pole_hz=gm2 / (2 * math.pi * load_f),
        zero_hz=gm2 / (2 * math.pi * compensation_f),
        achieved_phase_margin_deg=phase_margin(load_f, compensation_f, gm1, gm2),
    )
