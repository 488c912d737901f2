"""The expectation file of a test cell (supplies, centroid groups, rows, strings, arrays, the pnp unit and rings)
or of a block cell (supplies, matched groups, other devices and the rings that hold them)."""

import tomllib
from dataclasses import dataclass, field

from ustile import kit

RING_LAYERS = ("tap", "nwell", "poly", "li", "met1", "met2", "met3", "met4")
TEST_KEYS = ("supplies", "centroid", "row", "string", "array", "pnp", "ring")
BLOCK_KEYS = ("supplies", "match", "device", "ring")
MATCH_KINDS = ("mos", "resistor", "mim", "pnp")
MATCH_OPTIONS = ("source", "dummies", "unit")
DEVICE_KINDS = ("mos", "resistor", "mim")
# the nets that name a device of each kind, in order
DEVICE_NETS = {"mos": ("drain", "gate", "source"), "resistor": ("end", "end"), "mim": ("top", "bottom")}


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
    holds: tuple = None   # a block's ring: the matches and devices that its hole holds, and no other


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


@dataclass
class Match:
    """A block's matched group: MOS rows, resistor bodies, MIM plates or pnp emitters on a common centroid."""
    name: str
    kind: str
    reference: str
    groups: tuple
    source: str = None     # mos: the net that every active finger of the rows shares
    dummies: object = None  # mos and resistor: (left, right); mim: complete rings
    unit: str = None       # pnp: the emitter net at the middle of a 3 x 3 grid

    @property
    def nets(self):
        return (self.reference,) + tuple(self.groups)


@dataclass
class Device:
    """A block's device that matches nothing, known by its nets."""
    name: str
    kind: str
    nets: tuple


@dataclass
class Block:
    supplies: tuple
    matches: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    @property
    def item_count(self):
        return len(self.matches) + len(self.devices) + len(self.rings)


def is_block(data):
    """A block expectation names matches or devices, or rings that hold them."""
    if any(key in data for key in ("match", "device")):
        return True
    rings = data.get("ring")
    return isinstance(rings, list) and any(isinstance(ring, dict) and "holds" in ring for ring in rings)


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


def _tables(data, key, fields, problems, known=None):
    """Each table of an array of tables with its place, after the key checks; fields are required."""
    tables = data.get(key, [])
    if not (isinstance(tables, list) and all(isinstance(table, dict) for table in tables)):
        problems.append(f"{key} must be an array of tables ([[{key}]])")
        return []
    found = []
    for index, table in enumerate(tables):
        where = f"{key}[{index}]."
        _unknown(table, known or fields, where, problems)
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


def _ring_table(where, table, problems):
    """A ring's name, net and layers, or None when one of them is bad."""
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
        return name, net, tuple(layers)
    return None


def parse(data):
    problems = []
    _unknown(data, TEST_KEYS, "", problems)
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
        found = _ring_table(where, table, problems)
        if found:
            rings.append(Ring(*found))
    _unique([ring.name for ring in rings], "ring", problems)

    expectation = Expectation(tuple(supplies), reference, tuple(groups), rows, strings, arrays, rings, unit)
    if expectation.item_count == 0:
        problems.append("names no item")
    if problems:
        raise ExpectationError(problems)
    return expectation


