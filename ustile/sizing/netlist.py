"""Every device of the LDO's schematic netlist held to cells/ldo/sizes.toml."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
SIZES = ROOT / "cells" / "ldo" / "sizes.toml"
PREFIX = "sky130_fd_pr__"
TOLERANCE_UM = 1e-6

# terminals and the sizes each kind of device carries
NODES = {"mos": 4, "resistor": 3, "capacitor": 2, "pnp": 3}
SIZE_KEYS = {"mos": ("w", "l", "nf"), "resistor": ("w", "l"), "capacitor": ("w", "l"), "pnp": ()}
BUS = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")
RESISTOR_WIDTH = re.compile(r"^res_xhigh_po_(\d+)p(\d+)$")


class SizesError(ValueError):
    """A sizes.toml whose device table cannot be read."""


@dataclass
class Device:
    cell: str
    name: str
    model: str
    kind: str
    sizes: dict
    line: int


@dataclass
class Netlist:
    devices: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def kind_of(model):
    if model.startswith(("nfet_", "pfet_")):
        return "mos"
    if model.startswith("res_"):
        return "resistor"
    if model.startswith("cap_"):
        return "capacitor"
    if model.startswith("pnp_"):
        return "pnp"
    return None


def resistor_width(model):
    match = RESISTOR_WIDTH.match(model)
    if not match:
        raise ValueError(f"resistor model {model} does not carry its width")
    return float(f"{match.group(1)}.{match.group(2)}")


def logical_lines(text):
    """Logical lines with their first line number; a '+' line continues the one before."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line])
    return joined


def _device(cell, tokens, number, subcircuits):
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, named = tokens[:first], tokens[first:]
    if any("=" not in token for token in named):
        raise ValueError("a terminal after a parameter")
    model = positional[-1]
    if model in subcircuits:
        return None
    if not model.startswith(PREFIX):
        raise ValueError(f"{model} is neither a kit device nor a subcircuit of the netlist")
    model = model[len(PREFIX):]
    kind = kind_of(model)
    if kind is None:
        raise ValueError(f"{model} is not a MOS, resistor, capacitor or pnp")
    nodes = positional[1:-1]
    if len(nodes) != NODES[kind]:
        raise ValueError(f"{len(nodes)} terminals on a {kind}, not {NODES[kind]}")

    parameters = {}
    for token in named:
        key, _, value = token.partition("=")
        if not key or key.lower() in parameters:
            raise ValueError(f"parameter {token!r} is empty or given twice")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{key} = {value!r} is not a number") from None
        if not math.isfinite(parameters[key.lower()]):
            raise ValueError(f"{key} = {value!r} is not a finite number")
    for key in ("m", "mult"):
        if parameters.get(key, 1.0) != 1.0:
            raise ValueError(f"{key}={parameters[key]:g}; a device must be drawn one instance a line")

    sizes = {}
    if kind == "resistor":
        sizes["w"] = resistor_width(model)
    for key in SIZE_KEYS[kind]:
        if key in sizes:
            continue
        if key not in parameters:
            raise ValueError(f"{key.upper()} is missing")
        sizes[key] = parameters[key]
    name = positional[0][1:] if positional[0][:1] in "xX" else positional[0]
    return Device(cell, name, model, kind, sizes, number)


