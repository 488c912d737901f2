"""The LDO benches of signoff/ldo.toml as netlisted, read as text."""

import re
import tomllib
from pathlib import Path

import pytest

from standin import bench_body

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ldo.toml"
NODESET = ROOT / "benches" / "ldo_nodeset.spice"

# the nets that the top cell labels besides its ports; VIN is the upper rail of the check
CHECKED_NETS = ("vfb", "vgate", "vref", "vpre")
ANALYSES = ("ac", "dc", "noise", "tran")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
_PROBE = re.compile(r"\bv\(([^()]+)\)", re.I)


def ldo_benches(config=CONFIG):
    """Bench name and deck name of every [[bench]] of signoff/ldo.toml."""
    benches = tomllib.loads(Path(config).read_text())["bench"]
    return [(bench["name"], Path(bench["deck"]).stem) for bench in benches]


BENCHES = ldo_benches()


def number(text):
    found = _NUMBER.fullmatch(text.strip())
    if found is None:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def control(lines):
    """The lines between .control and .endc, stripped."""
    words = [line.strip() for line in lines]
    if ".control" not in words or ".endc" not in words:
        raise ValueError("the deck has no .control section")
    return words[words.index(".control") + 1:words.index(".endc")]


def instance(lines):
    """The name of the LDO's instance in the bench, in lower case."""
    found = [line.split()[0].lower() for line in lines
             if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "ldo"]
    if len(found) != 1:
        raise ValueError(f"expected one instance of ldo, found {len(found)}")
    return found[0]


def netlist_load(lines):
    """The load source's value at the operating point: its dc value, or a pwl's first value."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "iload":
            value = " ".join(words[3:])
            wave = re.match(r"pwl\s*\(\s*\S+\s+([^\s)]+)", value, re.I)
            return number(wave.group(1) if wave else re.sub(r"^dc\s+", "", value, flags=re.I))
    raise ValueError("the bench has no Iload")


def default_nodeset_load(nodeset=NODESET):
    found = re.search(r"^\.param .*\bnodeset_load=(\S+)", Path(nodeset).read_text(), re.M)
    if found is None:
        raise ValueError(f"{nodeset} sets no nodeset_load")
    return number(found.group(1))


def load_order_faults(lines, default_load=0.0):
    """Places where an analysis runs at another load than the operating point that the rails
    check guarded, or where the nodeset was picked for another load than the op's.

    reset drops every alter, so the load returns to the netlist's value; alterparam holds
    across it. A load altered after an op and before the next reset changes the analysis
    after it, not the op.
    """
    start = netlist_load(lines)
    load, checked, nodeset_load, faults = start, None, default_load, []
    for position, line in enumerate(control(lines), start=1):
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == "reset":
            load, checked = start, None
        elif command == "alterparam" and words[1].lower() == "nodeset_load":
            nodeset_load = number(line.split("=", 1)[1])
        elif command == "alter" and words[1].lower() == "iload":
            if checked is not None:
                faults.append(f"line {position}: '{line}' after an op and before the next reset")
            load = number(line.split("=", 1)[1])
        elif command == "op":
            if abs(nodeset_load - load) > 1e-12:
                faults.append(f"line {position}: op at {load:g} A from the nodeset for {nodeset_load:g} A")
            checked = load
        elif command in ANALYSES and checked is not None and abs(load - checked) > 1e-12:
            faults.append(f"line {position}: '{line}' at {load:g} A after the op at {checked:g} A")
    return faults


def rails_alias(lines):
    aliases = [line for line in control(lines) if line.startswith("alias rails ")]
    if len(aliases) != 1:
        raise ValueError(f"expected one rails alias, found {len(aliases)}")
    return aliases[0]


def rails_reads(lines):
    """Every net that the rails alias reads, bounds included."""
    return sorted({name.lower() for name in _PROBE.findall(rails_alias(lines))})


def rails_bounds(lines):
    """The nets that the rails alias holds between bounds, with the bounds of each."""
    bounds = {}
    for name, bound in re.findall(r"\(v\(([^()]+)\) (gt \S+|lt v\(vin\) \+ \S+|lt \S+)\)", rails_alias(lines), re.I):
        bounds.setdefault(name.lower(), set()).add(bound.lower())
    return bounds


def inner_nets(names):
    """The names that reach below the LDO's top level (two or more levels of hierarchy)."""
    return sorted(name for name in names if name.count(".") > 1)


def device_probes(lines):
    return [line.strip() for line in lines if "@" in line]


def unchecked_ops(lines):
    """Ops that no rails call follows (option lines may stand between them)."""
    steps = control(lines)
    unchecked = []
    for position, line in enumerate(steps, start=1):
        if line != "op":
            continue
        after = [step for step in steps[position:] if not step.startswith("option ")]
        if not after or after[0] != "rails":
            unchecked.append(position)
    return unchecked


def test_every_ldo_bench_of_the_configuration_is_read():
    assert {deck for _, deck in BENCHES} == {
        "ldo_dc", "ldo_dropout", "ldo_line", "ldo_iq", "ldo_reference", "ldo_loop", "ldo_load_step",
        "ldo_startup", "ldo_stress", "ldo_psrr", "ldo_noise"}


@pytest.mark.parametrize("bench, deck", BENCHES)
def test_the_load_is_set_before_the_operating_point(bench, deck):
    lines = bench_body(deck)
    assert load_order_faults(lines, default_nodeset_load()) == []


@pytest.mark.parametrize("bench, deck", BENCHES)
def test_no_device_is_read_by_name(bench, deck):
    assert device_probes(bench_body(deck)) == []


