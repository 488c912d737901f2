"""Operating-point tables of the sizing and the ngspice runner behind them."""

import copy
import json
import math
from pathlib import Path

import pytest

from ustile.sizing import spice, tables

WIDTH_UM = 2.0

# gm/Id of this curve falls 30, 25, 10, 4 along the gate voltage
SYNTHETIC = {"device": "nfet_01v8", "l": 1, "vds": 1.2, "temp": 27,
             "vgs": [0.0, 0.4, 0.8, 1.2],
             "id": [1e-9, 1e-7, 4e-6, 2e-5],
             "gm": [3e-8, 2.5e-6, 4e-5, 8e-5],
             "gds": [1e-10, 5e-9, 1e-7, 8e-7],
             "cgg": [1e-15, 2e-15, 3e-15, 3.2e-15]}

# device, corner, temperature, length (um), |VDS| (V), density (A/um), direct width (um)
DIRECT = {
    "pfet_ss_cold": ("pfet_g5v0d10v5", "ss", -40, 20, 1.2, 1e-7, 60),
    "nfet_ff_hot": ("nfet_01v8", "ff", 125, 0.15, 0.5, 1e-6, 60),
    "nfet5_narrow": ("nfet_g5v0d10v5", "ss", -40, 2, 1.2, 1e-6, 2),
    "nfet5_l1_wide": ("nfet_g5v0d10v5", "ff", 125, 1, 1.2, 1e-6, 60),
}
QUANTITIES = ("id", "gm", "gds", "cgg")


def synthetic(**changes):
    return tables.Curve(dict(copy.deepcopy(SYNTHETIC), **changes), WIDTH_UM)


def with_ratios(ratios):
    return synthetic(gm=[ratio * current for ratio, current in zip(ratios, SYNTHETIC["id"])])


def write_tables(folder, curve=SYNTHETIC, corners=spice.CORNERS):
    for corner in corners:
        table = {"corner": corner, "width_um": WIDTH_UM, "curves": [curve]}
        (folder / f"{corner}.json").write_text(json.dumps(table))
    return folder


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tables.sweep(tmp_path_factory.mktemp("tables"))


@pytest.fixture(scope="module")
def table(folder):
    return tables.Tables(folder)


@pytest.fixture(scope="module")
def direct(table, tmp_path_factory):
    """Each DIRECT device alone at its own width, gate and drain forced at the table's point."""
    jobs, names = [], []
    for corner in sorted({case[1] for case in DIRECT.values()}):
        cases = {key: case for key, case in DIRECT.items() if case[1] == corner}
        (temperature,) = {case[2] for case in cases.values()}
        lines = [f"* direct operating points at {corner}", spice.header(corner),
                 f".option temp={temperature}", "vdd vdd 0 5"]
        control = [".control", "op"]
        for index, (key, (name, _, _, length, drain, density, width)) in enumerate(cases.items()):
            entry = tables.device(name)
            gate = table.curve(name, corner, temperature, length, drain).at_density(density).vgs
            if entry.polarity > 0:
                lines += [f"vd{index} d{index} 0 {drain}", f"vg{index} g{index} 0 {gate}",
                          f"xm{index} d{index} g{index} 0 0 {entry.model} l={length} w={width} nf=1"]
            else:
                lines += [f"vd{index} d{index} 0 {5 - drain}", f"vg{index} g{index} 0 {5 - gate}",
                          f"xm{index} d{index} g{index} vdd vdd {entry.model} l={length} w={width} nf=1"]
            for quantity in QUANTITIES:
                control.append(f"let {quantity}_{key} = abs(@m.xm{index}.{entry.instance}[{quantity}])")
                control.append(f"print {quantity}_{key}")
                names.append(f"{quantity}_{key}")
        jobs.append(("\n".join(lines + control + [".endc", ".end", ""]),
                     tmp_path_factory.mktemp(f"direct_{corner}")))
    output = "\n".join(spice.run_all(jobs))
    return spice.figures(output, names)


# table against a direct operating point

NARROW = ("the table is drawn at W = 10 um; a 2 um finger of nfet_g5v0d10v5 is 8 mV off in "
          "gate voltage and has gds/Id 3 times the table's")
