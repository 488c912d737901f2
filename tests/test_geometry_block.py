"""The geometric check on block cells: matches, devices by their nets, and rings that name what they hold."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from ustile.geometry import run
from ustile.geometry.__main__ import default_expectation, is_block
from judging import failures, item, judge

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "geometry"


def load(name):
    spec = importlib.util.spec_from_file_location(f"geometry_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


blocks = load("blocks")
draw = load("draw")

MIRROR = '''
[[match]]
name = "mirror"
kind = "mos"
reference = "NB"
groups = ["NOUT"]
source = "GND"
dummies = [1, 1]
'''

MX = '''
[[device]]
name = "MX"
kind = "mos"
nets = ["XD", "XG", "GND"]
'''


def ring(name, holds, net="GND", layers=("tap", "li", "met1")):
    listed = ", ".join(f'"{entry}"' for entry in holds)
    shown = ", ".join(f'"{layer}"' for layer in layers)
    return f'\n[[ring]]\nname = "{name}"\nnet = "{net}"\nlayers = [{shown}]\nholds = [{listed}]\n'


def write(tmp_path, *parts, supplies=("GND",), name="e.geometry.toml"):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"supplies = [{', '.join(repr(net).replace(chr(39), chr(34)) for net in supplies)}]\n"
                    + "".join(parts))
    return path


def mirror_in_ring(mx_x=None, mx_inside=False, ring_mx=False):
    """The nfet mirror in a p-tap ring on GND and the single nfet MX to its right.

    mx_x: MX's left edge, by default 3 um right of the ring; mx_inside
    grows the ring around MX too; ring_mx gives MX a GND ring of its own.
    """
    block = blocks.Block()
    row = block.mirror()
    x = mx_x
    if x is None:
        x = row.right + blocks.CLEARANCE + 5000
    if mx_inside:
        single = block.single(x=x)
        outline = block.ring(row + single)
    else:
        outline = block.ring(row)
        single = block.single(x=x if mx_x is not None else outline.right + 3000)
    if ring_mx:
        block.ring(single)
    return block, outline, single


# a clean block

def test_block_passes(tmp_path):
    block, _, _ = mirror_in_ring()
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    assert not report.failed, report.lines
    assert report.lines == [
        "PASS centroid/mirror/NOUT dx +0.0000 um, dy +0.0000 um from NB (2 fingers against 2), "
        "worse axis x and y alike, limit 0.010 um",
        "PASS dummies/mirror 1 left, 1 right, expected 1, 1 (6 fingers)",
        "PASS device/MX 1 finger, gate XG, strips XD and GND",
        "PASS ring/nmos GND closed on tap, li, met1, one hole around mirror (6 gates) and nothing else",
        "GEOMETRY PASS cell",
    ]


def test_device_is_found_by_its_nets_in_either_strip_order(tmp_path):
    block, _, _ = mirror_in_ring()
    swapped = MX.replace('["XD", "XG", "GND"]', '["GND", "XG", "XD"]')
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, swapped, ring("nmos", ["mirror"])))
    assert not report.failed, report.lines


# rings name what they hold

@pytest.mark.parametrize("inside", [True, False])
def test_device_just_outside_its_ring_fails(tmp_path, inside):
    block = blocks.Block()
    row = block.mirror()
    if inside:
        single = block.single(x=row.right + 3000)
        block.ring(row + single)
    else:
        # MX's diffusion starts 0.5 um right of the ring
        outline = block.ring(row)
        single = block.single(x=outline.right + 500)
        assert single.left >= outline.right
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror", "MX"])))
    line = item(report, "ring/nmos")
    if inside:
        assert line == ("PASS ring/nmos GND closed on tap, li, met1, one hole around mirror, MX (7 gates) "
                        "and nothing else"), report.lines
        assert not report.failed
    else:
        assert line == ("FAIL ring/nmos GND: 1 of 1 gate of MX lies outside the hole on tap; "
                        "1 of 1 gate of MX lies outside the hole on li; "
                        "1 of 1 gate of MX lies outside the hole on met1"), report.lines
        assert item(report, "device/MX").startswith("PASS")
        assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_ring_that_holds_a_device_it_does_not_name_fails(tmp_path):
    block, _, _ = mirror_in_ring(mx_inside=True)
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    assert item(report, "ring/nmos") == (
        "FAIL ring/nmos GND: the hole on tap also holds 1 gate of MX; the hole on li also holds 1 gate of MX; "
        "the hole on met1 also holds 1 gate of MX")
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_ring_that_names_a_device_the_layout_lacks_fails(tmp_path):
    block = blocks.Block()
    block.ring(block.mirror())
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror", "MX"])))
    assert item(report, "ring/nmos").startswith("FAIL ring/nmos GND: MX is not in the layout")
    assert item(report, "device/MX") == "FAIL device/MX no finger outside a matched row has gate XG and strips XD and GND"
    assert "FAIL net XD (device MX) is not in the layout" in report.lines


def test_two_named_closed_rings_on_one_net_pass(tmp_path):
    block, _, _ = mirror_in_ring(ring_mx=True)
    report = judge(block.finish(), tmp_path,
                   write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"]), ring("single", ["MX"])))
    assert not report.failed, report.lines
    assert item(report, "ring/nmos").startswith("PASS ring/nmos GND closed on tap, li, met1, one hole around mirror")
    assert item(report, "ring/single") == ("PASS ring/single GND closed on tap, li, met1, one hole around MX "
                                           "(1 gate) and nothing else")


def test_second_ring_on_one_net_that_the_expectation_does_not_name_fails(tmp_path):
    block, _, single = mirror_in_ring(ring_mx=True)
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    assert item(report, "ring/nmos").startswith("PASS")
    unnamed = [line for line in failures(report) if "unnamed ring" in line]
    assert [line.split()[4] for line in unnamed] == ["tap", "li", "met1"]
    assert all(line.endswith("(net GND): a closed shape that the expectation does not name") for line in unnamed)
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.parametrize("named", [True, False])
def test_two_rings_joined_on_met1_are_one_shape_with_two_holes(tmp_path, named):
    block, outline, single = mirror_in_ring(ring_mx=True)
    # a met1 strap from the first ring's right side to the second ring's left side
    second_left = single.left - blocks.CLEARANCE
    block.metal("met1", kdb.Box(outline.right - 300, outline.bottom + 300, second_left + 300, outline.bottom + 800))
    rings = ring("nmos", ["mirror"]) + (ring("single", ["MX"]) if named else "")
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, rings))
    if named:
        assert not report.failed, report.lines
    else:
        # the second ring stands alone on tap and li, and is a second hole of the first ring's shape on met1
        unnamed = [" ".join(line.split()[:5]) + " " + line.split(": ")[-1]
                   for line in failures(report) if "unnamed ring" in line]
        assert unnamed == ["FAIL unnamed ring on tap a closed shape that the expectation does not name",
                           "FAIL unnamed ring on li a closed shape that the expectation does not name",
                           "FAIL unnamed ring on met1 a hole around devices that no ring names"], report.lines
        assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_ring_crossed_by_its_own_net_fails(tmp_path):
    block = blocks.Block()
    row = block.mirror()
    single = block.single(x=row.right + 3000)
    outline = block.ring(row + single)
    # a met1 bar of the ring's net across the hole, between the mirror and MX
    block.metal("met1", kdb.Box(row.right + 1000, outline.bottom, row.right + 1500, outline.top))
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror", "MX"])))
    assert item(report, "ring/nmos") == "FAIL ring/nmos GND: 1 of 1 gate of MX lies outside the hole on met1"


# matched groups must be named as matches

def test_matched_row_that_the_expectation_does_not_name_fails(tmp_path):
    block, _, _ = mirror_in_ring()
    report = judge(block.finish(), tmp_path, write(tmp_path, MX, ring("nmos", ["MX"])))
    assert any(line.startswith("FAIL group: the matched row at") and
               line.endswith("(drains NB, NOUT around GND) is named by no match") for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_matched_row_named_as_devices_still_fails(tmp_path):
    block, _, _ = mirror_in_ring()
    devices = ('\n[[device]]\nname = "MNREF"\nkind = "mos"\nnets = ["NB", "NB", "GND"]\n'
               '\n[[device]]\nname = "MNOUT"\nkind = "mos"\nnets = ["NOUT", "NB", "GND"]\n')
    report = judge(block.finish(), tmp_path, write(tmp_path, devices, MX, ring("nmos", ["MNREF", "MNOUT"])))
    assert any(line.endswith("(drains NB, NOUT around GND) is named by no match") for line in failures(report))
    assert item(report, "device/MNREF").startswith("FAIL device/MNREF no finger outside a matched row")
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_matched_device_drawn_apart_and_unnamed_fails(tmp_path):
    block, outline, _ = mirror_in_ring()
    block.single(drain="NOUT", gate="NB", source="GND", x=outline.left, y=outline.top + 4000)
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    assert any(line.startswith("FAIL device: the finger at") and
               line.endswith("(gate NB, strips GND and NOUT) is of no match or device") for line in report.lines), \
        report.lines
    assert item(report, "centroid/mirror/NOUT").startswith("PASS")


def test_match_with_no_row_fails(tmp_path):
    block, _, _ = mirror_in_ring()
    other = MIRROR.replace('groups = ["NOUT"]', 'groups = ["NOUT", "NOUT2"]')
    report = judge(block.finish(), tmp_path, write(tmp_path, other, MX, ring("nmos", ["mirror"])))
    assert item(report, "centroid/mirror/NOUT") == (
        "FAIL centroid/mirror/NOUT no MOS row has the drains NB, NOUT, NOUT2 on fingers that share GND")
    assert "FAIL net NOUT2 (match mirror) is not in the layout" in report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_rows_with_one_pair_of_drains_are_told_apart_by_their_source(tmp_path):
    """A pair's row and its load's row share their drains (the soft start's DOWN and MB)."""
    block = blocks.Block()
    block.mirror(drains={"A": "MB", "B": "DOWN"}, supply="GND")
    # an off-centre row on the common net DETECT: DOWN on active fingers 1 to 4, MB on 5 and 6
    row = blocks.mos.row(block.layout, "offcentre", blocks.DEVICE, 2000, 1000, "-AAAABB-",
                         ["DETECT", "DETECT", "DOWN", "DETECT", "DOWN", "DETECT", "MB", "DETECT", "DETECT"],
                         gate_net="MB", body_net="DETECT", dummy="-")
    block.place(row.cell, row.ports, 0, 12000)
    matches = ('\n[[match]]\nname = "load"\nkind = "mos"\nreference = "MB"\ngroups = ["DOWN"]\n'
               'source = "GND"\ndummies = [1, 1]\n'
               '\n[[match]]\nname = "detect"\nkind = "mos"\nreference = "MB"\ngroups = ["DOWN"]\n'
               'source = "DETECT"\ndummies = [1, 1]\n')
    report = judge(block.finish(), tmp_path, write(tmp_path, matches, supplies=("GND", "DETECT")))
    assert item(report, "centroid/load/DOWN").startswith("PASS centroid/load/DOWN dx +0.0000 um, dy +0.0000 um")
    assert item(report, "centroid/detect/DOWN").startswith("FAIL centroid/detect/DOWN dx -")
    assert "(4 fingers against 2)" in item(report, "centroid/detect/DOWN")
    assert item(report, "dummies/detect").startswith("PASS dummies/detect 1 left, 1 right")


# resistors, MIM banks and pnp emitters

RBIAS = '\n[[device]]\nname = "RBIAS"\nkind = "resistor"\nnets = ["X", "Y"]\n'


@pytest.mark.parametrize("tap_labelled", [False, True])
def test_resistor_string_of_two_units_is_one_device(tmp_path, tap_labelled):
    block, outline, _ = mirror_in_ring()
    block.string("AA", ["X", "M", "Y"], x=outline.left, y=outline.top + 5000, skip=() if tap_labelled else ("M",))
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, RBIAS, ring("nmos", ["mirror"])))
    line = item(report, "device/RBIAS")
    if tap_labelled:
        assert line == ("FAIL device/RBIAS its 2 bodies between X and Y reach the labelled net M; "
                        "a tapped string is a match")
    else:
        assert line == "PASS device/RBIAS 2 bodies between X and Y"
        assert not report.failed, report.lines


