"""Loop-probe decks of the LDO's local loops, built from the netlisted schematic."""

import re
from dataclasses import dataclass
from pathlib import Path

from ustile.sizing import budget, spice

from . import margin

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
INSTANCE = "x1"

# signoff's start-up file for sky130; ngspice's hsa mode changes the results
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# the kit's res_xhigh_po string can send the first Newton steps to a false state
NODESET = ".nodeset v(vout)=2.5 v(x1.vfb)=1.227 v(x1.vref)=1.227 v(x1.vrefs)=1.227"

LOAD_A = 0.0
LAYOUT_VPRE_F = 30e-12

AC_START_HZ = 0.1
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 40

# regulation window of the operating point
VREF_V = 1.22
VREF_TOLERANCE_V = 0.04
VOUT_V = 2.5
VOUT_TOLERANCE_V = 0.075

# ngspice warns of a singular matrix or a failed step while it climbs its ladder
# of gmin and source stepping; those lines count only when no step completes
_FATAL = re.compile(r"\berror\b|could not find a valid modelname|no such vector|simulation interrupted"
                    r"|no such file|timestep too small|is not a valid .* line|vector \S+ is not available"
                    r"|no such command|aborted|iteration limit", re.I)
_STEP_START = re.compile(r"starting .*stepping", re.I)
_STEP_DONE = re.compile(r"stepping completed", re.I)
_STEP_TROUBLE = re.compile(r"singular matrix|stepping failed|pivot .* not found", re.I)

VOLTAGE_FILE = "voltage.data"
CURRENT_FILE = "current.data"


@dataclass(frozen=True)
class Break:
    """Where a loop is cut: the moved terminals go to a new node, and the probe joins the two sides."""
    subckt: str
    moved: tuple
    old_node: str
    new_node: str
    driver: str
    loop_input: str
    figures: tuple


# the pre-regulator is cut between M2's source and its divider, so M2 keeps
# every load on VPRE and the divider alone hangs on the probe
PREREG = Break(subckt="prereg", moved=("XRT",), old_node="VPRE", new_node="VLOOP",
               driver="VPRE", loop_input="VLOOP",
               figures=(("vg_v", "v", "VG"), ("vs_v", "v", "VS"), ("vpre_loop_v", "v", "VLOOP"),
                        ("m1_gm", "m", "XM1", "gm"), ("m1_gds", "m", "XM1", "gds"),
                        ("m1_id", "m", "XM1", "id"), ("m1_cgg", "m", "XM1", "cgg"),
                        ("m2_gm", "m", "XM2", "gm"),
                        ("m2_gds", "m", "XM2", "gds"), ("m2_cgg", "m", "XM2", "cgg"),
                        ("rt_i", "r", "XRT"), ("cp_f", "c", "XCP")))

# the op amp is cut at its output, between the first stage's drains and
# everything that OA drives (MOUTPUT's gate and the Miller capacitors), so the
# main loop and the Miller path both pass the probe
BANDGAP = Break(subckt="bandgap", moved=("XMCASCODEB", "XMLOADB"), old_node="OA", new_node="OADRIVE",
                driver="OADRIVE", loop_input="OA",
                figures=(("ta_v", "v", "TA"), ("tb_v", "v", "TB"), ("qa_v", "v", "QA"),
                         ("rn_v", "v", "RN"), ("oa_v", "v", "OA"),
                         ("pair_a_gm", "m", "XMPAIRA", "gm"), ("pair_b_gm", "m", "XMPAIRB", "gm"),
                         ("load_a_gm", "m", "XMLOADA", "gm"), ("load_b_gds", "m", "XMLOADB", "gds"),
                         ("load_a_cgg", "m", "XMLOADA", "cgg"), ("load_b_cgg", "m", "XMLOADB", "cgg"),
                         ("sense_cgg", "m", "XMSENSE", "cgg"), ("cascode_b_gds", "m", "XMCASCODEB", "gds"),
                         ("output_gm", "m", "XMOUTPUT", "gm"), ("output_gds", "m", "XMOUTPUT", "gds"),
                         ("output_cgg", "m", "XMOUTPUT", "cgg"), ("inject_id", "m", "XMINJECT", "id"),
                         ("ra_i", "r", "XRA_0"), ("cm_f", "c", "XCM")))

