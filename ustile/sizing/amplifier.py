"""Kit-level decks of the sized error amplifier, gate hold and pass device.

The tail, the pull-up bias and the clamp currents are ideal current-controlled
sources in place of the bias block's mirrors, copying VREF over the sized
res_xhigh_po bias resistor, which tracks the resistor corner as the LDO's bias does.
"""

import math
import re
from pathlib import Path

from . import bandgap, budget, spice

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR_DW_UM = 0.15

# loop break
BREAK_HENRY = 1e9
BREAK_FARAD = 1.0
AC_START_HZ = 0.01
AC_STOP_HZ = 1e8
AC_POINTS_PER_DECADE = 40

# load steps
EDGE_S = 1e-6
FIRST_STEP_S = 20e-6
HEAVY_FOR_S = 200e-6
RELEASE_TO_LAST_S = 200e-6
AFTER_LAST_S = 60e-6

# an operating point further off than this is not regulation
TAP_TOLERANCE_V = 0.01
OUTPUT_TOLERANCE = 0.01

AC_FIGURES = ("pm_deg", "crossover_hz", "vout_v", "vfb_v", "vgate_v")
STEP_FIGURES = ("undershoot_mv", "dip_first_mv", "dip_last_mv", "vout_settled_v", "vfb_settled_v",
                "vgate_light_v", "vgate_heavy_v", "vgate_held_v")


def _number(table, key, integer=False):
    if key not in table:
        raise ValueError(f"sizes lack {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} = {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise ValueError(f"{key} = {value!r} is not a whole number")
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{key} = {value!r} is not a positive number")
    return value


def _section(sizes, name):
    if name not in sizes or not isinstance(sizes[name], dict):
        raise ValueError(f"sizes lack the [{name}] table")
    return sizes[name]


def mos(name, drain, gate, source, body, table, prefix, kind):
    device = table.get(f"{prefix}_device")
    if device != kind:
        raise ValueError(f"{prefix}_device is {device!r}, not {kind}")
    w = _number(table, f"{prefix}_w")
    l = _number(table, f"{prefix}_l")
    nf = _number(table, f"{prefix}_nf", integer=True)
    return f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} l={l:g} w={w:g} nf={nf}"


# blocks

def pass_lines(sizes):
    return [mos("pass", "vout", "vgate", "vin", "vin", _section(sizes, "pass"), "pass", PFET)]


def bias_lines(sizes):
    """VREF over the bias resistor's series units; its current is read by vbiassense."""
    bias = _section(sizes, "bias")
    units = _number(bias, "resistor_units", integer=True)
    width, length = _number(bias, "resistor_w"), _number(bias, "resistor_l")
    nodes = ["biasr"] + [f"biasr{index}" for index in range(1, units)] + ["0"]
    return ["ebias biasref 0 vref 0 1",
            "vbiassense biasref biasr 0"] + [
        f"xbias{index} {nodes[index]} {nodes[index + 1]} 0 {bandgap.RESISTOR} w={width:g} l={length:g}"
        for index in range(units)]


def copy(name, source, sink, current, sizes):
    """A bias current that scales with the reference current through the bias resistor."""
    reference = _number(_section(sizes, "bias"), "reference_current_a")
    return f"f{name} {source} {sink} vbiassense {current / reference:.6g}"


def hold_lines(sizes):
    hold = _section(sizes, "hold")
    return [mos("replica", "h", "h", "vin", "vin", hold, "replica", PFET),
            mos("shift", "h2", "h2", "h", "h", hold, "shift", PFET),
            copy("hold", "h2", "0", _number(hold, "replica_current_a"), sizes),
            mos("clamp", "0", "h2", "vgate", "vgate", hold, "clamp", PFET)]


