import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from test_ldo_figures import deck, signoff_errors, simulate
from ustile.loops import probe
from ustile.post import loop
from ustile.sizing import amplifier, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "bench"
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
SIZES = ROOT / "cells" / "ldo" / "sizes.toml"
SIZING_PAGE = ROOT / "doc" / "sizing.rst"

# load_step bench: steps at 20, 120 (release) and 320 us, end at 420 us
FIRST_S, RELEASE_S, LAST_S, STOP_S = 20e-6, 120e-6, 320e-6, 420e-6
DIP_TOLERANCE_MV = 0.05

# start-up stand-in: VOUT behind 2 Ohm, into the bench's 1 uF and its 0 or 10 mA load
SOURCE_OHM = 2.0
COUT_F = 1e-6
READ_S = 1.1e-3
LOADS_A = (0.0, 10e-3)

VIN_V = 2.8

# the sized stand-in holds the schematic's amplifier, hold and pass device with an ideal
# bias and reference, so the two must agree closely; the schematic with twice its Cc
# gains about three tolerances of margin, which the margin test runs
PM_TOLERANCE_DEG = 2.5
CROSSOVER_FACTOR = 1.15
UNDERSHOOT_RATIO = (0.8, 1.25)



# stand-in decks

def standin_deck(bench, case, header="", **values):
    """The bench without its subckts, model library and .end, around a stand-in ldo."""
    path = BENCHES / f"{bench}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing; make benches writes it")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and word not in (".lib", ".end"):
            lines.append(line)
        if word == ".ends":
            inside = False
    text = (CASES / case).read_text()
    for key, value in values.items():
        if key.upper() not in text:
            raise ValueError(f"{case} has no {key.upper()}")
        text = text.replace(key.upper(), value)
    return "\n".join(lines + [header, ".temp 27", text, ".end", ""])


def wave(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def step_wave(before_first, before_last, dip_first_mv, dip_last_mv, rise_mv=15.0):
    """A dip before the first step and one after the release lie outside both windows."""
    return wave([(0, before_first), (5e-6, before_first - 0.08), (15e-6, before_first),
                 (FIRST_S, before_first), (FIRST_S + 5e-6, before_first - dip_first_mv / 1e3),
                 (FIRST_S + 40e-6, before_first),
                 (RELEASE_S, before_first), (RELEASE_S + 5e-6, before_first + rise_mv / 1e3),
                 (RELEASE_S + 80e-6, before_last - 0.09), (RELEASE_S + 150e-6, before_last),
                 (LAST_S, before_last), (LAST_S + 5e-6, before_last - dip_last_mv / 1e3),
                 (LAST_S + 40e-6, before_last), (STOP_S, before_last)])


def undershoot_limit_mv():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "undershoot"]
    assert len(rows) == 1 and rows[0]["figure"] == "load_step.undershoot_mv"
    return rows[0]["max"]


# load_step bench on a stand-in

@pytest.mark.parametrize("dip_first_mv, dip_last_mv", [(30.0, 20.0), (20.0, 40.0), (50.2, 20.0), (20.0, 50.2),
                                                       (49.8, 20.0), (20.0, 49.8)])
def test_step_bench_takes_the_larger_dip(tmp_path, dip_first_mv, dip_last_mv):
    text = standin_deck("ldo_load_step", "ldo_step_standin.spice",
                        wave=step_wave(2.5, 2.49, dip_first_mv, dip_last_mv))
    found = simulate(text, tmp_path)
    assert found["dip_first_mv"] == [pytest.approx(dip_first_mv, abs=DIP_TOLERANCE_MV)]
    assert found["dip_last_mv"] == [pytest.approx(dip_last_mv, abs=DIP_TOLERANCE_MV)]
    assert found["rise_mv"] == [pytest.approx(15.0, abs=DIP_TOLERANCE_MV)]
    larger = max(dip_first_mv, dip_last_mv)
    assert found["undershoot_mv"] == [pytest.approx(larger, abs=DIP_TOLERANCE_MV)]
    limit = undershoot_limit_mv()
    assert (found["undershoot_mv"][0] > limit) == (larger > limit)


@pytest.mark.parametrize("level, regulated", [(2.2, False), (2.395, False), (2.405, True), (2.595, True),
                                              (2.605, False)])
