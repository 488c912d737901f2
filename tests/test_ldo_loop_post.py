import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from standin import bench_body
from ustile.loops import margin, probe
from ustile.post import loop
from ustile.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"

# the bench's output capacitor and its ESR, which set the stand-in's low pole and its zero
COUT_LINE, COUT_F = "Cout VOUT ESR 1u m=1", 1e-6
ESR_LINE, ESR_OHM = "Resr ESR GND 10m m=1", 10e-3

# stand-in values
DIVIDER_OHM = 100e3
OUTPUT_OHM = 10.0
PASS_S = 1.0
POLE_OHM = 1e3
HIGH_POLE_HZ = 4e6
ERROR_GAIN = 38.0
LOW_ERROR_GAIN = 0.1

# impedances behind the synthetic probe readings
DRIVER_OHM = 1e3
INPUT_OHM = 100e3

TAGS = [tag for tag, _, _ in loop.LOADS]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# the stand-in loop by hand

def standin_loop(error_gain):
    """Low-frequency gain, both poles and the zero (rad/s) of the stand-in in the bench."""
    output = 1 / (1 / OUTPUT_OHM + 1 / (2 * DIVIDER_OHM))
    divider = 0.5
    gain = error_gain * PASS_S * output * divider
    return gain, 1 / ((output + ESR_OHM) * COUT_F), 2 * math.pi * HIGH_POLE_HZ, 1 / (ESR_OHM * COUT_F)


def loop_gain(omega, gain, low_pole, high_pole, zero):
    s = 1j * omega
    return gain * (1 + s / zero) / ((1 + s / low_pole) * (1 + s / high_pole))


def hand_margin(gain, low_pole, high_pole, zero):
    """Crossover (Hz) and margin (degrees), by bisection on |T| in log frequency."""
    low, high = 1.0, 1e12
    assert abs(loop_gain(low, gain, low_pole, high_pole, zero)) > 1
    assert abs(loop_gain(high, gain, low_pole, high_pole, zero)) < 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, gain, low_pole, high_pole, zero)) > 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(cmath.phase(loop_gain(low, gain, low_pole, high_pole, zero)))
    return low / (2 * math.pi), 180 + phase


# the stand-in in the bench

def standin_deck(error_gain):
    lines = bench_body("ldo_loop")
    assert COUT_LINE in lines and ESR_LINE in lines
    text = (CASES / "ldo_loop_standin.spice").read_text()
    values = {"DIVIDER_R": DIVIDER_OHM, "OUTPUT_R": OUTPUT_OHM, "PASS_GM": PASS_S, "POLE_R": POLE_OHM,
              "POLE_C": 1 / (2 * math.pi * POLE_OHM * HIGH_POLE_HZ), "ERROR_GAIN": error_gain}
    for key, value in values.items():
        text = text.replace(key, f"{value:.9g}")

    # signoff's header sets the temperature, which the bench reads as $temp, and its
    # nodeset file defines the two parameters that the bench alters
    lines += [".temp 27", ".param nodeset_temp=27 nodeset_load=0"]
    return "\n".join(lines) + "\n" + text + ".end\n"


