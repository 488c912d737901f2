"""Writes benches/ldo_nodeset.spice, the LDO's node voltages at tt as a .nodeset.

The kit's res_xhigh_po body turns negative beyond about 180 V across a
segment, so a Newton step from a poor guess can throw a string's nodes there
and overflow the model. Every LDO bench therefore starts its operating points
from this file. Each node is written for the temperatures and loads of the
rows, picked by nodeset_temp and nodeset_load, which a bench sets with
alterparam before a reset. Nodes that move with the input are written
against {vdd}.
"""

import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ustile.loops import probe  # noqa: E402
from ustile.sizing import spice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
OUTPUT = ROOT / "benches" / "ldo_nodeset.spice"
TEMPS_C = (-40, 27, 125)
LOADS_A = (0.0, 1e-3, 10e-3)
INPUTS_V = (3.3, 5.5)
# the walk to another temperature takes steps of this size, each op from the last
TEMP_STEP_C = 20
GUESS = ".nodeset v(vout)=2.5 v(x1.vfb)=1.227 v(x1.vref)=1.227 v(x1.vrefs)=1.227"
# a node that moves by more than this share of the input step follows the input
FOLLOWS_INPUT = 0.5
_NODE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.M)


def wanted(name):
    return name == "vout" or (name.startswith("x1.") and "#" not in name and ".x0." not in name
                              and ".xc" not in name)


def regulated(found):
    return abs(found.get("x1.vref", 0) - 1.227) < 0.03 and abs(found.get("vout", 0) - 2.5) < 0.05


def deck(vin, temp, load, nodeset, options):
    return "\n".join([f"* ldo node voltages at {vin} V, {temp} C and {load} A", spice.header("tt"),
                      NETLIST.read_text(), f".temp {temp}", f".param vdd={vin}", "vin vin 0 {vdd}",
                      "x1 vin 0 vout vout ldo", "cout vout esr 1u", "resr esr 0 10m", f"iload vout 0 {load}",
                      nodeset, f".option itl1=500 {options}", ".control", "op", "print all", ".endc", ".end", ""])


def point(vin, temp, load, nodeset, folder, options="reltol=1e-6 vntol=1e-9 abstol=1e-15"):
    output = probe.simulate(deck(vin, temp, load, nodeset, options), folder)
    return {name: float(value) for name, value in _NODE.findall(output) if wanted(name)}


def follow_input(low, high, exact):
    """A nodeset at any input: a node that moves with the input keeps its drop from it."""
    step = INPUTS_V[1] - INPUTS_V[0]
    entries = []
    for name in sorted(low):
        if (high[name] - low[name]) / step > FOLLOWS_INPUT:
            entries.append(f"v({name})={{vdd-{INPUTS_V[0] - exact[name]:.6g}}}")
        else:
            entries.append(f"v({name})={exact[name]:.6g}")
    return ".nodeset " + " ".join(entries)


def walk(temp, low, high, folder):
    """Every node at no load, walked from 27 C in steps."""
    here = low
    steps = list(range(27, temp, TEMP_STEP_C if temp > 27 else -TEMP_STEP_C))[1:] + [temp]
    for number, step in enumerate(steps if temp != 27 else []):
        here = point(INPUTS_V[0], step, 0, follow_input(low, high, here), Path(folder) / f"step_{number}")
    if not regulated(here):
        raise SystemExit(f"the operating point at {temp} C is not in regulation")
    return here


def loaded(temp, load, starts, low, high, folder):
    """Every node at a load, from the first start that reaches regulation."""
    for number, start in enumerate(starts):
        try:
            found = point(INPUTS_V[0], temp, load, follow_input(low, high, start), Path(folder) / f"try_{number}")
        except spice.SimulationError:
            continue
        if regulated(found):
            return found
    raise SystemExit(f"no start reaches the operating point at {temp} C and {load} A")


def choice(parameter, edges, options):
    """Nested conditionals that pick one option by a parameter's range."""
    if len(options) == 1:
        return options[0]
    return f"({parameter} < {edges[0]:g} ? {options[0]} : {choice(parameter, edges[1:], options[1:])})"


def main(output=OUTPUT):
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run make build/netlist/ldo.spice")
    with tempfile.TemporaryDirectory() as scratch:
        low, high = (point(vin, 27, 0, GUESS, Path(scratch) / f"start_{vin}", "") for vin in INPUTS_V)
        if not (regulated(low) and regulated(high)):
            raise SystemExit("the operating point at 27 C is not in regulation")
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            futures = {temp: pool.submit(walk, temp, low, high, Path(scratch) / f"walk_{temp}") for temp in TEMPS_C}
            tables = {(temp, 0.0): future.result() for temp, future in futures.items()}
            futures = {(temp, load): pool.submit(loaded, temp, load, [tables[temp, 0.0], low], low, high,
                                                 Path(scratch) / f"load_{temp}_{load}")
                       for temp in TEMPS_C for load in LOADS_A if load > 0}
            tables.update({condition: future.result() for condition, future in futures.items()})
    step = INPUTS_V[1] - INPUTS_V[0]
    temp_edges = [(cold + hot) / 2 for cold, hot in zip(TEMPS_C, TEMPS_C[1:])]
    load_edges = [(light + heavy) / 2 for light, heavy in zip(LOADS_A, LOADS_A[1:])]
    entries = []
    for name in sorted(low):
        follows = (high[name] - low[name]) / step > FOLLOWS_INPUT
        by_temp = []
        for temp in TEMPS_C:
            values = [tables[temp, load][name] for load in LOADS_A]
            texts = [f"vdd-{INPUTS_V[0] - value:.5g}" if follows else f"{value:.5g}" for value in values]
            by_temp.append(choice("nodeset_load", load_edges, texts))
        entries.append(f"+ v({name})={{{choice('nodeset_temp', temp_edges, by_temp)}}}")
    output.write_text("* generated by python3 benches/ldo_nodeset.py from build/netlist/ldo.spice at tt\n"
                      ".param nodeset_temp=27 nodeset_load=0\n"
                      ".nodeset\n" + "\n".join(entries) + "\n")
    print(f"{output}: {len(entries)} nodes")


if __name__ == "__main__":
    main()
