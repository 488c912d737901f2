"""The mirror testbenches measured on stand-ins of known ratio."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*ratio_error_pct\s*=\s*(\S+)\s*$", re.M)

BENCHES = {"mirror_n5v": "n", "mirror_n1v8": "n", "mirror_p5v": "p"}


def figure(output):
    values = FIGURE.findall(output)
    if len(values) != 1:
        raise ValueError(f"expected one ratio_error_pct line, found {len(values)}")
    return float(values[0])


def deck_with(bench, standin, gain, folder):
    """The netlisted bench with the kit models and the cell swapped for a stand-in."""
    path = ROOT / "build" / "bench" / f"{bench}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make benches' first")
    lines = []
    inside = False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt " + bench.lower()):
            inside = True
        if not inside and not line.lower().startswith(".lib"):
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            inside = False
    text = (CASES / standin).read_text().replace("NAME", bench).replace("GAIN", repr(gain))
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = text.splitlines()
    deck = folder / f"{bench}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(deck):
    (deck.parent / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                         capture_output=True, text=True, timeout=120)
    return run.stdout + run.stderr


@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("gain, expected", [(2.0, 0.0), (2.0202, 1.01), (1.9798, -1.01), (4.0, 100.0)])
def test_ratio_error_of_a_known_copy(bench, gain, expected, tmp_path):
    deck = deck_with(bench, f"mirror_standin_{BENCHES[bench]}.spice", gain, tmp_path)
    assert figure(simulate(deck)) == pytest.approx(expected, abs=1e-4)


def test_open_output_reads_far_outside_the_limit(tmp_path):
    deck = deck_with("mirror_n5v", "mirror_standin_open.spice", 2.0, tmp_path)
    assert figure(simulate(deck)) == pytest.approx(-100.0)


def test_missing_cell_prints_no_figure(tmp_path):
    deck = deck_with("mirror_n5v", "mirror_standin_n.spice", 2.0, tmp_path)
    deck.write_text(re.sub(r"(?ms)^\.subckt mirror_n5v.*?^\.ends\n", "", deck.read_text()))
    with pytest.raises(ValueError, match="found 0"):
        figure(simulate(deck))


def test_two_figures_are_refused():
    with pytest.raises(ValueError, match="found 2"):
        figure("ratio_error_pct = 1\nratio_error_pct = 2\n")


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        figure("ratio_error_pct = 1.2.3\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_with("mirror_nokit", "mirror_standin_n.spice", 2.0, tmp_path)
