"""Budget checks, currents, accuracy, the loop model and the command of the LDO sizing."""

import copy
import math
import shutil
import tomllib
from functools import reduce
from operator import getitem

import pytest

from ustile.sizing import __main__ as command
from ustile.sizing import bandgap, budget, ldo, mismatch, report, spice, tables

# res_xhigh_po card: tc1 follows the sheet resistance of the corner
CARD_SHEET_OHM = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0}
CORE_GROUPS = ("ra_top", "ra_bottom", "rb_top", "rb_bottom", "r1")
WORST_TOTAL = "quiescent current at the worst corner"
WORST_TOTAL_COEFFICIENT = "quiescent current at the worst corner with the resistor coefficient"


def card_factor(temp_c, sheet_ohm=2000.0):
    """Resistance by the card over the value ngspice simulates, the card's value at 25 C."""
    tc1 = -1.47e-3 - 5e-7 * sheet_ohm
    return 1 + tc1 * (temp_c - 25) + 2.7e-6 * (temp_c - 25) ** 2


def changed(result, keys, value):
    result = copy.deepcopy(result)
    reduce(getitem, keys[:-1], result)[keys[-1]] = value
    return result


def tuned(function, result, keys, figure, target, step, coefficients=None):
    """Run function on a copy of result whose number at keys puts figure at target.

    figure must be linear in that number, so two runs give the setting.
    """
    base = reduce(getitem, keys, result)

    def evaluate(value):
        s = ldo.Sizing(None, coefficients, None, strict=False)
        return figure(function(s, changed(result, keys, value))), s

    low, _ = evaluate(base)
    high, _ = evaluate(base + step)
    reached, s = evaluate(base + step * (target - low) / (high - low))
    assert reached == pytest.approx(target, rel=1e-9)
    return s


def misses_of(s, term):
    return [error for error in s.misses if error.term == term]


def lines_of(s, term):
    return [error for error in s.lines_over if error.term == term]


# check and check_floor

@pytest.mark.parametrize("term, value, limit, unit, over", [
    ("accuracy total", 0.0701, 0.070, "V", "0.0001 V over"),
    (WORST_TOTAL, 90e-6, 89e-6, "A", "1e-06 A over"),
    (WORST_TOTAL_COEFFICIENT, 121e-6, 120e-6, "A", "1e-06 A over"),
])
def test_check_just_over_the_limit(term, value, limit, unit, over):
    with pytest.raises(ldo.BudgetError) as caught:
        ldo.check(term, value, limit, unit)
    assert str(caught.value).startswith(f"{term}: ")
    assert over in str(caught.value)
    assert (caught.value.term, caught.value.value, caught.value.limit) == (term, value, limit)


def test_check_floor_just_under_the_floor():
    with pytest.raises(ldo.BudgetError) as caught:
        ldo.check_floor("phase margin at 0.1 mA", 44.9, 45, "deg")
    assert str(caught.value).startswith("phase margin at 0.1 mA: ")
    assert "0.1 deg" in str(caught.value)


def test_check_floor_reports_the_value_against_the_floor():
    with pytest.raises(ldo.BudgetError) as caught:
        ldo.check_floor("phase margin at 0.1 mA", 44.9, 45, "deg")
    assert (caught.value.value, caught.value.limit) == (44.9, 45)
    assert str(caught.value).startswith("phase margin at 0.1 mA: 44.9 deg against 45 deg")
    assert "0.1 deg under" in str(caught.value)


def test_values_at_the_limit_pass():
    assert ldo.check("accuracy total", 0.070, 0.070, "V") == 0.070
    assert ldo.check_floor("phase margin at 10 mA", 45.0, 45, "deg") == 45.0


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_values_that_are_not_finite_fail(value):
    with pytest.raises(ldo.BudgetError, match="accuracy total"):
        ldo.check("accuracy total", value, 0.070, "V")
    with pytest.raises(ldo.BudgetError, match="phase margin"):
        ldo.check_floor("phase margin", value, 45, "deg")


def test_loose_sizing_collects_misses():
    s = ldo.Sizing(None, None, None, strict=False)
    assert s.check("iq", 2.0, 1.0, "A") == 2.0
    assert s.check_floor("margin", 0.5, 1.0, "x") == 0.5
    assert s.check("within", 0.5, 1.0, "A") == 0.5
    assert s.check_floor("above", 1.5, 1.0, "x") == 1.5
    assert [error.term for error in s.misses] == ["iq", "margin"]
    assert all(isinstance(error, ldo.BudgetError) for error in s.misses)


