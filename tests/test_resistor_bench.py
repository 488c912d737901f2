"""The resistor string testbench on stand-ins of known segments, and hand checks of the kit's model."""

import math
import re
import statistics
import tomllib

import pytest

import standin
from standin import ROOT, bench_lines, simulate
from ustile.sizing import spice

BENCH = "resistor_string"
SEGMENTS = 8
DRAWN_OHM = 9091
MODELS = spice.library() / "continuous"


def figure(output):
    errors = re.findall(r"^\s*error\b.*$", output, re.M | re.I)
    if errors:
        raise ValueError(f"ngspice reported {errors[0]!r}")
    return standin.figure(output, "ratio_error_pct")


def limits(row):
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return rows[row]["min"], rows[row]["max"]


def measure(shifts, folder, standin_file="resistor_string_standin.spice"):
    """The bench's figure with segment k scaled by 1 + shifts[k] (k from 1)."""
    values = {f"shift{k}": shifts.get(k, 0.0) for k in range(1, SEGMENTS + 1)}
    return figure(simulate(standin.deck_with(BENCH, standin_file, folder, **values)))


def expected(shifts):
    """The figure computed by hand: the segment furthest from the mean, in percent."""
    values = [1 + shifts.get(k, 0.0) for k in range(1, SEGMENTS + 1)]
    mean = sum(values) / SEGMENTS
    deviations = [100 * (value / mean - 1) for value in values]
    return max(deviations, key=abs)


def uniform(factor):
    """Shifts that put every 10 kOhm stand-in segment at factor times the drawn segment."""
    shift = DRAWN_OHM * factor / 10e3 - 1
    return {f"shift{k}": shift for k in range(1, SEGMENTS + 1)}


def shift_for(target_pct):
    """The shift of one segment that puts it target_pct from the mean of eight."""
    target = target_pct / 100
    return target / ((SEGMENTS - 1) / SEGMENTS - target / SEGMENTS)


# known segments

def test_equal_segments_read_zero(tmp_path):
    assert measure({}, tmp_path) == pytest.approx(0.0, abs=1e-6)


def test_one_segment_high(tmp_path):
    # 1.01 against a mean of 1.00125
    assert measure({3: 0.01}, tmp_path) == pytest.approx(0.873908, abs=1e-5)


def test_one_segment_low(tmp_path):
    # 0.99 against a mean of 0.99875
    assert measure({5: -0.01}, tmp_path) == pytest.approx(-0.876095, abs=1e-5)


@pytest.mark.parametrize("segment", range(1, SEGMENTS + 1))
def test_the_deviation_counts_on_every_segment(segment, tmp_path):
    assert measure({segment: 0.006}, tmp_path) == pytest.approx(expected({segment: 0.006}), abs=1e-5)


@pytest.mark.parametrize("shifts, hand", [
    ({2: 0.006, 7: -0.004}, 0.574856),
    ({2: -0.004, 7: 0.006}, 0.574856),
    ({2: -0.006, 7: 0.004}, -0.575144),
    ({2: 0.004, 7: -0.006}, -0.575144),
])
def test_the_larger_of_two_deviations_wins_in_either_order(shifts, hand, tmp_path):
    # hand: 1.006 / 1.00025 - 1 and 0.994 / 0.99975 - 1
    assert expected(shifts) == pytest.approx(hand, abs=1e-6)
    assert measure(shifts, tmp_path) == pytest.approx(hand, abs=1e-5)


@pytest.mark.parametrize("target", [0.505, -0.505])
def test_just_past_the_limit_fails_the_row(target, tmp_path):
    low, high = limits("resistor_string_ratio")
    value = measure({4: shift_for(target)}, tmp_path)
    assert value == pytest.approx(target, abs=1e-5)
    assert not low <= value <= high


@pytest.mark.parametrize("target", [0.495, -0.495])
def test_just_inside_the_limit_holds_the_row(target, tmp_path):
    low, high = limits("resistor_string_ratio")
    assert low <= measure({4: shift_for(target)}, tmp_path) <= high


# broken inputs