def amplifier_lines(sizes, feedback="vfb", cc_scale=1.0):
    """First stage, driver and Rz-Cc; cc_scale scales every Cc unit's area."""
    amp = _section(sizes, "error_amp")
    if not (isinstance(cc_scale, (int, float)) and math.isfinite(cc_scale) and cc_scale > 0):
        raise ValueError(f"cc_scale {cc_scale!r} is not a positive number")
    lines = [f"vref vref 0 {vref(sizes):.6g}"] + bias_lines(sizes) + [
             copy("tail", "vin", "tail", _number(amp, "tail_current_a"), sizes),
             mos("m1a", "mirror", "vref", "tail", "tail", amp, "pair", PFET),
             mos("m1b", "n1", feedback, "tail", "tail", amp, "pair", PFET),
             mos("m3a", "mirror", "mirror", "0", "0", amp, "load", NFET),
             mos("m3b", "n1", "mirror", "0", "0", amp, "load", NFET)]

    # driver and its pull-up
    lines += [mos("driver", "vgate", "n1", "0", "0", amp, "driver", NFET),
              mos("pullup", "vgate", "pbias", "vin", "vin", amp, "pull_up", PFET),
              mos("pullbias", "pbias", "pbias", "vin", "vin", amp, "pull_up", PFET),
              copy("pullbias", "pbias", "0", _number(amp, "pull_up_current_a"), sizes)]

    # first-stage clamp: a follower from vin holds n1 at a driver replica's gate voltage
    clamp_current = _number(amp, "n1_clamp_current_a")
    lines += [copy("clampbias", "vin", "nk", clamp_current, sizes),
              mos("clampref", "nk", "nk", "nr", "0", amp, "n1_clamp", NFET),
              mos("clampreplica", "nr", "nr", "0", "0", amp, "n1_replica", NFET),
              mos("clamp1", "vin", "nk", "n1", "0", amp, "n1_clamp", NFET)]

    # compensation
    lines.append(f"xrz vgate nz 0 {bandgap.RESISTOR} w={_number(amp, 'rz_w'):g} l={_number(amp, 'rz_l'):g}")
    side = math.sqrt(cc_scale) * (_number(amp, "cc_unit_side") + CAPACITOR_DW_UM) - CAPACITOR_DW_UM
    if side <= 0:
        raise ValueError(f"cc_scale {cc_scale:g} leaves no capacitor")
    for unit in range(_number(amp, "cc_units", integer=True)):
        lines.append(f"xcc{unit} nz n1 {CAPACITOR} w={side:.6g} l={side:.6g}")
    return lines


def vref(sizes):
    return _number(_section(sizes, "bandgap"), "vref_v")


def string_ratio(sizes):
    string = _section(sizes, "feedback")
    total = _number(string, "segments", integer=True)
    bottom = _number(string, "bottom_segments", integer=True)
    if bottom >= total:
        raise ValueError(f"the tap after {bottom} of {total} segments is not inside the string")
    return bottom, total


def string_lines(sizes, tap="vfb", ideal=False):
    """The feedback string; ideal puts plain resistors of the nominal value in place of the kit's."""
    string = _section(sizes, "feedback")
    bottom, total = string_ratio(sizes)
    w, l = _number(string, "segment_w"), _number(string, "segment_l")
    nodes = ["0"] + [f"s{k}" for k in range(1, total)] + ["vout"]
    nodes[bottom] = tap
    if ideal:
        ohms = bandgap.resistance(w, l)
        return [f"rstring{k} {nodes[k + 1]} {nodes[k]} {ohms:.6g}" for k in range(total)]
    return [f"xstring{k} {nodes[k + 1]} {nodes[k]} 0 {bandgap.RESISTOR} w={w:g} l={l:g}"
            for k in range(total)]


def output_lines():
    return [f"cout vout esr {budget.COUT_F:g}", f"resr esr 0 {budget.ESR_OHM:g}"]


def netlist(sizes, vin, tap="vfb", feedback="vfb", cc_scale=1.0, ideal_string=False):
    return ([f"vin vin 0 {vin:g}"] + pass_lines(sizes) + hold_lines(sizes)
            + amplifier_lines(sizes, feedback, cc_scale) + string_lines(sizes, tap, ideal_string)
            + output_lines())


# operating point

