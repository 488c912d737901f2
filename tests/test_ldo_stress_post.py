import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ustile.loops import probe
from ustile.post import netlist, raw, stress
from ustile.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"

# stand-in levels: the drain's peak, the gate's dip (both at 2 us) and the side node's pulse
OVER_FLOATING = (0.9, -0.91, 1.0)
UNDER_FLOATING = (0.9, -0.89, 1.0)
OVER_GROUND = (0.5, -0.5, 1.81)
UNDER_GROUND = (0.5, -0.5, 1.79)
FIRST_WORSE = (0.75, -0.95, 1.5)
SECOND_WORSE = (0.75, -0.75, 1.7)

# terminal pairs of the stand-in's two devices, with ground as a lone node
PAIRS = ("v(d)-v(g)", "v(d)", "v(g)", "v(x1.inner)-v(s)", "v(x1.inner)", "v(s)")


def stress_limit():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "thin_oxide_stress"]
    assert len(rows) == 1
    return rows[0]["max"]


def standin(folder, levels, setup=(), check=()):
    text = (CASES / "stress_standin.spice").read_text()
    for key, value in zip(("DRAIN_PEAK", "GATE_DIP", "SIDE_PEAK"), levels):
        text = text.replace(key, f"{value:g}")
    text = text.replace("SETUP_LINES", "\n".join(setup)).replace("CHECK_LINES", "\n".join(check))
    output = spice.run(text, folder, startup=probe.STARTUP, judge=probe.fatal_lines)

    # signoff keeps a run's deck as run.sp beside its log
    (folder / stress.DECK).write_text(text)
    return output


def post(folder, capsys):
    code = stress.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(out):
    values = re.findall(r"^thin_oxide_max_v = (\S+)$", out, re.M)
    assert len(values) == 1, out
    return float(values[0])


@pytest.fixture(scope="module")
def binary_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("binary")
    standin(folder, OVER_FLOATING)
    return folder


@pytest.fixture(scope="module")
def ascii_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ascii")
    standin(folder, OVER_FLOATING, setup=["set filetype=ascii"])
    return folder


def copy_run(source, folder):
    for name in (stress.DECK, stress.RAW):
        shutil.copy(source / name, folder / name)
    return folder


# netlist flattening

def test_nested_cells_flatten_to_top_level_nets():
    found = netlist.devices(CASES / "stress_flatten.spice", stress.MODEL)
    assert {device.path: device.terminals for device in found} == {
        "x1.xmid.xm1": ("x1.local", "in", "x1.xmid.inner", "sub"),
        "x1.xmid.xm2": ("x1.xmid.inner", "in", "0", "0"),
        "x1.xmn1": ("out", "x1.local", "0", "sub"),
        "mtop": ("out", "in", "0", "sub"),
    }
    assert len(found) == 4
    assert {device.model for device in found} == {stress.MODEL}


def test_deck_without_nfet_fails(binary_run, tmp_path, capsys):
    copy_run(binary_run, tmp_path)
    shutil.copy(CASES / "stress_no_nfet.spice", tmp_path / stress.DECK)
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out
    assert "holds no sky130_fd_pr__nfet_01v8" in err


def test_deck_with_a_missing_include_fails(binary_run, tmp_path, capsys):
    copy_run(binary_run, tmp_path)
    text = (tmp_path / stress.DECK).read_text().replace("\n", "\n.include nowhere.spice\n", 1)
    (tmp_path / stress.DECK).write_text(text)
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out
    assert "nowhere.spice is missing" in err


# the worst pair