WIDE_L1 = "nfet_g5v0d10v5 at L = 1 um and W = 60 um has gds/Id 20 % under the table's at W = 10 um"


@pytest.mark.parametrize("key", [
    "pfet_ss_cold",
    "nfet_ff_hot",
    pytest.param("nfet5_narrow", marks=pytest.mark.xfail(strict=True, reason=NARROW)),
    pytest.param("nfet5_l1_wide", marks=pytest.mark.xfail(strict=True, reason=WIDE_L1)),
])
def test_table_matches_a_direct_operating_point(table, direct, key):
    name, corner, temperature, length, drain, density, width = DIRECT[key]
    point = table.curve(name, corner, temperature, length, drain).at_density(density)
    current, gm, gds, cgg = (direct[f"{quantity}_{key}"] for quantity in QUANTITIES)

    # the gate is forced, so the current error is read as a gate voltage error through gm
    assert abs(current - density * width) / gm < 3e-3
    assert gm / current == pytest.approx(point.gm_id, rel=0.02)
    assert gds / current == pytest.approx(point.gds_id, rel=0.03)
    assert cgg / width == pytest.approx(point.cgg_per_um, rel=0.02)


def test_lookups_agree_on_the_swept_table(table):
    curve = table.curve("pfet_g5v0d10v5", "tt", 27, 2, 1.2)
    point = curve.at_density(1e-6)
    assert curve.at_vgs(point.vgs).id_per_um == pytest.approx(1e-6, rel=1e-3)
    for gm_id in (5, 10, 20):
        assert curve.at_gm_id(gm_id).gm_id == pytest.approx(gm_id, rel=1e-3)


def test_longest_length_is_accepted(table):
    assert table.curve("nfet_01v8", "tt", 27, 20, 1.2).length == 20
    assert table.curve("nfet_01v8", "tt", 27, 20.0, 1.2).length == 20


# lookups by hand on the synthetic curve

def test_at_vgs_by_hand():
    point = synthetic().at_vgs(0.5)
    current = 1e-7 + 0.25 * (4e-6 - 1e-7)
    gm = 2.5e-6 + 0.25 * (4e-5 - 2.5e-6)
    gds = 5e-9 + 0.25 * (1e-7 - 5e-9)
    assert point.vgs == pytest.approx(0.5)
    assert point.id_per_um == pytest.approx(current / WIDTH_UM)
    assert point.gm_id == pytest.approx(gm / current)
    assert point.gds_id == pytest.approx(gds / current)
    assert point.cgg_per_um == pytest.approx(2.25e-15 / WIDTH_UM)
    assert point.intrinsic_gain == pytest.approx(gm / gds)


def test_at_density_by_hand():
    point = synthetic().at_density(2.5e-6)
    fraction = (5e-6 - 4e-6) / (2e-5 - 4e-6)
    assert fraction == pytest.approx(0.0625)
    assert point.vgs == pytest.approx(0.8 + 0.4 * fraction)
    assert point.id_per_um == pytest.approx(2.5e-6)
    assert point.gm_id == pytest.approx(4.25e-5 / 5e-6)
    assert point.gds_id == pytest.approx(1.4375e-7 / 5e-6)
    assert point.cgg_per_um == pytest.approx(3.0125e-15 / WIDTH_UM)


def test_at_gm_id_by_hand():
    point = synthetic().at_gm_id(20)
    assert point.vgs == pytest.approx(0.4 + 0.4 * (25 - 20) / (25 - 10))
    assert point.id_per_um == pytest.approx((1e-7 + (4e-6 - 1e-7) / 3) / WIDTH_UM)


@pytest.mark.xfail(strict=True, reason="gm and Id are interpolated linearly between grid points, "
                   "so on a coarse grid the point misses the gm/Id asked for")
