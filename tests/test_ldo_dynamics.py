import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from standin import bench_body
from test_ldo_figures import deck, signoff_errors, simulate
from ustile import startup_branch
from ustile.loops import probe
from ustile.post import loop
from ustile.sizing import amplifier, bandgap, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
SIZES = ROOT / "cells" / "ldo" / "sizes.toml"
SIZING_PAGE = ROOT / "doc" / "sizing.rst"
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"

# load_step bench: steps at 20, 120 (release) and 320 us, end at 420 us
FIRST_S, RELEASE_S, LAST_S, STOP_S = 20e-6, 120e-6, 320e-6, 420e-6
DIP_TOLERANCE_MV = 0.05

# output capacitor of every LDO bench
COUT_F = 1e-6
ESR_OHM = 0.01

# start-up stand-in: VOUT behind 2 Ohm, read at 1.1 ms at no load and at 10 mA
SOURCE_OHM = 2.0
READ_S = 1.1e-3
LOADS_A = (0.0, 10e-3)

VIN_V = 2.8
INJECTOR = "@m.x1.xbandgap.xminject.msky130_fd_pr__pfet_g5v0d10v5"
REFERENCE_PFET = "@m.x1.xbias.xmpshift.msky130_fd_pr__pfet_g5v0d10v5"
PASS = "@m.x1.xoutput.xmpass.msky130_fd_pr__pfet_g5v0d10v5"

# the sized stand-in holds the schematic's amplifier, hold and pass device with an ideal
# bias and reference, so the two must agree closely; the schematic with twice its Cc
# gains about three tolerances of margin, which the margin test runs
PM_TOLERANCE_DEG = 2.5
CROSSOVER_FACTOR = 1.15
UNDERSHOOT_RATIO = (0.8, 1.25)

# the start-up estimate extrapolates over more than 20 times n UT with n read from one
# operating point, so 1 % in n moves it by a quarter; 1.5 either way still leaves a
# factor of 2 outside
BRANCH_FACTOR = 1.5

# a factor of 2 is 6 dB
PSRR_TOLERANCE_DB = 2.0
NOISE_RATIO = (0.8, 1.25)

PSRR_HZ = 10e3
NOISE_BAND_HZ = (10.0, 100e3)
BOLTZMANN = 1.380649e-23


# stand-in decks

def standin_deck(bench, case, header="", **values):
    """The bench without its subckts, model library and .end, around a stand-in ldo."""
    lines = bench_body(bench)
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


def forced(text, net, volts):
    """The step stand-in with one of its labelled nets held at a voltage."""
    definitions = {"vpre": "rpretop VIN vpre 1meg\nrprebottom vpre GND 2meg", "vref": "vref vref GND 1.227"}
    assert text.count(definitions[net]) == 1
    return text.replace(definitions[net], f"vforce_{net} {net} GND {volts:g}")


# the input is 3.3 V, so the check holds every net between -0.5 and 3.8 V
@pytest.mark.parametrize("net", ["vpre", "vref"])
@pytest.mark.parametrize("volts, inside", [(3.79, True), (3.81, False), (-0.49, True), (-0.51, False)])
def test_step_bench_voids_a_labelled_net_outside_the_rails(tmp_path, net, volts, inside):
    text = forced(standin_deck("ldo_load_step", "ldo_step_standin.spice", wave=step_wave(2.5, 2.5, 30.0, 20.0)),
                  net, volts)
    if inside:
        assert simulate(text, tmp_path)["dip_first_mv"] == [pytest.approx(30.0, abs=DIP_TOLERANCE_MV)]
    else:
        with pytest.raises(spice.SimulationError, match="outside the rails"):
            simulate(text, tmp_path)


def test_stand_in_of_a_missing_bench_fails():
    with pytest.raises(FileNotFoundError, match="missing"):
        standin_deck("ldo_nokit", "ldo_step_standin.spice", wave="0 2.5")


# startup bench on a stand-in

STARTUP_WAVE = [(0, 0), (100e-6, 0), (400e-6, 2.6), (600e-6, 2.45), (1.0e-3, 2.49), (1.2e-3, 2.51)]


def startup_expected_v(load_a):
    """The wave at 1.1 ms, less the drop of the load and Cout's charging current in 2 Ohm."""
    (t0, v0), (t1, v1) = STARTUP_WAVE[-2:]
    slope = (v1 - v0) / (t1 - t0)
    return v0 + slope * (READ_S - t0) - SOURCE_OHM * (load_a + COUT_F * slope)


