"""The expectation file of a test cell: supplies, centroid groups, rows, strings, arrays, the pnp unit and rings."""

import tomllib
from dataclasses import dataclass, field

from ustile import kit

RING_LAYERS = ("tap", "nwell", "poly", "li", "met1", "met2", "met3", "met4")


class ExpectationError(Exception):
    def __init__(self, problems):
        super().__init__("; ".join(problems))
        self.problems = problems


@dataclass
class Row:
    name: str
    dummies: tuple


@dataclass
class Array:
    name: str
    dummies: int


@dataclass
class Ring:
    name: str
    net: str
    layers: tuple


@dataclass
class Expectation:
    supplies: tuple
    reference: str = None
    groups: tuple = ()
    rows: list = field(default_factory=list)
    strings: list = field(default_factory=list)
    arrays: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    unit: str = None

    @property
    def item_count(self):
        return (len(self.groups) + len(self.rows) + len(self.strings) + len(self.arrays)
                + len(self.rings) + (self.unit is not None))


def end_nets(group):
    """The two end nets of a resistor group X:Y, or None for a group named by one net."""
    if ":" not in group:
        return None
    return tuple(group.split(":"))


def _same(group):
    """X:Y and Y:X name one resistor group."""
    ends = end_nets(group)
    return ":".join(sorted(ends)) if ends else group


def _group_name(name):
    if ":" not in name:
        return True
    parts = name.split(":")
    return len(parts) == 2 and all(parts) and parts[0] != parts[1]


def _strings(value):
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value)


def _tables(data, key, fields, problems):
    """Each table of an array of tables with its place, after the key checks."""
    tables = data.get(key, [])
    if not (isinstance(tables, list) and all(isinstance(table, dict) for table in tables)):
        problems.append(f"{key} must be an array of tables ([[{key}]])")
        return []
    found = []
    for index, table in enumerate(tables):
        where = f"{key}[{index}]."
        _unknown(table, fields, where, problems)
        _missing(table, fields, where, problems)
        found.append((where, table))
    return found


def _unknown(table, known, where, problems):
    for key in table:
        if key not in known:
            problems.append(f"unknown key {where}{key}")


def _missing(table, required, where, problems):
    for key in required:
        if key not in table:
            problems.append(f"missing key {where}{key}")


def _unique(names, what, problems):
    seen = set()
    for name in names:
        if name in seen:
            problems.append(f"{what} {name} is named twice")
        seen.add(name)


def parse(data):
    problems = []
    _unknown(data, ("supplies", "centroid", "row", "string", "array", "pnp", "ring"), "", problems)
    _missing(data, ("supplies",), "", problems)

    supplies = data.get("supplies", [])
    if not _strings(supplies):
        problems.append("supplies must be a list of net names")
        supplies = []
    _unique(supplies, "supply", problems)

    # centroid groups
    reference, groups = None, []
    if "centroid" in data:
        centroid = data["centroid"]
        if not isinstance(centroid, dict):
            problems.append("centroid must be a table")
        else:
            _unknown(centroid, ("reference", "groups"), "centroid.", problems)
            _missing(centroid, ("reference", "groups"), "centroid.", problems)
            reference = centroid.get("reference")
            if "reference" in centroid and not (isinstance(reference, str) and reference):
                problems.append("centroid.reference must be a net name")
                reference = None
            groups = centroid.get("groups", [])
            if not _strings(groups):
                problems.append("centroid.groups must be a list of net names")
                groups = []
            elif "groups" in centroid and not groups:
                problems.append("centroid.groups names no group")
            for name in ([reference] if reference else []) + list(groups):
                if not _group_name(name):
                    problems.append(f"centroid: {name} is neither a net nor two end nets X:Y")
            _unique([_same(group) for group in groups], "group", problems)
            if reference is not None and _same(reference) in [_same(group) for group in groups]:
                problems.append(f"group {reference} is also the reference")

    # rows and strings, dummies at each end
    counted = {}
    for key in ("row", "string"):
        counted[key] = []
        for where, table in _tables(data, key, ("name", "dummies"), problems):
            name = table.get("name")
            dummies = table.get("dummies")
            if "name" in table and not (isinstance(name, str) and name):
                problems.append(f"{where}name must be a string")
            if "dummies" in table and not (
                isinstance(dummies, list) and len(dummies) == 2
                and all(type(count) is int and count >= 0 for count in dummies)
            ):
                problems.append(f"{where}dummies must be two counts, left and right")
            elif isinstance(name, str) and name and "dummies" in table:
                counted[key].append(Row(name, tuple(dummies)))
        _unique([row.name for row in counted[key]], key, problems)
    rows, strings = counted["row"], counted["string"]

    # MIM arrays, rings of dummy units
    arrays = []
    for where, table in _tables(data, "array", ("name", "dummies"), problems):
        name = table.get("name")
        dummies = table.get("dummies")
        if "name" in table and not (isinstance(name, str) and name):
            problems.append(f"{where}name must be a string")
        if "dummies" in table and not (type(dummies) is int and dummies >= 0):
            problems.append(f"{where}dummies must be a count of rings")
        elif isinstance(name, str) and name and "dummies" in table:
            arrays.append(Array(name, dummies))
    _unique([array.name for array in arrays], "array", problems)
    kinds = {}
    for kind, named in (("row", rows), ("string", strings), ("array", arrays)):
        for entry in named:
            kinds.setdefault(entry.name, []).append(kind)
    for name, found in kinds.items():
        if len(set(found)) > 1:
            problems.append(f"dummies/{name} would name both a {' and a '.join(sorted(set(found)))}")

    # pnp unit
    unit = None
    if "pnp" in data:
        pnp = data["pnp"]
        if not isinstance(pnp, dict):
            problems.append("pnp must be a table")
        else:
            _unknown(pnp, ("unit",), "pnp.", problems)
            _missing(pnp, ("unit",), "pnp.", problems)
            unit = pnp.get("unit")
            if "unit" in pnp and not (isinstance(unit, str) and unit and ":" not in unit):
                problems.append("pnp.unit must be a net name")
                unit = None

    # rings
    rings = []
    for where, table in _tables(data, "ring", ("name", "net", "layers"), problems):
        name, net, layers = table.get("name"), table.get("net"), table.get("layers")
        good = True
        for key, value in (("name", name), ("net", net)):
            if key in table and not (isinstance(value, str) and value):
                problems.append(f"{where}{key} must be a string")
                good = False
        if "layers" in table:
            if not _strings(layers) or not layers:
                problems.append(f"{where}layers must be a list of layer names")
                good = False
            else:
                for layer_name in layers:
                    if layer_name not in kit.LAYERS:
                        problems.append(f"{where}layers: {layer_name} is not a layer of the kit")
                        good = False
                    elif layer_name not in RING_LAYERS:
                        problems.append(f"{where}layers: {layer_name} is not traced (one of {', '.join(RING_LAYERS)})")
                        good = False
                _unique(layers, f"{where}layers: layer", problems)
        if good and all(key in table for key in ("name", "net", "layers")):
            rings.append(Ring(name, net, tuple(layers)))
    _unique([ring.name for ring in rings], "ring", problems)

    expectation = Expectation(tuple(supplies), reference, tuple(groups), rows, strings, arrays, rings, unit)
    if expectation.item_count == 0:
        problems.append("names no item")
    if problems:
        raise ExpectationError(problems)
    return expectation


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ExpectationError([f"missing: {path}"]) from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExpectationError([f"unreadable: {path} ({error})"]) from None
    return parse(data)