def test_at_gm_id_reaches_the_ratio_on_a_coarse_grid():
    assert synthetic().at_gm_id(20).gm_id == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("ratios, gm_id, vgs", [
    ((10, 25, 20, 5), 15, 0.8 + 0.4 / 3),
    ((10, 25, 20, 5), 22, 0.4 + 0.4 * 3 / 5),
    ((30, 10, 20, 5), 15, 0.8 + 0.4 / 3),
    ((20, 5, 10, 30), 15, 0.4 * 5 / 15),
])
def test_at_gm_id_takes_the_strongest_falling_crossing(ratios, gm_id, vgs):
    assert with_ratios(ratios).at_gm_id(gm_id).vgs == pytest.approx(vgs)


@pytest.mark.parametrize("lookup, value, vgs", [
    ("at_vgs", 0.0, 0.0),
    ("at_vgs", 1.2, 1.2),
    ("at_density", 1e-9 / WIDTH_UM, 0.0),
    ("at_density", 2e-5 / WIDTH_UM, 1.2),
    ("at_gm_id", SYNTHETIC["gm"][0] / SYNTHETIC["id"][0], 0.0),
    ("at_gm_id", SYNTHETIC["gm"][-1] / SYNTHETIC["id"][-1], 1.2),
])
def test_table_edges_are_inside(lookup, value, vgs):
    assert getattr(synthetic(), lookup)(value).vgs == pytest.approx(vgs)


@pytest.mark.parametrize("lookup, value", [
    ("at_vgs", -1e-6),
    ("at_vgs", 1.2 + 1e-6),
    ("at_vgs", math.nan),
    ("at_density", 0.999e-9 / WIDTH_UM),
    ("at_density", 1.001 * 2e-5 / WIDTH_UM),
    ("at_density", math.nan),
    ("at_gm_id", 30.01),
    ("at_gm_id", 3.99),
    ("at_gm_id", math.nan),
])
def test_just_outside_the_table_fails(lookup, value):
    with pytest.raises(ValueError, match="outside"):
        getattr(synthetic(), lookup)(value)


# bad table input

@pytest.mark.parametrize("name", ["nokit_fet", "nfet_03v3"])
def test_unknown_device(table, name):
    with pytest.raises(ValueError, match=name):
        tables.device(name)
    with pytest.raises(ValueError, match=name):
        table.curve(name, "tt", 27, 1, 1.2)


def test_empty_folder(tmp_path):
    with pytest.raises(FileNotFoundError, match="tt.json"):
        tables.Tables(tmp_path)


def test_missing_corner_file(tmp_path):
    write_tables(tmp_path, corners=("tt", "ff"))
    with pytest.raises(FileNotFoundError, match="ss.json"):
        tables.Tables(tmp_path)


def test_synthetic_tables_load(tmp_path):
    curve = tables.Tables(write_tables(tmp_path)).curve("nfet_01v8", "ss", 27, 1, 1.2)
    assert curve.at_vgs(0.5).vgs == pytest.approx(0.5)