def test_strict_sizing_raises():
    s = ldo.Sizing(None, None, None, strict=True)
    with pytest.raises(ldo.BudgetError, match="iq"):
        s.check("iq", 2.0, 1.0, "A")
    with pytest.raises(ldo.BudgetError, match="margin"):
        s.check_floor("margin", 0.5, 1.0, "x")
    assert s.misses == []


# worst and least

@pytest.mark.parametrize("values, greatest, smallest", [
    ({"a": 1.0, "b": 2.0}, ("b", 2.0), ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, ("a", 2.0), ("b", 1.0)),
    ({"a": -3.0, "b": 2.0, "c": -1.0}, ("b", 2.0), ("a", -3.0)),
])
def test_worst_and_least(values, greatest, smallest):
    assert ldo.worst(values) == greatest
    assert ldo.least(values) == smallest


def test_worst_with_a_key():
    assert ldo.worst({"a": -3.0, "b": 2.0}, key=abs) == ("a", -3.0)
    assert ldo.worst({"b": 2.0, "a": -3.0}, key=abs) == ("a", -3.0)


@pytest.mark.parametrize("pick", [ldo.worst, ldo.least])
def test_nothing_to_pick(pick):
    with pytest.raises(ValueError, match="no values"):
        pick({})


@pytest.mark.parametrize("pick", [ldo.worst, ldo.least])
@pytest.mark.parametrize("values", [{"a": math.nan, "b": 1.0}, {"b": 1.0, "a": math.nan}])
def test_nan_cannot_be_picked(pick, values):
    with pytest.raises(ValueError):
        pick(values)


# resistor coefficient

def test_resistor_factor_by_hand():
    assert budget.resistor_factor(25) == pytest.approx(1.0, abs=1e-12)
    assert budget.resistor_factor(27) == pytest.approx(1 - 2.47e-3 * 2 + 2.7e-6 * 4, rel=1e-12)
    assert budget.resistor_factor(125) == pytest.approx(card_factor(125), rel=1e-9)
    assert budget.resistor_factor(-40) == pytest.approx(card_factor(-40), rel=1e-9)
    assert budget.resistor_factor(125) == pytest.approx(0.780, abs=5e-4)
    assert budget.resistor_factor(-40) == pytest.approx(1.172, abs=5e-4)
    assert budget.resistor_factor(125, "ss") < budget.resistor_factor(125) < budget.resistor_factor(125, "ff")


@pytest.mark.parametrize("corner", [
    "tt",
    "ss",
    "ff",
])
def test_resistor_ratio_follows_the_card(corner):
    sheet = CARD_SHEET_OHM[corner]
    assert ldo.resistor_ratio(corner) == pytest.approx(sheet / 2000.0)
    assert ldo.resistor_ratio(corner, 125) == pytest.approx(sheet / 2000.0 * card_factor(125, sheet), rel=1e-3)


def test_coefficient_term_covers_the_ss_card(sizing, tmp_path):
    result = sizing["result"]
    core = result["bandgap"]["core"]
    factor = card_factor(125, CARD_SHEET_OHM["ss"])
    cores = {"s": (core, 0.0, {group: factor for group in CORE_GROUPS}), "n": (core, 0.0, None)}
    output = spice.run(bandgap.core_deck(cores, "ss", (125,)), tmp_path)
    shift = bandgap.read_core(output, "s", (125,))[125]["vref"] - bandgap.read_core(output, "n", (125,))[125]["vref"]
    vout_shift = shift * result["string"]["vout_nominal_v"] / result["bandgap_figures"]["vref_v"]
    assert vout_shift > 0.015
    assert result["accuracy"]["spans_v"]["resistor coefficient Vbe shift at 125 C"] >= vout_shift - 1e-4


# currents

@pytest.mark.parametrize("figure, term, limit", [
    ("worst_a", WORST_TOTAL, budget.CURRENT_TOTAL_A[1]),
    ("worst_with_coefficient_a", WORST_TOTAL_COEFFICIENT, budget.IQ_MAX_A),
])
def test_current_total_one_microampere_over(sizing, figure, term, limit):
    s = tuned(ldo.currents, sizing["result"], ("prereg", "runs", "ff 125", "r3_top"),
              lambda out: out["totals"][figure], limit + 1e-6, 1e-6)
    (error,) = misses_of(s, term)
    assert error.value == pytest.approx(limit + 1e-6) and error.limit == limit
    assert str(error).startswith(f"{term}: ") and "1e-06 A over" in str(error)


