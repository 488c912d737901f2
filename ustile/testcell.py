"""Shared steps of the test cell scripts."""

import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from ustile import shapes


def sizes(script):
    path = Path(script).with_name("sizes.toml")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def top_cell(layout, name):
    return layout.create_cell(name)


def place(top, child, x=0, y=0):
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))


def write(layout, top, ports, argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(f"usage: {argv[0]} OUTPUT.gds")
    top.flatten(True)
    shapes.label_ports(top, ports)
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    shapes.write(layout, top, argv[1])