def startup_standin(inject_a):
    return standin_deck("ldo_startup", "ldo_startup_standin.spice", header=spice.header("tt"),
                        wave=wave(STARTUP_WAVE), inject_a=f"{inject_a:g}")


def renamed_injector(text):
    """The deck with the injector under another name, as extraction renames every device."""
    assert text.count("\nxminject ") == 1
    return text.replace("\nxminject ", "\nxmother ")


def test_startup_bench_reads_vout_without_naming_a_device(tmp_path):
    found = simulate(renamed_injector(startup_standin(500e-9)), tmp_path)
    assert found["vout"] == [pytest.approx(startup_expected_v(load), abs=1e-4) for load in LOADS_A]
    assert "startup_branch_na" not in found


@pytest.mark.parametrize("inject_a", [500e-9, 50e-9])
def test_startup_branch_run_reads_vout_and_the_injector_at_the_end(tmp_path, inject_a):
    found = simulate(startup_branch.probed(startup_standin(inject_a)), tmp_path)
    assert found["vout"] == [pytest.approx(startup_expected_v(load), abs=1e-4) for load in LOADS_A]
    assert found["startup_branch_na"] == [pytest.approx(inject_a * 1e9, rel=1e-4)] * 2


def test_startup_branch_run_without_the_injector_fails(tmp_path):
    text = startup_branch.probed(renamed_injector(startup_standin(500e-9)))
    with pytest.raises(spice.SimulationError, match="invalid|no such variable"):
        simulate(text, tmp_path)


# runs of the schematic

def inserted(text, anchor, lines, before=False):
    """The deck with lines added after (or before) the first line that reads anchor."""
    pattern = re.compile(rf"^{re.escape(anchor)}$", re.M)
    found = pattern.search(text)
    if found is None:
        raise spice.SimulationError(f"the deck has no line '{anchor}'")
    if before:
        return text[:found.start()] + "\n".join(lines) + "\n" + text[found.start():]
    return text[:found.end()] + "\n" + "\n".join(lines) + text[found.end():]