@pytest.mark.parametrize("figure, term, limit", [
    ("worst_a", WORST_TOTAL, budget.CURRENT_TOTAL_A[1]),
    ("worst_with_coefficient_a", WORST_TOTAL_COEFFICIENT, budget.IQ_MAX_A),
])
def test_current_total_one_microampere_under(sizing, figure, term, limit):
    s = tuned(ldo.currents, sizing["result"], ("prereg", "runs", "ff 125", "r3_top"),
              lambda out: out["totals"][figure], limit - 1e-6, 1e-6)
    assert misses_of(s, term) == []


@pytest.mark.parametrize("offset, missed", [(1e-6, True), (-1e-6, False)])
def test_current_row_against_its_line(sizing, offset, missed):
    term = "current of pre-regulator at the worst corner"
    limit = budget.CURRENTS_A["pre-regulator"][1]
    s = tuned(ldo.currents, sizing["result"], ("prereg", "runs", "ff 125", "r3_top"),
              lambda out: out["rows"]["pre-regulator"]["worst_a"], limit + offset, 1e-6)
    assert [error.term for error in s.lines_over if "worst" in error.term] == ([term] if missed else [])
    assert s.misses == []


@pytest.mark.parametrize("figure, limit", [
    (lambda out: out["rows"]["bias"]["tt_a"], budget.CURRENTS_A["bias"][0]),
    (lambda out: out["totals"]["tt_a"], budget.CURRENT_TOTAL_A[0]),
], ids=["bias", "total"])
def test_current_over_its_tt_line(sizing, figure, limit):
    s = tuned(ldo.currents, sizing["result"], ("bias", "reference_a"), figure, limit + 1e-6, 1e-6)
    assert any(error.limit == limit and error.value == pytest.approx(limit + 1e-6)
               for error in s.misses + s.lines_over)


def test_coefficient_scales_the_worst_currents(sizing):
    totals = sizing["result"]["currents"]["totals"]
    assert totals["worst_with_coefficient_a"] == pytest.approx(
        totals["worst_a"] / card_factor(125, CARD_SHEET_OHM["ff"]), rel=1e-9)


# accuracy

@pytest.mark.parametrize("offset, missed", [(1e-3, True), (-1e-3, False)])
def test_accuracy_total_against_its_line(sizing, offset, missed):
    limit = budget.ACCURACY_TOTAL_V
    s = tuned(ldo.accuracy, sizing["result"], ("startup", "vref_shift_v"),
              lambda out: out["total_v"], limit + offset, 1e-3, sizing["coefficients"])
    found = misses_of(s, "accuracy total")
    if missed:
        (error,) = found
        assert error.value == pytest.approx(limit + offset) and error.limit == limit
        assert "0.001 V over" in str(error)
    else:
        assert found == []


@pytest.mark.parametrize("offset, missed", [(1e-3, True), (-1e-3, False)])
def test_accuracy_term_against_its_line(sizing, offset, missed):
    term = "accuracy term feedback string ratio"
    limit = budget.MISMATCH_TERMS_V["feedback string ratio"]
    s = tuned(ldo.accuracy, sizing["result"], ("string", "mismatch_3sigma_v"),
              lambda out: out["mismatch_3sigma_v"]["feedback string ratio"], limit + offset, 1e-3,
              sizing["coefficients"])
    assert misses_of(s, term) == []
    found = lines_of(s, term)
    assert [str(error) for error in found] == (
        [f"{term}: 0.006 V against 0.005 V, 0.001 V over"] if missed else [])


def test_accuracy_total_by_hand(sizing):
    figures = sizing["result"]["accuracy"]
    rss = math.sqrt(sum(value ** 2 for value in figures["mismatch_3sigma_v"].values()))
    assert figures["rss_v"] == pytest.approx(rss)
    assert figures["total_v"] == pytest.approx(rss + sum(figures["spans_v"].values()))
    terms = {**figures["mismatch_3sigma_v"], **figures["spans_v"]}
    assert figures["largest_v"] == max(terms.values()) == terms[figures["largest"]]


# bad or missing input