def test_garbled_json(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "ss.json"
    path.write_text(path.read_text()[:100])
    with pytest.raises(ValueError, match="ss.json"):
        tables.Tables(tmp_path)


@pytest.mark.parametrize("key, value, text", [
    ("gds", None, "ff.json"),
    ("id", SYNTHETIC["id"][:-1], "unequal length"),
    ("vgs", [0.0], "unequal length"),
    ("gm", [3e-8, math.nan, 4e-5, 8e-5], "not finite"),
    ("cgg", [1e-15, "x", 3e-15, 3.2e-15], "ff.json"),
    ("vgs", [0.0, 0.4, 0.4, 1.2], "does not rise"),
])
def test_garbled_curve(tmp_path, key, value, text):
    curve = dict(SYNTHETIC, **{key: value})
    if value is None:
        del curve[key]
    write_tables(tmp_path, corners=("tt", "ss"))
    write_tables(tmp_path, curve=curve, corners=("ff",))
    with pytest.raises(ValueError, match=text):
        tables.Tables(tmp_path)


def test_length_over_the_models(table):
    with pytest.raises(ValueError, match="over 20 um"):
        table.curve("nfet_01v8", "tt", 27, 20.5, 1.2)
    with pytest.raises(ValueError, match="over 20 um"):
        tables.check_length("pfet_g5v0d10v5", 20.001)


@pytest.mark.parametrize("name, length", [("nfet_01v8", 3), ("nfet_g5v0d10v5", 0.15), ("pfet_g5v0d10v5", 0.151)])
def test_untabulated_length(table, name, length):
    with pytest.raises(ValueError, match="not tabulated"):
        table.curve(name, "tt", 27, length, 1.2)


@pytest.mark.parametrize("length", [
    0, -1, math.nan, math.inf, "1",
    pytest.param(True, marks=pytest.mark.xfail(strict=True, reason="a bool passes as the integer 1")),
])
def test_length_not_a_positive_number(length):
    with pytest.raises(ValueError, match="not a positive number"):
        tables.check_length("nfet_01v8", length)


def test_untabulated_drain_voltage(table):
    with pytest.raises(ValueError, match="drain voltage 1.0 V"):
        table.curve("nfet_01v8", "tt", 27, 1, 1.0)


@pytest.mark.parametrize("corner, temperature", [("nokit", 27), ("tt", 85)])
def test_untabulated_corner_or_temperature(table, corner, temperature):
    with pytest.raises(ValueError, match="no table"):
        table.curve("nfet_01v8", corner, temperature, 1, 1.2)


# ngspice runner

def test_unknown_corner():
    with pytest.raises(ValueError, match="nokit"):
        spice.header("nokit")


@pytest.mark.parametrize("corner, passives", [
    ("tt", ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical.spice")),
    ("ss", ("parameters_res_high", "parameters_cap_high", "res_high__cap_high.spice")),
    ("ff", ("parameters_res_low", "parameters_cap_low", "res_low__cap_low.spice")),
])
def test_header_corners(corner, passives):
    text = spice.header(corner)
    for name in passives + (f"parameters_fet_{corner}", f"corners/{corner}.spice"):
        assert name in text
    assert ".option seed" not in text and "MC_MM_SWITCH=0" in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), line


def test_header_with_seed():
    text = spice.header("tt", seed=7)
    assert "MC_MM_SWITCH=1" in text and ".option seed=7" in text


@pytest.mark.parametrize("body", [
    "m1 a a 0 0 nokit_nmos l=1u w=1u\n.control\nop\n.endc\n",
    "r2 a 0\n.control\nop\n.endc\n",
    ".control\nop\nprint v(nokit_node)\n.endc\n",
    ".control\nop\nnokit_command\n.endc\n",
    ".control\nop\nlet x = v(a) +\nprint x\n.endc\n",
], ids=["unknown_model", "short_element_line", "missing_vector", "unknown_command", "bad_expression"])
def test_failed_run_raises(tmp_path, body):
    with pytest.raises(spice.SimulationError):
        spice.run(f"* failing deck\nv1 a 0 1\nr1 a 0 1k\n{body}.end\n", tmp_path)


def test_good_run(tmp_path):
    output = spice.run("* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                       "let current = -i(v1)\nprint current\n.endc\n.end\n", tmp_path)
    assert spice.figures(output, ["current"])["current"] == pytest.approx(1e-3)


@pytest.mark.parametrize("output, text", [
    ("a = 1\n", "found 0"),
    ("a = 1\nb = 2\nb = 2\n", "found 2"),
    ("a = 1\nb = ok\n", "not a number"),
    ("a = 1\nb = -inf\n", "not finite"),
])
def test_figures_refused(output, text):
    with pytest.raises(spice.SimulationError, match=text):
        spice.figures(output, ["a", "b"])


def test_figures_read():
    assert spice.figures(" a = 1.5e-3\nb=-2\nother text\n", ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("v-sweep x y\n", "holds no data"),
    ("v-sweep x y\n0 1 2\n1 3\n", ":3 has 2 columns"),
    ("v-sweep x y\n0 1 2\n1 3 abc\n", "'abc' is not a number"),
    ("v-sweep x y\n0 1 2\n1 3 nan\n", "'nan' is not finite"),
])
def test_read_columns_refused(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_columns(path)


def test_read_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep x y\n 0 1 2\n\n 1 3 -4e-3\n")
    assert spice.read_columns(path) == {"v-sweep": [0.0, 1.0], "x": [1.0, 3.0], "y": [2.0, -4e-3]}