@pytest.mark.parametrize("bench, deck", BENCHES)
def test_the_rails_check_reads_only_top_level_nets_and_all_of_them(bench, deck):
    lines = bench_body(deck)
    if not any(line == "op" for line in control(lines)):
        assert not any(line.startswith("alias rails") for line in control(lines))
        return
    name = instance(lines)
    assert inner_nets(rails_reads(lines)) == []
    bounds = rails_bounds(lines)
    wanted = ["vout"] + [f"{name}.{net}" for net in CHECKED_NETS]
    assert sorted(bounds) == sorted(wanted)
    for net in wanted:
        assert bounds[net] == {"gt -0.5", "lt v(vin) + 0.5"}, net
    assert unchecked_ops(lines) == []
    assert 'echo "Error: the operating point has a node outside the rails"' in control(lines)


# the readers on decks of the old form, which must fail

OLD_RAILS = ("alias rails let sane = (v(vout) gt -0.5) and (v(vout) lt v(vin) + 0.5) and (v(x1.vfb) gt -0.5) "
             "and (v(x1.vfb) lt v(vin) + 0.5) and (v(x1.xbandgap.ta) gt -0.5) and (v(x1.xbandgap.ta) lt v(vin) + 0.5)")


def old_loop(alter_first):
    """Two loads of the loop bench, in the old order or in the new."""
    lines = ["Iload VOUT GND 0.1m", ".control", OLD_RAILS]
    for load in ("0.1m", "1m"):
        altered = [f"alter iload dc = {load}"]
        lines += [f"alterparam nodeset_load = {load}", "reset"] + (altered if alter_first else []) + [
            "op", "rails"] + ([] if alter_first else altered) + ["ac dec 40 0.1 1g"]
    return lines + [".endc"]


def test_the_old_loop_order_fails():
    faults = load_order_faults(old_loop(alter_first=False))
    assert any("op at 0.0001 A from the nodeset for 0.001 A" in fault for fault in faults)
    assert any("after an op and before the next reset" in fault for fault in faults)
    assert any("'ac dec 40 0.1 1g' at 0.001 A after the op at 0.0001 A" in fault for fault in faults)
    assert load_order_faults(old_loop(alter_first=True)) == []


def test_an_alter_after_the_op_fails_even_at_the_same_load():
    lines = ["Iload VOUT GND 1m", ".control", "alterparam nodeset_load = 1m", "reset", "op", "rails",
             "alter iload dc = 1m", "noise v(vout) vin dec 20 10 100k", ".endc"]
    assert len(load_order_faults(lines)) == 1


def test_a_transient_reads_the_pwl_value_at_its_start():
    assert netlist_load(["Iload VOUT GND pwl(0 0.1m 20u 0.1m 21u 10m)"]) == pytest.approx(1e-4)
    assert netlist_load(["Iload VOUT GND 0"]) == 0


def test_an_inner_net_in_the_rails_check_is_found():
    lines = old_loop(alter_first=True)
    assert inner_nets(rails_reads(lines)) == ["x1.xbandgap.ta"]
    assert rails_bounds(lines)["x1.xbandgap.ta"] == {"gt -0.5", "lt v(vin) + 0.5"}
    assert sorted(rails_bounds(lines)) == ["vout", "x1.vfb", "x1.xbandgap.ta"]


def test_a_device_probe_is_found():
    lines = [".control", "let branch = @m.x1.xbandgap.xminject.msky130_fd_pr__pfet_g5v0d10v5[id]", ".endc"]
    assert len(device_probes(lines)) == 1


def test_an_op_without_its_rails_call_is_found():
    lines = [".control", "op", "option nodedamping=0", "rails", "if sane = 0", "op", "end", ".endc"]
    assert unchecked_ops(lines) == [5]


def test_numbers_with_prefixes():
    assert number("10m") == pytest.approx(0.01)
    assert number("2.2meg") == pytest.approx(2.2e6)
    assert number("0") == 0
    for garbled in ("m10", "10x", "1.2.3", ""):
        with pytest.raises(ValueError):
            number(garbled)


def test_a_looser_bound_is_read_as_another_bound():
    lines = [".control", "alias rails let sane = (v(vout) gt -0.6) and (v(vout) lt v(vin) + 0.5) "
             "and (v(x1.vref) gt -0.5) and (v(x1.vref) lt v(vin) + 0.51)", ".endc"]
    bounds = rails_bounds(lines)
    assert bounds["vout"] == {"gt -0.6", "lt v(vin) + 0.5"}
    assert bounds["x1.vref"] == {"gt -0.5", "lt v(vin) + 0.51"}


@pytest.mark.parametrize("reader, lines, message", [
    (load_order_faults, ["Iload VOUT GND 0", "op"], "no .control"),
    (load_order_faults, [".control", "reset", "op", ".endc"], "no Iload"),
    (load_order_faults, ["Iload VOUT GND 1x", ".control", "op", ".endc"], "not a number"),
    (load_order_faults, ["Iload VOUT GND 1m", ".control", "alter iload dc = m", ".endc"], "not a number"),
    (instance, ["x1 VIN GND VOUT VOUT ldo", "x2 VIN GND VOUT VOUT ldo"], "found 2"),
    (instance, ["x1 VIN GND VOUT VOUT other"], "found 0"),
    (rails_alias, [".control", "alias rails let sane = 1", "alias rails let sane = 0", ".endc"], "found 2"),
])
def test_a_garbled_deck_is_refused(reader, lines, message):
    with pytest.raises(ValueError, match=message):
        reader(lines)