def load(path, block=None):
    """The expectation in path; block True or False insists on that format, None reads it from the file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ExpectationError([f"missing: {path}"]) from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ExpectationError([f"unreadable: {path} ({error})"]) from None
    if block is None:
        block = is_block(data)
    return parse_block(data) if block else parse(data)


def _net(value):
    return isinstance(value, str) and bool(value) and ":" not in value


def _match_table(where, table, problems):
    """One [[match]] table, or None when it cannot be read."""
    kind = table.get("kind")
    if "kind" in table and kind not in MATCH_KINDS:
        problems.append(f"{where}kind must be one of {', '.join(MATCH_KINDS)}")
        return None
    allowed = {"mos": ("source", "dummies"), "resistor": ("dummies",), "mim": ("dummies",), "pnp": ("unit",)}
    required = {"mos": ("source", "dummies"), "resistor": ("dummies",), "mim": ("dummies",), "pnp": ()}
    if kind:
        for key in MATCH_OPTIONS:
            if key in table and key not in allowed[kind]:
                problems.append(f"{where}{key} is not a key of a {kind} match")
        _missing(table, required[kind], where, problems)
    name, reference, groups = table.get("name"), table.get("reference"), table.get("groups")
    good = kind is not None and all(key in table for key in ("name", "reference", "groups") + required[kind])
    if "name" in table and not (isinstance(name, str) and name):
        problems.append(f"{where}name must be a string")
        good = False
    named = kind == "resistor" and "end nets X:Y" or "net names"
    valid = (lambda value: isinstance(value, str) and ":" in value and _group_name(value)) \
        if kind == "resistor" else _net
    if "reference" in table and not valid(reference):
        problems.append(f"{where}reference must be {'two end nets X:Y' if kind == 'resistor' else 'a net name'}")
        good = False
    if "groups" in table:
        if not (isinstance(groups, list) and groups and all(valid(group) for group in groups)):
            problems.append(f"{where}groups must be a list of {named}")
            good = False
        else:
            _unique([_same(group) for group in groups], f"{where}groups: group", problems)
            if valid(reference) and _same(reference) in [_same(group) for group in groups]:
                problems.append(f"{where}groups: {reference} is also the reference")
                good = False
    source = table.get("source")
    if "source" in table and kind == "mos":
        if not _net(source):
            problems.append(f"{where}source must be a net name")
            good = False
        elif source == reference or source in (groups or []):
            problems.append(f"{where}source {source} is also a drain of the match")
            good = False
    dummies = table.get("dummies")
    if "dummies" in table and kind in ("mos", "resistor"):
        if not (isinstance(dummies, list) and len(dummies) == 2
                and all(type(count) is int and count >= 0 for count in dummies)):
            problems.append(f"{where}dummies must be two counts, left and right")
            good = False
        else:
            dummies = tuple(dummies)
    if "dummies" in table and kind == "mim" and not (type(dummies) is int and dummies >= 0):
        problems.append(f"{where}dummies must be a count of rings")
        good = False
    unit = table.get("unit")
    if "unit" in table and kind == "pnp":
        if not _net(unit):
            problems.append(f"{where}unit must be a net name")
            good = False
        elif unit != reference and unit not in (groups or []):
            problems.append(f"{where}unit {unit} is neither the reference nor a group")
            good = False
    if not good:
        return None
    return Match(name, kind, reference, tuple(groups), source if kind == "mos" else None,
                 dummies if kind != "pnp" else None, unit)


def _device_table(where, table, problems):
    kind, name, nets = table.get("kind"), table.get("name"), table.get("nets")
    good = all(key in table for key in ("name", "kind", "nets"))
    if "name" in table and not (isinstance(name, str) and name):
        problems.append(f"{where}name must be a string")
        good = False
    if "kind" in table and kind not in DEVICE_KINDS:
        problems.append(f"{where}kind must be one of {', '.join(DEVICE_KINDS)}")
        return None
    if "nets" in table and kind in DEVICE_KINDS:
        roles = DEVICE_NETS[kind]
        if not (isinstance(nets, list) and len(nets) == len(roles) and all(_net(net) for net in nets)):
            problems.append(f"{where}nets must be {len(roles)} net names ({', '.join(roles)})")
            good = False
        elif kind in ("resistor", "mim") and nets[0] == nets[1]:
            problems.append(f"{where}nets: both {' and '.join(sorted(set(roles)))} nets are {nets[0]}")
            good = False
    return Device(name, kind, tuple(nets)) if good else None


def device_key(device):
    """What tells a device apart in the layout: a MOS finger's strips cannot tell drain from source."""
    if device.kind == "mos":
        drain, gate, source = device.nets
        return ("mos", gate, frozenset((drain, source)))
    if device.kind == "resistor":
        return ("resistor", frozenset(device.nets))
    return ("mim",) + tuple(device.nets)


def parse_block(data):
    problems = []
    for key in data:
        if key in TEST_KEYS and key not in BLOCK_KEYS:
            problems.append(f"unknown key {key} (a block expectation names its groups in [[match]] "
                            f"and other devices in [[device]])")
        elif key not in BLOCK_KEYS:
            problems.append(f"unknown key {key}")
    _missing(data, ("supplies",), "", problems)
    supplies = data.get("supplies", [])
    if not _strings(supplies):
        problems.append("supplies must be a list of net names")
        supplies = []
    _unique(supplies, "supply", problems)

    matches = []
    for where, table in _tables(data, "match", ("name", "kind", "reference", "groups"), problems,
                                ("name", "kind", "reference", "groups") + MATCH_OPTIONS):
        found = _match_table(where, table, problems)
        if found:
            matches.append(found)
    devices = []
    for where, table in _tables(data, "device", ("name", "kind", "nets"), problems):
        found = _device_table(where, table, problems)
        if found:
            devices.append(found)
    _unique([entry.name for entry in matches + devices], "match or device", problems)

    # what the layout could not tell apart
    keys = {}
    for device in devices:
        keys.setdefault(device_key(device), []).append(device.name)
    for match in matches:
        if match.kind == "resistor":
            for group in match.nets:
                keys.setdefault(("resistor", frozenset(end_nets(group))), []).append(f"{match.name} ({group})")
    for names in keys.values():
        if len(names) > 1:
            problems.append(f"{' and '.join(names)} have the same nets, which the layout cannot tell apart")
    sets = {}
    for match in matches:
        if match.kind == "mos":
            sets.setdefault((match.source, frozenset(match.nets)), []).append(match.name)
        elif match.kind in ("mim", "pnp"):
            sets.setdefault((match.kind, frozenset(match.nets)), []).append(match.name)
    for names in sets.values():
        if len(names) > 1:
            problems.append(f"matches {' and '.join(names)} name the same groups")

    rings = []
    named = {entry.name for entry in matches + devices}
    for where, table in _tables(data, "ring", ("name", "net", "layers", "holds"), problems):
        found = _ring_table(where, table, problems)
        holds = table.get("holds")
        if "holds" in table:
            if not (_strings(holds) and holds):
                problems.append(f"{where}holds must be a list of the names of matches and devices")
                found = None
            else:
                for entry in holds:
                    if entry not in named:
                        problems.append(f"{where}holds: {entry} is no match or device of the expectation")
                _unique(holds, f"{where}holds: entry", problems)
        if found and "holds" in table:
            rings.append(Ring(*found, tuple(holds)))
    _unique([ring.name for ring in rings], "ring", problems)

    expectation = Block(tuple(supplies), matches, devices, rings)
    if expectation.item_count == 0:
        problems.append("names no item")
    if problems:
        raise ExpectationError(problems)
    return expectation
