"""The reader of doc/runs/rails_nodes.py, on printed operating points."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "runs" / "rails_nodes.py"
spec = importlib.util.spec_from_file_location("rails_nodes", SCRIPT)
rails_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rails_nodes)


def printed(sane, **nodes):
    return f"{rails_nodes.MARK}{sane}\n" + "".join(f"{name} = {value}\n" for name, value in nodes.items())


def test_each_rails_call_gets_the_print_and_the_alias_does_not(tmp_path):
    deck = tmp_path / "ldo_dc.spice"
    deck.write_text("alias rails let sane = 1\nop\nrails\nif sane = 0\n  op\n  rails\nend\n")
    rails_nodes.instrument(deck)
    lines = deck.read_text().splitlines()
    assert lines.count(f"print all >> {rails_nodes.NODES}") == 2
    assert lines[3] == f'echo "{rails_nodes.MARK}$&sane" >> {rails_nodes.NODES}'
    assert lines[0] == "alias rails let sane = 1"


@pytest.mark.parametrize("volts, outside", [(3.79, False), (3.81, True), (-0.49, False), (-0.51, True)])
def test_an_inner_node_just_past_the_rails_is_found(tmp_path, volts, outside):
    path = tmp_path / rails_nodes.NODES
    path.write_text(printed(1, vin=3.3, vout=2.5, **{"x1.xbandgap.ta": volts, "vin#branch": -5.0}))
    [(sane, found)] = rails_nodes.checks(path)
    assert sane
    assert (found == {"x1.xbandgap.ta": volts}) == outside


def test_failed_and_passed_checks_are_told_apart(tmp_path):
    path = tmp_path / rails_nodes.NODES
    path.write_text(printed(0, vin=3.3, **{"x1.vfb": 2252.0}) + printed(1, vin=3.3, **{"x1.vfb": 1.2}))
    assert rails_nodes.checks(path) == [(False, {"x1.vfb": 2252.0}), (True, {})]


def test_a_check_without_the_input_fails(tmp_path):
    path = tmp_path / rails_nodes.NODES
    path.write_text(printed(1, vout=2.5))
    with pytest.raises(ValueError, match="input"):
        rails_nodes.checks(path)
