import argparse
import sys
from pathlib import Path

from ustile.geometry import run

BLOCKS = Path("cells") / "ldo"


def default_expectation(cell, root="."):
    """cells/ldo/CELL.geometry.toml for a block, cells/CELL/CELL.geometry.toml for a test cell.

    A block is a cell whose expectation or script lives under cells/ldo/; when
    neither file exists, the test cell's path is the one reported missing.
    """
    root = Path(root)
    block = root / BLOCKS / f"{cell}.geometry.toml"
    test = root / "cells" / cell / f"{cell}.geometry.toml"
    if block.exists():
        return block
    if test.exists():
        return test
    if (root / BLOCKS / f"{cell}.py").exists():
        return block
    return test


def is_block(expect):
    """An expectation under cells/ldo/ is a block's."""
    parent = Path(expect).resolve().parent
    return parent.name == BLOCKS.name and parent.parent.name == BLOCKS.parent.name


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ustile.geometry",
        description="Judge a test cell's or a block cell's GDS against its geometry expectation.",
    )
    parser.add_argument("cell")
    parser.add_argument("--gds", help="layout to read (default build/gds/CELL.gds)")
    parser.add_argument("--expect", help="expectation file (default cells/ldo/CELL.geometry.toml where it exists, "
                                         "else cells/CELL/CELL.geometry.toml)")
    options = parser.parse_args(argv)
    gds = options.gds or f"build/gds/{options.cell}.gds"
    expect = options.expect or str(default_expectation(options.cell))
    report = run(options.cell, gds, expect, block=True if is_block(expect) else None)
    print("\n".join(report.lines))
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
