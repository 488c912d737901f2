"""The pnp_array testbench measured on stand-ins of known Delta Vbe."""

import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

import standin
from ustile.sizing import spice

BENCH = "pnp_array"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# case: stand-in, temperature, substituted values
CASES = {
    "equal": ("pnp_standin_kit.spice", 27, {"gain": 0.0}),
    "high": ("pnp_standin_kit.spice", 27, {"gain": 0.006}),
    "low": ("pnp_standin_kit.spice", 27, {"gain": -0.006}),
    "past_max": ("pnp_standin_kit.spice", 27, {"gain": 0.00501}),
    "inside_max": ("pnp_standin_kit.spice", 27, {"gain": 0.00499}),
    "past_min": ("pnp_standin_kit.spice", 27, {"gain": -0.00501}),
    "inside_min": ("pnp_standin_kit.spice", 27, {"gain": -0.00499}),
    "ideal_hot": ("pnp_standin_ideal.spice", 125, {"emission": 1.0}),
    "ideal_cold": ("pnp_standin_ideal.spice", -40, {"emission": 1.0}),
    "ideal_hot_high": ("pnp_standin_ideal.spice", 125, {"emission": 1.006}),
    "ideal_cold_low": ("pnp_standin_ideal.spice", -40, {"emission": 0.994}),
    "open": ("pnp_standin_open.spice", 27, {}),
    "missing": ("pnp_standin_kit.spice", 27, {"gain": 0.0}),
}


def limits(row):
    with open(standin.ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = [spec for spec in rows if spec["name"] == row]
    assert len(found) == 1, f"no single row {row}"
    return found[0]["min"], found[0]["max"]


def within(value, row):
    low, high = limits(row)
    return low <= value <= high


def deck(case, folder):
    """The bench on a stand-in, with the kit's models at tt and the case's temperature."""
    name, temperature, values = CASES[case]
    folder.mkdir(parents=True, exist_ok=True)
    path = standin.deck_with(BENCH, name, folder, **values)
    lines = path.read_text().splitlines()

    # the bench's own kit pair, in volts, for the hand figure
    kit_line = next(i for i, line in enumerate(lines) if line.startswith("let dvbe_kit ="))
    lines.insert(kit_line + 1, 'echo "dvbe_kit_v = $&dvbe_kit"')

    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = spice.header("tt").splitlines() + [f".temp {temperature}"]
    text = "\n".join(lines) + "\n"
    if case == "missing":
        text = re.sub(rf"(?ms)^\.subckt {BENCH} .*?^\.ends\n", "", text)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    """Every case run once, two at a time, each in its own folder."""
    work = tmp_path_factory.mktemp("pnp_bench")
    decks = {case: deck(case, work / case) for case in CASES}
    workers = min(2, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(decks, pool.map(standin.simulate, decks.values())))
    return results


def error(output):
    return standin.figure(output, "dvbe_error_pct")


def ideal_error(output):
    return standin.figure(output, "dvbe_ideal_error_pct")


# against the kit pair

def test_array_equal_to_the_kit_reads_zero(outputs):
    assert error(outputs["equal"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, expected", [("high", 0.6), ("low", -0.6)])
def test_delta_vbe_off_by_six_tenths_fails(outputs, case, expected):
    value = error(outputs[case])
    assert value == pytest.approx(expected, abs=1e-5)
    assert not within(value, "pnp_array_dvbe")


@pytest.mark.parametrize("case, expected, passes", [
    ("past_max", 0.501, False), ("inside_max", 0.499, True),
    ("past_min", -0.501, False), ("inside_min", -0.499, True),
])
def test_limit_edges(outputs, case, expected, passes):
    value = error(outputs[case])
    assert value == pytest.approx(expected, abs=1e-5)
    assert within(value, "pnp_array_dvbe") is passes


# against kT/q ln 8

@pytest.mark.parametrize("case, expected", [
    ("ideal_hot", 0.0), ("ideal_cold", 0.0), ("ideal_hot_high", 0.6), ("ideal_cold_low", -0.6),
])
def test_ideal_junctions_away_from_27_c(outputs, case, expected):
    # kT/q taken at 27 C would read +32.6 % at 125 C and -22.3 % at -40 C here
    assert ideal_error(outputs[case]) == pytest.approx(expected, abs=1e-3)


def test_delta_vbe_of_the_kit_pair_against_a_hand_figure(outputs):
    hand = BOLTZMANN * 300.15 / CHARGE * math.log(8)
    assert hand == pytest.approx(0.0537846, abs=1e-7)
    kit_pair = standin.figure(outputs["equal"], "dvbe_kit_v")

    # the kit's model sits 1.1 to 1.3 % above kT/q ln 8
    assert 1.0 < kit_pair / hand < 1.02
    assert ideal_error(outputs["equal"]) == pytest.approx(100 * (kit_pair / hand - 1), abs=1e-3)


# broken inputs

def test_open_unit_emitter_reads_far_outside_both_limits(outputs):
    assert abs(error(outputs["open"])) > 100
    assert abs(ideal_error(outputs["open"])) > 100


def test_missing_cell_prints_no_figure(outputs):
    with pytest.raises(ValueError, match="found 0"):
        error(outputs["missing"])


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        error("dvbe_error_pct = 0.1.2\n")
    with pytest.raises(ValueError, match="found 0"):
        error("dvbe_error_pct = \n")


def test_two_figures_are_refused():
    with pytest.raises(ValueError, match="found 2"):
        error("dvbe_error_pct = 0.1\ndvbe_error_pct = 0.2\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        standin.deck_with("pnp_array_nokit", "pnp_standin_kit.spice", tmp_path, gain=0.0)
