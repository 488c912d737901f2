"""Every node of the LDO after each rails check, against the check's own five nets.

The rails check of the LDO benches reads only the nets that the top cell labels. This run copies
the tree (without build/signoff and .git) to COPY, adds a print of every node after each rails
call of the netlisted decks there, runs the benches that check the rails with signoff sim on the
schematic, and counts the checks that pass while some node lies outside -0.5 V to the input
plus 0.5 V. Run make benches build/netlist/ldo.spice first.

    python3 doc/runs/rails_nodes.py COPY [--jobs 3]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["dc", "dropout", "line", "iq", "loop", "load_step", "psrr", "noise"]
NODES = "rails_nodes.txt"
MARK = "rails sane = "


def instrument(deck):
    lines = []
    for line in deck.read_text().splitlines():
        lines.append(line)
        if line.strip() == "rails":
            lines += [f'echo "{MARK}$&sane" >> {NODES}', f"print all >> {NODES}"]
    deck.write_text("\n".join(lines) + "\n")


def checks(path):
    """Each check's verdict and the nodes outside the rails at its operating point."""
    found = []
    for block in path.read_text().split(MARK)[1:]:
        lines = block.splitlines()
        values = {}
        for line in lines[1:]:
            printed = re.match(r"^(\S+) = (\S+)$", line.strip())
            if printed and "#" not in printed.group(1) and printed.group(1) != "sane":
                values[printed.group(1)] = float(printed.group(2))
        if "vin" not in values:
            raise ValueError(f"{path}: a check without the input's voltage")
        outside = {name: value for name, value in values.items() if not -0.5 < value < values["vin"] + 0.5}
        found.append((lines[0].strip() == "1", outside))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/runs/rails_nodes.py")
    parser.add_argument("copy", type=Path)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)

    copy = arguments.copy.resolve()
    subprocess.run(["rsync", "-a", "--delete", "--exclude", "/.git", "--exclude", "/build/signoff",
                    f"{ROOT}/", f"{copy}/"], check=True)
    for deck in (copy / "build" / "bench").glob("ldo_*.spice"):
        instrument(deck)
    out = copy / "build" / "signoff" / "rails_nodes"
    subprocess.run(["signoff", "sim", "signoff/ldo.toml", *BENCHES, "--schematic", "-j", str(arguments.jobs),
                    "--out", str(out)], cwd=copy, check=True)

    total = failed = missed = 0
    for path in sorted(out.rglob(NODES)):
        for sane, outside in checks(path):
            total += 1
            where = path.parent.relative_to(out)
            if not sane:
                failed += 1
                print(f"check failed in {where}: {sorted(outside.items())[:4]}")
            elif outside:
                missed += 1
                print(f"check passed in {where} with {sorted(outside.items())[:4]}")
    print(f"{total} checks, {failed} failed, {missed} passed with a node outside the rails")
    return 1 if total == 0 or missed else 0


if __name__ == "__main__":
    sys.exit(main())