def echoed(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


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


def run_startup(folder):
    lines = echoed("injector_id", f"{INJECTOR}[id][last]") + echoed("reference_id", f"{REFERENCE_PFET}[id]")
    for device, prefix in ((INJECTOR, "injector"), (REFERENCE_PFET, "reference")):
        for quantity in ("vgs", "vth", "gm"):
            lines += echoed(f"{prefix}_{quantity}", f"{device}[{quantity}]")
    text = inserted(startup_branch.probed(deck("ldo_startup", "tt", 27, VIN_V)),
                    'echo "startup_branch_na = $&startup_branch_na"', lines)
    return printed(spice.run(text, folder, startup=probe.STARTUP, judge=signoff_errors))


def run_psrr(folder):
    lines = (echoed("pass_gm", f"{PASS}[gm]") + echoed("pass_gds", f"{PASS}[gds]")
             + echoed("vrefs_re", "real(v(x1.vrefs))") + echoed("vrefs_im", "imag(v(x1.vrefs))"))
    text = inserted(deck("ldo_psrr", "tt", 27, VIN_V), 'echo "psrr_db = $&psrr_db"', lines)
    return printed(spice.run(text, folder, startup=probe.STARTUP, judge=signoff_errors))


def nfets_5v():
    """Instance paths of every nfet_g5v0d10v5 of the ldo."""
    if not NETLIST.is_file():
        raise spice.SimulationError(f"{NETLIST} is missing; make build/netlist/ldo.spice writes it")
    blocks, devices, current = {}, [], None
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
        elif current == "ldo" and words[0].lower().startswith("x"):
            blocks[words[-1].lower()] = words[0].lower()
        elif "sky130_fd_pr__nfet_g5v0d10v5" in words:
            devices.append((current, words[0].lower()))
    return [f"x1.{blocks[block]}.{name}" for block, name in devices]


def run_noise(folder):
    low, high = NOISE_BAND_HZ
    before = []
    for number, path in enumerate(nfets_5v()):
        for quantity in ("vds", "vdsat"):
            before += [f"let nfet{number}_{quantity} = @m.{path}.msky130_fd_pr__nfet_g5v0d10v5[{quantity}]",
                       f'echo "op {path} {quantity} = $&nfet{number}_{quantity}"']
    after = [f"noise v(vout) vin dec 20 {low:g} {high:g} 1", "print all > noise_terms.txt",
             f"noise v(x1.vrefs) vin dec 20 {low:g} {high:g}"] + echoed("vrefs_uv", "1e6 * onoise_total")
    text = deck("ldo_noise", "tt", 27, VIN_V)
    text = inserted(text, "noise v(vout) vin dec 20 10 100k", before, before=True)
    text = inserted(text, 'echo "noise_uv = $&noise_uv"', after)
    output = spice.run(text, folder, startup=probe.STARTUP, judge=signoff_errors)
    operating = {}
    for path, quantity, value in re.findall(r"^op (\S+) (\w+) = (\S+)$", output, re.M):
        operating.setdefault(path, {})[quantity] = float(value)
    terms_path = Path(folder) / "noise_terms.txt"
    if not terms_path.is_file():
        raise spice.SimulationError(f"{terms_path} was not written")
    terms = dict(re.findall(r"^(\S+) = (\S+)$", terms_path.read_text(), re.M))
    return {"figures": printed(output), "operating": operating, "terms": terms}


def committed_sizes():
    return tomllib.loads(SIZES.read_text())


def gain_over_beta():
    feedback = committed_sizes()["feedback"]
    return feedback["segments"] / feedback["bottom_segments"]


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
        "startup": lambda: run_startup(work / "startup"),
        "step": lambda: run_step(work / "step"),
        "standin_step": lambda: amplifier.load_step(sizes, "ss", 125, VIN_V, work / "standin_step"),
        "loop": lambda: run_loop(work / "loop", deck("ldo_loop", "tt", 27, VIN_V)),
        "loop_cc": lambda: run_loop(work / "loop_cc", doubled_cc(deck("ldo_loop", "tt", 27, VIN_V))),
        "standin_loop": lambda: amplifier.loop_gain(sizes, "tt", 27, VIN_V, 1e-4, work / "standin_loop"),
        "psrr": lambda: run_psrr(work / "psrr"),
        "noise": lambda: run_noise(work / "noise"),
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


def ekv_current(normalized):
    """EKV's forward current in units of the specific current, at (VP - VS) / UT."""
    return math.log1p(math.exp(normalized / 2)) ** 2


def ekv_inversion(gm_n_ut_over_id):
    """Inversion coefficient whose gm n UT / Id, (1 - exp(-sqrt(IC))) / sqrt(IC), is the given one."""
    low, high = 1e-9, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        root = math.sqrt(middle)
        if (1 - math.exp(-root)) / root > gm_n_ut_over_id:
            low = middle
        else:
            high = middle
    return middle


def test_startup_branch_against_the_subthreshold_current(runs):
    found = {name: values[0] for name, values in runs["startup"].result().items()}
    branch_a = found["startup_branch_na"] * 1e-9
    ut = bandgap.thermal_voltage(27)

    # MINJECT sits in weak inversion, where gm / Id = 1 / (n UT) gives its slope factor n.
    # MPSHIFT in the bias block is the same pfet_g5v0d10v5, W = 2 and L = 4, in moderate
    # inversion: its gm n UT / Id gives its inversion coefficient IC and so the specific current
    # Id / IC and its (VP - VS) / UT = 2 ln(exp(sqrt(IC)) - 1). MINJECT lies lower by its lower
    # overdrive over n UT, and carries the specific current times EKV's ln^2(1 + exp(v / 2)).
    # Both report VSG and the threshold as magnitudes.
    slope = found["injector_id"] / (found["injector_gm"] * ut)
    inversion = ekv_inversion(found["reference_gm"] * slope * ut / found["reference_id"])
    specific_a = found["reference_id"] / inversion
    level = 2 * math.log(math.expm1(math.sqrt(inversion)))
    overdrive_v = ((found["reference_vgs"] - found["reference_vth"])
                   - (found["injector_vgs"] - found["injector_vth"]))
    hand_a = specific_a * ekv_current(level - overdrive_v / (slope * ut))

    assert found["injector_id"] == pytest.approx(branch_a, rel=1e-4)
    assert 1 / BRANCH_FACTOR < branch_a / hand_a < BRANCH_FACTOR, f"bench {branch_a:.3g} A, hand {hand_a:.3g} A"


def test_psrr_against_the_loop_gain(runs):
    found = runs["psrr"].result()
    frequencies, gains = loop.gains(runs["loop"].result()["folder"], "1ma")
    index = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - PSRR_HZ))
    assert frequencies[index] == pytest.approx(PSRR_HZ, rel=1e-3)
    loop_gain = gains[index]

    # with VFB held, Cc and Rz make MDRIVER a diode on the gate, so the gate stays put and
    # the input drives the pass device's gm + gds into gds and Cout with its ESR; the ripple
    # on VREFS reaches the output as 1/beta T / (1 + T), and both paths are divided by 1 + T
    omega = 2 * math.pi * PSRR_HZ
    gm, gds = found["pass_gm"][0], found["pass_gds"][0]
    output_admittance = gds + 1 / (ESR_OHM + 1 / (1j * omega * COUT_F))
    open_loop = (gm + gds) / output_admittance
    reference = gain_over_beta() * complex(found["vrefs_re"][0], found["vrefs_im"][0]) * loop_gain
    hand_db = -20 * math.log10(abs((open_loop + reference) / (1 + loop_gain)))

    bench_db = found["psrr_db"][0]
    assert bench_db == pytest.approx(hand_db, abs=PSRR_TOLERANCE_DB), f"bench {bench_db:.2f} dB, hand {hand_db:.2f} dB"