def test_open_segment_voids_the_run(tmp_path):
    # the nodes above the break float up on gmin alone and no current returns through T0
    output = simulate(standin.deck_with(BENCH, "resistor_string_standin_open.spice", tmp_path))
    assert re.search(r"^Error: mean segment drop \S+ mV is more than 50 % from the drawn 0 mV$", output, re.M), output
    assert not re.search(r"ratio_error_pct\s*=", output), output
    with pytest.raises(ValueError, match="ngspice reported"):
        figure(output)


@pytest.mark.parametrize("factor, mean_mv", [(0, "5E-15"), (0.495, "22.5"), (1.505, "68.40")])
def test_string_far_from_its_drawn_segment_voids_the_run(factor, mean_mv, tmp_path):
    # factor 0 gives 0 Ohm segments, which ngspice raises to 1 pOhm; the ratio reads 0 %
    deck = standin.deck_with(BENCH, "resistor_string_standin.spice", tmp_path, **uniform(factor))
    output = simulate(deck)
    assert re.search(rf"^Error: mean segment drop {re.escape(mean_mv)}\d* mV is more than 50 % "
                     r"from the drawn 45.455 mV$", output, re.M), output
    assert not re.search(r"ratio_error_pct\s*=", output), output
    with pytest.raises(ValueError, match="ngspice reported"):
        figure(output)


@pytest.mark.parametrize("factor", [0.505, 1.495])
def test_string_near_its_drawn_segment_prints_the_figure(factor, tmp_path):
    deck = standin.deck_with(BENCH, "resistor_string_standin.spice", tmp_path, **uniform(factor))
    assert figure(simulate(deck)) == pytest.approx(0.0, abs=1e-6)


def test_missing_cell_prints_no_figure(tmp_path):
    deck = standin.deck_with(BENCH, "resistor_string_standin.spice", tmp_path,
                             **{f"shift{k}": 0.0 for k in range(1, SEGMENTS + 1)})
    deck.write_text(re.sub(r"(?ms)^\.subckt resistor_string.*?^\.ends\n", "", deck.read_text()))
    with pytest.raises(ValueError):
        figure(simulate(deck))


def test_figure_after_an_ngspice_error_is_refused():
    # a deck that loses its node voltages still prints a figure (-100 %)
    with pytest.raises(ValueError, match="ngspice reported"):
        figure('Error: RHS "v(t1) - v(t0)" invalid\nratio_error_pct = -100\n')