def guess_deck(sizes, corner, temp, vin, load_a):
    """The closed loop with plain string resistors, whose operating point seeds the kit's.

    A string of the kit's res_xhigh_po often sends ngspice's first Newton steps
    to a false solution, with the string's inner nodes near -2 kV or the pass
    gate at 0 V, because the body model's resistance turns negative beyond
    about 160 V across a segment. The kit-level decks therefore take their
    .nodeset from this run.
    """
    lines = [f"* ldo operating-point guess at {corner}, {temp} C, {vin:g} V, {load_a:g} A",
             spice.header(corner)]
    lines += netlist(sizes, vin, ideal_string=True)
    lines += [f"iload vout 0 {load_a:g}", ".control", "set numdgt=7", f"option temp={temp}", "op",
              "print all", ".endc", ".end", ""]
    return "\n".join(lines)


_NODE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.M)


def read_guess(output):
    guess = {}
    for name, value in _NODE.findall(output):
        try:
            guess[name] = float(value)
        except ValueError as error:
            raise spice.SimulationError(f"{name} = {value} is not a number") from error
    for name in ("vout", "vgate", "vfb", "n1"):
        if name not in guess:
            raise spice.SimulationError(f"the operating-point guess lacks v({name})")
    return guess


def nodeset(guess, aliases=None):
    values = dict(guess)
    for new, old in (aliases or {}).items():
        values[new] = guess[old]
    return ".nodeset " + " ".join(f"v({name})={value:.7g}" for name, value in sorted(values.items()))


def check_regulation(sizes, vout, vfb):
    """Raise unless the output and tap sit where the string's ratio puts them."""
    bottom, total = string_ratio(sizes)
    target = vref(sizes)
    if not abs(vfb - target) <= TAP_TOLERANCE_V:
        raise spice.SimulationError(f"VFB at {vfb:.6g} V is not at VREF ({target:.6g} V): "
                                    "the loop is not in regulation")
    if not abs(vout / (target * total / bottom) - 1) <= OUTPUT_TOLERANCE:
        raise spice.SimulationError(f"VOUT at {vout:.6g} V is off the string's ratio")


# loop gain

def ac_measures():
    """Loop gain from the amplifier's input vfb back to the string's tap vtap.

    The return is inverted, so the loop gain starts near 0 degrees, and the
    phase is unwrapped from the lowest frequency before it is read.
    """
    return [f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
            "let loop = -v(vtap) / v(vfb)",
            "let loop_mag = mag(loop)",
            "let loop_phase = 57.29577951308232 * cph(loop)",
            "meas ac crossover_hz when loop_mag=1 fall=1",
            "meas ac crossing_phase find loop_phase when loop_mag=1 fall=1",
            "let pm_deg = 180 + crossing_phase",
            "print pm_deg"]


def ac_deck(sizes, corner, temp, vin, load_a, cc_scale=1.0, guess=None):
    """Loop gain with the loop broken at the amplifier's vfb input.

    The inductor carries the tap's dc into the input and the capacitor the ac,
    so the operating point is the closed loop's.
    """
    lines = [f"* ldo loop gain at {corner}, {temp} C, {vin:g} V, {load_a:g} A",
             spice.header(corner)]
    lines += netlist(sizes, vin, tap="vtap", feedback="vfb", cc_scale=cc_scale)
    lines += [f"lbreak vtap vfb {BREAK_HENRY:g}",
              f"cbreak vac vfb {BREAK_FARAD:g}",
              "vac vac 0 dc 0 ac 1",
              f"iload vout 0 {load_a:g}"]
    if guess is not None:
        lines.append(nodeset(guess, {"vtap": "vfb"}))
    lines += [".control",
              "set numdgt=7",
              f"option temp={temp}",
              "op",
              "let vout_v = v(vout)",
              "let vfb_v = v(vfb)",
              "let vgate_v = v(vgate)",
              "print vout_v vfb_v vgate_v"]
    lines += ac_measures()
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_loop(output):
    found = spice.figures(output, ("pm_deg", "crossover_hz"))
    if not -180 < found["pm_deg"] <= 180:
        raise spice.SimulationError(f"pm_deg = {found['pm_deg']} is outside -180 to 180 degrees: "
                                    "the return is not inverted")
    return found