LOOPS = {"prereg": PREREG, "bandgap": BANDGAP}

COMMON_FIGURES = ("vin_v", "vout_v", "vref_v", "vpre_v")


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int
    vin: float
    vpre_extra_f: float = 0.0

    @property
    def name(self):
        return f"{self.corner}_{self.temp}_{self.vin:g}v_{self.vpre_extra_f * 1e12:g}pf"


def read_netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing: run 'make build/netlist/ldo.spice' first")
    return path.read_text()


def _blocks(lines):
    """Line spans of every subckt, by name in lower case."""
    spans, name, start = {}, None, None
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start = words[1].lower(), k
        elif words and words[0].lower() == ".ends" and name is not None:
            spans[name] = (start, k)
            name = None
    return spans


def _plain_name(line):
    """Brackets leave an instance name that ngspice's @-vectors cannot address."""
    words = line.split(None, 1)
    if not words or not words[0][0].isalpha() or "[" not in words[0]:
        return line
    return words[0].replace("[", "_").replace("]", "") + " " + words[1]


def _device(words):
    """Index of the kit device name among an element line's words."""
    for k, word in enumerate(words):
        if word.lower().startswith("sky130_fd_pr__"):
            return k
    raise spice.SimulationError(f"no kit device on the line '{' '.join(words)}'")


def instance_of(lines, spans, subckt):
    """The ldo subckt's instance name of a block."""
    start, end = spans["ldo"]
    found = [line.split()[0] for line in lines[start + 1:end]
             if line.split() and line.split()[-1].lower() == subckt]
    if len(found) != 1:
        raise spice.SimulationError(f"the ldo subckt holds {len(found)} instances of {subckt}")
    return found[0].lower()


def broken(text, cut, vpre_extra_f=0.0):
    """A copy of the netlist with the loop cut and the probe placed.

    The probe's voltage source starts with 1 V of AC and its current source
    with none; the deck swaps them for the second run.
    """
    lines = [_plain_name(line) for line in text.splitlines()]
    if any(line.startswith("+") for line in lines):
        raise spice.SimulationError("the netlist has continuation lines, which the cut does not read")
    spans = _blocks(lines)
    for name in ("ldo", cut.subckt):
        if name not in spans:
            raise spice.SimulationError(f"the netlist has no subckt {name}")
    start, end = spans[cut.subckt]
    nodes = {word.upper() for line in lines[start:end] for word in line.split()[1:]}
    if cut.new_node in nodes:
        raise spice.SimulationError(f"{cut.subckt} already has a node {cut.new_node}")

    for element in cut.moved:
        rows = [k for k in range(start + 1, end) if lines[k].split() and lines[k].split()[0].upper() == element]
        if len(rows) != 1:
            raise spice.SimulationError(f"{cut.subckt} holds {len(rows)} elements {element}")
        words = lines[rows[0]].split()
        terminals = _device(words)
        places = [k for k in range(1, terminals) if words[k].upper() == cut.old_node]
        if len(places) != 1:
            raise spice.SimulationError(f"{element} has {len(places)} terminals on {cut.old_node}")
        words[places[0]] = cut.new_node
        lines[rows[0]] = " ".join(words)

    probe = [f"vprobe {cut.loop_input} {cut.driver} dc 0 ac 1",
             f"iprobe 0 {cut.loop_input} dc 0 ac 0"]
    lines[end:end] = probe
    if vpre_extra_f:
        start, end = _blocks(lines)["ldo"]
        lines[end:end] = [f"cbenchvpre VPRE GND {vpre_extra_f:g}"]
    return "\n".join(lines)


