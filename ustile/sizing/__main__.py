import argparse
import sys
from pathlib import Path

from . import ldo, mismatch, report, tables

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ustile.sizing")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing",
                        help="folder for the tables and runs")
    parser.add_argument("--out", type=Path, default=None,
                        help="write sizes.toml and sizing.rst here instead of cells/ldo and doc")
    arguments = parser.parse_args(argv)

    work = arguments.work
    tables.sweep(work / "tables")
    coefficients = mismatch.measure(work / "mismatch")
    result = ldo.size(work, tables.Tables(work / "tables"), coefficients, strict=False)
    if result["misses"]:
        for miss in result["misses"]:
            print(f"budget not met: {miss}", file=sys.stderr)
        print("sizing failed: nothing written", file=sys.stderr)
        return 1

    for line in result["lines_over"]:
        print(f"budget line exceeded, the total still closes: {line}", file=sys.stderr)
    sizes_text = report.toml(report.sizes(result))
    report_text = report.report(result, coefficients)
    sizes_path = (arguments.out or ROOT / "cells" / "ldo") / "sizes.toml"
    report_path = (arguments.out or ROOT / "doc") / "sizing.rst"
    sizes_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    sizes_path.write_text(sizes_text)
    report_path.write_text(report_text)
    print(f"wrote {sizes_path} and {report_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