def run_post(folder):
    """The post as signoff runs it: in the project root, with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "ustile.post.loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    spice.run(standin_deck(ERROR_GAIN), folder, startup=probe.STARTUP, judge=probe.fatal_lines)
    return folder


def test_standin_margin_by_hand():
    loop_values = standin_loop(ERROR_GAIN)
    _, expected = hand_margin(*loop_values)
    assert 50 < expected < 80

    # the zero must move the margin by more than the test's tolerance
    _, without_zero = hand_margin(*loop_values[:3], math.inf)
    assert expected - without_zero > 2


def test_standin_margin_at_every_load(standin_run):
    crossover, expected = hand_margin(*standin_loop(ERROR_GAIN))
    code, out, err = run_post(standin_run)
    assert code == 0, err
    found = FIGURE.findall(out)
    assert [name for name, _ in found] == ["pm_deg", "pm_deg", "pm_deg", "pm_no_load_deg"]
    for _, value in found:
        assert float(value) == pytest.approx(expected, abs=1.0)
    for tag in TAGS:
        result = loop.least(standin_run, tag)
        assert len(result.crossings) == 1
        assert result.least.frequency_hz == pytest.approx(crossover, rel=0.01)


def test_standin_below_0_db_gives_no_figure(tmp_path):
    gain = standin_loop(LOW_ERROR_GAIN)[0]
    assert gain < 1
    spice.run(standin_deck(LOW_ERROR_GAIN), tmp_path, startup=probe.STARTUP, judge=probe.fatal_lines)
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "pm_deg" not in out
    assert "never crosses 0 dB" in err


# synthetic probe files

def sweep(points):
    """Frequencies and gains from (frequency, magnitude, phase in degrees)."""
    return [f for f, _, _ in points], [m * cmath.exp(1j * math.radians(p)) for _, m, p in points]


def single_crossing(margin_deg):
    phase = margin_deg - 180
    return sweep([(0.1, 10, -5), (1, 10, phase), (10, 0.1, phase), (100, 0.1, -175)])


def three_crossings(first_deg, second_deg, third_deg):
    """Down through 0 dB at the first margin, up at the second, down at the third."""
    first, second, third = (value - 180 for value in (first_deg, second_deg, third_deg))
    return sweep([(0.1, 10, -5), (1, 10, first), (10, 0.5, first), (100, 0.5, second),
                  (1e3, 2, second), (1e4, 2, third), (1e5, 0.1, third), (1e6, 0.1, -175)])


def probe_readings(gain):
    """Driver, loop input and current of a probe that reads gain, across 1 kOhm and 100 kOhm."""
    inner = gain * (DRIVER_OHM + INPUT_OHM) / INPUT_OHM
    determinant = DRIVER_OHM + INPUT_OHM * (1 + inner)
    driver = -(DRIVER_OHM + inner * INPUT_OHM) / determinant
    loop_input = INPUT_OHM / determinant
    current = -(1 + inner) * INPUT_OHM / determinant
    assert margin.tian(driver, loop_input, current) == pytest.approx(gain, rel=1e-12)
    return driver, loop_input, current


def write_probe(folder, tag, frequencies, gains):
    voltage = [" frequency      driver_re      driver_im      input_re       input_im"]
    current = [" frequency      current_re     current_im"]
    for frequency, gain in zip(frequencies, gains):
        driver, loop_input, through = probe_readings(gain)
        numbers = (frequency, driver.real, driver.imag, loop_input.real, loop_input.imag)
        voltage.append("".join(f"{value: .9e} " for value in numbers))
        current.append("".join(f"{value: .9e} " for value in (frequency, through.real, through.imag)))
    (folder / f"loop_{tag}_voltage.data").write_text("\n".join(voltage) + "\n")
    (folder / f"loop_{tag}_current.data").write_text("\n".join(current) + "\n")


def write_loops(folder, loops):
    for tag in TAGS:
        write_probe(folder, tag, *loops[tag])
    return folder


def post(folder, capsys):
    code = loop.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_probe_files_reproduce_the_loop_gain(tmp_path):
    loops = {tag: three_crossings(50 + k, 60, 70) for k, tag in enumerate(TAGS)}
    write_loops(tmp_path, loops)
    for tag in TAGS:
        frequencies, gains = loop.gains(tmp_path, tag)
        assert frequencies == loops[tag][0]
        for found, chosen in zip(gains, loops[tag][1]):
            assert abs(found - chosen) < 1e-7 * abs(chosen)


@pytest.mark.parametrize("margins", [(50.0, 60.0, 70.0), (60.0, 50.0, 70.0), (60.0, 70.0, 50.0)],
                         ids=["least_first", "least_second", "least_third"])
def test_three_crossings_give_the_least(tmp_path, capsys, margins):
    loops = {"0p1ma": single_crossing(75), "1ma": three_crossings(*margins),
             "10ma": single_crossing(80), "no_load": single_crossing(85)}
    code, out, err = post(write_loops(tmp_path, loops), capsys)
    assert code == 0, err
    found = FIGURE.findall(out)
    assert [name for name, _ in found] == ["pm_deg", "pm_deg", "pm_deg", "pm_no_load_deg"]
    assert [float(value) for _, value in found] == pytest.approx([75, 50, 80, 85], abs=1e-4)
    crossings = [line for line in out.splitlines() if line.startswith("loop at 1 mA crosses 0 dB at ")]
    assert len(crossings) == 1 and crossings[0].count(" degrees") == 3


@pytest.mark.parametrize("damage", ["missing", "garbled", "frequencies", "columns", "short_row"])
def test_damaged_probe_files_fail(tmp_path, capsys, damage):
    write_loops(tmp_path, {tag: single_crossing(60) for tag in TAGS})
    voltage, current = tmp_path / "loop_10ma_voltage.data", tmp_path / "loop_10ma_current.data"
    if damage == "missing":
        current.unlink()
    elif damage == "garbled":
        lines = voltage.read_text().splitlines()
        lines[2] = lines[2].rsplit(None, 1)[0] + " 0.5x"
        voltage.write_text("\n".join(lines) + "\n")
    elif damage == "frequencies":
        lines = current.read_text().splitlines()
        words = lines[2].split()
        lines[2] = " ".join([f"{float(words[0]) * 1.01:.9e}"] + words[1:])
        current.write_text("\n".join(lines) + "\n")
    elif damage == "columns":
        current.write_text(current.read_text().replace("current_re", "i_re", 1))
    else:
        lines = current.read_text().splitlines()
        lines[3] = lines[3].rsplit(None, 1)[0]
        current.write_text("\n".join(lines) + "\n")
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "pm_deg" not in out
    assert err.startswith("loop: ")


def test_damaged_file_fails_as_signoff_runs_it(tmp_path):
    write_loops(tmp_path, {tag: single_crossing(60) for tag in TAGS})
    (tmp_path / "loop_no_load_voltage.data").unlink()
    code, out, err = run_post(tmp_path)
    assert code != 0
    assert "pm_" not in out


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop.main([]) != 0


@pytest.mark.parametrize("value", [44.9, 45.1])
def test_margin_either_side_of_45_degrees(tmp_path, capsys, value):
    limits = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "phase_margin"]
    assert [row["min"] for row in limits] == [45]
    loops = {tag: single_crossing(60) for tag in TAGS}
    loops["0p1ma"] = single_crossing(value)
    code, out, err = post(write_loops(tmp_path, loops), capsys)
    assert code == 0, err
    found = FIGURE.findall(out)
    assert found[0] == ("pm_deg", f"{value:.4f}")
    assert [float(number) for _, number in found[1:]] == pytest.approx([60, 60, 60], abs=1e-4)
