"""The pair testbenches measured on stand-ins of known offset."""

import re
import tomllib

import pytest

import standin
from standin import ROOT, bench_lines, simulate

BENCHES = {"pair_n5v": "n", "pair_n1v8": "n", "pair_p5v": "p"}


def figure(output):
    return standin.figure(output, "offset_mv")


def limits(row):
    with open(ROOT / "signoff" / "primitives.limits.toml", "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return rows[row]["min"], rows[row]["max"]


def deck_with(bench, name, offset, folder):
    return standin.deck_with(bench, name, folder, offset=offset)


# known offsets

@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("offset_v, expected_mv", [
    (0.0, 0.0), (0.002, 2.0), (-0.002, -2.0), (0.00051, 0.51), (-0.00051, -0.51),
])
def test_offset_of_a_known_stand_in(bench, offset_v, expected_mv, tmp_path):
    deck = deck_with(bench, f"pair_standin_{BENCHES[bench]}.spice", offset_v, tmp_path)
    assert figure(simulate(deck)) == pytest.approx(expected_mv, abs=1e-3)


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_just_past_the_limit_fails_the_row(bench, tmp_path):
    low, high = limits(f"{bench}_offset")
    for offset_v in (0.00051, -0.00051):
        deck = deck_with(bench, f"pair_standin_{BENCHES[bench]}.spice", offset_v, tmp_path)
        assert not low <= figure(simulate(deck)) <= high
    deck = deck_with(bench, f"pair_standin_{BENCHES[bench]}.spice", 0.00049, tmp_path)
    assert low <= figure(simulate(deck)) <= high


# broken inputs

def test_open_drain_prints_no_figure(tmp_path):
    deck = deck_with("pair_n5v", "pair_standin_open.spice", 0.0, tmp_path)
    with pytest.raises(ValueError, match="found 0"):
        figure(simulate(deck))


def test_missing_cell_prints_no_figure(tmp_path):
    deck = deck_with("pair_n5v", "pair_standin_n.spice", 0.0, tmp_path)
    deck.write_text(re.sub(r"(?ms)^\.subckt pair_n5v.*?^\.ends\n", "", deck.read_text()))
    with pytest.raises(ValueError, match="found 0"):
        figure(simulate(deck))


def test_two_figures_are_refused():
    with pytest.raises(ValueError, match="found 2"):
        figure("offset_mv = 0.1\noffset_mv = 0.2\n")


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError):
        figure("offset_mv = 0.1.2\n")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_with("pair_nokit", "pair_standin_n.spice", 0.0, tmp_path)


# sizes shared by layout, schematic and testbench

def sizes(cell):
    with open(ROOT / "cells" / cell / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)


def instances(cell):
    text = (ROOT / "cells" / cell / f"{cell}.sch").read_text()
    found = {}
    for name, body in re.findall(r"name=(M\w+)\n(.*?)\n}", text, re.S):
        values = dict(re.findall(r"^(L|W|nf)=(\S+)$", body, re.M))
        found[name] = (float(values["L"]), float(values["W"]), int(values["nf"]))
    return found


@pytest.mark.parametrize("cell", sorted(BENCHES))
def test_schematic_repeats_the_sizes(cell):
    size = sizes(cell)
    per_side = 2 * size["pattern"].count("A")
    assert instances(cell) == {
        "MA": (size["l_um"], per_side * size["wf_um"], per_side),
        "MB": (size["l_um"], per_side * size["wf_um"], per_side),
        "MDA": (size["l_um"], 2 * size["wf_um"], 2),
        "MDB": (size["l_um"], 2 * size["wf_um"], 2),
    }


@pytest.mark.parametrize("cell", sorted(BENCHES))
def test_bench_repeats_the_operating_point(cell):
    size = sizes(cell)
    deck = "\n".join(bench_lines(cell))
    assert re.search(rf"^Vcm INN GND {size['vcm']:g}$", deck, re.M)
    assert re.search(rf"^Vhold HOLD GND {size['vdrain']:g}$", deck, re.M)
    assert re.search(rf"^Itail \w+ \w+ {size['itail_ua']:g}u$", deck, re.M)


# thin oxide

def operating_point(bench, corner, temp, folder):
    lines = []
    for line in bench_lines(bench):
        if line.startswith(".save"):
            continue
        lines.append(line.replace("sky130.lib.spice tt", f"sky130.lib.spice {corner}"))
    text = "\n".join(lines)
    probe = ".temp {}\n.control\nop\necho \"nodes $&v(inp) $&v(inn) $&v(dp) $&v(dn) $&v(tail)\"\n.endc".format(temp)
    text, count = re.subn(r"(?s)\.control.*?\.endc", lambda match: probe, text)
    assert count == 1
    deck = folder / f"{bench}_{corner}_{temp}.spice"
    deck.write_text(text + "\n")
    found = re.findall(r"^nodes (.*)$", simulate(deck), re.M)
    if len(found) != 1:
        raise ValueError(f"{deck.name}: no operating point")
    return [float(value) for value in found[0].split()] + [0.0]


@pytest.mark.parametrize("corner, temp", [("ss", -40), ("tt", 27), ("ff", 125)])
def test_thin_oxide_pair_stays_within_1v8(corner, temp, tmp_path):
    # every node of the nfet_01v8 bench, the grounded body included
    voltages = operating_point("pair_n1v8", corner, temp, tmp_path)
    assert max(voltages) - min(voltages) <= 1.8
    assert min(voltages) >= 0.0
