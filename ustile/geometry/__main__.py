import argparse
import sys

from ustile.geometry import run


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ustile.geometry",
        description="Judge a test cell's GDS against its geometry expectation.",
    )
    parser.add_argument("cell")
    parser.add_argument("--gds", help="layout to read (default build/gds/CELL.gds)")
    parser.add_argument("--expect", help="expectation file (default cells/CELL/CELL.geometry.toml)")
    options = parser.parse_args(argv)
    gds = options.gds or f"build/gds/{options.cell}.gds"
    expect = options.expect or f"cells/{options.cell}/{options.cell}.geometry.toml"
    report = run(options.cell, gds, expect)
    print("\n".join(report.lines))
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
