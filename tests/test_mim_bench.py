"""The mim_array testbench measured on stand-ins of known capacitance, and on the kit's model."""

import re
import tomllib

import pytest

import standin
from standin import ROOT, simulate
from ustile.sizing import spice

BENCH = "mim_array"
GROUP = 14.544e-12
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PARAMETERS = spice.PDK_ROOT / spice.PDK / "libs.tech" / "combined" / "continuous"
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def figure(output):
    return standin.figure(output, "ratio_error_pct")


def measure(tmp_path, cap_a, cap_b):
    deck = standin.deck_with(BENCH, "mim_standin.spice", tmp_path, cap_a=cap_a, cap_b=cap_b)
    return figure(simulate(deck))


def row(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    (found,) = [entry for entry in rows if entry["name"] == name]
    return found


def within(value, name):
    limits = row(name)
    return limits["min"] <= value <= limits["max"]


# stand-ins

@pytest.mark.parametrize("cap_a, cap_b, expected", [
    (GROUP, GROUP, 0.0),
    (GROUP, GROUP * 1.006, 0.6),
    (GROUP, GROUP * 0.994, -0.6),
    (GROUP * 1.006, GROUP, 100 * (1 / 1.006 - 1)),
    (GROUP * 0.994, GROUP, 100 * (1 / 0.994 - 1)),
])
def test_ratio_error_of_known_groups(cap_a, cap_b, expected, tmp_path):
    assert measure(tmp_path, cap_a, cap_b) == pytest.approx(expected, abs=1e-4)


def test_sign_follows_the_larger_group(tmp_path):
    assert measure(tmp_path, GROUP, GROUP * 1.006) > 0
    assert measure(tmp_path, GROUP * 1.006, GROUP) < 0


def test_strays_from_the_top_plates_carry_no_current(tmp_path):
    # the stand-in holds 5 pF from A and 1 pF from B to the supply, and 2 pF between them
    text = (standin.CASES / "mim_standin.spice").read_text()
    assert re.search(r"^Cav A VSS 5p$", text, re.M) and re.search(r"^Cbv B VSS 1p$", text, re.M)
    assert measure(tmp_path, GROUP, GROUP) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("scale, inside", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_just_past_the_ratio_limit(scale, inside, tmp_path):
    value = measure(tmp_path, GROUP, GROUP * scale)
    assert within(value, "mim_array_ratio") is inside


@pytest.mark.parametrize("scale, inside", [(1.00999, True), (1.01001, False), (0.99001, True), (0.98999, False)])
def test_just_past_the_mismatch_limit(scale, inside, tmp_path):
    value = measure(tmp_path, GROUP, GROUP * scale)
    assert within(value, "mim_array_mismatch") is inside


def test_open_group_b_reads_far_outside(tmp_path):
    assert measure(tmp_path, GROUP, 1e-30) == pytest.approx(-100.0)


def test_open_group_a_prints_no_figure(tmp_path):
    deck = standin.deck_with(BENCH, "mim_standin_open.spice", tmp_path, cap_b=GROUP)
    output = simulate(deck)
    assert "divide" in output
    with pytest.raises(ValueError, match="found 0"):
        figure(output)


def test_missing_cell_prints_no_figure(tmp_path):
    deck = standin.deck_with(BENCH, "mim_standin.spice", tmp_path, cap_a=GROUP, cap_b=GROUP)
    deck.write_text(re.sub(r"(?ms)^\.subckt mim_array.*?^\.ends\n", "", deck.read_text()))
    with pytest.raises(ValueError, match="found 0"):
        figure(simulate(deck))


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        figure("ratio_error_pct = 0.1.2\n")
    with pytest.raises(ValueError, match="found 2"):
        figure("ratio_error_pct = 0.1\nratio_error_pct = 0.2\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        standin.deck_with("mim_nokit", "mim_standin.spice", tmp_path, cap_a=GROUP, cap_b=GROUP)


# the kit's model against a hand calculation

def card(corner):
    """Capacitance per area and the edge growth of the model card at a corner."""
    level = {"tt": "nom", "ss": "high", "ff": "low"}[corner]
    text = (PARAMETERS / f"parameters_cap_{level}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
        assert found, f"{name} not found in {text[:80]!r}"
        values[name] = float(found.group(1)) + float(found.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def hand(corner, w, l):
    """Area and perimeter terms: ca (w + dw)(l + dw) = ca (w l + dw (w + l) + dw^2)."""
    ca, dw = card(corner)
    return ca * (w * l + dw * (w + l) + dw * dw)


def kit_deck(corner, body):
    return (f"* {BENCH} hand check\n{spice.header(corner)}{body}\n"
            ".control\nac lin 1 1e6 1e6\n"
            "let c_pf = 1e12 * mag(i(vsense)) / (2 * pi * 1e6)\n"
            "echo \"c_pf = $&c_pf\"\n.endc\n.end\n")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_unit_against_area_and_perimeter(corner, tmp_path):
    body = f"Vdrive c 0 dc 0 ac 1\nVsense t 0 0\nX1 t c {MODEL} W=30 L=30\n"
    output = spice.run(kit_deck(corner, body), tmp_path)
    simulated = spice.figures(output, ["c_pf"])["c_pf"] * 1e-12
    expected = hand(corner, 30, 30)
    assert simulated == pytest.approx(expected, rel=1e-4)
    ca, _ = card(corner)
    assert abs(simulated / (ca * 900) - 1) > 3e-3  # the perimeter term is seen


def test_card_reads_two_femtofarads_per_square_micron():
    ca, dw = card("tt")
    assert ca == pytest.approx(2e-15)
    assert dw == pytest.approx(0.15)
    assert hand("tt", 30, 30) == pytest.approx(1.81804e-12, rel=1e-5)


def with_kit_cell(tmp_path, subckt, seed=None):
    """The bench with the kit's models and the given subcircuit as its cell."""
    deck = standin.deck_with(BENCH, "mim_standin.spice", tmp_path, cap_a=GROUP, cap_b=GROUP)
    text = re.sub(r"(?ms)^\.subckt mim_array.*?^\.ends\n", "", deck.read_text())
    title, rest = text.split("\n", 1)
    deck.write_text(f"{title}\n{spice.header('tt', seed)}{subckt}\n{rest}")
    return deck


def kit_units(width_b):
    text = (standin.CASES / "mim_standin_kit.spice").read_text()
    return text.replace("NAME", BENCH).replace("WIDTH_B", repr(width_b))


def test_bench_on_kit_units_of_two_sizes(tmp_path):
    output = simulate(with_kit_cell(tmp_path, kit_units(29)))
    expected = 100 * (hand("tt", 29, 30) / hand("tt", 30, 30) - 1)
    assert figure(output) == pytest.approx(expected, abs=2e-4)
    assert abs(expected - 100 * (29 / 30 - 1)) > 1e-2  # area alone would read otherwise
    assert standin.figure(output, "ca_pf") == pytest.approx(8e12 * hand("tt", 30, 30), rel=1e-4)


def test_bench_on_the_schematic(tmp_path):
    netlist = (ROOT / "build" / "netlist" / f"{BENCH}.spice").read_text()
    output = simulate(with_kit_cell(tmp_path, netlist))
    assert figure(output) == pytest.approx(0.0, abs=1e-6)
    for name in ("ca_pf", "cb_pf"):
        assert standin.figure(output, name) == pytest.approx(8e12 * hand("tt", 30, 30), rel=1e-4)


def test_mismatch_of_sixteen_kit_units_against_the_card(tmp_path):
    """Each unit varies by sw_mm_cmim over the root of its area, so two groups of 8 differ by half that."""
    text = (PARAMETERS / "models_global.spice").read_text()
    coefficient = float(re.search(r"^\+ sw_mm_cmim = ([-+0-9.e]+)", text, re.M).group(1))
    _, dw = card("tt")
    expected = 100 * coefficient / (30 + dw) / 2
    readings = []
    for seed in range(1, 31):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        readings.append(figure(simulate(with_kit_cell(folder, kit_units(30), seed))))
    mean = sum(readings) / len(readings)
    sigma = (sum((value - mean) ** 2 for value in readings) / (len(readings) - 1)) ** 0.5
    assert coefficient == pytest.approx(4.7e-3)
    assert expected == pytest.approx(0.0078, abs=1e-4)
    assert sigma == pytest.approx(expected, rel=0.4)