def test_resistor_body_of_no_device_fails(tmp_path):
    block, outline, _ = mirror_in_ring()
    block.string("AA", ["X", "M", "Y"], x=outline.left, y=outline.top + 5000, skip=("M",))
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    bodies = [line for line in failures(report) if line.startswith("FAIL device: the resistor body at")]
    assert len(bodies) == 2 and all(line.endswith("is of no match or device") for line in bodies), report.lines


def test_resistor_match_in_a_block(tmp_path):
    block, outline, _ = mirror_in_ring()
    block.string("ABBA", ["T0", "T1", "T2", "T3", "T4"], x=outline.left, y=outline.top + 5000, skip=("T1", "T3"))
    string = ('\n[[match]]\nname = "divider"\nkind = "resistor"\nreference = "T0:T2"\ngroups = ["T2:T4"]\n'
              'dummies = [1, 1]\n')
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, string, ring("nmos", ["mirror"])))
    assert not report.failed, report.lines
    assert item(report, "centroid/divider/T2:T4").startswith("PASS centroid/divider/T2:T4 dx +0.0000 um")
    assert item(report, "dummies/divider") == ("PASS dummies/divider 1 left, 1 right, expected 1, 1 "
                                               "(6 bodies in the string)")


def bank(cell, left, bottom, top_net="VREFS", bottom_net="GND", columns=4, rows=2):
    for column in range(columns):
        for row in range(rows):
            draw.plate(cell, left + column * 4000, bottom + row * 4000, 2000, top_net, bottom_net)


