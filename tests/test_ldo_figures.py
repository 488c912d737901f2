import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ustile.loops import probe
from ustile.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "bench"
NODESET = ROOT / "benches" / "ldo_nodeset.spice"
SIZES = ROOT / "cells" / "ldo" / "sizes.toml"

SAMPLES = 30
VDD_V = 3.3
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"\berror\b", re.I)


def deck(bench, corner="tt", temp=27, vdd=VDD_V, seed=None):
    path = BENCHES / f"{bench}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing; make benches writes it")
    body = re.sub(r"^\.lib .*$", "", path.read_text(), flags=re.M)
    body = body.replace(".param vdd=3.3", f".param vdd={vdd:g}")
    return "\n".join([f"* {bench} at {corner}, {temp} C, {vdd:g} V, seed {seed}",
                      spice.header(corner, seed), f".temp {temp}", NODESET.read_text(), body])


def signoff_errors(output):
    return [line for line in output.splitlines() if ERROR.search(line)]


def simulate(text, folder):
    """One run as signoff makes it: its start-up file, one thread, and no Error line."""
    found = {}
    for name, value in FIGURE.findall(spice.run(text, folder, startup=probe.STARTUP, judge=signoff_errors)):
        found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    work = tmp_path_factory.mktemp("ldo_figures")
    return {"dc": simulate(deck("ldo_dc"), work / "dc"),
            "iq": simulate(deck("ldo_iq"), work / "iq")}


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    work = tmp_path_factory.mktemp("ldo_samples")
    seeds = range(1, SAMPLES + 1)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        runs = list(pool.map(lambda seed: simulate(deck("ldo_dc", seed=seed), work / str(seed)), seeds))
    return [run["vout"][0] for run in runs]


# second figures at tt, 27 C and 3.3 V

def test_quiescent_current_against_the_sizing_table(nominal, sizing):
    table = sizing["result"]["currents"]["totals"]["tt_a"] * 1e6
    bench = nominal["iq"]["iq_ua"][0]
    assert 0.8 < bench / table < 1.25, f"bench {bench:.2f} uA, sizing {table:.2f} uA"


def test_vout_against_vref_times_the_string_ratio(nominal):
    feedback = tomllib.loads(SIZES.read_text())["feedback"]
    ratio = feedback["segments"] / feedback["bottom_segments"]
    dc = nominal["dc"]
    hand = dc["vref_v"][0] * ratio
    no_load = dc["vout"][0]

    # a string tapped one segment off moves vout by 1/27, about 3.7 %
    assert abs(no_load / hand - 1) < 0.005, f"vout {no_load:.4f} V, by hand {hand:.4f} V"


def test_vout_sigma_against_the_root_sum_square(samples, sizing):
    for number, value in enumerate(samples, start=1):
        assert 2.3 < value < 2.7, f"sample {number} reads {value} V, a false operating point"
    rss_mv = sizing["result"]["accuracy"]["rss_v"] * 1e3
    spread_mv = 3 * statistics.stdev(samples) * 1e3
    assert 0.6 < spread_mv / rss_mv < 1.5, f"3 sigma {spread_mv:.1f} mV, sizing {rss_mv:.1f} mV"


# the runner

def test_a_missing_bench_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        deck("ldo_nokit")


def test_an_error_line_fails_the_run(tmp_path):
    text = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        simulate(text, tmp_path / "broken")


def test_figures_are_read_in_order(tmp_path):
    text = ("* two figures\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            "echo \"vout = 2.5\"\necho \"vout = 2.4\"\n.endc\n.end\n")
    assert simulate(text, tmp_path / "two")["vout"] == [2.5, 2.4]
