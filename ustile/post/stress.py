"""Largest voltage across any terminal pair of the thin-oxide NMOS devices over a transient.

Run by signoff after the stress bench's deck: it reads the deck and the raw file that the deck
wrote in $SIGNOFF_DIR, and prints thin_oxide_max_v.
"""

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from . import netlist, raw, run_folder

MODEL = "sky130_fd_pr__nfet_01v8"
DECK = "run.sp"
RAW = "stress.raw"
TERMINALS = ("drain", "gate", "source", "body")


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: tuple
    time_s: float


def node_vector(columns, net):
    if net == "0":
        return None
    name = f"v({net})"
    if name not in columns:
        raise StressError(f"the raw file has no vector {name}")
    return columns[name]


def worst(devices, columns):
    """The largest voltage across any terminal pair of any device, over every time point."""
    if not devices:
        raise StressError(f"the netlist holds no {MODEL}")
    time = columns.get("time")
    if not time:
        raise StressError("the raw file has no time vector")
    found = None
    for device in devices:
        vectors = [node_vector(columns, net) for net in device.terminals]
        for (first, one), (second, other) in itertools.combinations(zip(TERMINALS, vectors), 2):
            if one is None and other is None:
                continue
            across = [abs(a - b) for a, b in zip(one or [0.0] * len(time), other or [0.0] * len(time))]
            point = max(range(len(across)), key=across.__getitem__)
            if found is None or across[point] > found.volts:
                found = Worst(across[point], device.path, (first, second), time[point])
    return found


def measure(folder):
    folder = Path(folder)
    devices = netlist.devices(folder / DECK, MODEL)
    return devices, worst(devices, raw.read(folder / RAW))


def main(argv=None):
    folder = run_folder("stress", argv)
    if folder is None:
        return 2
    try:
        devices, found = measure(folder)
    except (netlist.NetlistError, raw.RawError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"{len(devices)} devices {MODEL}, worst pair {found.pair[0]} to {found.pair[1]} of {found.device} "
          f"at {found.time_s * 1e6:.2f} us")
    print(f"thin_oxide_max_v = {found.volts:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