def test_two_figures_are_refused():
    with pytest.raises(ValueError, match="found 2"):
        figure("ratio_error_pct = 0.1\nratio_error_pct = 0.2\n")


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        figure("ratio_error_pct = 0.1.2\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        standin.deck_with("resistor_string_nokit", "resistor_string_standin.spice", tmp_path)


# sizes shared by layout, schematic and testbench

def sizes():
    with open(ROOT / "cells" / BENCH / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


def test_schematic_repeats_the_sizes():
    size = sizes()
    text = (ROOT / "cells" / BENCH / f"{BENCH}.sch").read_text()
    width = f"{size['w_um']:.2f}".replace(".", "p")
    found = re.findall(r"res_xhigh_po_(\w+)\.sym\} .*?\{name=(\w+)\nL=(\S+)\nmodel=res_xhigh_po_(\w+)\n", text)
    assert len(found) == len(size["pattern"])
    assert {(symbol, float(length), model) for symbol, _, length, model in found} == {
        (width, size["l_um"], width)}


def test_bench_repeats_the_drive():
    assert re.search(rf"^Idrive GND T8 {sizes()['current_ua']:g}u$", "\n".join(bench_lines(BENCH)), re.M)


def test_bench_repeats_the_drawn_segment():
    found = re.findall(r"^let drawn_mv = 1000 \* (\S+) \* i\(vreturn\)$", "\n".join(bench_lines(BENCH)), re.M)
    assert found == [str(DRAWN_OHM)]
    resistance, _, _ = hand_resistance(sizes()["w_um"], sizes()["l_um"])
    assert DRAWN_OHM == pytest.approx(resistance, abs=0.5)


# hand checks of the kit's model card

def card(models=MODELS):
    """The res_xhigh_po card's terms, read from the kit's model files."""
    text = (models / "models_resistors.spice").read_text()
    body = text[text.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    body = body[:body.index(".ends")]
    number = r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)"
    terms = {
        "dl": re.search(rf"leff = \{{l-{number}\}}", body),
        "dw": re.search(rf"weff = \{{w-{number}\+2\*sw_polycd\}}", body),
        "head": re.search(rf"rhead0 = \{{{number}/\(weff-{number}\*max\({number}-w,0\)\+{number}\)\}}", body),
        "mismatch": re.search(rf"sw_mm_sky130_fd_pr__res_xhigh_po = {number}",
                              (models / "models_global.spice").read_text()),
        "sheet": re.search(rf"sw_sky130_fd_pr__res_xhigh_po_rs = \{{{number}\+corner_factor",
                           (models / "parameters_res_nom.spice").read_text()),
    }
    missing = [name for name, match in terms.items() if match is None]
    if missing:
        raise ValueError(f"the model card has no {', '.join(missing)} term in the expected form")
    head = [float(value) for value in terms["head"].groups()]
    return {"dl": float(terms["dl"].group(1)), "dw": float(terms["dw"].group(1)),
            "head": head, "mismatch": float(terms["mismatch"].group(1)),
            "sheet": float(terms["sheet"].group(1))}


def hand_resistance(w, l):
    terms = card()
    numerator, crowding, corner, spread = terms["head"]
    weff = w - terms["dw"] - crowding * max(corner - w, 0)
    body = terms["sheet"] * (l - terms["dl"]) / weff
    head = numerator / (weff + spread)
    return body + 2 * head, body, head


def test_card_is_read_as_expected():
    resistance, body, head = hand_resistance(5.73, 25.7)
    # 2000 * 25.6408 / 5.674 and 188.2 / (5.674 + 1.41)
    assert body == pytest.approx(9037.9, abs=0.1)
    assert head == pytest.approx(26.567, abs=0.01)


def test_card_that_lost_a_term_is_refused(tmp_path):
    for name in ("models_global.spice", "parameters_res_nom.spice"):
        (tmp_path / name).write_text((MODELS / name).read_text())
    text = (MODELS / "models_resistors.spice").read_text()
    (tmp_path / "models_resistors.spice").write_text(text.replace("+1.41)", "+w)"))
    with pytest.raises(ValueError, match="head"):
        card(tmp_path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        card(tmp_path)


def test_segment_resistance_matches_the_hand_sum(tmp_path):
    # 1 uA puts 9 mV across the body, where its voltage term is below 1e-5
    resistance, _, _ = hand_resistance(5.73, 25.7)
    deck = (f"* one segment at 1 uA\n{spice.header('tt')}"
            "Idrive 0 top 1u\nX1 top 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=25.7\n"
            ".control\nop\necho \"ohm = $&v(top)\"\n.endc\n.end\n")
    output = spice.run(deck, tmp_path / "segment")
    simulated = standin.figure(output, "ohm") * 1e6
    assert simulated == pytest.approx(resistance, rel=2e-3)


def test_segment_mismatch_matches_the_card(tmp_path):
    # 200 segments under one seed; a sigma from 200 draws is good to about 5 %
    count = 200
    lines = ["* 200 segments at 1 uA", spice.header("tt", seed=11)]
    for index in range(count):
        lines += [f"I{index} 0 n{index} 1u", f"X{index} n{index} 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=25.7"]
    lines += [".control", "op"] + [f'echo "r{index} = $&v(n{index})"' for index in range(count)]
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", tmp_path / "spread")
    values = [float(value) for value in re.findall(r"^r\d+ = (\S+)$", output, re.M)]
    assert len(values) == count
    sigma_pct = 100 * statistics.pstdev(values) / statistics.mean(values)
    card_pct = 100 * card()["mismatch"] / math.sqrt(5.73 * 25.7)
    assert card_pct == pytest.approx(0.3824, abs=1e-3)
    assert sigma_pct == pytest.approx(card_pct, rel=0.2)
