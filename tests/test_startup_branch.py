"""The schematic run of the start-up branch current (python3 -m ustile.startup_branch)."""

import pytest

from ustile import startup_branch
from ustile.sizing import spice

TRANSIENT = """* a transient bench
x1 VIN GND VOUT VOUT ldo
.control
save v(vout) v(vin)
tran 0.5u 1.1m
let vout_end = v(vout)[last]
echo "vout = $&vout_end"
alter iload dc = 10m
tran 0.5u 1.1m
let vout_end = v(vout)[last]
echo "vout = $&vout_end"
.endc
"""

OPERATING = """* an operating point bench
x1 VIN GND VOUT VOUT ldo
.control
op
let vout = v(vout)
echo "vout = $&vout"
echo "vref_v = 1.2"
.endc
"""


def test_a_transient_saves_the_probe_and_reads_it_at_each_end():
    text = startup_branch.probed(TRANSIENT)
    assert f"save v(vout) v(vin) {startup_branch.INJECTOR}\n" in text
    reading = f"let startup_branch_na = 1e9 * {startup_branch.INJECTOR}[last]"
    assert text.count(reading) == 2
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line == reading:
            assert lines[number - 1] == 'echo "vout = $&vout_end"'
            assert lines[number + 1] == 'echo "startup_branch_na = $&startup_branch_na"'


def test_an_operating_point_reads_the_probe_after_vout():
    text = startup_branch.probed(OPERATING)
    assert "save" not in text
    assert (f'echo "vout = $&vout"\nlet startup_branch_na = 1e9 * {startup_branch.INJECTOR}\n'
            'echo "startup_branch_na = $&startup_branch_na"\necho "vref_v = 1.2"') in text


@pytest.mark.parametrize("broken, message", [
    (TRANSIENT.replace("save v(vout) v(vin)\n", ""), "one save line"),
    (OPERATING.replace('echo "vout = $&vout"\n', ""), "vout"),
    (OPERATING.replace("x1 VIN GND VOUT VOUT ldo", "x2 VIN GND VOUT VOUT ldo"), "instance x1"),
])
def test_a_deck_that_the_probe_cannot_enter_is_refused(broken, message):
    with pytest.raises(startup_branch.BranchError, match=message):
        startup_branch.probed(broken)


def test_the_conditions_are_those_of_the_rows_and_the_samples():
    found = startup_branch.conditions(samples=30)
    startup = [c for c in found if c.bench == "ldo_startup"]
    dc = [c for c in found if c.bench == "ldo_dc" and c.seed is None]
    assert len(startup) == 18 and len(dc) == 19
    assert {(c.corner, c.temp, c.vdd) for c in startup} == {
        (corner, temp, vdd) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125) for vdd in (2.8, 5.5)}
    assert ("tt", 27, 3.3) in {(c.corner, c.temp, c.vdd) for c in dc}
    assert sorted(c.seed for c in found if c.seed is not None) == list(range(1, 31))
    assert len({c.name for c in found}) == len(found)


def test_the_deck_runs_the_schematic_netlist_as_signoff_does():
    condition = startup_branch.Condition("ldo_startup", "ss", 125, 5.5)
    text = startup_branch.deck(condition)
    assert ".lib " not in text
    assert text.count(".subckt ldo ") == 1
    injector = [line for line in text.splitlines() if line.startswith("XMINJECT ")]
    assert injector == ["XMINJECT VREF SU VPRE VPRE sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 m=1"]
    assert ".param vdd=5.5" in text and ".param vdd=3.3" not in text
    assert ".temp 125" in text and "parameters_fet_ss.spice" in text
    assert ".param nodeset_temp=27 nodeset_load=0" in text


def test_a_run_that_prints_too_few_figures_is_refused():
    condition = startup_branch.Condition("ldo_dc", "tt", 27, 3.3)
    with pytest.raises(startup_branch.BranchError, match="printed 2 vout and 1"):
        startup_branch.readings(condition, "vout = 2.5\nstartup_branch_na = 1e-7\nvout = 2.5\n")


@pytest.mark.parametrize("value", ["nan", "2.5.1", "-"])
def test_a_garbled_figure_is_refused(value):
    condition = startup_branch.Condition("ldo_startup", "tt", 27, 3.3)
    output = f"vout = 2.5\nstartup_branch_na = {value}\nvout = 2.5\nstartup_branch_na = 1e-7\n"
    with pytest.raises(startup_branch.BranchError, match="startup_branch_na"):
        startup_branch.readings(condition, output)


def reading(bench, branch_na, temp=27, seed=None, load_a=0.0):
    condition = startup_branch.Condition(bench, "tt", temp, 3.3, seed)
    return startup_branch.Reading(condition, load_a, 2.5, branch_na)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_largest_and_least_of_each_kind(order):
    found = [reading("ldo_startup", 2e-4, temp=125), reading("ldo_startup", 3e-4, temp=-40, load_a=10e-3),
             reading("ldo_dc", 1e-7), reading("ldo_dc", 5e-7, temp=125),
             reading("ldo_dc", 1.4e-7, seed=3), reading("ldo_dc", 1.1e-7, seed=7)][::order]
    lines = startup_branch.summary(found)
    assert len(lines) == 3
    assert lines[0].endswith("0.0002 to 0.0003 nA, largest at tt, -40 C, 3.3 V, 10 mA")
    assert lines[1].endswith("1e-07 to 5e-07 nA, largest at tt, 125 C, 3.3 V, no load")
    assert lines[2].endswith("1.1e-07 to 1.4e-07 nA, largest at tt, 27 C, 3.3 V, no load, sample 3")


def test_the_final_operating_point_at_tt(tmp_path):
    condition = startup_branch.Condition("ldo_dc", "tt", 27, 3.3)
    readings = startup_branch.run(condition, tmp_path)
    assert [reading.load_a for reading in readings] == [0.0, 10e-3]
    for reading in readings:
        assert 2.49 < reading.vout_v < 2.51
        # below a millionth of the core's branch current, as doc/ldo.rst gives it
        assert 0 < reading.branch_na < 1e-6 * startup_branch.core_branch_na()


def test_a_failed_run_is_reported_not_raised(tmp_path, monkeypatch):
    def broken(condition, work):
        raise spice.SimulationError("ngspice reported: Error: RHS invalid")
    monkeypatch.setattr(startup_branch, "run", broken)
    condition = startup_branch.Condition("ldo_dc", "tt", 27, 3.3)
    [result] = startup_branch.run_all([condition], tmp_path, 1)
    assert isinstance(result, spice.SimulationError)