def node(lines, spans, subckt, instance, name):
    """The flattened name of a block's node; a port takes the ldo subckt's net."""
    start, end = spans[subckt]
    ports = [word.upper() for word in lines[start].split()[2:]]
    if name.upper() not in ports:
        return f"{INSTANCE}.{instance}.{name.lower()}"
    outer, _ = spans["ldo"]
    row = [line.split() for line in lines[outer + 1:spans["ldo"][1]]
           if line.split() and line.split()[0].lower() == instance]
    net = row[0][1 + ports.index(name.upper())]
    return f"{INSTANCE}.{net.lower()}"


def _vector(lines, spans, instance, cut, figure):
    """The ngspice vector of one printed figure."""
    name, kind, target = figure[:3]
    path = f"{INSTANCE}.{instance}"
    if kind == "v":
        return [f"let {name} = v({node(lines, spans, cut.subckt, instance, target)})"]
    start, end = spans[cut.subckt]
    rows = [line.split() for line in lines[start + 1:end] if line.split()]
    if kind == "m":
        found = [words for words in rows if words[0].upper() == target]
        if len(found) != 1:
            raise spice.SimulationError(f"{cut.subckt} holds {len(found)} devices {target}")
        model = found[0][_device(found[0])].lower()
        return [f"let {name} = @m.{path}.{target.lower()}.m{model}[{figure[3]}]"]
    if kind == "r":
        found = [words for words in rows if words[0].upper() == target]
        if len(found) != 1:
            raise spice.SimulationError(f"{cut.subckt} holds {len(found)} resistors {target}")
        # the kit's res_xhigh_po carries its current through the head resistor rend1
        return [f"let {name} = abs(@r.{path}.{target.lower()}.x0.rend1[i])"]
    found = [words[0].lower() for words in rows if re.fullmatch(rf"{target}(_\d+)?", words[0], re.I)]
    if not found:
        raise spice.SimulationError(f"{cut.subckt} holds no capacitor {target}")
    terms = " + ".join(f"@c.{path}.{unit}.c1[capacitance]" for unit in found)
    return [f"let {name} = {terms}"]


def deck(text, loop, condition):
    cut = LOOPS[loop]
    netlist = broken(text, cut, condition.vpre_extra_f)
    lines = netlist.splitlines()
    spans = _blocks(lines)
    instance = instance_of(lines, spans, cut.subckt)
    probe = f"{INSTANCE}.{instance}"
    measures = ["let vin_v = v(vin)", "let vout_v = v(vout)", f"let vref_v = v({INSTANCE}.vref)",
                f"let vpre_v = v({INSTANCE}.vpre)"]
    for figure in cut.figures:
        measures += _vector(lines, spans, instance, cut, figure)
    names = list(COMMON_FIGURES) + [figure[0] for figure in cut.figures]
    driver = f"v({node(lines, spans, cut.subckt, instance, cut.driver)})"
    loop_input = f"v({node(lines, spans, cut.subckt, instance, cut.loop_input)})"
    body = [f"* ldo local loop {loop} at {condition.corner}, {condition.temp} C, {condition.vin:g} V, "
            f"{condition.vpre_extra_f * 1e12:g} pF added on VPRE, no load",
            spice.header(condition.corner),
            netlist,
            f"vin vin 0 {condition.vin:g}",
            f"{INSTANCE} vin 0 vout vout ldo",
            f"cout vout esr {budget.COUT_F:g}",
            f"resr esr 0 {budget.ESR_OHM:g}",
            f"iload vout 0 {LOAD_A:g}",
            NODESET,
            ".option itl1=500",
            "* the first Newton steps from the nodeset alone can still reach the string's false state",
            ".option noopiter",
            f".temp {condition.temp}",
            ".control",
            "op"]
    body += measures
    body += [f"print {' '.join(names)}"]
    body += probe_runs(driver, loop_input, f"v.{probe}.vprobe", f"i.{probe}.iprobe")
    body += [".endc", ".end", ""]
    return "\n".join(body), names