def test_unknown_device(sizing):
    s = ldo.Sizing(tables.Tables(sizing["work"] / "tables"), None, None)
    with pytest.raises(ValueError, match="nokit_fet"):
        s.point("nokit_fet", "tt", 27, 1.0, 1.2, 1e-6, 10.0)


@pytest.mark.parametrize("device, width, length", [
    ("nokit_fet", 10.0, 1.0),
    ("nfet_g5v0d10v5", 10.0, math.nan),
    ("nfet_g5v0d10v5", 10.0, 0.0),
    ("nfet_g5v0d10v5", -10.0, 1.0),
])
def test_mos_refuses_bad_devices(device, width, length):
    with pytest.raises(ValueError):
        ldo.mos(device, width, length)


def test_mos_length_over_the_models():
    assert ldo.mos("pfet_g5v0d10v5", 60.0, 20.0)["l"] == 20.0
    with pytest.raises(ValueError, match="over 20 um"):
        ldo.mos("pfet_g5v0d10v5", 60.0, 20.001)


def test_missing_table_file(sizing, tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(sizing["work"] / "tables" / f"{corner}.json", tmp_path)
    with pytest.raises(FileNotFoundError, match="ff.json"):
        tables.Tables(tmp_path)


def test_failed_run_raises(tmp_path):
    deck = "* unknown model\nv1 a 0 1\nxm1 a a 0 0 sky130_fd_pr__nokit_fet w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_prereg_run_without_its_figures(sizing, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", lambda jobs: ["" for _ in jobs])
    s = ldo.Sizing(tables.Tables(sizing["work"] / "tables"), None, tmp_path, strict=False)
    with pytest.raises(spice.SimulationError, match="vpre_floor"):
        ldo.size_prereg(s, 10e-6)


@pytest.mark.parametrize("value, error", [
    (math.nan, ValueError), (math.inf, ValueError), ("1.0", TypeError), (None, TypeError), (True, TypeError),
])
def test_report_refuses_what_is_not_a_number(value, error):
    with pytest.raises(error, match="not a"):
        report.number(value)
    if not isinstance(value, str):
        with pytest.raises(error):
            report.toml({"pass": {"pass_w": value}})


# command

def stand_ins(monkeypatch, result, coefficients=None):
    monkeypatch.setattr(tables, "sweep", lambda folder: folder)
    monkeypatch.setattr(tables, "Tables", lambda folder: None)
    monkeypatch.setattr(mismatch, "measure", lambda folder: coefficients)
    monkeypatch.setattr(ldo, "size", lambda *args, **kwargs: result)


def test_command_stops_on_a_miss(tmp_path, monkeypatch, capsys):
    miss = str(ldo.BudgetError("accuracy total", 0.071, 0.070, "V"))
    stand_ins(monkeypatch, {"misses": [miss]})
    out = tmp_path / "out"
    assert command.main(["--work", str(tmp_path / "work"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "budget not met: accuracy total: 0.071 V against 0.07 V, 0.001 V over" in error
    assert not (out / "sizes.toml").exists() and not (out / "sizing.rst").exists()


def test_command_writes_both_files(sizing, tmp_path, monkeypatch):
    stand_ins(monkeypatch, copy.deepcopy(sizing["result"]), sizing["coefficients"])
    assert command.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path)]) == 0
    sizes = (tmp_path / "sizes.toml").read_text()
    assert sizes.startswith("# generated by python -m ustile.sizing")
    assert tomllib.loads(sizes)["pass"]["pass_w"] == budget.PASS_WIDTH_UM
    assert (tmp_path / "sizing.rst").read_text().startswith(".. generated by python -m ustile.sizing")


def test_command_without_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "sweep", lambda folder: folder)
    monkeypatch.setattr(mismatch, "measure", lambda folder: None)
    with pytest.raises(FileNotFoundError, match="tt.json"):
        command.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def test_command_writes_neither_file_when_the_report_fails(sizing, tmp_path, monkeypatch):
    stand_ins(monkeypatch, copy.deepcopy(sizing["result"]), sizing["coefficients"])

    def broken(result, coefficients):
        raise KeyError("nokit")

    monkeypatch.setattr(report, "report", broken)
    with pytest.raises(KeyError):
        command.main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / "sizes.toml").exists()


# loop model

def plain_amplifier(**changes):
    amplifier = {"gm1": 1e-5, "first_stage_r": 1e7, "second_stage_r": 1e6, "driver_gm": 1e-4,
                 "rz": 0.0, "cc": 0.0, "node_capacitance": 1e-16, "beta": 0.5}
    amplifier.update(changes)
    return amplifier