def test_noise_against_the_reference_and_the_string(runs):
    found = {name: values[0] for name, values in runs["noise"].result()["figures"].items()}
    low, high = NOISE_BAND_HZ
    feedback = committed_sizes()["feedback"]

    # the string's thermal noise at VFB, from its two halves in parallel, and the
    # reference's noise at VREFS both reach the output times 1/beta
    segment = bandgap.resistance(feedback["segment_w"], feedback["segment_l"])
    top = (feedback["segments"] - feedback["bottom_segments"]) * segment
    bottom = feedback["bottom_segments"] * segment
    string_uv = 1e6 * math.sqrt(4 * BOLTZMANN * (27 + 273.15) * top * bottom / (top + bottom) * (high - low))
    hand_uv = gain_over_beta() * math.hypot(found["vrefs_uv"], string_uv)

    ratio = found["noise_uv"] / hand_uv
    assert NOISE_RATIO[0] < ratio < NOISE_RATIO[1], f"bench {found['noise_uv']:.1f} uV, hand {hand_uv:.1f} uV"


def test_noise_terms_are_not_negative(runs):
    result = runs["noise"].result()
    terms, operating = result["terms"], result["operating"]
    assert float(terms["onoise_total"]) == pytest.approx(result["figures"]["noise_uv"][0] * 1e-6, rel=1e-4)
    devices = [name for name in terms if name.startswith("onoise_total.")]
    assert len(devices) > 100
    bad = [name for name in devices if not float(terms[name]) >= 0]
    assert bad == []

    # the linear-region nfet_g5v0d10v5 are where the kit's thermal noise can turn negative
    linear = [path for path, values in operating.items() if values["vds"] < values["vdsat"]]
    assert len(operating) == len(nfets_5v())
    for path in linear:
        thermal = f"onoise_total.m.{path}.msky130_fd_pr__nfet_g5v0d10v5.id"
        assert float(terms[thermal]) > 0, path


# helpers

def test_a_missing_anchor_fails():
    with pytest.raises(spice.SimulationError, match="no line"):
        inserted("* deck\n.control\nop\n.endc\n", 'echo "nokit = $&nokit"', ["print all"])


def test_lines_go_after_or_before_their_anchor():
    text = "* deck\n.control\nop\nnoise v(out) vin dec 20 10 100k\n.endc\n"
    assert inserted(text, "op", ["print all"]) == text.replace("op\n", "op\nprint all\n")
    assert inserted(text, "op", ["print all"], before=True) == text.replace("op\n", "print all\nop\n")


def test_sizing_page_without_the_margin_fails():
    page = SIZING_PAGE.read_text()
    assert sizing_margin(page)[0] > 45
    with pytest.raises(ValueError, match="no phase margin"):
        sizing_margin(page.replace("phase margin at 0.1 mA", "phase margin at 0.2 mA"))


def test_ekv_inversion_inverts_its_ratio():
    for inversion in (1e-3, 0.5, 2.0, 30.0):
        root = math.sqrt(inversion)
        assert ekv_inversion((1 - math.exp(-root)) / root) == pytest.approx(inversion, rel=1e-6)
    assert ekv_current(2 * math.log(math.expm1(math.sqrt(2.0)))) == pytest.approx(2.0, rel=1e-9)
