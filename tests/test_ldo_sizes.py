"""The LDO's schematic netlist held to cells/ldo/sizes.toml."""

import os
import subprocess
from pathlib import Path

import pytest

from ustile.sizing import netlist

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built():
    # make rebuilds the netlist when it is missing or older than a schematic
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       PDK=os.environ.get("PDK", "sky130A"))
    subprocess.run(["make", "build/netlist/ldo.spice"], cwd=ROOT, env=environment, check=True,
                   capture_output=True)
    return (ROOT / "build" / "netlist" / "ldo.spice").read_text()


def edited(folder, text, old, new):
    assert text.count(old) == 1, old
    path = folder / "ldo.spice"
    path.write_text(text.replace(old, new))
    return path


def test_the_netlist_matches_the_sizes(built, tmp_path):
    assert netlist.check(edited(tmp_path, built, ".subckt ldo ", ".subckt ldo ")) == []
    assert netlist.main([]) == 0


def test_every_schematic_device_is_read(built):
    devices = netlist.parse(built).devices
    assert len(devices) == len(netlist.expected(netlist.tomllib.loads(netlist.SIZES.read_text())))
    assert devices[("output", "RS[27]")].sizes == {"w": 5.73, "l": 25.7}
    assert devices[("error_amp", "MPULLUP")].sizes == {"w": 10.0, "l": 2.0, "nf": 5.0}


@pytest.mark.parametrize("old, new, message", [
    ("XMPULLUP VGATE PBU VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 ",
     "XMPULLUP VGATE PBU VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=2 W=12 ",
     "error_amp MPULLUP: W 12 in the netlist, 10 in sizes.toml"),
    ("XMDRIVER VGATE N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 ",
     "XMDRIVER VGATE N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=2 ",
     "error_amp MDRIVER: L 2 in the netlist, 1 in sizes.toml"),
    ("XMNHOLD H2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=2 ",
     "XMNHOLD H2 NB GND GND sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=5 ",
     "bias MNHOLD: NF 5 in the netlist, 2 in sizes.toml"),
    ("XRSTART GND SU GND sky130_fd_pr__res_xhigh_po_0p35 L=677.91 ",
     "XRSTART GND SU GND sky130_fd_pr__res_xhigh_po_0p35 L=600 ",
     "bandgap RSTART: L 600 in the netlist, 677.91 in sizes.toml"),
    ("XRZ NZ VGATE GND sky130_fd_pr__res_xhigh_po_0p69 ",
     "XRZ NZ VGATE GND sky130_fd_pr__res_xhigh_po_1p41 ",
     "error_amp RZ: model res_xhigh_po_1p41 in the netlist, res_xhigh_po_0p69 in sizes.toml"),
    ("XMINJECT VREF SU VPRE VPRE sky130_fd_pr__pfet_g5v0d10v5 ",
     "XMINJECT VREF SU VPRE VPRE sky130_fd_pr__nfet_g5v0d10v5 ",
     "bandgap MINJECT: model nfet_g5v0d10v5 in the netlist, pfet_g5v0d10v5 in sizes.toml"),
    ("XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 ",
     "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800.000002 ",
     "output MPASS: W 800 in the netlist, 800 in sizes.toml"),
    ("XMPTAIL TAIL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=6 W=33 nf=22 ",
     "XMPTAIL TAIL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=6 W=33 nf=11 ",
     "bias MPTAIL: NF 11 in the netlist, 22 in sizes.toml"),
    ("XMDETECTB MB VFB DETECT DETECT sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=4 ",
     "XMDETECTB MB VFB DETECT DETECT sky130_fd_pr__pfet_g5v0d10v5 L=2 W=10 nf=2 ",
     "softstart MDETECTB: NF 2 in the netlist, 4 in sizes.toml"),
    ("XRBIAS[0] GND RB1 GND sky130_fd_pr__res_xhigh_po_0p35 L=83.19 ",
     "XRBIAS[0] GND RB1 GND sky130_fd_pr__res_xhigh_po_0p35 L=166.38 ",
     "bias RBIAS[0]: L 166.38 in the netlist, 83.19 in sizes.toml"),
])
def test_a_changed_size_fails_naming_the_device(built, tmp_path, old, new, message):
    differences = netlist.check(edited(tmp_path, built, old, new))
    assert differences == [message]


def test_a_size_inside_the_tolerance_passes(built, tmp_path):
    path = edited(tmp_path, built, "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 ",
                  "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800.0000005 ")
    assert netlist.check(path) == []


