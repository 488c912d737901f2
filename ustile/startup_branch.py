"""The start-up branch current (MINJECT's drain current) on the LDO's schematic.

It can only be read through a device probe, and extraction renames the devices, so the benches of
signoff/ldo.toml leave it out. This run adds the probe to the netlisted startup and dc benches and
makes each run as signoff makes its schematic runs, at every corner and condition of the startup
and vout rows and over mismatch samples at the nominal point.
"""

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ustile.loops import probe
from ustile.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build" / "bench"
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
NODESET = ROOT / "benches" / "ldo_nodeset.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
SIZES = ROOT / "cells" / "ldo" / "sizes.toml"

INSTANCE = "x1"
INJECTOR = f"@m.{INSTANCE}.xbandgap.xminject.msky130_fd_pr__pfet_g5v0d10v5[id]"
FIGURE = "startup_branch_na"
# the bench, the row whose conditions it takes, and the loads of its readings in order
BENCH_ROWS = {"ldo_startup": "startup", "ldo_dc": "vout"}
LOADS_A = (0.0, 10e-3)
NOMINAL = ("tt", 27, 3.3)
SAMPLES = 30

# signoff voids a run on any ngspice error; a probe of a missing device prints one
_ERROR = re.compile(r"\berror\b|no such vector|\binvalid\b", re.I)
_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
_VOUT_ECHO = re.compile(r'^echo "vout = \$&(\w+)"\s*$', re.M)


class BranchError(spice.SimulationError):
    pass


@dataclass(frozen=True)
class Condition:
    bench: str
    corner: str
    temp: int
    vdd: float
    seed: int | None = None

    @property
    def name(self):
        seed = "" if self.seed is None else f"_seed{self.seed}"
        return f"{self.bench}_{self.corner}_{self.temp}_{self.vdd:g}v{seed}"


@dataclass(frozen=True)
class Reading:
    condition: Condition
    load_a: float
    vout_v: float
    branch_na: float


def bench_body(bench, folder=BENCHES):
    """The netlisted bench without its model library, its subckts and .end."""
    path = Path(folder) / f"{bench}.spice"
    if not path.is_file():
        raise BranchError(f"{path} is missing; make benches writes it")
    kept, inside = [], False
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and word not in (".lib", ".end"):
            kept.append(line)
        if word == ".ends":
            inside = False
    return "\n".join(kept) + "\n"


def probed(text):
    """The deck with MINJECT's drain current printed as startup_branch_na after each reading of
    VOUT: at that time point of a transient (the probe is added to its save line), or at the
    operating point."""
    if not re.search(rf"^{INSTANCE}\s.*\sldo\s*$", text, re.M | re.I):
        raise BranchError(f"the deck has no ldo instance {INSTANCE}")
    readings = list(_VOUT_ECHO.finditer(text))
    if not readings:
        raise BranchError('the deck prints no "vout = ..." line')
    transient = re.search(r"^tran\s", text, re.M) is not None
    if transient:
        saves = re.findall(r"^save\s.*$", text, re.M)
        if len(saves) != 1:
            raise BranchError(f"a transient deck needs one save line for the probe, found {len(saves)}")
        text = text.replace(saves[0], f"{saves[0]} {INJECTOR}", 1)
        readings = list(_VOUT_ECHO.finditer(text))
    value = f"{INJECTOR}[last]" if transient else INJECTOR
    lines = [f"let {FIGURE} = 1e9 * {value}", f'echo "{FIGURE} = $&{FIGURE}"']
    for found in reversed(readings):
        text = text[:found.end()] + "\n" + "\n".join(lines) + text[found.end():]
    return text


def deck(condition, benches=BENCHES, netlist=NETLIST, nodeset=NODESET):
    """A run as signoff makes it on the schematic: models, temperature, input, nodeset, the
    schematic's netlist and the bench, with the probe added."""
    if not Path(netlist).is_file():
        raise BranchError(f"{netlist} is missing; make build/netlist/ldo.spice writes it")
    body = bench_body(condition.bench, benches)
    if ".param vdd=3.3" not in body:
        raise BranchError(f"{condition.bench} sets no default vdd to replace")
    body = body.replace(".param vdd=3.3", f".param vdd={condition.vdd:g}")
    return "\n".join([f"* {condition.name}", spice.header(condition.corner, condition.seed),
                      f".temp {condition.temp}", Path(nodeset).read_text(), Path(netlist).read_text(),
                      probed(body), ".end", ""])