def test_step_bench_voids_an_output_out_of_regulation(tmp_path, level, regulated):
    text = standin_deck("ldo_load_step", "ldo_step_standin.spice", wave=step_wave(level, level, 30.0, 20.0))
    if regulated:
        assert simulate(text, tmp_path)["dip_first_mv"] == [pytest.approx(30.0, abs=DIP_TOLERANCE_MV)]
    else:
        with pytest.raises(spice.SimulationError, match="not in regulation"):
            simulate(text, tmp_path)


def test_step_bench_without_the_feedback_node_fails(tmp_path):
    text = standin_deck("ldo_load_step", "ldo_step_standin.spice", wave=step_wave(2.5, 2.5, 30.0, 20.0))
    assert text.count(" vfb") == 2
    with pytest.raises(spice.SimulationError, match="x1.vfb|invalid"):
        simulate(text.replace(" vfb", " vtap"), tmp_path)


def test_stand_in_of_a_missing_bench_fails():
    with pytest.raises(spice.SimulationError, match="missing"):
        standin_deck("ldo_nokit", "ldo_step_standin.spice", wave="0 2.5")


# startup bench on a stand-in

STARTUP_WAVE = [(0, 0), (100e-6, 0), (400e-6, 2.6), (600e-6, 2.45), (1.0e-3, 2.49), (1.2e-3, 2.51)]


def startup_expected_v(load_a):
    """The wave at 1.1 ms, less the drop of the load and Cout's charging current in 2 Ohm."""
    (t0, v0), (t1, v1) = STARTUP_WAVE[-2:]
    slope = (v1 - v0) / (t1 - t0)
    return v0 + slope * (READ_S - t0) - SOURCE_OHM * (load_a + COUT_F * slope)


@pytest.mark.parametrize("inject_a", [500e-9, 50e-9])
def test_startup_bench_reads_vout_and_the_injector_at_the_end(tmp_path, inject_a):
    text = standin_deck("ldo_startup", "ldo_startup_standin.spice", header=spice.header("tt"),
                        wave=wave(STARTUP_WAVE), inject_a=f"{inject_a:g}")
    found = simulate(text, tmp_path)
    assert found["vout"] == [pytest.approx(startup_expected_v(load), abs=1e-4) for load in LOADS_A]
    assert found["startup_branch_na"] == [pytest.approx(inject_a * 1e9, rel=1e-4)] * 2


def test_startup_bench_without_the_injector_fails(tmp_path):
    text = standin_deck("ldo_startup", "ldo_startup_standin.spice", header=spice.header("tt"),
                        wave=wave(STARTUP_WAVE), inject_a="500n")
    assert text.count("\nxminject ") == 1
    with pytest.raises(spice.SimulationError, match="invalid|no such variable"):
        simulate(text.replace("\nxminject ", "\nxmother "), tmp_path)


# runs of the schematic

def inserted(text, anchor, lines):
    """The deck with lines added after the first line that reads anchor."""
    pattern = re.compile(rf"^{re.escape(anchor)}$", re.M)
    found = pattern.search(text)
    if found is None:
        raise spice.SimulationError(f"the deck has no line '{anchor}'")
    return text[:found.end()] + "\n" + "\n".join(lines) + text[found.end():]


