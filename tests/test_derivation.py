import math

import pytest

from ustile.sizing.derivation import (
    design,
    input_gm,
    miller_capacitance,
    output_gm,
    phase_margin,
    second_pole,
    slew_current,
)

LOAD_F = 2e-12
GBW_HZ = 20e6
SLEW_V_PER_S = 10e6
CHOSEN_CC_F = 2e-12


# worked numbers of the paper

def test_paper_second_pole():
    assert second_pole(GBW_HZ, 60) / GBW_HZ == pytest.approx(2.2, rel=0.01)


def test_paper_minimum_cc():
    assert miller_capacitance(LOAD_F) == pytest.approx(0.44e-12, rel=0.01)
    assert miller_capacitance(LOAD_F) / LOAD_F == pytest.approx(0.22, rel=0.01)


def test_paper_chosen_cc():
    result = design(LOAD_F, GBW_HZ, SLEW_V_PER_S, compensation_f=CHOSEN_CC_F)
    assert result.minimum_compensation_f == pytest.approx(0.44e-12, rel=0.01)
    assert result.slew_current_a == pytest.approx(20e-6, rel=1e-9)
    assert result.input_gm_s == pytest.approx(251e-6, rel=0.005)
    assert result.output_gm_s == pytest.approx(10 * result.input_gm_s)
    assert result.achieved_phase_margin_deg > 60


# second point by hand

def test_relations_at_45_degrees():
    # tan(45 + atan(1/5)) = (1 + 0.2) / (1 - 0.2) = 1.5
    load_f, gbw_hz, slew = 10e-12, 1e6, 1e6
    result = design(load_f, gbw_hz, slew, phase_margin_deg=45, zero_over_gbw=5)

    assert result.minimum_second_pole_hz == pytest.approx(1.5e6)
    assert result.minimum_compensation_f == pytest.approx(3e-12)
    assert result.slew_current_a == pytest.approx(3e-6)
    assert result.input_gm_s == pytest.approx(2 * math.pi * 3e-12 * 1e6)
    assert result.output_gm_s == pytest.approx(5 * 2 * math.pi * 3e-12 * 1e6)
    assert result.second_pole_hz == pytest.approx(1.5e6)
    assert result.zero_hz == pytest.approx(5e6)
    assert result.achieved_phase_margin_deg == pytest.approx(45)


# just past each relation

def test_lower_phase_margin_needs_less_cc():
    assert miller_capacitance(LOAD_F, 59.9) < miller_capacitance(LOAD_F, 60)
    assert second_pole(GBW_HZ, 60.1) > second_pole(GBW_HZ, 60)


def test_cc_below_minimum_misses_phase_margin():
    minimum = design(LOAD_F, GBW_HZ, SLEW_V_PER_S)
    assert minimum.achieved_phase_margin_deg == pytest.approx(60)

    cc_f = minimum.minimum_compensation_f * 0.999
    gm1 = input_gm(cc_f, GBW_HZ)
    assert phase_margin(LOAD_F, cc_f, gm1, output_gm(gm1)) < 60

    with pytest.raises(ValueError, match="compensation_f"):
        design(LOAD_F, GBW_HZ, SLEW_V_PER_S, compensation_f=cc_f)


def test_slew_and_gm_scale_with_cc():
    assert slew_current(SLEW_V_PER_S, 1.999e-12) < 20e-6
    assert input_gm(1.999e-12, GBW_HZ) < input_gm(CHOSEN_CC_F, GBW_HZ)


# bad input

@pytest.mark.parametrize("call, name", [
    (lambda: second_pole(GBW_HZ, 0), "phase_margin_deg"),
    (lambda: second_pole(GBW_HZ, 90), "phase_margin_deg"),
    (lambda: second_pole(GBW_HZ, -5), "phase_margin_deg"),
    (lambda: second_pole(GBW_HZ, 60, zero_over_gbw=1), "zero_over_gbw"),
    (lambda: second_pole(GBW_HZ, 60, zero_over_gbw=0.5), "zero_over_gbw"),
    (lambda: second_pole(GBW_HZ, 85), "phase_margin_deg"),
    (lambda: second_pole(0, 60), "gbw_hz"),
    (lambda: miller_capacitance(0), "load_f"),
    (lambda: miller_capacitance(-2e-12), "load_f"),
    (lambda: slew_current(0, CHOSEN_CC_F), "slew_v_per_s"),
    (lambda: slew_current(SLEW_V_PER_S, -1e-12), "cc_f"),
    (lambda: input_gm(CHOSEN_CC_F, math.nan), "gbw_hz"),
    (lambda: design(0, GBW_HZ, SLEW_V_PER_S), "load_f"),
    (lambda: design(LOAD_F, -GBW_HZ, SLEW_V_PER_S), "gbw_hz"),
    (lambda: design(LOAD_F, GBW_HZ, 0), "slew_v_per_s"),
    (lambda: design(LOAD_F, GBW_HZ, SLEW_V_PER_S, phase_margin_deg=90), "phase_margin_deg"),
    (lambda: design(LOAD_F, GBW_HZ, SLEW_V_PER_S, zero_over_gbw=1), "zero_over_gbw"),
    (lambda: design(LOAD_F, GBW_HZ, SLEW_V_PER_S, phase_margin_deg=84.3), "phase_margin_deg"),
])
def test_bad_input_names_itself(call, name):
    with pytest.raises(ValueError, match=name):
        call()


def test_phase_margin_just_inside_zero_is_accepted():
    assert second_pole(GBW_HZ, 0.01) > 0
    assert design(LOAD_F, GBW_HZ, SLEW_V_PER_S, phase_margin_deg=0.01).minimum_compensation_f > 0


def test_unreachable_phase_margin_names_the_bound():
    with pytest.raises(ValueError) as raised:
        second_pole(GBW_HZ, 84.3)
    assert "at most 84.29 degrees" in str(raised.value)
    assert second_pole(GBW_HZ, 84.28) > 0
