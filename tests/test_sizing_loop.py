"""The sizing's loop model and undershoot estimate against kit-level runs of the amplifier."""

import copy
import math
import tomllib
from pathlib import Path

import pytest

from ustile.sizing import amplifier, budget, ldo, report, spice

ROOT = Path(__file__).resolve().parents[1]

# the loop is compared at 0.1 mA, where a factor of 2 in Cc or gm1 moves the
# model's margin by 8 to 12 degrees; a factor of 2 in gm1 moves the crossover
# by 1.8 to 1.9 times, while one in Cc barely moves it
LOOP_POINT = ("tt", 27, 2.8, budget.LOAD_MIN_A)
PM_TOLERANCE_DEG = 3.5
CROSSOVER_FACTOR = 1.3
UNDERSHOOT_RATIO = (0.7, 1.4)

# ideal loop of two poles for the measurement lines
GAIN = 1000.0
POLE_LOW_HZ = 10.0
POLE_HIGH_HZ = 20e3


def committed_sizes():
    with open(ROOT / "cells" / "ldo" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


def model_margin(result, load_a, **factors):
    amp = dict(result["error_amp"]["amplifier"])
    for name, factor in factors.items():
        amp[name] *= factor
    return ldo.phase_margin(amp, result["pass"]["loop"][load_a], load_a, result["string"])


# measurement lines on circuits known by hand

def ideal_loop_deck(sign):
    first = 1 / (2 * math.pi * 1e3 * POLE_LOW_HZ)
    second = 1 / (2 * math.pi * 1e3 * POLE_HIGH_HZ)
    lines = ["* two-pole loop", "vac vfb 0 dc 0 ac 1", f"egain a 0 vfb 0 {-sign * GAIN:g}",
             "rlow a b 1k", f"clow b 0 {first:.9g}", "ebuffer c 0 b 0 1",
             "rhigh c vtap 1k", f"chigh vtap 0 {second:.9g}", ".control", "set numdgt=7"]
    return "\n".join(lines + amplifier.ac_measures() + [".endc", ".end", ""])


def test_loop_measure_on_two_poles(tmp_path):
    squared_low, squared_high = POLE_LOW_HZ ** 2, POLE_HIGH_HZ ** 2
    a, b, c = 1 / (squared_low * squared_high), 1 / squared_low + 1 / squared_high, 1 - GAIN ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / POLE_LOW_HZ) + math.atan(crossover / POLE_HIGH_HZ))

    found = amplifier.read_loop(spice.run(ideal_loop_deck(1), tmp_path))
    assert found["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)


def test_loop_measure_rejects_a_return_of_the_wrong_sense(tmp_path):
    output = spice.run(ideal_loop_deck(-1), tmp_path)
    with pytest.raises(spice.SimulationError, match="not inverted"):
        amplifier.read_loop(output)


def dips_deck(first_mv, last_mv):
    """VOUT as a source: a dip before the first step and one after the release must not count."""
    first, release, last, stop = amplifier.step_times()
    settled = 2.5
    points = [(0, settled), (5e-6, settled - 0.08), (10e-6, settled),
              (first, settled), (first + 5e-6, settled - first_mv / 1e3), (first + 30e-6, settled),
              (release, settled), (release + 10e-6, settled + 0.03), (release + 100e-6, settled - 0.09),
              (release + 150e-6, settled),
              (last, settled), (last + 5e-6, settled - last_mv / 1e3), (last + 30e-6, settled),
              (stop, settled)]
    wave = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    lines = ["* synthetic output", f"vout vout 0 pwl({wave})", ".control", "set numdgt=7",
             f"tran 1u {stop:g} 0 1u"]
    return "\n".join(lines + amplifier.step_measures(first, release, last, stop) + [".endc", ".end", ""])


@pytest.mark.parametrize("first_mv, last_mv", [(30.0, 40.0), (40.0, 30.0), (41.0, 40.5)])
def test_step_measure_takes_the_larger_dip(tmp_path, first_mv, last_mv):
    found = amplifier.read_dips(spice.run(dips_deck(first_mv, last_mv), tmp_path))
    assert found["dip_first_mv"] == pytest.approx(first_mv, abs=0.01)
    assert found["dip_last_mv"] == pytest.approx(last_mv, abs=0.01)
    assert found["undershoot_mv"] == pytest.approx(max(first_mv, last_mv), abs=0.01)


@pytest.mark.parametrize("text", [
    "undershoot_mv = 30\ndip_first_mv = 30\ndip_last_mv = 40\n",
    "undershoot_mv = 40\ndip_first_mv = 30\n",
    "undershoot_mv = 40\ndip_first_mv = 30\ndip_last_mv = 40\ndip_last_mv = 40\n",
    "undershoot_mv = nan\ndip_first_mv = 30\ndip_last_mv = 40\n",
])
def test_step_reader_rejects_garbled_output(text):
    with pytest.raises(spice.SimulationError):
        amplifier.read_dips(text)


# operating point checks

REGULATION_SIZES = {"bandgap": {"vref_v": 1.2}, "feedback": {"segments": 50, "bottom_segments": 24}}


@pytest.mark.parametrize("vout, vfb", [(2.5, 1.2), (2.5, 1.2099), (2.5, 1.1901), (2.524, 1.2), (2.476, 1.2)])
def test_regulation_inside_the_tolerance(vout, vfb):
    amplifier.check_regulation(REGULATION_SIZES, vout, vfb)


@pytest.mark.parametrize("vout, vfb", [(2.5, 1.2101), (2.5, 1.1899), (2.526, 1.2), (2.474, 1.2),
                                       (2.5, -2316.7), (2.5, math.nan)])
def test_regulation_just_past_the_tolerance_fails(vout, vfb):
    with pytest.raises(spice.SimulationError):
        amplifier.check_regulation(REGULATION_SIZES, vout, vfb)


def test_guess_reader_needs_the_loop_nodes():
    assert amplifier.read_guess("vout = 2.5\nvgate = 1.8\nvfb = 1.2\nn1 = 0.9\nvin#branch = -1e-4\n") == {
        "vout": 2.5, "vgate": 1.8, "vfb": 1.2, "n1": 0.9}
    with pytest.raises(spice.SimulationError, match="vgate"):
        amplifier.read_guess("vout = 2.5\nvfb = 1.2\nn1 = 0.9\n")


# netlist from the sizes

def test_capacitor_is_repeated_units():
    sizes = committed_sizes()
    amp = sizes["error_amp"]
    lines = amplifier.amplifier_lines(sizes)
    units = [line for line in lines if line.startswith("xcc")]
    assert len(units) == amp["cc_units"]
    assert not any(" m=" in line for line in amplifier.netlist(sizes, 2.8))

    tenth = [line for line in amplifier.amplifier_lines(sizes, cc_scale=0.1) if line.startswith("xcc")]
    side = float(tenth[0].split("w=")[1].split()[0])
    nominal = amp["cc_unit_side"] + amplifier.CAPACITOR_DW_UM
    assert (side + amplifier.CAPACITOR_DW_UM) ** 2 / nominal ** 2 == pytest.approx(0.1, rel=1e-5)


def test_tap_sits_after_the_bottom_segments():
    sizes = {"feedback": {"segments": 5, "bottom_segments": 2, "segment_w": 5.73, "segment_l": 25.7}}
    lines = amplifier.string_lines(sizes)
    assert [line.split()[1:3] for line in lines] == [
        ["s1", "0"], ["vfb", "s1"], ["s3", "vfb"], ["s4", "s3"], ["vout", "s4"]]


def test_bias_resistor_is_chained_units():
    sizes = {"bias": {"resistor_units": 2, "resistor_w": 0.35, "resistor_l": 83.19}}
    units = [line.split()[:4] for line in amplifier.bias_lines(sizes) if line.startswith("xbias")]
    assert units == [["xbias0", "biasr", "biasr1", "0"], ["xbias1", "biasr1", "0", "0"]]
    assert all("l=83.19" in line for line in amplifier.bias_lines(sizes) if line.startswith("xbias"))


@pytest.mark.parametrize("section, key, value, message", [
    ("bias", "resistor_units", 2.0, "whole number"),
    ("bias", "resistor_units", 0, "positive"),
    ("pass", "pass_device", "nfet_g5v0d10v5", "not pfet"),
    ("error_amp", "driver_device", "pfet_g5v0d10v5", "not nfet"),
    ("error_amp", "pair_nf", 8.0, "whole number"),
    ("error_amp", "rz_w", 0.0, "positive"),
    ("error_amp", "cc_units", -14, "positive"),
    ("hold", "replica_current_a", math.nan, "positive"),
    ("error_amp", "tail_current_a", "3u", "not a number"),
    ("feedback", "bottom_segments", 55, "not inside"),
])
def test_garbled_sizes_fail(section, key, value, message):
    sizes = copy.deepcopy(committed_sizes())
    sizes[section][key] = value
    with pytest.raises(ValueError, match=message):
        amplifier.netlist(sizes, 2.8)


@pytest.mark.parametrize("section, key", [("hold", None), ("error_amp", "cc_unit_side"), ("bandgap", "vref_v"),
                                          ("error_amp", "load_l"), ("bias", "resistor_units")])
def test_missing_sizes_fail(section, key):
    sizes = copy.deepcopy(committed_sizes())
    if key is None:
        del sizes[section]
    else:
        del sizes[section][key]
    with pytest.raises(ValueError, match="lack"):
        amplifier.netlist(sizes, 2.8)


@pytest.mark.parametrize("scale", [0, -1, math.nan, 1e-6])
def test_capacitor_scale_must_leave_a_capacitor(scale):
    with pytest.raises(ValueError, match="cc_scale"):
        amplifier.amplifier_lines(committed_sizes(), cc_scale=scale)


# the sizing against kit-level runs

@pytest.fixture(scope="module")
def sized(sizing):
    return report.sizes(sizing["result"])


@pytest.fixture(scope="module")
def loop(sized, tmp_path_factory):
    corner, temp, vin, load_a = LOOP_POINT
    folder = tmp_path_factory.mktemp("loop")
    return {"sized": amplifier.loop_gain(sized, corner, temp, vin, load_a, folder / "sized"),
            "tenth": amplifier.loop_gain(sized, corner, temp, vin, load_a, folder / "tenth", cc_scale=0.1)}


@pytest.fixture(scope="module")
def steps(sized, tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    return {(corner, temp): amplifier.load_step(sized, corner, temp, budget.VIN_MIN_V, folder / f"{corner}{temp}")
            for corner, temp in (("ss", 125), ("ff", 125))}


def test_tolerances_catch_a_factor_of_two(sizing):
    result = sizing["result"]
    load_a = LOOP_POINT[3]
    base = model_margin(result, load_a)
    for name in ("cc", "gm1"):
        for factor in (0.5, 2.0):
            changed = model_margin(result, load_a, **{name: factor})
            assert abs(changed["pm_deg"] - base["pm_deg"]) > 2 * PM_TOLERANCE_DEG, (name, factor)
    for factor in (0.5, 2.0):
        changed = model_margin(result, load_a, gm1=factor)
        assert max(changed["crossover_hz"] / base["crossover_hz"],
                   base["crossover_hz"] / changed["crossover_hz"]) > CROSSOVER_FACTOR ** 2


def test_phase_margin_against_the_sizing(sizing, loop):
    figures = sizing["result"]["error_amp"]["margins"][LOOP_POINT[3]]
    measured = loop["sized"]
    assert measured["pm_deg"] == pytest.approx(figures["pm_deg"], abs=PM_TOLERANCE_DEG)
    ratio = measured["crossover_hz"] / figures["crossover_hz"]
    assert 1 / CROSSOVER_FACTOR < ratio < CROSSOVER_FACTOR


def test_cc_tenth_loses_the_margin(sizing, loop):
    tenth = loop["tenth"]["pm_deg"]
    assert tenth < budget.PHASE_MARGIN_MIN_DEG
    assert tenth < loop["sized"]["pm_deg"] - 20
    assert tenth == pytest.approx(model_margin(sizing["result"], LOOP_POINT[3], cc=0.1)["pm_deg"],
                                  abs=PM_TOLERANCE_DEG)


@pytest.mark.parametrize("corner, temp", [("ss", 125), ("ff", 125)])
def test_undershoot_against_the_sizing(sizing, steps, corner, temp):
    estimate_mv = sizing["result"]["undershoot"]["cases"][f"{corner} {temp}"]["dip_v"] * 1e3
    low, high = UNDERSHOOT_RATIO
    assert low < steps[(corner, temp)]["undershoot_mv"] / estimate_mv < high


@pytest.mark.parametrize("corner, temp", [("ss", 125), ("ff", 125)])
def test_undershoot_within_the_limit(steps, corner, temp):
    assert steps[(corner, temp)]["undershoot_mv"] < budget.UNDERSHOOT_MAX_V * 1e3


@pytest.mark.parametrize("corner, temp", [("ss", 125), ("ff", 125)])
def test_hold_level_against_the_sizing(sizing, steps, corner, temp):
    held = budget.VIN_MIN_V - steps[(corner, temp)]["vgate_held_v"]
    assert held == pytest.approx(sizing["result"]["hold"]["hold_vsg_v"][f"{corner} {temp}"], abs=0.03)


def test_sizing_estimates_its_worst_case(sizing):
    under = sizing["result"]["undershoot"]
    assert under["dip_v"] == max(case["dip_v"] for case in under["cases"].values())


@pytest.mark.xfail(strict=True, reason="the schematic keeps gm1 Rz at 75, drawn for a 625 nA hold; with the "
                                       "hold sink at 0.25 uA the estimate is about 44 mV at ss, 125 C and the "
                                       "sizing asks for 85")
def test_undershoot_estimate_within_its_target(sizing):
    assert sizing["result"]["undershoot"]["dip_v"] <= 0.8 * budget.UNDERSHOOT_MAX_V


def test_swapped_input_sense_fails(sized, tmp_path):
    corner, temp, vin, load_a = LOOP_POINT
    deck = amplifier.ac_deck(sized, corner, temp, vin, load_a)
    swapped = (deck.replace("xm1a mirror vref ", "xm1a mirror vfb_swap ")
               .replace("xm1b n1 vfb ", "xm1b n1 vref ")
               .replace("xm1a mirror vfb_swap ", "xm1a mirror vfb "))
    assert swapped != deck
    with pytest.raises(spice.SimulationError):
        amplifier.read_ac(spice.run(swapped, tmp_path), sized)
