"""A pmos mirror copy of 1 uA with 4.8 V across it, for finger sizes of one W/L.

Run from the project root: python3 doc/runs/pmos_finger_width.py [WORK]
"""

import sys
import tempfile
from pathlib import Path

from ustile.loops.probe import STARTUP
from ustile.sizing import spice

# finger width and length in um, each 0.5 in W/L as the sizing's 2/4 unit
FINGERS = [(1.0, 4.0), (2.0, 4.0), (2.0, 8.0), (1.5, 6.0), (3.0, 6.0)]
UNITS = 4


def deck(corner, temp, width, length):
    total = UNITS * 2.0 * length / 4.0
    count = round(total / width)
    device = f"sky130_fd_pr__pfet_g5v0d10v5 w={total:g} l={length:g} nf={count}"
    return "\n".join(["* pmos mirror copy at 4.8 V", spice.header(corner), "vin vin 0 5.5", "iref pb 0 1u",
                      f"xref pb pb vin vin {device}", "vnb nb 0 0.7", f"xcopy nb pb vin vin {device}",
                      f".temp {temp}", ".control", "op", "let copy = -i(vnb)", "print copy", ".endc", ".end", ""])


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path(tempfile.mkdtemp())
    print("corner temp " + " ".join(f"{width:g}/{length:g}" for width, length in FINGERS))
    for corner in ("tt", "ss", "ff"):
        for temp in (-40, 125):
            copies = []
            for width, length in FINGERS:
                folder = work / f"{corner}_{temp}_{width:g}_{length:g}"
                output = spice.run(deck(corner, temp, width, length), folder, startup=STARTUP)
                copies.append(abs(spice.figures(output, ["copy"])["copy"]))
            print(f"{corner} {temp} " + " ".join(f"{1e6 * copy:.3f}" for copy in copies))


if __name__ == "__main__":
    main(sys.argv)