@pytest.mark.parametrize("listed", [True, False])
def test_mim_bank_is_one_device(tmp_path, listed):
    block, outline, _ = mirror_in_ring()
    block.finish()
    bank(block.top, outline.left, outline.top + 5000)
    css = '\n[[device]]\nname = "CSS"\nkind = "mim"\nnets = ["VREFS", "GND"]\n' if listed else ""
    report = judge(block.layout, tmp_path, write(tmp_path, MIRROR, MX, css, ring("nmos", ["mirror"])))
    if listed:
        assert not report.failed, report.lines
        assert item(report, "device/CSS") == "PASS device/CSS 8 plates, top VREFS, bottom GND"
    else:
        plates = [line for line in failures(report) if line.startswith("FAIL device: the MIM plate at")]
        assert len(plates) == 8, report.lines


def test_mim_match_in_a_block(tmp_path):
    block, outline, _ = mirror_in_ring()
    block.finish()
    pattern = ["DDDD", "DABD", "DBAD", "DDDD"]
    for row, letters in enumerate(pattern):
        for column, letter in enumerate(letters):
            nets = {"A": ("A", "C"), "B": ("B", "C"), "D": ("GND", "GND")}[letter]
            draw.plate(block.top, outline.left + column * 3000, outline.top + 5000 + (3 - row) * 3000, 2000, *nets)
    match = '\n[[match]]\nname = "mim"\nkind = "mim"\nreference = "A"\ngroups = ["B"]\ndummies = 1\n'
    report = judge(block.layout, tmp_path, write(tmp_path, MIRROR, MX, match, ring("nmos", ["mirror"])))
    assert not report.failed, report.lines
    assert item(report, "dummies/mim").startswith("PASS dummies/mim 1 complete ring of dummies, 0 dummies inside")


