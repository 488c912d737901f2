"""Devices of a SPICE deck, flattened from its top level through its own subcircuits."""

import re
from dataclasses import dataclass
from pathlib import Path

from ustile.sizing.netlist import logical_lines

GROUND = {"0", "gnd"}

_ASSIGNMENT = re.compile(r"\s+[\w.]+\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|\S+)")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    terminals: tuple


def _lines(path, seen):
    """The deck's lines with continuations joined and relative includes read in."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    if path.resolve() in seen:
        raise NetlistError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    lines = []
    for _, line in logical_lines(path.read_text()):
        words = line.split()
        if words and words[0].lower() == ".include":
            target = line.split(None, 1)[1].strip().strip("\"'")
            # the kit's model files hold no block of the design
            if not Path(target).is_absolute():
                lines += _lines(path.parent / target, seen)
            continue
        lines.append(line)
    return lines


def _words(line):
    """Name, nodes and model of an element line, without its parameters."""
    return _ASSIGNMENT.sub("", " " + line.split(";")[0]).split()


def parse(path):
    """Top-level instances and subcircuits of a deck, outside its control block."""
    top, subckts, current, control = [], {}, None, False
    for line in _lines(path, frozenset()):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subckt {words[1]} starts inside {current}")
            name = words[1].lower()
            ports = [word.lower() for word in _words(line)[2:]]
            current = name
            subckts[name] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("an .ends without its .subckt")
            current = None
        elif keyword[0] in "xm":
            (top if current is None else subckts[current][1]).append(_words(line))
    if current is not None:
        raise NetlistError(f"subckt {current} has no .ends")
    return top, subckts


def devices(path, model_prefix):
    """Every instance of a kit device whose name starts with model_prefix, with flattened terminal nets."""
    top, subckts = parse(path)
    prefix = model_prefix.lower()
    found = []

    def walk(elements, nets, scope, depth):
        if depth > 20:
            raise NetlistError("the subcircuits nest more than 20 deep")
        for words in elements:
            name = words[0].lower()
            if name[0] == "m":
                model, nodes = words[5].lower() if len(words) > 5 else "", words[1:5]
            else:
                model, nodes = words[-1].lower(), words[1:-1]
            where = f"{scope}.{name}" if scope else name
            flat = ["0" if node.lower() in GROUND
                    else nets.get(node.lower(), f"{scope}.{node.lower()}" if scope else node.lower())
                    for node in nodes]
            if model.startswith(prefix):
                if len(flat) != 4:
                    raise NetlistError(f"{where} has {len(flat)} terminals, not drain, gate, source and body")
                found.append(Device(where, model, tuple(flat)))
            elif name[0] == "x" and model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(flat):
                    raise NetlistError(f"{where} joins {len(flat)} nets to the {len(ports)} ports of {model}")
                walk(body, dict(zip(ports, flat)), where, depth + 1)

    walk(top, {}, "", 0)
    return found