OPEN_STRING = {"segments": 1, "segment_ohm": 1e30}


def test_integrator_with_one_pole_by_hand():
    # flat amplifier of 1e4, the output an integrator on 1 uF, gate pole at the integrator's crossover
    w0 = 0.5 * 1e4 * 1e-6 / budget.COUT_F
    amplifier = plain_amplifier(node_capacitance=1e-4 / w0)
    op = {"gm": 1e-6, "gds": 0.0, "cgg": 0.0}
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    crossing = x * w0
    margin = 90 - math.degrees(math.atan(x)) + math.degrees(math.atan(crossing * budget.COUT_F * budget.ESR_OHM))
    found = ldo.phase_margin(amplifier, op, 0.0, OPEN_STRING)
    assert found["crossover_hz"] == pytest.approx(crossing / (2 * math.pi), rel=1e-6)
    assert found["pm_deg"] == pytest.approx(margin, abs=1e-3)
    assert found["pm_deg"] == pytest.approx(51.83, abs=0.01)


def test_loop_gain_at_dc_and_mid_band_by_hand():
    amplifier = plain_amplifier(gm1=2e-5, rz=3e6, cc=1e-11)
    op = {"gm": 1e-2, "gds": 1e-3, "cgg": 0.0}
    string = {"segments": 55, "segment_ohm": 9091.0}
    conductance = 1e-3 + 1e-3 / budget.VOUT_V + 1 / (55 * 9091.0)
    dc = 0.5 * (2e-5 * 1e7 * 1e6 * 1e-4) * 1e-2 / conductance
    assert abs(ldo.loop_gain(amplifier, op, 1e-3, string, 1e-4)) == pytest.approx(dc, rel=1e-4)

    frequency = 1e6
    s = 2j * math.pi * frequency
    output = 1 / (conductance + s * budget.COUT_F / (1 + s * budget.COUT_F * budget.ESR_OHM))
    mid_band = abs(ldo.loop_gain(amplifier, op, 1e-3, string, frequency) / (0.5 * 1e-2 * output))
    assert mid_band == pytest.approx(2e-5 * 3e6, rel=1e-3)


def test_loop_without_a_crossing_fails():
    amplifier = plain_amplifier(gm1=2e-5, rz=3e6, cc=1e-11, beta=1.0)
    with pytest.raises(ValueError):
        ldo.phase_margin(amplifier, {"gm": 10.0, "gds": 1e-3, "cgg": 0.0}, 1e-3, OPEN_STRING)


def test_margin_falls_with_a_tenth_of_cc(sizing):
    result = sizing["result"]
    amplifier = result["error_amp"]["amplifier"]
    cut = dict(amplifier, cc=amplifier["cc"] / 10)
    margins = {}
    for load, op in result["pass"]["loop"].items():
        full = ldo.phase_margin(amplifier, op, load, result["string"])["pm_deg"]
        assert full == pytest.approx(result["error_amp"]["margins"][load]["pm_deg"])
        margins[load] = ldo.phase_margin(cut, op, load, result["string"])["pm_deg"]
        assert margins[load] < full - 10
    assert margins[budget.LOAD_MIN_A] < budget.PHASE_MARGIN_MIN_DEG


# schematic values and mirror fingers

def test_keep_lists_a_value_the_schematic_does_not_hold():
    s = ldo.Sizing(None, None, None)
    assert s.keep("units", 6, 6) == 6 and s.disagreements == []
    assert s.keep("units", 7, 6) == 6
    assert s.disagreements == [{"term": "units", "derived": 7, "drawn": 6, "unit": ""}]


@pytest.mark.parametrize("current, count", [(2.75e-6, 11), (0.25e-6, 1), (2e-6, 8)])
def test_copies_are_whole_fingers(current, count):
    assert ldo.fingers(current, 0.25e-6, "copy") == count


@pytest.mark.parametrize("current", [0.3e-6, 0.1e-6, 0.0, 2.75e-6 * (1 + 1e-5)])
def test_a_copy_between_fingers_fails(current):
    with pytest.raises(ValueError, match="whole number"):
        ldo.fingers(current, 0.25e-6, "copy")


# layout counts of the bias and soft-start rows

@pytest.mark.parametrize("total, units, unit", [(166.38, 2, 83.19), (166.38, 1, 166.38), (100.01, 3, 33.335)],
                         ids=["even", "one", "at the limit"])