def test_pnp_match_in_a_block(tmp_path):
    block, outline, _ = mirror_in_ring()
    block.finish()
    for row in range(3):
        for column in range(3):
            net = "E1" if (row, column) == (1, 1) else "E8"
            draw.emitter(block.top, outline.left + 20000 + column * 12000, outline.top + 20000 + row * 12000, net)
    match = '\n[[match]]\nname = "pnp"\nkind = "pnp"\nreference = "E1"\ngroups = ["E8"]\nunit = "E1"\n'
    report = judge(block.layout, tmp_path, write(tmp_path, MIRROR, MX, match, ring("nmos", ["mirror"]),
                                                 supplies=("GND", "VSS")))
    assert not report.failed, report.lines
    assert item(report, "unit/pnp").startswith("PASS unit/pnp E1 sits in the middle of a 3 x 3 grid")
    assert item(report, "centroid/pnp/E8").startswith("PASS")


# expectations that must fail

@pytest.mark.parametrize("text, words", [
    (None, "FAIL expectation missing:"),
    ('supplies = ["GND"\n[[match]\n', "FAIL expectation unreadable:"),
    ('supplies = ["GND"]\n', "FAIL expectation names no item"),
    ('supplies = ["GND"]\n[centroid]\nreference = "NB"\ngroups = ["NOUT"]\n' + MX,
     "FAIL expectation unknown key centroid (a block expectation names its groups in [[match]]"),
    ('supplies = ["GND"]\n' + MX.replace("nets =", "net ="), "FAIL expectation unknown key device[0].net"),
    ('supplies = ["GND"]\n' + MX + ring("nmos", ["MX", "MY"]), "FAIL expectation ring[0].holds: MY is no match"),
    ('supplies = ["GND"]\n' + MX + '\n[[ring]]\nname = "nmos"\nnet = "GND"\nlayers = ["tap"]\n',
     "FAIL expectation missing key ring[0].holds"),
    ('supplies = ["GND"]\n' + MX + MX, "FAIL expectation match or device MX is named twice"),
    ('supplies = ["GND"]\n' + MX + MX.replace('"MX"', '"MY"'),
     "FAIL expectation MX and MY have the same nets, which the layout cannot tell apart"),
    ('supplies = ["GND"]\n' + MIRROR.replace('source = "GND"\n', ""), "FAIL expectation missing key match[0].source"),
    ('supplies = ["GND"]\n' + MIRROR.replace('kind = "mos"', 'kind = "resistor"'),
     "FAIL expectation match[0].source is not a key of a resistor match"),
    ('supplies = ["GND"]\n' + MIRROR.replace("dummies = [1, 1]", "dummies = 1"),
     "FAIL expectation match[0].dummies must be two counts"),
    ('supplies = ["GND"]\n' + MX.replace('"mos"', '"diode"'), "FAIL expectation device[0].kind must be one of"),
    ('supplies = ["GND"]\n' + MX.replace('["XD", "XG", "GND"]', '["XD", "GND"]'),
     "FAIL expectation device[0].nets must be 3 net names (drain, gate, source)"),
])
def test_bad_block_expectation_fails(tmp_path, text, words):
    block, _, _ = mirror_in_ring()
    path = tmp_path / "e.geometry.toml"
    if text is not None:
        path.write_text(text)
    report = judge(block.finish(), tmp_path, path)
    assert any(line.startswith(words) for line in report.lines), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