def parse(text):
    """Kit devices by (cell, instance name); a line that cannot be read is listed as a problem."""
    lines = logical_lines(text)
    subcircuits = {line.split()[1] for _, line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    netlist = Netlist()
    cell = None
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(tokens) < 2:
                netlist.problems.append(f"line {number}: cannot parse {line!r}")
            cell = tokens[1] if len(tokens) > 1 else None
            continue
        if keyword == ".ends":
            if cell is None:
                netlist.problems.append(f"line {number}: .ends outside a subcircuit")
            cell = None
            continue
        if keyword in (".end", ".global"):
            continue
        if cell is None or keyword[0] != "x":
            netlist.problems.append(f"line {number}: cannot parse {line!r}")
            continue
        try:
            device = _device(cell, tokens, number, subcircuits)
        except ValueError as error:
            netlist.problems.append(f"line {number}: cannot parse {line!r}: {error}")
            continue
        if device is None:
            continue
        key = (device.cell, device.name)
        if key in netlist.devices:
            netlist.problems.append(f"{device.cell} {device.name}: appears twice (lines "
                                    f"{netlist.devices[key].line} and {number})")
            continue
        netlist.devices[key] = device
    if cell is not None:
        netlist.problems.append(f"subcircuit {cell} has no .ends")
    return netlist


def members(name):
    match = BUS.match(name)
    if not match:
        return [name]
    base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{base}[{index}]" for index in range(high, low + step, step)]


def expected(sizes):
    """Schematic instances by (cell, member name) from the [[device]] table."""
    entries = sizes.get("device")
    if not isinstance(entries, list) or not entries:
        raise SizesError("sizes.toml has no [[device]] table")
    table = {}
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise SizesError(f"device entry {number} is not a table")
        for key in ("cell", "name", "model"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise SizesError(f"device entry {number} lacks its {key}")
        label = f"{entry['cell']} {entry['name']}"
        kind = kind_of(entry["model"])
        if kind is None:
            raise SizesError(f"{label}: model {entry['model']} is not a MOS, resistor, capacitor or pnp")
        for key in SIZE_KEYS[kind]:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                    math.isfinite(value) and value > 0):
                raise SizesError(f"{label}: {key} = {value!r} is not a positive number")
        if kind == "mos" and not isinstance(entry["nf"], int):
            raise SizesError(f"{label}: nf = {entry['nf']!r} is not a whole number")
        names = members(entry["name"])
        if kind == "capacitor" and entry.get("units") != len(names):
            raise SizesError(f"{label}: units = {entry.get('units')!r}, but the name holds {len(names)}")
        for member in names:
            if (entry["cell"], member) in table:
                raise SizesError(f"{entry['cell']} {member} is named twice")
            table[(entry["cell"], member)] = entry
    return table


def _number(value):
    return f"{value:g}"


def compare(netlist, table):
    """Every difference between the netlist's devices and the table, one line each."""
    differences = list(netlist.problems)
    for key, entry in table.items():
        cell, name = key
        device = netlist.devices.get(key)
        if device is None:
            differences.append(f"{cell} {name}: named in sizes.toml, not in the netlist")
            continue
        if device.model != entry["model"]:
            differences.append(f"{cell} {name}: model {device.model} in the netlist, {entry['model']} in sizes.toml")
            continue
        for size in SIZE_KEYS[device.kind]:
            drawn, sized = device.sizes[size], entry[size]
            if abs(drawn - sized) > TOLERANCE_UM:
                differences.append(f"{cell} {name}: {size.upper()} {_number(drawn)} in the netlist, "
                                   f"{_number(sized)} in sizes.toml")
    for key, device in netlist.devices.items():
        if key not in table:
            differences.append(f"{device.cell} {device.name}: in the netlist (line {device.line}), "
                               "not named in sizes.toml")

    # unit counts of the capacitor arrays
    arrays = {(entry["cell"], entry["name"]): entry for entry in table.values() if "units" in entry}
    for (cell, name), entry in arrays.items():
        base = BUS.match(name).group(1) if BUS.match(name) else name
        pattern = re.compile(rf"^{re.escape(base)}\[\d+\]$")
        count = sum(1 for (device_cell, device_name) in netlist.devices
                    if device_cell == cell and pattern.match(device_name))
        if count != entry["units"]:
            differences.append(f"{cell} {name}: {count} units in the netlist, {entry['units']} in sizes.toml")
    return differences


def check(netlist_path=NETLIST, sizes_path=SIZES):
    """The differences; an empty list passes. A missing file or an unreadable table raises."""
    netlist_path, sizes_path = Path(netlist_path), Path(sizes_path)
    for path in (netlist_path, sizes_path):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    try:
        sizes = tomllib.loads(sizes_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{sizes_path}: {error}") from error
    return compare(parse(netlist_path.read_text()), expected(sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ustile.sizing.netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    arguments = parser.parse_args(argv)
    try:
        differences = check(arguments.netlist, arguments.sizes)
    except (OSError, SizesError) as error:
        print(f"SIZES FAIL {error}")
        return 1
    for difference in differences:
        print(difference)
    if differences:
        print(f"SIZES FAIL {len(differences)} difference{'s' if len(differences) > 1 else ''}")
        return 1
    print("SIZES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
