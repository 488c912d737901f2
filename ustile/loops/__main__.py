import argparse
import sys
import time
from pathlib import Path

from . import probe, report, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ustile.loops")
    parser.add_argument("--work", type=Path, default=probe.ROOT / "build" / "loops", help="folder for the runs")
    parser.add_argument("--out", type=Path, default=probe.ROOT / "doc" / "ldo_loops.rst", help="page to write")
    parser.add_argument("--jobs", type=int, default=None,
                        help=f"parallel runs, at most {table.MAX_WORKERS}")
    arguments = parser.parse_args(argv)

    jobs = table.workers(arguments.jobs)
    revision = report.commit()
    text = probe.read_netlist()
    start = time.monotonic()
    pairs = [(loop, condition) for loop in probe.LOOPS for condition in probe.conditions()]
    rows = table.run_all(text, pairs, arguments.work, jobs)
    points = {(row.loop, row.condition): row for row in rows}
    comparisons = [table.compare(points[(loop, condition)]) for loop, condition in table.HAND_POINTS.items()]
    wall = time.monotonic() - start

    arguments.out.write_text(report.render(rows, comparisons, wall, jobs, revision))
    print(f"wrote {arguments.out}")
    status = 0
    for row in rows:
        if not row.passes:
            print(f"{row.loop} at {report.condition_text(row.condition)}: {' '.join(report.cells(row))}",
                  file=sys.stderr)
            status = 1
    for item in comparisons:
        if not (item.agrees and item.tells_scale_apart):
            print(f"{item.loop}: the hand model does not meet the probe or cannot tell the capacitor apart",
                  file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