@pytest.mark.parametrize("fault, words", [
    ("missing", "FAIL gds missing:"),
    ("unreadable", "FAIL gds unreadable:"),
    ("off_grid", "FAIL grid: 1 vertex off the 5 nm grid"),
])
def test_block_with_a_bad_gds_fails(tmp_path, fault, words):
    block, outline, _ = mirror_in_ring()
    layout = block.finish()
    gds = tmp_path / "cell.gds"
    if fault == "off_grid":
        corner = kdb.Point(outline.right + 5001, outline.top + 5000)
        block.top.shapes(layout.layer(68, 20)).insert(kdb.Polygon([
            kdb.Point(outline.right + 5000, outline.top + 5000), kdb.Point(outline.right + 5000, outline.top + 6000),
            corner]))
    if fault != "missing":
        layout.write(str(gds))
    if fault == "unreadable":
        gds.write_bytes(bytes(range(256)) * 4)
    report = run("cell", str(gds), str(write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"]))))
    assert any(line.startswith(words) for line in failures(report)), report.lines
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_block_run_that_judges_no_item_fails(tmp_path, monkeypatch):
    from ustile.geometry import block as block_module
    monkeypatch.setattr(block_module, "judge", lambda *arguments: None)
    block, _, _ = mirror_in_ring()
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"])))
    assert report.lines == ["FAIL no item judged", "GEOMETRY FAIL cell"]


def test_block_expectation_in_the_test_cell_format_fails(tmp_path):
    block, _, _ = mirror_in_ring()
    gds = tmp_path / "cell.gds"
    block.finish().write(str(gds))
    text = 'supplies = ["GND"]\n[[row]]\nname = "mirror"\ndummies = [1, 1]\n'
    path = tmp_path / "cells" / "ldo" / "cell.geometry.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert is_block(path)
    report = run("cell", str(gds), str(path), block=is_block(path))
    assert any(line.startswith("FAIL expectation unknown key row (a block expectation") for line in report.lines)
    assert report.lines[-1] == "GEOMETRY FAIL cell"


def test_empty_ring_of_holds_fails(tmp_path):
    block, _, _ = mirror_in_ring()
    report = judge(block.finish(), tmp_path, write(tmp_path, MIRROR, MX, ring("nmos", [])))
    assert any(line.startswith("FAIL expectation ring[0].holds must be a list") for line in report.lines)


# where the expectation lives

def test_expectation_path_is_picked_by_where_it_exists(tmp_path):
    (tmp_path / "cells" / "ldo").mkdir(parents=True)
    (tmp_path / "cells" / "mirror_n5v").mkdir()
    (tmp_path / "cells" / "mirror_n5v" / "mirror_n5v.geometry.toml").write_text("")
    (tmp_path / "cells" / "ldo" / "bias.geometry.toml").write_text("")
    (tmp_path / "cells" / "ldo" / "softstart.py").write_text("")
    assert default_expectation("bias", tmp_path) == tmp_path / "cells" / "ldo" / "bias.geometry.toml"
    assert default_expectation("mirror_n5v", tmp_path) == tmp_path / "cells" / "mirror_n5v" / "mirror_n5v.geometry.toml"
    assert default_expectation("softstart", tmp_path) == tmp_path / "cells" / "ldo" / "softstart.geometry.toml"
    assert default_expectation("none", tmp_path) == tmp_path / "cells" / "none" / "none.geometry.toml"
    assert is_block(default_expectation("softstart", tmp_path))
    assert not is_block(default_expectation("mirror_n5v", tmp_path))


def test_command_line_finds_a_block_under_cells_ldo(tmp_path):
    block, _, _ = mirror_in_ring()
    (tmp_path / "build" / "gds").mkdir(parents=True)
    block.finish().write(str(tmp_path / "build" / "gds" / "cell.gds"))
    write(tmp_path, MIRROR, MX, ring("nmos", ["mirror"]), name="cells/ldo/cell.geometry.toml")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    passed = subprocess.run([sys.executable, "-m", "ustile.geometry", "cell"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "GEOMETRY PASS cell"
    assert "PASS ring/nmos" in passed.stdout

    (tmp_path / "cells" / "ldo" / "cell.geometry.toml").unlink()
    (tmp_path / "cells" / "ldo" / "cell.py").write_text("")
    missing = subprocess.run([sys.executable, "-m", "ustile.geometry", "cell"], cwd=tmp_path, env=environment,
                             capture_output=True, text=True, timeout=120)
    assert missing.returncode == 1
    assert "FAIL expectation missing: cells/ldo/cell.geometry.toml" in missing.stdout.splitlines()


# every test cell's expectation, unchanged

TEST_CELLS = sorted(path.parent.name for path in ROOT.glob("cells/*/*.geometry.toml") if path.parent.name != "ldo")


def test_every_test_cell_is_listed():
    assert len(TEST_CELLS) == 11, TEST_CELLS


@pytest.mark.parametrize("cell", TEST_CELLS)
def test_test_cell_expectation_passes_unchanged(tmp_path, cell):
    gds = tmp_path / f"{cell}.gds"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(ROOT / "cells" / cell / f"{cell}.py"), str(gds)],
                   check=True, env=environment, timeout=120)
    expect = default_expectation(cell, ROOT)
    assert expect == ROOT / "cells" / cell / f"{cell}.geometry.toml"
    report = run(cell, str(gds), str(expect), block=True if is_block(expect) else None)
    assert not report.failed, report.lines
    assert report.lines[-1] == f"GEOMETRY PASS {cell}"
