"""Expectation files and verdicts for the geometric check's tests."""

import json

from ustile.geometry import run


def write_expectation(path, supplies=("VSS",), reference=None, groups=(), rows=(), strings=(), arrays=(),
                      unit=None, rings=(), extra=""):
    lines = [f"supplies = {json.dumps(list(supplies))}"]
    if reference:
        lines += ["[centroid]", f'reference = "{reference}"', f"groups = {json.dumps(list(groups))}"]
    for name, left, right in rows:
        lines += ["[[row]]", f'name = "{name}"', f"dummies = [{left}, {right}]"]
    for name, first, last in strings:
        lines += ["[[string]]", f'name = "{name}"', f"dummies = [{first}, {last}]"]
    for name, count in arrays:
        lines += ["[[array]]", f'name = "{name}"', f"dummies = {count}"]
    if unit:
        lines += ["[pnp]", f'unit = "{unit}"']
    for name, net, layers in rings:
        lines += ["[[ring]]", f'name = "{name}"', f'net = "{net}"', f"layers = {json.dumps(list(layers))}"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def judge(layout, tmp_path, expect, cell="cell"):
    gds = tmp_path / f"{cell}.gds"
    layout.write(str(gds))
    return run(cell, str(gds), str(expect))


def item(report, name):
    found = [line for line in report.lines if line.split()[1] == name]
    assert len(found) == 1, report.lines
    return found[0]


def failures(report):
    return [line for line in report.lines if line.startswith("FAIL")]