@pytest.mark.parametrize("levels, volts, device, pair", [
    (OVER_FLOATING, 1.81, "x1.xma", "drain to gate"),
    (UNDER_FLOATING, 1.79, "x1.xma", "drain to gate"),
    (OVER_GROUND, 1.81, "x1.xmb", "gate to source"),
    (UNDER_GROUND, 1.79, "x1.xmb", "gate to source"),
    (FIRST_WORSE, 1.70, "x1.xma", "drain to gate"),
    (SECOND_WORSE, 1.70, "x1.xmb", "gate to source"),
], ids=["over_floating", "under_floating", "over_ground", "under_ground", "first_worse", "second_worse"])
def test_worst_pair(tmp_path, capsys, levels, volts, device, pair):
    standin(tmp_path, levels)
    code, out, err = post(tmp_path, capsys)
    assert code == 0, err
    assert printed(out) == pytest.approx(volts, abs=1e-3)
    assert f"worst pair {pair} of {device} " in out
    assert out.startswith("2 devices sky130_fd_pr__nfet_01v8")


@pytest.mark.parametrize("levels, over", [(OVER_FLOATING, True), (UNDER_FLOATING, False),
                                          (OVER_GROUND, True), (UNDER_GROUND, False)],
                         ids=["over_floating", "under_floating", "over_ground", "under_ground"])
def test_figure_against_the_limit(tmp_path, capsys, levels, over):
    standin(tmp_path, levels)
    code, out, err = post(tmp_path, capsys)
    assert code == 0, err
    assert (printed(out) > stress_limit()) is over


def test_figure_meets_ngspice_maximum(tmp_path, capsys):
    check = [f"let stress_peak = vecmax(abs({PAIRS[0]}))"]
    for pair in PAIRS[1:]:
        check += [f"let next_peak = vecmax(abs({pair}))",
                  "let stress_peak = (stress_peak + next_peak + abs(stress_peak - next_peak)) / 2"]
    check.append("print stress_peak")
    output = standin(tmp_path, SECOND_WORSE, check=check)
    inside = spice.figures(output, ["stress_peak"])["stress_peak"]
    code, out, err = post(tmp_path, capsys)
    assert code == 0, err
    assert printed(out) == pytest.approx(inside, abs=1e-3)


def test_post_runs_as_signoff_calls_it(binary_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(binary_run))
    done = subprocess.run([sys.executable, "-m", "ustile.post.stress"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx(1.81, abs=1e-3)


# raw files

def test_ascii_raw_reads_as_the_binary_one(binary_run, ascii_run, capsys):
    binary = raw.read(binary_run / stress.RAW)
    text = raw.read(ascii_run / stress.RAW)
    assert b"Binary:\n" in (binary_run / stress.RAW).read_bytes()
    assert b"Values:\n" in (ascii_run / stress.RAW).read_bytes()
    assert sorted(text) == sorted(binary)
    for name, column in binary.items():
        assert text[name] == pytest.approx(column, rel=1e-12, abs=1e-18), name
    figures = [printed(post(folder, capsys)[1]) for folder in (binary_run, ascii_run)]
    assert figures[0] == figures[1]


def test_missing_vector_fails(tmp_path, capsys):
    standin(tmp_path, OVER_FLOATING, setup=["save v(d) v(g) v(x1.inner)"])
    assert "v(s)" not in raw.read(tmp_path / stress.RAW)
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out
    assert "no vector v(s)" in err


def test_missing_raw_fails(binary_run, tmp_path, capsys):
    copy_run(binary_run, tmp_path)
    (tmp_path / stress.RAW).unlink()
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out


def test_truncated_binary_raw_fails(binary_run, tmp_path, capsys):
    copy_run(binary_run, tmp_path)
    data = (tmp_path / stress.RAW).read_bytes()
    (tmp_path / stress.RAW).write_bytes(data[:-100])
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out
    assert "ends after" in err


@pytest.mark.parametrize("value", ["1.8x", "nan"])
def test_garbled_ascii_raw_fails(ascii_run, tmp_path, capsys, value):
    copy_run(ascii_run, tmp_path)
    head, marker, body = (tmp_path / stress.RAW).read_text().partition("Values:\n")
    words = body.split("\n")
    words[3] = re.sub(r"\S+$", value, words[3])
    (tmp_path / stress.RAW).write_text(head + marker + "\n".join(words))
    code, out, err = post(tmp_path, capsys)
    assert code != 0
    assert "thin_oxide_max_v" not in out
    assert err.startswith("stress: ")