def printed(output):
    """Echoed figures and meas results by name, in the order printed."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)(?:\s+at=.*)?\s*$", output, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def run_loop(folder, text):
    simulate(text, folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, "-m", "ustile.post.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if post.returncode != 0:
        raise spice.SimulationError(f"the loop post failed: {post.stderr.strip()}")
    margins = [float(value) for value in re.findall(r"^pm_deg = (\S+)$", post.stdout, re.M)]
    if len(margins) != 3:
        raise spice.SimulationError(f"the loop post printed {len(margins)} pm_deg lines, not 3")
    return {"pm_deg": margins[0], "crossover_hz": loop.least(folder, "0p1ma").least.frequency_hz,
            "folder": folder}


def doubled_cc(text):
    units = re.findall(r"^XCC\[\d+\] N1 NZ .*$", text, re.M)
    if not units:
        raise spice.SimulationError("the deck has no Cc units")
    twins = [re.sub(r"^XCC\[(\d+)\]", r"XCCTWIN[\1]", unit) for unit in units]
    return text.replace(units[-1], "\n".join([units[-1]] + twins), 1)


def run_step(folder):
    text = deck("ldo_load_step", "ss", 125, VIN_V)
    return printed(spice.run(text, folder, startup=probe.STARTUP, judge=signoff_errors))


def committed_sizes():
    return tomllib.loads(SIZES.read_text())


def sizing_margin(page):
    """The sizing page's phase margin and crossover at 0.1 mA."""
    found = re.search(r"\* - phase margin at 0\.1 mA\n\s+- .*\n\s+- ([\d.]+) deg at ([\d.]+) kHz", page)
    if found is None:
        raise ValueError("the sizing page gives no phase margin at 0.1 mA")
    return float(found.group(1)), float(found.group(2)) * 1e3


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every run of the schematic and the stand-in, two at a time."""
    work = tmp_path_factory.mktemp("ldo_dynamics")
    sizes = committed_sizes()
    jobs = {
        "step": lambda: run_step(work / "step"),
        "standin_step": lambda: amplifier.load_step(sizes, "ss", 125, VIN_V, work / "standin_step"),
        "loop": lambda: run_loop(work / "loop", deck("ldo_loop", "tt", 27, VIN_V)),
        "loop_cc": lambda: run_loop(work / "loop_cc", doubled_cc(deck("ldo_loop", "tt", 27, VIN_V))),
        "standin_loop": lambda: amplifier.loop_gain(sizes, "tt", 27, VIN_V, 1e-4, work / "standin_loop"),
    }
    pool = ThreadPoolExecutor(max_workers=min(2, spice.workers()))
    futures = {name: pool.submit(job) for name, job in jobs.items()}
    yield futures
    pool.shutdown(wait=True)


def test_phase_margin_against_the_sizing_and_the_stand_in(runs):
    model_deg, model_hz = sizing_margin(SIZING_PAGE.read_text())
    standin = runs["standin_loop"].result()
    bench = runs["loop"].result()
    for reference_deg, reference_hz in ((model_deg, model_hz), (standin["pm_deg"], standin["crossover_hz"])):
        assert bench["pm_deg"] == pytest.approx(reference_deg, abs=PM_TOLERANCE_DEG)
        assert 1 / CROSSOVER_FACTOR < bench["crossover_hz"] / reference_hz < CROSSOVER_FACTOR

    # the tolerance must not admit the schematic with twice its Cc
    doubled = runs["loop_cc"].result()["pm_deg"]
    for reference_deg in (model_deg, standin["pm_deg"]):
        assert abs(doubled - reference_deg) > PM_TOLERANCE_DEG, (doubled, reference_deg)


def test_undershoot_against_the_stand_in(runs):
    bench = {name: values[0] for name, values in runs["step"].result().items()}
    standin = runs["standin_step"].result()

    # the stand-in reads both dips from the output at the first step, the bench each from
    # the output just before its own step; the bench's meas lines give the stand-in's reading
    first_mv = 1000 * (bench["before_first_v"] - bench["low_first_v"])
    last_mv = 1000 * (bench["before_first_v"] - bench["low_last_v"])
    assert first_mv == pytest.approx(bench["dip_first_mv"], abs=0.01)
    assert 1000 * (bench["before_last_v"] - bench["low_last_v"]) == pytest.approx(bench["dip_last_mv"], abs=0.01)

    low, high = UNDERSHOOT_RATIO
    for bench_mv, standin_mv in ((first_mv, standin["dip_first_mv"]), (last_mv, standin["dip_last_mv"]),
                                 (max(first_mv, last_mv), standin["undershoot_mv"])):
        assert low < bench_mv / standin_mv < high, f"bench {bench_mv:.2f} mV, stand-in {standin_mv:.2f} mV"


# helpers

def test_a_missing_anchor_fails():
    with pytest.raises(spice.SimulationError, match="no line"):
        inserted("* deck\n.control\nop\n.endc\n", 'echo "nokit = $&nokit"', ["print all"])


def test_sizing_page_without_the_margin_fails():
    page = SIZING_PAGE.read_text()
    assert sizing_margin(page)[0] > 45
    with pytest.raises(ValueError, match="no phase margin"):
        sizing_margin(page.replace("phase margin at 0.1 mA", "phase margin at 0.2 mA"))
