"""ngspice raw files, binary or ascii, of real data."""

import math
from array import array
from pathlib import Path


class RawError(ValueError):
    pass


def _header(lines):
    fields, names = {}, []
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            count = int(fields.get("no. variables", "0"))
            names = [row.split()[1].lower() for row in lines[number + 1:number + 1 + count]]
            if len(names) != count:
                raise RawError(f"the raw file lists {len(names)} of its {count} variables")
            return fields, names
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    raise RawError("the raw file has no list of variables")


def read(path):
    """Every vector of the first plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} was not written")
    data = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        head, found, body = data.partition(marker)
        if found:
            break
    else:
        raise RawError(f"{path} has neither a Binary: nor a Values: section")
    fields, names = _header(head.decode("latin-1").splitlines())
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path} holds complex data")
    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path} does not give its number of points") from error
    if points < 1 or not names:
        raise RawError(f"{path} holds no data")

    if marker == b"Binary:\n":
        values = array("d")
        size = points * len(names) * values.itemsize
        if len(body) < size:
            raise RawError(f"{path} ends after {len(body)} of {size} bytes")
        values.frombytes(body[:size])
    else:
        words = body.split()
        values = []
        for point in range(points):
            row = words[point * (len(names) + 1):(point + 1) * (len(names) + 1)]
            if len(row) != len(names) + 1:
                raise RawError(f"{path} ends inside point {point}")
            try:
                values.extend(float(word) for word in row[1:])
            except ValueError as error:
                raise RawError(f"{path}: point {point} holds a value that is not a number") from error

    columns = {name: list(values[k::len(names)]) for k, name in enumerate(names)}
    for name, column in columns.items():
        if not all(math.isfinite(value) for value in column):
            raise RawError(f"{path}: vector {name} holds a value that is not finite")
    return columns
