"""Operating-point tables of the MOS devices against gate voltage."""

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import spice

MAXIMUM_LENGTH_UM = 20.0
TABLE_WIDTH_UM = 10.0
DRAIN_VOLTAGES = (0.15, 0.3, 0.5, 1.2)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    lengths: tuple
    gate_span: float
    instance: str


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", 1,
                        (0.15, 0.5, 1, 2, 4, 10, 20), 1.8, "msky130_fd_pr__nfet_01v8"),
    "nfet_g5v0d10v5": Device("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", 1,
                             (0.5, 1, 2, 4, 10, 20), 3.6, "msky130_fd_pr__nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": Device("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", -1,
                             (0.5, 1, 2, 4, 10, 20), 3.6, "msky130_fd_pr__pfet_g5v0d10v5"),
}
SWEEP_POINTS = 720


def device(name):
    if name not in DEVICES:
        raise ValueError(f"unknown device {name!r}; the tables hold {', '.join(DEVICES)}")
    return DEVICES[name]


def check_length(name, length_um):
    if not (isinstance(length_um, (int, float)) and math.isfinite(length_um) and length_um > 0):
        raise ValueError(f"gate length {length_um!r} of {name} is not a positive number")
    if length_um > MAXIMUM_LENGTH_UM:
        raise ValueError(f"gate length {length_um} um of {name} is over {MAXIMUM_LENGTH_UM:g} um, "
                         f"where the kit's models stop")
    if length_um not in device(name).lengths:
        raise ValueError(f"gate length {length_um} um of {name} is not tabulated "
                         f"({', '.join(map(str, device(name).lengths))})")


# sweep decks

def _instance(name, length, drain):
    return f"x{name}_{_tag(length)}_{_tag(drain)}"


def _tag(value):
    return f"{value:g}".replace(".", "p")


def deck(corner):
    lines = [f"* operating-point tables at {corner}", spice.header(corner)]
    lines.append(f"vsweep sweep 0 0")
    saves = []
    for entry in DEVICES.values():
        gate = f"g_{entry.name}"
        lines.append(f"e{entry.name} {gate} 0 sweep 0 {entry.polarity * entry.gate_span}")
        for drain in DRAIN_VOLTAGES:
            node = f"d_{entry.name}_{_tag(drain)}"
            lines.append(f"v{node} {node} 0 {entry.polarity * drain}")
            for length in entry.lengths:
                instance = _instance(entry.name, length, drain)
                lines.append(f"{instance} {node} {gate} 0 0 {entry.model} "
                             f"l={length} w={TABLE_WIDTH_UM} nf=1")
                for quantity in ("id", "gm", "gds", "cgg"):
                    saves.append(f"@m.{instance}.{entry.instance}[{quantity}]")
    step = 1.0 / SWEEP_POINTS
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("save " + " ".join(saves))
    for temperature in spice.TEMPERATURES:
        lines.append(f"option temp={temperature}")
        lines.append(f"dc vsweep 0 1 {step:.10g}")
        lines.append(f"wrdata t{temperature}.dat " + " ".join(saves))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder, corners=spice.CORNERS):
    """Sweep every device at each corner and temperature; write one JSON a corner."""
    folder = Path(folder)
    jobs = [(deck(corner), folder / corner) for corner in corners]
    spice.run_all(jobs)
    for corner in corners:
        table = {"corner": corner, "width_um": TABLE_WIDTH_UM, "curves": []}
        for temperature in spice.TEMPERATURES:
            columns = spice.read_columns(folder / corner / f"t{temperature}.dat")
            scale = columns.pop(next(iter(columns)))
            for entry in DEVICES.values():
                gate = [value * entry.gate_span for value in scale]
                for drain in DRAIN_VOLTAGES:
                    for length in entry.lengths:
                        prefix = f"@m.{_instance(entry.name, length, drain)}.{entry.instance}"
                        curve = {"device": entry.name, "temp": temperature, "l": length,
                                 "vds": drain, "vgs": gate}
                        for quantity in ("id", "gm", "gds", "cgg"):
                            key = f"{prefix}[{quantity}]"
                            if key not in columns:
                                raise spice.SimulationError(f"{key} missing at {corner}, {temperature} C")
                            values = columns[key]
                            curve[quantity] = [abs(value) for value in values]
                        table["curves"].append(curve)
        (folder / f"{corner}.json").write_text(json.dumps(table))
    return folder