def read_ac(output, sizes):
    found = spice.figures(output, AC_FIGURES)
    read_loop(output)
    check_regulation(sizes, found["vout_v"], found["vfb_v"])
    return found


def loop_gain(sizes, corner, temp, vin, load_a, folder, cc_scale=1.0):
    """Phase margin and crossover of the kit-level loop, two runs in folder."""
    folder = Path(folder)
    guess = read_guess(spice.run(guess_deck(sizes, corner, temp, vin, load_a), folder / "guess"))
    deck = ac_deck(sizes, corner, temp, vin, load_a, cc_scale, guess)
    return read_ac(spice.run(deck, folder / "ac"), sizes)


# load steps

def step_times():
    first = FIRST_STEP_S
    release = first + HEAVY_FOR_S
    last = release + RELEASE_TO_LAST_S
    return first, release, last, last + AFTER_LAST_S


def step_measures(first, release, last, stop):
    """Dips of v(vout) below its value at the first step, after each rising step."""
    return [f"meas tran vout_settled_v find v(vout) at={first:g}",
            f"meas tran low_first min v(vout) from={first:g} to={release:g}",
            f"meas tran low_last min v(vout) from={last:g} to={stop:g}",
            "let dip_first_mv = 1000 * (vout_settled_v - low_first)",
            "let dip_last_mv = 1000 * (vout_settled_v - low_last)",
            "let undershoot_mv = dip_first_mv",
            "if dip_last_mv > dip_first_mv",
            "  let undershoot_mv = dip_last_mv",
            "end",
            "print undershoot_mv dip_first_mv dip_last_mv"]


def step_deck(sizes, corner, temp, vin, guess=None):
    """0.1 to 10 mA, back to 0.1 mA, and 10 mA again after the release.

    The run starts from the 0.1 mA operating point, so no settling time is
    simulated before the first step.
    """
    light, heavy = budget.LOAD_MIN_A, budget.LOAD_MAX_A
    first, release, last, stop = step_times()
    points = [(0, light), (first, light), (first + EDGE_S, heavy), (release, heavy),
              (release + EDGE_S, light), (last, light), (last + EDGE_S, heavy)]
    wave = " ".join(f"{t:g} {i:g}" for t, i in points)
    maximum_step = EDGE_S / 5
    lines = [f"* ldo load steps at {corner}, {temp} C, {vin:g} V", spice.header(corner)]
    lines += netlist(sizes, vin)
    lines.append(f"iload vout 0 pwl({wave})")
    if guess is not None:
        lines.append(nodeset(guess))
    lines += [".control",
              "set numdgt=7",
              f"option temp={temp}",
              f"tran {maximum_step:g} {stop:g} 0 {maximum_step:g}",
              f"meas tran vfb_settled_v find v(vfb) at={first:g}",
              f"meas tran vgate_light_v find v(vgate) at={first:g}",
              f"meas tran vgate_heavy_v find v(vgate) at={release:g}",
              f"meas tran vgate_held_v max v(vgate) from={release:g} to={last:g}"]
    lines += step_measures(first, release, last, stop)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_dips(output):
    found = spice.figures(output, ("undershoot_mv", "dip_first_mv", "dip_last_mv"))
    larger = max(found["dip_first_mv"], found["dip_last_mv"])
    if not math.isclose(found["undershoot_mv"], larger, rel_tol=1e-6, abs_tol=1e-9):
        raise spice.SimulationError(f"undershoot_mv = {found['undershoot_mv']} is not the larger dip "
                                    f"({larger})")
    return found


def read_step(output, sizes):
    found = spice.figures(output, STEP_FIGURES)
    read_dips(output)
    check_regulation(sizes, found["vout_settled_v"], found["vfb_settled_v"])
    return found


def load_step(sizes, corner, temp, vin, folder):
    """Dips of the kit-level load steps, two runs in folder."""
    folder = Path(folder)
    guess = read_guess(spice.run(guess_deck(sizes, corner, temp, vin, budget.LOAD_MIN_A),
                                 folder / "guess"))
    return read_step(spice.run(step_deck(sizes, corner, temp, vin, guess), folder / "step"), sizes)