def test_a_capacitor_unit_fewer_fails(built, tmp_path):
    line = "XCC[8] N1 NZ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1\n"
    differences = netlist.check(edited(tmp_path, built, line, ""))
    assert differences == ["error_amp CC[8]: named in sizes.toml, not in the netlist",
                           "error_amp CC[8:0]: 8 units in the netlist, 9 in sizes.toml"]


def test_a_capacitor_unit_more_fails(built, tmp_path):
    line = "XCP[5] VG GND sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1\n"
    path = edited(tmp_path, built, line, line + line.replace("[5]", "[6]"))
    number = path.read_text().splitlines().index(line.replace("[5]", "[6]").strip()) + 1
    assert netlist.check(path) == [f"prereg CP[6]: in the netlist (line {number}), not named in sizes.toml",
                                   "prereg CP[5:0]: 7 units in the netlist, 6 in sizes.toml"]


def test_an_extra_device_fails(built, tmp_path):
    line = "XMCLAMP GND H2 VGATE VGATE sky130_fd_pr__pfet_g5v0d10v5 L=1 W=160 nf=16 m=1\n"
    extra = "XMEXTRA H2 H2 GND GND sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1\n"
    differences = netlist.check(edited(tmp_path, built, line, line + extra))
    assert len(differences) == 1 and differences[0].startswith("hold MEXTRA: in the netlist")


def test_a_removed_device_fails(built, tmp_path):
    line = "XMSTART VIN VPRE D0 GND sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 m=1\n"
    assert netlist.check(edited(tmp_path, built, line, "")) == [
        "bias MSTART: named in sizes.toml, not in the netlist"]


def test_a_resistor_unit_fewer_fails(built, tmp_path):
    line = "XRBIAS[1] RB1 X GND sky130_fd_pr__res_xhigh_po_0p35 L=83.19 mult=1 m=1\n"
    assert netlist.check(edited(tmp_path, built, line, "")) == [
        "bias RBIAS[1]: named in sizes.toml, not in the netlist"]


def test_a_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        netlist.check(tmp_path / "ldo.spice")
    assert netlist.main(["--netlist", str(tmp_path / "ldo.spice")]) == 1
    assert capsys.readouterr().out.startswith("SIZES FAIL")


@pytest.mark.parametrize("new", [
    "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=eight nf=80 m=1",
    "XMPASS VOUT VGATE sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 nf=80 m=1",
    "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 nf=80 m=1",
    "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 nf=80 m=2",
    "XMPASS VOUT VGATE VIN VIN pfet_g5v0d10v5 L=0.5 W=800 nf=80 m=1",
    "MPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 nf=80 m=1",
], ids=["number", "terminals", "width", "multiplier", "model", "element"])
def test_a_garbled_line_fails(built, tmp_path, capsys, new):
    old = "XMPASS VOUT VGATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=800 nf=80 m=1"
    path = edited(tmp_path, built, old, new)
    differences = netlist.check(path)
    assert any(line.startswith("line ") and "cannot parse" in line and "MPASS" in line for line in differences)
    assert netlist.main(["--netlist", str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("SIZES FAIL")


def test_sizes_without_a_device_table_fail(built, tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[pass]\npass_w = 800.0\n')
    with pytest.raises(netlist.SizesError, match="no \\[\\[device\\]\\] table"):
        netlist.check(edited(tmp_path, built, ".subckt ldo ", ".subckt ldo "), sizes)


@pytest.mark.parametrize("entry, message", [
    ('cell = "hold"\nname = "MX"\nmodel = "nfet_g5v0d10v5"\nw = 1.0\nl = 1.0\nnf = 1.0\n', "whole number"),
    ('cell = "hold"\nname = "MX"\nmodel = "nfet_g5v0d10v5"\nw = 0.0\nl = 1.0\nnf = 1\n', "positive"),
    ('cell = "hold"\nname = "CX[2:0]"\nmodel = "cap_mim_m3_1"\nw = 30.0\nl = 30.0\nunits = 2\n', "holds 3"),
    ('cell = "hold"\nname = "MX"\nmodel = "inductor"\n', "not a MOS"),
    ('name = "MX"\nmodel = "nfet_g5v0d10v5"\nw = 1.0\nl = 1.0\nnf = 1\n', "lacks its cell"),
])
def test_a_garbled_device_entry_fails(tmp_path, entry, message):
    with pytest.raises(netlist.SizesError, match=message):
        netlist.expected(netlist.tomllib.loads("[[device]]\n" + entry))