def test_series_units_split_the_total_on_the_grid(total, units, unit):
    assert ldo.series_unit(total, units) == pytest.approx(unit, abs=1e-9)
    assert round(unit / ldo.LAYOUT_GRID_UM, 6).is_integer()


def test_series_units_past_the_length_step_fail():
    # four units of 25.0 or 25.005 um miss 100.01 um by 0.01 um, twice the sizing's half step
    with pytest.raises(ValueError, match="miss the total"):
        ldo.series_unit(100.01, 4)


@pytest.mark.parametrize("total, units", [(166.38, 0), (166.38, -2), (166.38, True), (166.38, 2.0), (166.38, "2"),
                                          (math.nan, 2), (0.0, 2), (-166.38, 2), ("166.38", 2), (None, 2)])
def test_garbled_series_units_fail(total, units):
    with pytest.raises(ValueError, match="not a positive"):
        ldo.series_unit(total, units)


def test_pmos_row_has_even_counts_of_one_finger_size(sizing):
    bias = sizing["result"]["bias"]
    devices = bias["devices"]
    assert {name: devices[name]["nf"] for name in ldo.PMOS_ROW + ldo.PMOS_APART} == {
        "MPREF": 8, "MPTAIL": 22, "MPRETURN": 8, "MPDETECT": 4, "MPSHIFT": 2, "MPCLAMP": 2}
    for name in ldo.PMOS_ROW + ldo.PMOS_APART:
        current, _ = bias["copies"][name]
        entry = devices[name]
        # each 2/4 unit of current is two 1.5/6 fingers, at the unit's W/L
        assert entry["w"] / entry["l"] == pytest.approx(0.5 * current / ldo.PMOS_FINGER_A)
        assert (entry["w"] / entry["nf"], entry["l"]) == pytest.approx((1.5, 6.0))
        assert entry["nf"] % 2 == 0


def test_nmos_row_keeps_its_counts(sizing):
    devices = sizing["result"]["bias"]["devices"]
    assert {name: (devices[name]["w"], devices[name]["nf"]) for name in ("MNREF", "MNTAIL", "MNHOLD", "MNPULL")} == {
        "MNREF": (40.0, 8), "MNTAIL": (80.0, 16), "MNHOLD": (10.0, 2), "MNPULL": (80.0, 16)}


def test_soft_start_rows_use_two_and_a_half_micron_fingers(sizing):
    soft = sizing["result"]["softstart"]
    assert [(soft[key]["w"], soft[key]["l"], soft[key]["nf"]) for key in ("detect_a", "detect_b", "load")] == [
        (5.0, 2.0, 2), (10.0, 2.0, 4), (5.0, 4.0, 2)]
    assert (soft["pull_down"]["w"], soft["pull_down"]["nf"]) == (10.0, 1)


def test_bias_resistor_is_written_as_series_units(sizing):
    result = sizing["result"]
    bias = result["bias"]
    entry = next(item for item in report.devices(result) if item["name"].startswith("RBIAS"))
    assert (entry["name"], entry["w"], entry["l"]) == ("RBIAS[1:0]", 0.35, 83.19)
    assert bias["resistor_units"] * bias["resistor_length_um"] == pytest.approx(bias["resistor_total_length_um"])
    assert bias["resistor_drawn_ohm"] == pytest.approx(2 * bandgap.resistance(0.35, 83.19), rel=1e-12)
    assert report.sizes(result)["bias"]["resistor_units"] == 2

    deck = ldo.bias_deck(bias, result["error_amp"], result["bandgap_figures"]["vref_v"])
    chain = [line.split()[:4] for line in deck.splitlines() if line.startswith("xrbias")]
    assert chain == [["xrbias0", "x", "xrbias_1", "0"], ["xrbias1", "xrbias_1", "0", "0"]]


def test_device_table_is_written_as_an_array_of_tables():
    text = report.toml({"bias": {"reference_current_a": 1e-6},
                        "device": [{"cell": "bias", "name": "MNREF", "nf": 8},
                                   {"cell": "prereg", "name": "CP[5:0]", "units": 6}]})
    assert tomllib.loads(text)["device"] == [{"cell": "bias", "name": "MNREF", "nf": 8},
                                             {"cell": "prereg", "name": "CP[5:0]", "units": 6}]
    assert "[[device]]" in text and "[bias]" in text
