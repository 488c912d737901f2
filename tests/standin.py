"""Testbench decks with the cell under test swapped for a stand-in."""

import os
import re
import subprocess
from pathlib import Path

from ustile import startup_branch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def figure(output, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one {name} line, found {len(values)}")
    return float(values[0])


def bench_lines(bench):
    path = ROOT / "build" / "bench" / f"{bench}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make benches' first")
    return path.read_text().splitlines()


def bench_body(bench):
    """The netlisted bench without its subckts, model library and .end."""
    # a missing deck raises FileNotFoundError, as every stand-in test expects
    bench_lines(bench)
    return startup_branch.bench_body(bench, ROOT / "build" / "bench").splitlines()


def deck_with(bench, standin, folder, **values):
    """The netlisted bench without the kit models, its cell swapped for a stand-in.

    NAME in the stand-in becomes the cell's name, and each keyword's name in
    capitals becomes its value.
    """
    lines = []
    inside = False
    for line in bench_lines(bench):
        if line.lower().startswith(".subckt " + bench.lower()):
            inside = True
        if not inside and not line.lower().startswith(".lib"):
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            inside = False
    text = (CASES / standin).read_text().replace("NAME", bench)
    for key, value in values.items():
        text = text.replace(key.upper(), repr(value))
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