def fatal_lines(output):
    """ngspice's lines that stop a run; trouble inside a stepping ladder that completes is not one."""
    bad, pending, stepping = [], [], False
    for line in output.splitlines():
        if _FATAL.search(line):
            bad.append(line)
        elif _STEP_START.search(line):
            stepping = True
        elif _STEP_DONE.search(line):
            stepping, pending = False, []
        elif _STEP_TROUBLE.search(line):
            (pending if stepping else bad).append(line)
    return bad + pending


def simulate(body, folder):
    """One deck in its own folder with signoff's start-up file and one thread."""
    folder = Path(folder)
    for name in (VOLTAGE_FILE, CURRENT_FILE):
        (folder / name).unlink(missing_ok=True)
    return spice.run(body, folder, startup=STARTUP, judge=fatal_lines)


def probe_runs(driver, loop_input, voltage_source, current_source):
    """The probe's two AC runs, each written to its own file; the voltage run comes first."""
    sweep = f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    return ["set wr_singlescale",
            "set wr_vecnames",
            sweep,
            f"let driver_re = real({driver})",
            f"let driver_im = imag({driver})",
            f"let input_re = real({loop_input})",
            f"let input_im = imag({loop_input})",
            f"wrdata {VOLTAGE_FILE} driver_re driver_im input_re input_im",
            f"alter {voltage_source} acmag=0",
            f"alter {current_source} acmag=1",
            sweep,
            f"let current_re = -real({voltage_source}#branch)",
            f"let current_im = -imag({voltage_source}#branch)",
            f"wrdata {CURRENT_FILE} current_re current_im"]


def check_regulation(figures):
    """Raise unless VREF and VOUT sit where regulation puts them."""
    vref, vout = figures["vref_v"], figures["vout_v"]
    if not abs(vref - VREF_V) <= VREF_TOLERANCE_V:
        raise spice.SimulationError(f"VREF at {vref:.6g} V is not near {VREF_V} V: the reference is not running")
    if not abs(vout - VOUT_V) <= VOUT_TOLERANCE_V:
        raise spice.SimulationError(f"VOUT at {vout:.6g} V is not near {VOUT_V} V: the LDO is not in regulation")


def loop_gain(folder, voltage_file=VOLTAGE_FILE, current_file=CURRENT_FILE):
    """Frequencies and loop gains from the two files of a probe run."""
    folder = Path(folder)
    voltage = spice.read_columns(folder / voltage_file)
    current = spice.read_columns(folder / current_file)
    for columns, names in ((voltage, ("frequency", "driver_re", "driver_im", "input_re", "input_im")),
                           (current, ("frequency", "current_re", "current_im"))):
        if sorted(columns) != sorted(names):
            raise spice.SimulationError(f"the probe files {voltage_file} and {current_file} hold "
                                        f"{sorted(columns)}, not {sorted(names)}")
    frequencies = voltage["frequency"]
    if current["frequency"] != frequencies:
        raise spice.SimulationError(f"the probe's two runs ({voltage_file}, {current_file}) were swept "
                                    "over different frequencies")
    gains = []
    for k in range(len(frequencies)):
        driver = complex(voltage["driver_re"][k], voltage["driver_im"][k])
        loop_input = complex(voltage["input_re"][k], voltage["input_im"][k])
        through = complex(current["current_re"][k], current["current_im"][k])
        gains.append(margin.tian(driver, loop_input, through))
    return frequencies, gains


@dataclass(frozen=True)
class Result:
    loop: str
    condition: Condition
    margin: margin.Margin
    figures: dict
    frequencies: tuple


def run(text, loop, condition, folder):
    """One probe run in its own folder."""
    folder = Path(folder)
    body, names = deck(text, loop, condition)
    output = simulate(body, folder)
    figures = spice.figures(output, names)
    check_regulation(figures)
    frequencies, gains = loop_gain(folder)
    return Result(loop, condition, margin.margins(frequencies, gains), figures, tuple(frequencies))


def conditions():
    return [Condition(corner, temp, vin, extra)
            for corner in spice.CORNERS for temp in spice.TEMPERATURES
            for vin in (2.8, 3.3, 5.5) for extra in (0.0, LAYOUT_VPRE_F)]