def row_conditions(bench, limits=LIMITS):
    """Every corner and condition of the bench's row, as signoff runs it on the schematic."""
    table = tomllib.loads(Path(limits).read_text())
    rows = [row for row in table["spec"] if row["name"] == BENCH_ROWS[bench]]
    if len(rows) != 1:
        raise BranchError(f"{limits} has {len(rows)} rows named {BENCH_ROWS[bench]}")
    at = rows[0].get("at", {})
    conditions = []
    for corner in table["corner"]:
        for vdd in at.get("vdd", [corner["vdd"]]):
            for temp in at.get("temp", [corner["temp"]]):
                conditions.append(Condition(bench, corner["name"], temp, vdd))
    return conditions


def conditions(samples=SAMPLES, limits=LIMITS):
    corner, temp, vdd = NOMINAL
    nominal = [Condition("ldo_dc", corner, temp, vdd)]
    nominal += [Condition("ldo_dc", corner, temp, vdd, seed) for seed in range(1, samples + 1)]
    return row_conditions("ldo_startup", limits) + row_conditions("ldo_dc", limits) + nominal


def readings(condition, output):
    """VOUT and the branch current of each load, in the order printed."""
    printed = {}
    for name, value in _PRINTED.findall(output):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if name in ("vout", FIGURE) and not math.isfinite(number):
            raise BranchError(f"{condition.name} printed {name} = {value}")
        printed.setdefault(name, []).append(number)
    vouts, branches = printed.get("vout", []), printed.get(FIGURE, [])
    if len(vouts) != len(LOADS_A) or len(branches) != len(LOADS_A):
        raise BranchError(f"{condition.name} printed {len(vouts)} vout and {len(branches)} {FIGURE} lines, "
                          f"not {len(LOADS_A)} each")
    return [Reading(condition, load, vout, branch) for load, vout, branch in zip(LOADS_A, vouts, branches)]


def errors(output):
    return [line for line in output.splitlines() if _ERROR.search(line)]


def run(condition, work):
    folder = Path(work) / condition.name
    output = spice.run(deck(condition), folder, startup=probe.STARTUP, judge=errors)
    return readings(condition, output)


def run_all(items, work, jobs):
    """Every condition's readings; a run that fails is returned as its error."""
    def one(condition):
        try:
            return run(condition, work)
        except spice.SimulationError as error:
            return error
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, items))


def core_branch_na(sizes=SIZES):
    return tomllib.loads(Path(sizes).read_text())["bandgap"]["branch_current_a"] * 1e9


def summary(found):
    """The largest current of each kind of reading, with where it was read."""
    samples = [r for r in found if r.condition.seed is not None]
    groups = {
        "1.1 ms after the ramp (startup)": [r for r in found if r.condition.bench == "ldo_startup"],
        "final operating point (dc)": [r for r in found if r.condition.bench == "ldo_dc" and r.condition.seed is None],
        f"final operating point over {len({r.condition.seed for r in samples})} samples (dc)": samples,
    }
    lines = []
    for title, group in groups.items():
        if not group:
            continue
        worst = max(group, key=lambda r: r.branch_na)
        least = min(group, key=lambda r: r.branch_na)
        lines.append(f"{title}: {least.branch_na:.3g} to {worst.branch_na:.3g} nA, largest at "
                     f"{describe(worst)}")
    return lines


def describe(reading):
    condition = reading.condition
    seed = "" if condition.seed is None else f", sample {condition.seed}"
    load = "no load" if reading.load_a == 0 else f"{reading.load_a * 1e3:g} mA"
    return f"{condition.corner}, {condition.temp} C, {condition.vdd:g} V, {load}{seed}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ustile.startup_branch", description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "startup_branch", help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=spice.workers(), help="parallel runs, one thread each")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of dc at the nominal point")
    arguments = parser.parse_args(argv)

    items = conditions(arguments.samples)
    start = time.monotonic()
    results = run_all(items, arguments.work, max(1, arguments.jobs))
    wall = time.monotonic() - start

    found, status = [], 0
    print(f"{'bench':<12} {'corner':<6} {'temp':>5} {'vin':>5} {'sample':>6} {'load':>6} {'vout (V)':>10} "
          f"{FIGURE + ' (nA)':>24}")
    for condition, result in zip(items, results):
        if isinstance(result, Exception):
            print(f"{condition.name}: {result}", file=sys.stderr)
            status = 1
            continue
        for reading in result:
            found.append(reading)
            print(f"{condition.bench:<12} {condition.corner:<6} {condition.temp:>5} {condition.vdd:>5g} "
                  f"{condition.seed or '':>6} {reading.load_a * 1e3:>4g}mA {reading.vout_v:>10.5f} "
                  f"{reading.branch_na:>24.4g}")
    print()
    for line in summary(found):
        print(line)
    print(f"core branch current (cells/ldo/sizes.toml): {core_branch_na():.4g} nA")
    print(f"{len(items) - sum(isinstance(r, Exception) for r in results)} of {len(items)} runs gave their figures "
          f"in {wall:.0f} s on {arguments.jobs} cores")
    return status


if __name__ == "__main__":
    sys.exit(main())