# lookup

@dataclass(frozen=True)
class Point:
    vgs: float
    id_per_um: float
    gm_id: float
    gds_id: float
    cgg_per_um: float

    @property
    def intrinsic_gain(self):
        return self.gm_id / self.gds_id


class Curve:
    def __init__(self, data, width_um):
        self.device = data["device"]
        self.length = data["l"]
        self.vds = data["vds"]
        self.temp = data["temp"]
        self.vgs = data["vgs"]
        self.width = width_um
        self.id = data["id"]
        self.gm = data["gm"]
        self.gds = data["gds"]
        self.cgg = data["cgg"]
        columns = (self.vgs, self.id, self.gm, self.gds, self.cgg)
        if len({len(column) for column in columns}) != 1 or len(self.vgs) < 2:
            raise ValueError(f"{self.device} curve at L = {self.length} um has columns of unequal length")
        if not all(math.isfinite(value) for column in columns for value in column):
            raise ValueError(f"{self.device} curve at L = {self.length} um holds a value that is not finite")
        if any(high <= low for low, high in zip(self.vgs, self.vgs[1:])):
            raise ValueError(f"{self.device} curve at L = {self.length} um has a gate voltage that does not rise")

    def _interpolate(self, values, index, fraction):
        return values[index] + fraction * (values[index + 1] - values[index])

    def _point(self, index, fraction):
        current = self._interpolate(self.id, index, fraction)
        return Point(vgs=self._interpolate(self.vgs, index, fraction),
                     id_per_um=current / self.width,
                     gm_id=self._interpolate(self.gm, index, fraction) / current,
                     gds_id=self._interpolate(self.gds, index, fraction) / current,
                     cgg_per_um=self._interpolate(self.cgg, index, fraction) / self.width)

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"gate voltage {vgs} V lies outside the {self.device} table")
        index = min(bisect.bisect_right(self.vgs, vgs) - 1, len(self.vgs) - 2)
        fraction = (vgs - self.vgs[index]) / (self.vgs[index + 1] - self.vgs[index])
        return self._point(index, fraction)

    def at_density(self, id_per_um):
        """The point that carries id_per_um (A/um); current rises with gate voltage."""
        target = id_per_um * self.width
        for index in range(len(self.id) - 1):
            low, high = self.id[index], self.id[index + 1]
            if low <= target <= high and high > low:
                return self._point(index, (target - low) / (high - low))
        raise ValueError(f"current density {id_per_um:.3g} A/um lies outside the {self.device} "
                         f"table at L = {self.length} um")

    def at_gm_id(self, gm_id):
        """The strongest-inversion point that reaches gm_id (1/V)."""
        ratios = [gm / current if current > 0 else 0 for gm, current in zip(self.gm, self.id)]
        for index in range(len(ratios) - 1, 0, -1):
            high, low = ratios[index - 1], ratios[index]
            if low <= gm_id <= high and high > low:
                return self._point(index - 1, (high - gm_id) / (high - low))
        raise ValueError(f"gm/Id of {gm_id} lies outside the {self.device} table "
                         f"at L = {self.length} um")


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self._curves = {}
        for corner in spice.CORNERS:
            path = self.folder / f"{corner}.json"
            if not path.is_file():
                raise FileNotFoundError(f"operating-point table {path} is missing")
            try:
                table = json.loads(path.read_text())
                for data in table["curves"]:
                    key = (data["device"], corner, data["temp"], data["l"], data["vds"])
                    self._curves[key] = Curve(data, table["width_um"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"operating-point table {path} is unreadable: {error}") from error

    def curve(self, name, corner, temp, length, vds):
        check_length(name, length)
        if vds not in DRAIN_VOLTAGES:
            raise ValueError(f"drain voltage {vds} V is not tabulated")
        key = (name, corner, temp, length, vds)
        if key not in self._curves:
            raise ValueError(f"no table for {name} at {corner}, {temp} C")
        return self._curves[key]
