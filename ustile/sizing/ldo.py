"""The wide-input LDO sized from operating-point tables, core runs and budgets."""

import math
from dataclasses import dataclass, field

from . import bandgap, budget, spice, tables
from .tables import MAXIMUM_LENGTH_UM, TABLE_WIDTH_UM

CORNERS = spice.CORNERS
TEMPERATURES = spice.TEMPERATURES
DRIFT_TEMPERATURES = (-40, -15, 10, 27, 50, 75, 100, 125)
WORST = ("ff", 125)
THREE_SIGMA = 3.0
UNDERSHOOT_TARGET_V = 0.8 * budget.UNDERSHOOT_MAX_V
PULL_UP_A = 10e-6
N1_CLAMP_A = 0.25e-6
WORST_OF_30_SIGMA = 2.4

# bias mirrors: current of one finger
PMOS_FINGER_A = 0.25e-6
NMOS_FINGER_A = 0.125e-6

# The pmos mirror row pairs its fingers around shared drains, so every device in it needs an even
# count, and each 2/4 unit of current is drawn as two fingers of the same W/L. Under signoff's hsa
# mode the kit's models bin by finger width: 1 um fingers at ff copied 1 uA as 1.57 uA with 4.8 V
# across the copy (1.12 uA with 2/4 fingers), so the fingers are 1.5/6. The copies placed apart
# are split alike, because a copy of another finger width does not copy the row.
PMOS_ROW = ("MPREF", "MPTAIL", "MPRETURN", "MPDETECT")
PMOS_APART = ("MPSHIFT", "MPCLAMP")
PMOS_ROW_SPLIT = 2
PMOS_ROW_FINGER_UM = (1.5, 6.0)

# RBIAS in equal series units on the layout grid
BIAS_RESISTOR_UNITS = 2
LAYOUT_GRID_UM = 0.005

# cap_mim_m3_1 unit of the compensation and soft-start arrays
MIM_UNIT_SIDE_UM = 30.0
THIN_OXIDE_V = 1.8

# compensation targets: CP about 10 pF (*ustile architecture*, section Blocks); the bandgap's
# Miller capacitor settled a stand-in of the sized core from 5 to 20 pF
PREREG_CP_F = 10e-12
MILLER_SETTLED_F = (5e-12, 20e-12)
# one cap_mim_m3_1 unit on each first-stage drain of the bandgap op amp; see the stress run in doc/ldo.rst
DRAIN_UNITS = 1


def mim_unit_f(side_um=MIM_UNIT_SIDE_UM):
    return 2e-15 * (side_um + 0.15) ** 2


class BudgetError(ValueError):
    """A budget that does not close; says which term and by how much."""

    def __init__(self, term, value, limit, unit, floor=False):
        self.term, self.value, self.limit, self.unit, self.floor = term, value, limit, unit, floor
        amount = limit - value if floor else value - limit
        super().__init__(f"{term}: {value:.4g} {unit} against {limit:.4g} {unit}, "
                         f"{amount:.3g} {unit} {'under' if floor else 'over'}")


def check(term, value, limit, unit):
    if not (math.isfinite(value) and value <= limit):
        raise BudgetError(term, value, limit, unit)
    return value


def check_floor(term, value, floor, unit):
    if not (math.isfinite(value) and value >= floor):
        raise BudgetError(term, value, floor, unit, floor=True)
    return value


def _finite(values, what):
    if not values:
        raise ValueError(f"no values to pick the {what} from")
    for name, value in values.items():
        for item in (value if isinstance(value, tuple) else (value,)):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ValueError(f"{name}: {value!r} is not a finite number")


def worst(values, key=None):
    """The entry of a mapping whose value is greatest, and that value."""
    _finite(values if key is None else {name: key(value) for name, value in values.items()}, "worst")
    chosen = max(values, key=lambda name: values[name] if key is None else key(values[name]))
    return chosen, values[chosen]


def least(values):
    _finite(values, "least")
    chosen = min(values, key=lambda name: values[name])
    return chosen, values[chosen]


def mos(device, width_um, length_um, fingers=None):
    tables.device(device)
    for name, value in (("width", width_um), ("length", length_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                math.isfinite(value) and value > 0):
            raise ValueError(f"gate {name} {value!r} of {device} is not a positive number")
    if length_um > MAXIMUM_LENGTH_UM:
        raise ValueError(f"gate length {length_um} um of {device} is over {MAXIMUM_LENGTH_UM:g} um")
    if fingers is None:
        fingers = max(1, round(width_um / TABLE_WIDTH_UM))
    return {"device": device, "w": round(width_um, 3), "l": length_um, "nf": fingers}


def vt(temp_c):
    return bandgap.thermal_voltage(temp_c)


@dataclass
class Sizing:
    tables: object
    coefficients: object
    folder: object
    strict: bool = True
    misses: list = field(default_factory=list)
    lines_over: list = field(default_factory=list)
    disagreements: list = field(default_factory=list)

    def keep(self, term, derived, drawn, unit=""):
        """The schematic's value where the derivation asks for another; the pair is listed."""
        if derived != drawn:
            self.disagreements.append({"term": term, "derived": derived, "drawn": drawn, "unit": unit})
        return drawn

    def line(self, term, value, limit, unit):
        """A budget line of a table whose total is the gate: an overrun is reported, not raised."""
        try:
            check(term, value, limit, unit)
        except BudgetError as error:
            self.lines_over.append(error)
        return value

    def _judge(self, rule, term, value, bound, unit):
        try:
            return rule(term, value, bound, unit)
        except BudgetError as error:
            if self.strict:
                raise
            self.misses.append(error)
            return value

    def check(self, term, value, limit, unit):
        return self._judge(check, term, value, limit, unit)

    def check_floor(self, term, value, floor, unit):
        return self._judge(check_floor, term, value, floor, unit)

    def point(self, device, corner, temp, length, vds, current_a, width_um):
        return self.tables.curve(device, corner, temp, length, vds).at_density(current_a / width_um)


# pass device and gate hold

def size_pass(s):
    width, length = budget.PASS_WIDTH_UM, budget.PASS_LENGTH_UM
    gate_drive = budget.DROPOUT_READ_VIN_V - budget.DRIVER_LOW_V
    density = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            curve = s.tables.curve("pfet_g5v0d10v5", corner, temp, length, 0.3)
            density[f"{corner} {temp}"] = curve.at_vgs(gate_drive).id_per_um
    worst_case, worst_density = least(density)
    best_case, best_density = worst(density)
    minimum_width = budget.LOAD_MAX_A / worst_density
    margin = width * worst_density / budget.LOAD_MAX_A
    quarter_best = width / 4 * best_density
    s.check_floor("pass device margin at the dropout point", margin, budget.PASS_MARGIN_MIN, "x")
    s.check("quarter-width pass device at its best corner", quarter_best, budget.LOAD_MAX_A * 0.999, "A")

    loop = {}
    for load in (budget.LOAD_MIN_A, 1e-3, budget.LOAD_MAX_A):
        p = s.point("pfet_g5v0d10v5", "tt", 27, length, 0.3, load, width)
        loop[load] = {"vsg": p.vgs, "gm": p.gm_id * load, "gds": p.gds_id * load,
                      "cgg": p.cgg_per_um * width}
    return {"device": mos("pfet_g5v0d10v5", width, length),
            "dropout_gate_drive_v": gate_drive,
            "dropout_current_a": width * worst_density, "dropout_worst": worst_case,
            "minimum_width_um": minimum_width, "margin": margin,
            "quarter_width_best_a": quarter_best, "quarter_width_best": best_case,
            "loop": loop}


def size_string(s, vref):
    target = budget.VOUT_V / vref
    options = {}
    for total in range(10, 61):
        for bottom in range(1, total):
            options[(bottom, total)] = abs(vref * total / bottom - budget.VOUT_V)
    (bottom, total), _ = least(options)
    current = budget.CURRENTS_A["feedback string"][0]
    segment_ohm = budget.VOUT_V / current / total
    width = 5.73
    length = bandgap.unit_length(width, segment_ohm)
    ratio = bottom / total
    area = width * length
    coefficient = s.coefficients.body_long_pct_um / 100
    sigma_ratio = (1 - ratio) * coefficient * math.sqrt(1 / (bottom * area) + 1 / ((total - bottom) * area))
    term = THREE_SIGMA * budget.VOUT_V * sigma_ratio
    return {"segments": total, "bottom_segments": bottom, "width_um": width, "length_um": length,
            "segment_ohm": bandgap.resistance(width, length),
            "vout_nominal_v": vref * total / bottom, "target_ratio": target,
            "current_a": budget.VOUT_V / (total * bandgap.resistance(width, length)),
            "mismatch_3sigma_v": term}


HOLD_FINGERS = range(1, 7)


def hold_deck(passes, replica, shift, clamp, corner):
    """Hold stacks of 1 to 6 nmos fingers of sink, each holding a pass device with 3 V across it."""
    scale = 1 / resistor_ratio(corner)
    p = passes["device"]
    lines = [f"* gate hold at {corner}", spice.header(corner), f"vin vin 0 {budget.VIN_MAX_V}"]
    for k in HOLD_FINGERS:
        lines += [
            f"xr{k} h{k} h{k} vin vin sky130_fd_pr__pfet_g5v0d10v5 "
            f"w={replica['w']} l={replica['l']} nf={replica['nf']}",
            f"xs{k} s{k} s{k} h{k} h{k} sky130_fd_pr__pfet_g5v0d10v5 w={shift['w']} l={shift['l']} nf={shift['nf']}",
            f"is{k} s{k} 0 {k * NMOS_FINGER_A * scale:.6g}",
            f"xc{k} 0 s{k} g{k} g{k} sky130_fd_pr__pfet_g5v0d10v5 w={clamp['w']} l={clamp['l']} nf={clamp['nf']}",
            f"iu{k} vin g{k} {PULL_UP_A * scale:.6g}",
            f"xp{k} o{k} g{k} vin vin sky130_fd_pr__pfet_g5v0d10v5 w={p['w']} l={p['l']} nf={p['nf']}",
            f"vo{k} o{k} 0 {budget.VOUT_V}"]
    lines.append(".control")
    for temp in TEMPERATURES:
        tag = f"{temp}".replace("-", "m")
        lines += [f"option temp={temp}", "op"]
        for k in HOLD_FINGERS:
            lines += [f"let pass{k}_{tag} = i(vo{k})", f"print pass{k}_{tag}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_hold(s, passes, string):
    """Replica, level shift and clamp; the gate is held where the clamp takes the whole pull-up.

    The sink is the largest number of nmos mirror fingers at which the pass device,
    held with 3 V across it at the highest input, still carries at most half the
    feedback string's current, so the hold never lifts VOUT at no load.
    """
    replica_ratio = 4
    width = passes["device"]["w"] / replica_ratio
    replica = mos("pfet_g5v0d10v5", width, budget.PASS_LENGTH_UM)
    shift = mos("pfet_g5v0d10v5", 10.0, 1.0)
    density_current = string["current_a"] / 2 / replica_ratio

    # the clamp is drawn at the shift diode's density at 625 nA, not at the sink's
    clamp = mos("pfet_g5v0d10v5", shift["w"] * 16, shift["l"])

    runs = corner_figures(s, "hold", lambda corner: hold_deck(passes, replica, shift, clamp, corner),
                          [f"pass{k}" for k in HOLD_FINGERS])
    held = {name: {k: run[f"pass{k}"] for k in HOLD_FINGERS} for name, run in runs.items()}
    allowed = {name: string["current_a"] / resistor_ratio(name.split()[0]) / 2 for name in held}
    fitting = [k for k in HOLD_FINGERS if all(held[name][k] <= allowed[name] for name in held)]
    if not fitting:
        raise BudgetError("pass current at the hold with one sink finger", min(
            held[name][1] - allowed[name] for name in held), 0.0, "A")
    fingers = s.keep("gate-hold sink fingers", max(fitting), 2)
    replica_current = fingers * NMOS_FINGER_A
    derived_fingers = round(PULL_UP_A / replica_current)
    s.keep("hold clamp fingers at the shift diode's density", derived_fingers, clamp["nf"])
    density_fingers = round(density_current / NMOS_FINGER_A)

    level = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            # the bias is VREF over a resistor, so both currents follow the resistor corner
            scale = 1 / resistor_ratio(corner)
            replica_vgs = s.point("pfet_g5v0d10v5", corner, temp, budget.PASS_LENGTH_UM, 0.5,
                                  replica_current * scale, width).vgs
            diode = s.point("pfet_g5v0d10v5", corner, temp, shift["l"], 0.5, replica_current * scale,
                            shift["w"]).vgs
            clamping = s.point("pfet_g5v0d10v5", corner, temp, clamp["l"], 1.2, PULL_UP_A * scale,
                               clamp["w"]).vgs
            level[f"{corner} {temp}"] = replica_vgs + diode - clamping
    return {"replica": replica, "replica_current_a": replica_current, "sink_fingers": fingers,
            "density_current_a": density_current, "pass_current_at_hold_a": string["current_a"] / 2,
            "clamp_fingers_derived": derived_fingers,
            "held_pass_a": {name: value[fingers] for name, value in held.items()},
            "held_pass_at_density_a": {name: value[density_fingers] for name, value in held.items()},
            "held_allowed_a": allowed, "held_by_fingers_a": held,
            "shift": shift, "clamp": clamp, "hold_vsg_v": level}


# error amplifier, driver and compensation

def size_error_amp(s, passes, hold, string, vref):
    # the first-stage clamp's bias belongs to the same budget line as the tail
    tail = budget.CURRENTS_A["error amplifier first stage"][0] - N1_CLAMP_A
    half = tail / 2
    pull_up = PULL_UP_A
    pair = mos("pfet_g5v0d10v5", 80.0, 4.0)
    load = mos("nfet_g5v0d10v5", 20.0, 10.0)
    p_pair = s.point("pfet_g5v0d10v5", "tt", 27, pair["l"], 1.2, half, pair["w"])
    p_load = s.point("nfet_g5v0d10v5", "tt", 27, load["l"], 0.5, half, load["w"])
    gm1 = p_pair.gm_id * half

    # headroom of the pmos pair at the lowest regulating input
    tail_drop = 0.2
    headroom = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            vsg = s.point("pfet_g5v0d10v5", corner, temp, pair["l"], 1.2, half, pair["w"]).vgs
            headroom[f"{corner} {temp}"] = vref + vsg + tail_drop
    headroom_case, lowest_input = worst(headroom)
    s.check("error amplifier input range at the lowest input", lowest_input, budget.VIN_MIN_V, "V")

    # driver matched to the load's gate voltage at tt
    driver_length = 1.0
    curve = s.tables.curve("nfet_g5v0d10v5", "tt", 27, driver_length, 1.2)
    driver_density = curve.at_vgs(p_load.vgs).id_per_um
    driver_width = round(pull_up / driver_density * 2) / 2
    driver = mos("nfet_g5v0d10v5", driver_width, driver_length)
    p_driver = s.point("nfet_g5v0d10v5", "tt", 27, driver_length, 1.2, pull_up, driver_width)
    # pull-up of five 2 um fingers from a one-finger master at a fifth of its current; a 1 um
    # master gave 5.7:1 in place of 10:1 against a single 10 um finger
    source = mos("pfet_g5v0d10v5", 10.0, 2.0, 5)
    master = mos("pfet_g5v0d10v5", 2.0, 2.0, 1)
    p_source = s.point("pfet_g5v0d10v5", "tt", 27, source["l"], 1.2, pull_up, source["w"])
    systematic = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            gate = s.point("nfet_g5v0d10v5", corner, temp, load["l"], 0.5, half, load["w"]).vgs
            need = s.point("nfet_g5v0d10v5", corner, temp, driver_length, 1.2, pull_up, driver_width).vgs
            systematic[f"{corner} {temp}"] = need - gate

    # dc gain
    first = gm1 / (p_pair.gds_id * half + p_load.gds_id * half)
    second = p_driver.gm_id / (p_driver.gds_id + p_source.gds_id)
    s.check_floor("error amplifier dc gain", first * second, budget.AMPLIFIER_DC_GAIN_MIN, "")
    input_offset = {name: value / first for name, value in systematic.items()}

    # mid-band gain: the architecture's loop budget, or more where the undershoot needs it. The bias is VREF
    # over a resistor of Rz's kind, so gm1 Rz follows the pair's gm/Id alone.
    beta = vref / string["vout_nominal_v"]
    needs = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            travel = (s.point("pfet_g5v0d10v5", corner, temp, budget.PASS_LENGTH_UM, 0.3, budget.LOAD_MAX_A,
                              passes["device"]["w"]).vgs - hold["hold_vsg_v"][f"{corner} {temp}"])
            gm_id = s.point("pfet_g5v0d10v5", corner, temp, pair["l"], 1.2, half, pair["w"]).gm_id
            needs[f"{corner} {temp}"] = travel / (UNDERSHOOT_TARGET_V * beta) * p_pair.gm_id / gm_id
    need_case, need = worst(needs)
    derived_mid_band = max(budget.MID_BAND_GAIN, 5 * math.ceil(need / 5))
    mid_band = s.keep("error amplifier mid-band gain gm1 Rz", derived_mid_band, 75)
    light = passes["loop"][budget.LOAD_MIN_A]
    heavy = passes["loop"][budget.LOAD_MAX_A]
    rz = mid_band / gm1
    crossover_light = mid_band * beta * light["gm"] / (2 * math.pi * budget.COUT_F)
    crossover_heavy = mid_band * beta * heavy["gm"] / (2 * math.pi * budget.COUT_F)
    zero = crossover_light / budget.ZERO_BELOW_CROSSOVER
    cc = 1 / (2 * math.pi * rz * zero)
    node_capacitance = p_driver.cgg_per_um * driver_width
    gate_capacitance = heavy["cgg"]
    gate_pole = p_driver.gm_id * pull_up / (2 * math.pi * (gate_capacitance + node_capacitance))
    s.check_floor("pass gate pole over the 10 mA crossover", gate_pole / crossover_heavy,
                budget.GATE_POLE_ABOVE_CROSSOVER, "x")

    cc_unit_side = 30.0
    cc_unit = 2e-15 * (cc_unit_side + 0.15) ** 2
    cc_units = math.ceil(cc / cc_unit)
    rz_width = 0.69
    rz_length = bandgap.unit_length(rz_width, rz)

    amplifier = {"gm1": gm1, "first_stage_gain": first, "second_stage_gain": second,
                 "rz": bandgap.resistance(rz_width, rz_length), "cc": cc_units * cc_unit,
                 "driver_gm": p_driver.gm_id * pull_up, "pull_up_a": pull_up,
                 "first_stage_r": 1 / (p_pair.gds_id * half + p_load.gds_id * half),
                 "second_stage_r": 1 / (p_driver.gds_id * pull_up + p_source.gds_id * pull_up),
                 "node_capacitance": node_capacitance, "beta": beta}
    margins = {}
    for load_a, op in passes["loop"].items():
        margins[load_a] = phase_margin(amplifier, op, load_a, string)
    for load_a, result in margins.items():
        s.check_floor(f"phase margin at {load_a * 1e3:g} mA", result["pm_deg"],
                    budget.PHASE_MARGIN_MIN_DEG, "deg")

    # first-stage clamp: N1 stops where the driver still carries a few percent of the pull-up,
    # so the driver answers the next step at once
    clamp_current = N1_CLAMP_A
    driver_at_clamp = 0.05 * pull_up
    n1_clamp = mos("nfet_g5v0d10v5", 10.0, driver_length)
    n1_replica = mos("nfet_g5v0d10v5", driver_width * clamp_current / driver_at_clamp, driver_length)
    k_gate = s.point("nfet_g5v0d10v5", "tt", 27, driver_length, 1.2, clamp_current, n1_clamp["w"]).vgs
    level = s.point("nfet_g5v0d10v5", "tt", 27, driver_length, 1.2, driver_at_clamp, driver_width).vgs
    standing = s.tables.curve("nfet_g5v0d10v5", "tt", 27, driver_length, 1.2).at_vgs(
        k_gate + level - p_driver.vgs).id_per_um * n1_clamp["w"]

    derived_rz = derived_mid_band / gm1
    derived_zero = crossover_light * derived_mid_band / mid_band / budget.ZERO_BELOW_CROSSOVER
    derived_cc = 1 / (2 * math.pi * derived_rz * derived_zero)
    return {"tail_a": tail, "pair": pair, "load": load, "driver": driver, "pull_up": source,
            "pull_up_master": master, "pull_up_master_a": pull_up / (source["nf"] / master["nf"]),
            "mid_band_gain": mid_band, "mid_band_need": need, "mid_band_case": need_case,
            "mid_band_derived": derived_mid_band, "rz_derived_ohm": derived_rz,
            "cc_units_derived": math.ceil(derived_cc / cc_unit),
            "n1_clamp": n1_clamp, "n1_replica": n1_replica, "n1_clamp_current_a": clamp_current,
            "n1_clamp_level_v": level, "n1_clamp_standing_a": standing,
            "n1_clamp_offset_v": standing / gm1,
            "pair_op": op_dict(p_pair), "load_op": op_dict(p_load), "driver_op": op_dict(p_driver),
            "pull_up_op": op_dict(p_source),
            "gm1_s": gm1, "dc_gain": first * second, "first_stage_gain": first,
            "second_stage_gain": second, "lowest_input_v": lowest_input,
            "lowest_input_case": headroom_case,
            "systematic_offset_v": input_offset,
            "rz_ohm": amplifier["rz"], "rz_width_um": rz_width, "rz_length_um": rz_length,
            "cc_f": amplifier["cc"], "cc_unit_side_um": cc_unit_side, "cc_units": cc_units,
            "zero_hz": 1 / (2 * math.pi * amplifier["rz"] * amplifier["cc"]),
            "crossover_light_hz": crossover_light, "crossover_heavy_hz": crossover_heavy,
            "gate_pole_hz": gate_pole, "amplifier": amplifier, "margins": margins}


def op_dict(point):
    return {"vgs": point.vgs, "gm_id": point.gm_id, "id_per_um": point.id_per_um,
            "gds_id": point.gds_id}


def loop_gain(amplifier, op, load_a, string, frequency):
    """Loop gain of the small-signal model: Miller amplifier with Rz, pass device, 1 uF."""
    s = 2j * math.pi * frequency
    a = amplifier
    first = a["gm1"] * a["first_stage_r"]
    miller = a["second_stage_r"] * a["driver_gm"] * a["cc"] * a["first_stage_r"]
    gate = a["driver_gm"] / (a["node_capacitance"] + op["cgg"])
    amp = (first * a["second_stage_r"] * a["driver_gm"] * (1 + s * a["rz"] * a["cc"])
           / ((1 + s * miller) * (1 + s / gate)))
    string_conductance = 1 / (string["segments"] * string["segment_ohm"])
    output = 1 / (op["gds"] + load_a / budget.VOUT_V + string_conductance
                  + s * budget.COUT_F / (1 + s * budget.COUT_F * budget.ESR_OHM))
    return a["beta"] * amp * op["gm"] * output


def phase_margin(amplifier, op, load_a, string):
    low, high = 1.0, 1e9
    if abs(loop_gain(amplifier, op, load_a, string, low)) < 1:
        raise ValueError(f"the loop gain at {load_a} A is below 1 at {low} Hz")
    if abs(loop_gain(amplifier, op, load_a, string, high)) >= 1:
        raise ValueError(f"the loop gain at {load_a} A is still above 1 at {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(amplifier, op, load_a, string, middle)) > 1:
            low = middle
        else:
            high = middle
    value = loop_gain(amplifier, op, load_a, string, low)
    phase = math.degrees(math.atan2(value.imag, value.real))
    return {"crossover_hz": low, "pm_deg": 180 + phase if phase < 0 else phase - 180}


def undershoot(s, error_amp, passes, hold, string):
    """Dip at the last step of the load_step sequence at 2.8 V, at every corner.

    The gate must travel from the hold to its 10 mA level, and below Rz Cc the
    amplifier gives it only the mid-band gain, so the output falls until
    travel / (gm1 Rz beta) stands at the input. The bias is VREF over a resistor
    of Rz's kind, so gm1 Rz follows the pair's gm/Id. Cc's integration during the
    few microseconds to the peak is left out, which errs high; the first stage's
    return from its clamp is left out, which errs low.
    """
    width = passes["device"]["w"]
    amplifier = error_amp["amplifier"]
    pair = error_amp["pair"]
    typical = error_amp["pair_op"]["gm_id"]
    cases = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            name = f"{corner} {temp}"
            full = s.point("pfet_g5v0d10v5", corner, temp, budget.PASS_LENGTH_UM, 0.3, budget.LOAD_MAX_A, width)
            gm_id = s.point("pfet_g5v0d10v5", corner, temp, pair["l"], 1.2, error_amp["tail_a"] / 2, pair["w"]).gm_id
            gain = error_amp["mid_band_gain"] * gm_id / typical
            travel = full.vgs - hold["hold_vsg_v"][name]
            cases[name] = {"full_load_vsg_v": full.vgs, "hold_vsg_v": hold["hold_vsg_v"][name],
                           "gate_travel_v": travel, "mid_band_gain": gain,
                           "dip_v": travel / (gain * amplifier["beta"])}
    case, _ = worst({name: value["dip_v"] for name, value in cases.items()})
    return {**cases[case], "case": case, "cases": cases,
            "time_to_peak_s": cases[case]["dip_v"] * budget.COUT_F / budget.LOAD_MAX_A}


# bandgap core

def drift_span(values):
    return max(values) - min(values)


def corner_figures(s, name, deck, keys):
    """One deck a corner, each printing KEY_TAG at every temperature; figures by "corner temp"."""
    jobs = [(deck(corner), s.folder / "runs" / f"{name}_{corner}") for corner in CORNERS]
    figures = {}
    for corner, output in zip(CORNERS, spice.run_all(jobs)):
        for temp in TEMPERATURES:
            tag = f"{temp}".replace("-", "m")
            found = spice.figures(output, [f"{key}_{tag}" for key in keys])
            figures[f"{corner} {temp}"] = {key: found[f"{key}_{tag}"] for key in keys}
    return figures


def run_cores(s, name, cores, corner, temperatures, seed=None):
    output = spice.run(bandgap.core_deck(cores, corner, temperatures, seed=seed),
                       s.folder / "runs" / name)
    return {prefix: bandgap.read_core(output, prefix, temperatures) for prefix in cores}


def core_current(core, values):
    return (values["vref"] - values["qa"]) / (core.units * core.unit_ohm)


def core_for(width, units, tap, series, parallel, current):
    delta_vbe = vt(27) * math.log(8)
    length = bandgap.unit_length(width, delta_vbe / current * parallel / series)
    return bandgap.Core(width, length, units, tap, series, parallel)


def resistor_term(s, core, current, temp=27):
    gains = bandgap.linear_gains(core, current, temp, 1.0)
    coefficient = s.coefficients.body_long_pct_um / 100
    areas = core.areas_um2()
    sigma = math.sqrt(sum((gains[name] * coefficient / math.sqrt(areas[name])) ** 2
                          for name in areas))
    return sigma, gains


def zero_drift_ratio(s, width, current, name):
    """R2/R1 whose VREF is equal at -40 and 125 C, from two plain cores at tt."""
    probes = {f"r{units}": (core_for(width, units, units - 1, 1, 1, current), 0.0, None)
              for units in (9, 10)}
    values = run_cores(s, name, probes, "tt", (-40, 125))
    slopes = {probe[0].ratio: values[name_][125]["vref"] - values[name_][-40]["vref"]
              for name_, probe in probes.items()}
    (r_low, slope_low), (r_high, slope_high) = sorted(slopes.items())
    return r_low - slope_low * (r_high - r_low) / (slope_high - slope_low)


def arrangements(ratio):
    """Unit arrangements within 1.5 % of the ratio, taps at f of at least 0.9, nearest first."""
    options = []
    for units in range(10, 25):
        tap = math.ceil(budget.TAP_FRACTION_MIN * units)
        if tap >= units:
            continue
        for series in range(1, 7):
            for parallel in range(1, 7):
                candidate = units * parallel / series
                count = 2 * units + series * parallel
                if abs(candidate / ratio - 1) <= 0.015 and count <= 64:
                    options.append((abs(candidate / ratio - 1), count, units, tap, series, parallel))
    options.sort()
    if not options:
        raise ValueError(f"no unit arrangement lies within 1.5 % of the ratio {ratio:.3f}")
    return [option[2:] for option in options]


def core_term(s, core, current, vout_over_vref):
    return THREE_SIGMA * vout_over_vref * max(
        resistor_term(s, core, current * (temp + 273.15) / 300.15, temp)[0] for temp in TEMPERATURES)


def size_core(s, vout_over_vref=budget.VOUT_V / 1.2):
    width = 5.73
    limit = budget.MISMATCH_TERMS_V["core resistor mismatch"]

    # branch current from the resistor budget, since area goes as 1/current at a fixed width
    current = 2.5e-6
    ratio = zero_drift_ratio(s, width, current, "core_ratio_first")
    units, tap, series, parallel = arrangements(ratio)[0]
    term = core_term(s, core_for(width, units, tap, series, parallel, current), current, vout_over_vref)
    if term > 0.95 * limit:
        current *= (0.95 * limit / term) ** 2
        ratio = zero_drift_ratio(s, width, current, "core_ratio")

    chosen = {}
    for units, tap, series, parallel in arrangements(ratio)[:6]:
        core = core_for(width, units, tap, series, parallel, current)
        if core_term(s, core, current, vout_over_vref) <= limit:
            chosen[f"c{units}s{series}p{parallel}"] = (core, 0.0, None)
    if not chosen:
        raise BudgetError("core resistor mismatch of every arrangement", term, limit, "V")
    values = run_cores(s, "core_choice", chosen, "tt", DRIFT_TEMPERATURES)
    spans = {name: drift_span([values[name][t]["vref"] for t in DRIFT_TEMPERATURES]) for name in chosen}
    best, _ = least({name: (span, chosen[name][0].unit_count) for name, span in spans.items()})
    core = chosen[best][0]

    # the chosen core at every corner, and with the resistor coefficient applied by hand
    groups = ("ra_top", "ra_bottom", "rb_top", "rb_bottom", "r1")
    jobs, names = [], []
    for corner in CORNERS:
        cores = {"c": (core, 0.0, None)}
        jobs.append((bandgap.core_deck(cores, corner, DRIFT_TEMPERATURES), s.folder / "runs" / f"core_{corner}"))
        names.append((corner, None))
    for corner in CORNERS:
        cores = {f"t{temp}".replace("-", "m"): (core, 0.0, {group: budget.resistor_factor(temp, corner)
                                                           for group in groups})
                 for temp in (-40, 125)}
        folder = s.folder / "runs" / f"core_coefficient_{corner}"
        jobs.append((bandgap.core_deck(cores, corner, (-40, 125)), folder))
        names.append((corner, "coefficient"))
    outputs = spice.run_all(jobs)
    final, coefficient_runs = {}, {}
    for (corner, kind), output in zip(names, outputs):
        if kind is None:
            final[corner] = bandgap.read_core(output, "c", DRIFT_TEMPERATURES)
        else:
            for temp in (-40, 125):
                prefix = f"t{temp}".replace("-", "m")
                coefficient_runs[f"{corner} {temp}"] = bandgap.read_core(output, prefix, (-40, 125))[temp]
    return {"core": core, "ratio_target": ratio, "choices": spans, "runs": final,
            "coefficient": coefficient_runs}


def bandgap_figures(s, core_result):
    core = core_result["core"]
    runs = core_result["runs"]
    nominal = runs["tt"][27]
    vref = nominal["vref"]
    current = core_current(core, nominal)
    delta_vbe = nominal["qa"] - nominal["qb"]
    ideality = delta_vbe / (vt(27) * math.log(8))
    gains = {}
    for temp in TEMPERATURES:
        op = runs["tt"][temp]
        gains[temp] = bandgap.linear_gains(core, core_current(core, op), temp, ideality)
    spans = {corner: drift_span([runs[corner][t]["vref"] for t in DRIFT_TEMPERATURES])
             for corner in CORNERS}
    return {"vref_v": vref, "branch_current_a": current, "delta_vbe_v": delta_vbe,
            "ideality": ideality, "gains": gains, "drift_span_v": spans,
            "tap_v": {f"{corner} {temp}": runs[corner][temp]["ta"]
                      for corner in CORNERS for temp in TEMPERATURES}}


def size_opamp(s, figures, vout_over_vref):
    half = 1e-6
    limit = budget.MISMATCH_TERMS_V["bandgap op amp offset"]
    gain = max(abs(g["offset"]) for g in figures["gains"].values())
    a_n = s.coefficients.threshold("nfet_01v8") * 1e-3
    a_p = s.coefficients.threshold("pfet_g5v0d10v5") * 1e-3
    pair_length, load_length = 10.0, 20.0
    options = {}
    for pair_width in (100.0, 150.0, 200.0, 300.0):
        for load_width in [60.0 + 20 * k for k in range(18)]:
            ratios = []
            for temp in TEMPERATURES:
                n = s.point("nfet_01v8", "tt", temp, pair_length, 0.3, half, pair_width)
                p = s.point("pfet_g5v0d10v5", "tt", temp, load_length, 1.2, half, load_width)
                ratios.append(p.gm_id / n.gm_id)
            ratio = max(ratios)
            sigma = math.sqrt(2 * a_n ** 2 / (pair_width * pair_length)
                              + 2 * (a_p * ratio) ** 2 / (load_width * load_length))
            term = THREE_SIGMA * sigma * gain * vout_over_vref
            if term <= limit:
                area = 2 * pair_width * pair_length + 2 * load_width * load_length
                options[(pair_width, load_width)] = (area, sigma, term, ratio)
    if not options:
        raise BudgetError("bandgap op amp offset at the largest pair and loads", term, limit, "V")
    (pair_width, load_width), (_, sigma, term, ratio) = least(options)
    pair = mos("nfet_01v8", pair_width, pair_length)
    load = mos("pfet_g5v0d10v5", load_width, load_length)

    # first stage at the 1.70 V floor (ss, -40 C) and the tail at ff, 125 C
    cold_tap = figures["tap_v"]["ss -40"]
    cold_gate = s.point("nfet_01v8", "ss", -40, pair_length, 0.3, half, pair_width).vgs
    cold_load = s.point("pfet_g5v0d10v5", "ss", -40, load_length, 1.2, half, load_width).vgs
    cold_tail = cold_tap - cold_gate
    cold_drain = budget.VPRE_FLOOR_V - cold_load
    cold_window = cold_drain - cold_tail - 4 * vt(-40)
    hot_tap = figures["tap_v"]["ff 125"]
    hot_gate = s.point("nfet_01v8", "ff", 125, pair_length, 0.3, half, pair_width).vgs
    hot_tail = hot_tap - hot_gate
    hot_window = hot_tail - 4 * vt(125)
    s.check("bandgap pfet load at the floor", cold_load, budget.LOAD_HEADROOM_V, "V")
    s.check_floor("bandgap pair drain-source window at the floor", cold_window, 0.0, "V")
    s.check_floor("bandgap tail window at ff, 125 C", hot_window, 0.0, "V")

    # output device sourcing the core at the load's gate voltage
    core_current_a = 2 * figures["branch_current_a"]
    output_length = 2.0
    curve = s.tables.curve("pfet_g5v0d10v5", "tt", 27, output_length, 0.5)
    load_tt = s.point("pfet_g5v0d10v5", "tt", 27, load_length, 1.2, half, load_width)
    output_width = round(core_current_a / curve.at_vgs(load_tt.vgs).id_per_um * 2) / 2
    output = mos("pfet_g5v0d10v5", output_width, output_length)
    pair_tt = s.point("nfet_01v8", "tt", 27, pair_length, 0.3, half, pair_width)
    first_gain = pair_tt.gm_id / (pair_tt.gds_id + load_tt.gds_id)
    output_tt = s.point("pfet_g5v0d10v5", "tt", 27, output_length, 0.5, core_current_a, output_width)
    systematic = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            need = s.point("pfet_g5v0d10v5", corner, temp, output_length, 0.5, core_current_a,
                           output_width).vgs
            have = s.point("pfet_g5v0d10v5", corner, temp, load_length, 1.2, half, load_width).vgs
            systematic[f"{corner} {temp}"] = (need - have) / first_gain

    # cascodes with their gates on VPRE: in regulation the load's gate-source voltage exceeds what
    # they need for the half tail, so they sit in triode; off, they stop the pair's drains one
    # gate-source voltage below VPRE
    cascode = mos("nfet_g5v0d10v5", 10.0, 1.0)
    triode = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            load_vsg = s.point("pfet_g5v0d10v5", corner, temp, load_length, 1.2, half, load_width).vgs
            need_vgs = s.point("nfet_g5v0d10v5", corner, temp, cascode["l"], 1.2, half, cascode["w"]).vgs
            triode[f"{corner} {temp}"] = load_vsg - need_vgs
    triode_case, triode_margin = least(triode)
    s.check_floor("bandgap cascode gate drive beyond saturation", triode_margin, 0.0, "V")

    # Miller capacitor: the geometric middle of the range that settled in the stand-in
    low, high = MILLER_SETTLED_F
    middle = math.sqrt(low * high)
    miller_units = s.keep("bandgap Miller capacitor units", math.floor(middle / mim_unit_f()), 5)

    # the kit's model moves the pair's drain charge with its gate (about 2 pF at -40 C) while a drain
    # netlisted without diffusion areas has almost no capacitance of its own, so a drain whose cascode
    # is off during the input ramp was driven to 3.6 V; a unit on each drain holds it near 1.2 V
    drain_units = DRAIN_UNITS

    return {"tail_a": 2 * half, "pair": pair, "load": load, "output": output, "drain_units": drain_units,
            "drain_f": drain_units * mim_unit_f(),
            "cascode": cascode, "cascode_triode_v": triode_margin, "cascode_triode_case": triode_case,
            "miller_units": miller_units, "miller_f": miller_units * mim_unit_f(), "miller_target_f": middle,
            "pair_op": op_dict(pair_tt), "load_op": op_dict(load_tt), "output_op": op_dict(output_tt),
            "input_sigma_v": sigma, "gm_ratio": ratio, "offset_gain": gain,
            "term_3sigma_v": term, "first_stage_gain": first_gain,
            "output_gm_s": output_tt.gm_id * core_current_a,
            "cold": {"tap_v": cold_tap, "pair_vgs_v": cold_gate, "tail_v": cold_tail,
                     "load_vsg_v": cold_load, "drain_v": cold_drain,
                     "pair_vds_v": cold_drain - cold_tail, "window_v": cold_window},
            "hot": {"tap_v": hot_tap, "pair_vgs_v": hot_gate, "tail_v": hot_tail,
                    "window_v": hot_window},
            "systematic_offset_v": systematic}


# start-up

STARTUP_VPRE_STEP_V = 0.05
STARTUP_MIDWAY_V = 0.6
RELEASE_FRACTION_OF_CORE = 0.01


def startup_deck(startup, opamp, vref, corner, threshold_a):
    """The injector with its sense copy of the op amp's load and the release resistor."""
    scale = 1 / resistor_ratio(corner)
    load, sense, inject = opamp["load"], startup["sense"], startup["inject"]
    current = opamp["tail_a"] / 2 * scale
    lines = [f"* start-up release at {corner}", spice.header(corner),
             f"vpre vpre 0 {budget.VPRE_CEILING_V}", f"vref vref 0 {vref:.6g}",
             f"xload la la vpre vpre sky130_fd_pr__pfet_g5v0d10v5 w={load['w']} l={load['l']} nf={load['nf']}",
             f"iload la 0 {current:.6g}",
             f"xsense su la vpre vpre sky130_fd_pr__pfet_g5v0d10v5 w={sense['w']} l={sense['l']} nf={sense['nf']}",
             f"xrstart su 0 0 {bandgap.RESISTOR} w={startup['release_width_um']} l={startup['release_length_um']}",
             f"xinject di su vpre vpre sky130_fd_pr__pfet_g5v0d10v5 w={inject['w']} l={inject['l']} nf={inject['nf']}",
             "vdi di vref 0",
             f"xon dj 0 vpre vpre sky130_fd_pr__pfet_g5v0d10v5 w={inject['w']} l={inject['l']} nf={inject['nf']}",
             f"vdj dj 0 {STARTUP_MIDWAY_V}",
             ".control"]
    for temp in TEMPERATURES:
        tag = f"{temp}".replace("-", "m")
        lines += [f"option temp={temp}",
                  f"dc vpre {budget.VPRE_FLOOR_V} {budget.VPRE_CEILING_V + STARTUP_VPRE_STEP_V:g} "
                  f"{STARTUP_VPRE_STEP_V}",
                  f"meas dc rest_{tag} max i(vdi) from={budget.VPRE_FLOOR_V} to={budget.VPRE_CEILING_V}",
                  f"meas dc on_floor_{tag} find i(vdj) at={budget.VPRE_FLOOR_V}",
                  f"meas dc on_ceiling_{tag} find i(vdj) at={budget.VPRE_CEILING_V}"]
        for name, vpre in (("floor", budget.VPRE_FLOOR_V), ("ceiling", budget.VPRE_CEILING_V)):
            lines += [f"alter vpre dc={vpre}", f"dc iload 0 {current:.6g} {current / 400:.6g}",
                      f"meas dc release_{name}_{tag} when i(vdi)={threshold_a:.6g} fall=1"]
        lines.append(f"alter vpre dc={budget.VPRE_CEILING_V}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_startup(s, opamp, figures):
    """A pfet injector from VPRE into VREF, on while the op amp's load carries no current.

    MSENSE copies half the load's current into the release resistor, which lifts
    the injector's gate to VPRE once the op amp is biased; both the load current and
    the resistor follow the resistor corner, so the release does not.
    """
    release_ohm = 5e6
    width = 0.35
    inject = mos("pfet_g5v0d10v5", 2.0, 4.0, 1)
    load = opamp["load"]
    sense = mos("pfet_g5v0d10v5", load["w"] / 2, load["l"], load["nf"] // 2)
    startup = {"inject": inject, "sense": sense, "sense_ratio": sense["w"] / load["w"],
               "release_ohm": release_ohm, "release_width_um": width,
               "release_length_um": bandgap.unit_length(width, release_ohm)}
    threshold = RELEASE_FRACTION_OF_CORE * 2 * figures["branch_current_a"]
    runs = corner_figures(s, "startup",
                          lambda corner: startup_deck(startup, opamp, figures["vref_v"], corner, threshold),
                          ["rest", "on_floor", "on_ceiling", "release_floor", "release_ceiling"])
    final = opamp["tail_a"] / 2
    release = {name: max(run["release_floor"], run["release_ceiling"]) * resistor_ratio(name.split()[0]) / final
               for name, run in runs.items()}
    release_case, release_fraction = worst(release)
    s.check("start-up release against the load's final current", release_fraction, 0.9, "")
    rest_case, leak = worst({name: run["rest"] for name, run in runs.items()})
    shift = leak / (opamp["output_gm_s"] * opamp["first_stage_gain"]) * opamp["offset_gain"]
    startup.update({"runs": runs, "release_threshold_a": threshold,
                    "release_fraction_of_load": release_fraction, "release_case": release_case,
                    "residual_a": leak, "residual_case": rest_case, "vref_shift_v": shift,
                    "inject_current_a": {"ss -40": runs["ss -40"]["on_floor"],
                                         "ff 125": runs["ff 125"]["on_ceiling"]},
                    "sense_current_a": budget.VPRE_TARGET_V / release_ohm})
    return startup


def resistor_ratio(corner, temp=None):
    """res_xhigh_po resistance at a corner over tt, and the card's coefficient if temp is given."""
    ratio = budget.RES_SHEET_OHM[corner] / budget.RES_SHEET_OHM["tt"]
    if temp is not None:
        ratio *= budget.resistor_factor(temp, corner)
    return ratio


# pre-regulator

PREREG_VIN = (2.66, 5.54, 0.02)


def prereg_lines(prereg, load_a):
    m1, m2 = prereg["m1"], prereg["m2"]
    return [
        "vin vin 0 3.3",
        f"xr3 vin vr3 0 {bandgap.RESISTOR} w={prereg['r3_width_um']} l={prereg['r3_length_um']}",
        "vr3 vr3 vg 0",
        f"xm1 vg vsense 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={m1['w']} l={m1['l']} nf={m1['nf']}",
        f"xm2 vin vg vpre vpre sky130_fd_pr__nfet_g5v0d10v5 w={m2['w']} l={m2['l']} nf={m2['nf']}",
        f"xrt vpre vsense 0 {bandgap.RESISTOR} w={prereg['divider_width_um']} l={prereg['top_length_um']}",
        f"xrb vsense 0 0 {bandgap.RESISTOR} w={prereg['divider_width_um']} l={prereg['bottom_length_um']}",
        f"iload vpre 0 {load_a:.6g}",
    ]


def prereg_deck(prereg, corner, temperatures, load_a):
    start, stop, step = PREREG_VIN
    lines = [f"* pre-regulator at {corner}", spice.header(corner)] + prereg_lines(prereg, load_a)
    lines.append(".control")
    for temp in temperatures:
        tag = f"{temp}".replace("-", "m")
        lines += [f"option temp={temp}", f"dc vin {start} {stop} {step}",
                  f"meas dc vpre_floor_{tag} find v(vpre) at={budget.VPRE_FLOOR_VIN_V}",
                  f"meas dc vpre_max_{tag} max v(vpre) from={budget.VPRE_FLOOR_VIN_V} to={budget.VIN_MAX_V}",
                  f"meas dc vpre_low_{tag} min v(vpre) from={budget.VPRE_REGULATION_FROM_V} to={budget.VIN_MAX_V}",
                  f"meas dc vpre_high_{tag} max v(vpre) from={budget.VPRE_REGULATION_FROM_V} to={budget.VIN_MAX_V}",
                  f"meas dc r3_top_{tag} find i(vr3) at={budget.VIN_MAX_V}",
                  f"meas dc r3_tt_{tag} find i(vr3) at=3.3",
                  f"meas dc vpre_tt_{tag} find v(vpre) at=3.3",
                  f"meas dc vpre_top_{tag} find v(vpre) at={budget.VIN_MAX_V}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_prereg(s, load_a, vpre_guess=budget.VPRE_TARGET_V):
    m1 = mos("nfet_g5v0d10v5", 10.0, 10.0, 1)
    m2 = mos("nfet_g5v0d10v5", budget.M2_MIN_WIDTH_UM, budget.PASS_LENGTH_UM, 10)
    r3 = 1e6
    s.check_floor("R3", r3, budget.R3_MIN_OHM, "Ohm")
    divider = 4e6

    # divider from M1's gate voltage at its mid-range current, tt 27 C
    vg = vpre_guess + s.point("nfet_g5v0d10v5", "tt", 27, m2["l"], 1.2, load_a, m2["w"]).vgs
    middle = (budget.VPRE_REGULATION_FROM_V + budget.VIN_MAX_V) / 2
    m1_current = (middle - vg) / r3
    gate = s.point("nfet_g5v0d10v5", "tt", 27, m1["l"], 1.2, m1_current, m1["w"]).vgs
    fraction = gate / budget.VPRE_TARGET_V
    width = 0.35
    # at least the 10 pF that makes M2's gate the local loop's dominant node
    cp_units = s.keep("pre-regulator CP units", math.ceil(PREREG_CP_F / mim_unit_f()), 6)
    prereg = {"m1": m1, "m2": m2, "r3_ohm": r3, "r3_width_um": width,
              "cp_units": cp_units, "cp_f": cp_units * mim_unit_f(),
              "r3_length_um": bandgap.unit_length(width, r3),
              "divider_ohm": divider, "divider_fraction": fraction, "divider_width_um": width,
              "top_length_um": bandgap.unit_length(width, divider * (1 - fraction)),
              "bottom_length_um": bandgap.unit_length(width, divider * fraction),
              "load_a": load_a, "m1_current_a": m1_current,
              "m1_op": op_dict(s.point("nfet_g5v0d10v5", "tt", 27, m1["l"], 1.2, m1_current, m1["w"])),
              "m2_op": op_dict(s.point("nfet_g5v0d10v5", "tt", 27, m2["l"], 1.2, load_a, m2["w"]))}

    figures = corner_figures(s, "prereg", lambda corner: prereg_deck(prereg, corner, TEMPERATURES, load_a),
                             ["vpre_floor", "vpre_max", "vpre_low", "vpre_high", "r3_top", "r3_tt",
                              "vpre_tt", "vpre_top"])
    prereg["runs"] = figures
    floor = figures["ss -40"]["vpre_floor"]
    s.check_floor("VPRE at 2.7 V input, ss, -40 C", floor, budget.VPRE_FLOOR_V, "V")
    ceiling_case, ceiling = worst({name: f["vpre_max"] for name, f in figures.items()})
    s.check("highest VPRE at any input and corner", ceiling, budget.VPRE_CEILING_V, "V")
    prereg.update({"vpre_floor_v": floor, "vpre_ceiling_v": ceiling, "vpre_ceiling_case": ceiling_case,
                   "vpre_regulated_tt_v": (figures["tt 27"]["vpre_low"], figures["tt 27"]["vpre_high"])})
    return prereg


# soft start

SOFT_START_TAU_S = 150e-6
SOFT_START_UNIT_L_UM = 170.0
STARTUP_READ_S = 1e-3
COMPARATOR_TAIL_A = 2 * PMOS_FINGER_A
# 2.5 um fingers give even counts: the pair is drawn BBAABB and the load mirror ABBA
COMPARATOR_FINGER_UM = 2.5


def size_softstart(s, vref):
    """RSS and CSS filter VREF into the error amplifier; a comparator of 1:2 widths turns the
    pull-down on VOUT on once VFB stands about 2 % above VREFS."""
    width = 0.35
    unit_ohm = bandgap.resistance(width, SOFT_START_UNIT_L_UM)
    units = s.keep("soft-start units of RSS and CSS",
                   round(math.sqrt(SOFT_START_TAU_S / (unit_ohm * mim_unit_f()))), 8)
    tau = units * unit_ohm * units * mim_unit_f()

    # at the trip each side carries half the tail, A at twice B's density
    side_a = mos("pfet_g5v0d10v5", 5.0, 2.0, round(5.0 / COMPARATOR_FINGER_UM))
    side_b = mos("pfet_g5v0d10v5", 2 * side_a["w"], side_a["l"], 2 * side_a["nf"])
    load = mos("nfet_g5v0d10v5", 5.0, 4.0, round(5.0 / COMPARATOR_FINGER_UM))
    pull_down = mos("nfet_g5v0d10v5", 10.0, 1.0, 1)
    trip, leak = {}, {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            half = COMPARATOR_TAIL_A / 2 / resistor_ratio(corner)
            a = s.point("pfet_g5v0d10v5", corner, temp, side_a["l"], 0.5, half, side_a["w"]).vgs
            b = s.point("pfet_g5v0d10v5", corner, temp, side_b["l"], 0.5, half, side_b["w"]).vgs
            trip[f"{corner} {temp}"] = (a - b) / vref
            leak[f"{corner} {temp}"] = s.tables.curve("nfet_g5v0d10v5", corner, temp, pull_down["l"], 1.2).at_vgs(
                0.0).id_per_um * pull_down["w"]
    low_case, low = least(trip)
    high_case, high = worst(trip)
    s.check_floor("pull-down trip above VREFS", low, 0.01, "")
    s.keep("pull-down trip above VREFS", f"{100 * low:.2g} to {100 * high:.2g} %", "about 2 %")
    half = COMPARATOR_TAIL_A / 2
    down = s.point("nfet_g5v0d10v5", "tt", 27, load["l"], 0.5, half, load["w"]).vgs
    at_trip = s.tables.curve("nfet_g5v0d10v5", "tt", 27, pull_down["l"], 1.2).at_vgs(down).id_per_um * pull_down["w"]
    leak_case, leak_a = worst(leak)
    return {"units": units, "unit_width_um": width, "unit_length_um": SOFT_START_UNIT_L_UM,
            "unit_ohm": unit_ohm, "rss_ohm": units * unit_ohm, "css_f": units * mim_unit_f(),
            "tau_s": tau, "tau_target_s": SOFT_START_TAU_S,
            "residue_v": budget.VOUT_V * math.exp(-STARTUP_READ_S / tau),
            "detect_a": side_a, "detect_b": side_b, "load": load, "pull_down": pull_down,
            "tail_a": COMPARATOR_TAIL_A, "trip": trip, "trip_low": low, "trip_low_case": low_case,
            "trip_high": high, "trip_high_case": high_case, "down_at_trip_v": down,
            "pull_down_at_trip_a": at_trip, "pull_down_leak_a": leak_a, "pull_down_leak_case": leak_case}


# bias

def fingers(current_a, finger_a, what):
    count = current_a / finger_a
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"{what}: {current_a:.4g} A is not a whole number of {finger_a:.4g} A fingers")
    return round(count)


def series_unit(total_um, units, grid_um=LAYOUT_GRID_UM):
    """Length of one of equal series units on the layout grid whose sum stays within the
    sizing's length step of the total."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"{units!r} series units is not a positive whole number")
    if isinstance(total_um, bool) or not isinstance(total_um, (int, float)) or not (
            math.isfinite(total_um) and total_um > 0):
        raise ValueError(f"total length {total_um!r} um is not a positive number")
    unit = round(round(total_um / units / grid_um) * grid_um, 3)
    if not abs(unit * units - total_um) <= bandgap.GRID_UM / 2 + 1e-9:
        raise ValueError(f"{units} units of {unit} um miss the total of {total_um} um by more than "
                         f"{bandgap.GRID_UM / 2:g} um")
    return unit


def resistor_chain(name, top, bottom, body, units, width_um, length_um):
    """Equal res_xhigh_po units in series from top to bottom, the junctions named after the chain."""
    nodes = [top] + [f"{name}_{index}" for index in range(1, units)] + [bottom]
    return [f"{name}{index} {nodes[index]} {nodes[index + 1]} {body} {bandgap.RESISTOR} "
            f"w={width_um} l={length_um}" for index in range(units)]


def bias_deck(bias, amp, vref, vin=3.3, vpre=budget.VPRE_TARGET_V):
    """The bias block at tt, 27 C, every copy's drain held near its voltage in regulation."""
    d = bias["devices"]

    def line(name, drain, gate, source, body, entry):
        return (f"x{name.lower()} {drain} {gate} {source} {body} sky130_fd_pr__{entry['device']} "
                f"w={entry['w']} l={entry['l']} nf={entry['nf']}")

    held = {"tail": vref + 1.0, "nk": 1.6, "detect": vref + 1.0, "sink": 0.4, "h2": vin - 1.7,
            "vgate": vin - 1.6}
    lines = ["* bias block at tt", spice.header("tt"), f"vin vin 0 {vin}", f"vpre vpre 0 {vpre}",
             f"vref vref 0 {vref:.6g}",
             line("MSHIFT", "d0", "d0", "vref", "0", d["MSHIFT"]),
             line("MFOLLOW", "pb", "d0", "x", "0", d["MFOLLOW"]),
             line("MSTART", "vin", "vpre", "d0", "0", d["MSTART"]),
             *resistor_chain("xrbias", "x", "0", "0", bias["resistor_units"], bias["resistor_width_um"],
                             bias["resistor_length_um"]),
             line("MPREF", "pb", "pb", "vin", "vin", d["MPREF"]),
             line("MPSHIFT", "d0", "pb", "vin", "vin", d["MPSHIFT"]),
             line("MPTAIL", "tail", "pb", "vin", "vin", d["MPTAIL"]),
             line("MPCLAMP", "nk", "pb", "vin", "vin", d["MPCLAMP"]),
             line("MPRETURN", "nb", "pb", "vin", "vin", d["MPRETURN"]),
             line("MPDETECT", "detect", "pb", "vin", "vin", d["MPDETECT"]),
             line("MPULLREF", "pbu", "pbu", "vin", "vin", d["MPULLREF"]),
             line("MNREF", "nb", "nb", "0", "0", d["MNREF"]),
             line("MNTAIL", "sink", "nb", "0", "0", d["MNTAIL"]),
             line("MNHOLD", "h2", "nb", "0", "0", d["MNHOLD"]),
             line("MNPULL", "pbu", "nb", "0", "0", d["MNPULL"]),
             line("MPULLUP", "vgate", "pbu", "vin", "vin", amp["pull_up"])]
    lines += [f"v{node} {node} 0 {voltage:.6g}" for node, voltage in held.items()]
    lines += [".control", "op", "let reference = v(x) / 1", "print reference"]
    lines += [f"let copy_{node} = abs(i(v{node}))" for node in held] + [f"print copy_{node}" for node in held]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_bias(s, vref, amp, hold, opamp, softstart, core_runs, prereg):
    reference = 1e-6
    width = 0.35
    ohms = vref / reference

    # MSHIFT carries one pmos finger and MFOLLOW the reference at the same density, so X sits at VREF
    shift = mos("nfet_g5v0d10v5", 10.0, 2.0)
    follow = mos("nfet_g5v0d10v5", shift["w"] * reference / PMOS_FINGER_A, shift["l"])
    start = mos("nfet_g5v0d10v5", 1.0, 4.0, 1)

    # pmos mirror in 2/4 units and nmos mirror in 5/2 fingers, each copy a whole number of them
    def pmos(current, what, split=1):
        count = fingers(current, PMOS_FINGER_A, what)
        if split == 1:
            return mos("pfet_g5v0d10v5", 2.0 * count, 4.0, count)
        width, length = PMOS_ROW_FINGER_UM
        return mos("pfet_g5v0d10v5", width * split * count, length, count * split)

    def nmos(current, what):
        count = fingers(current, NMOS_FINGER_A, what)
        return mos("nfet_g5v0d10v5", 5.0 * count, 2.0, count)

    copies = {"MPREF": (reference, "reference through MFOLLOW and RBIAS"),
              "MPSHIFT": (PMOS_FINGER_A, "MSHIFT"),
              "MPTAIL": (amp["tail_a"], "error amplifier tail"),
              "MPCLAMP": (amp["n1_clamp_current_a"], "first-stage clamp"),
              "MPRETURN": (reference, "nmos mirror's reference"),
              "MPDETECT": (softstart["tail_a"], "soft-start comparator tail"),
              "MNREF": (reference, "nmos mirror's reference"),
              "MNTAIL": (opamp["tail_a"], "bandgap op amp tail"),
              "MNHOLD": (hold["replica_current_a"], "gate-hold sink"),
              "MNPULL": (amp["pull_up_master_a"], "pull-up master")}
    devices = {"MSHIFT": shift, "MFOLLOW": follow, "MSTART": start, "MPULLREF": amp["pull_up_master"]}
    for name, (current, what) in copies.items():
        if name in PMOS_ROW + PMOS_APART:
            devices[name] = pmos(current, f"{name} ({what})", PMOS_ROW_SPLIT)
        else:
            devices[name] = (pmos if name.startswith("MP") else nmos)(current, f"{name} ({what})")

    # MSTART lifts D0 from zero; in operation its gate sits below D0 = VREF + MSHIFT's gate voltage
    start_leak = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            name = f"{corner} {temp}"
            d0 = (core_runs[corner][temp]["vref"] + s.point(
                "nfet_g5v0d10v5", corner, temp, shift["l"], 0.5, PMOS_FINGER_A / resistor_ratio(corner),
                shift["w"]).vgs)
            gate = max(0.0, prereg["runs"][name]["vpre_max"] - d0)
            leak = s.tables.curve("nfet_g5v0d10v5", corner, temp, start["l"], 1.2).at_vgs(
                gate).id_per_um * start["w"]
            # the leak adds to MSHIFT's current and lifts X by leak / gm
            gm_id = s.point("nfet_g5v0d10v5", corner, temp, shift["l"], 0.5,
                            PMOS_FINGER_A / resistor_ratio(corner), shift["w"]).gm_id
            start_leak[name] = (leak, leak / (gm_id * PMOS_FINGER_A / resistor_ratio(corner))
                                / core_runs[corner][temp]["vref"])
    leak_case, (leak, reference_error) = worst(start_leak, key=lambda value: value[1])
    s.check("reference error from the start device in operation", reference_error, 0.001, "")

    total_length = bandgap.unit_length(width, ohms)
    unit_length = series_unit(total_length, BIAS_RESISTOR_UNITS)
    bias = {"reference_a": reference, "resistor_ohm": ohms, "resistor_width_um": width,
            "resistor_units": BIAS_RESISTOR_UNITS, "resistor_length_um": unit_length,
            "resistor_total_length_um": total_length,
            "resistor_drawn_ohm": BIAS_RESISTOR_UNITS * bandgap.resistance(width, unit_length),
            "resistor_whole_ohm": bandgap.resistance(width, total_length), "devices": devices,
            "copies": copies, "start_leak_a": leak, "start_leak_case": leak_case,
            "start_reference_error": reference_error,
            # branches from VIN in units of the reference: MPREF, MPSHIFT, MPRETURN, MPDETECT
            "vin_branches": (reference + PMOS_FINGER_A + reference + softstart["tail_a"]) / reference}
    output = spice.run(bias_deck(bias, amp, vref), s.folder / "runs" / "bias_tt")
    nodes = ("tail", "nk", "detect", "sink", "h2", "vgate")
    found = spice.figures(output, ["reference"] + [f"copy_{node}" for node in nodes])
    measured = {node: found[f"copy_{node}"] for node in nodes}
    bias["simulated_reference_a"] = found["reference"] / bias["resistor_drawn_ohm"]
    bias["simulated_a"] = measured
    # the pull-up's five fingers copy the one-finger master less than five times over
    bias["designed_a"] = {"tail": amp["tail_a"], "nk": amp["n1_clamp_current_a"], "detect": softstart["tail_a"],
                          "sink": opamp["tail_a"], "h2": hold["replica_current_a"], "vgate": PULL_UP_A}
    bias["pull_fingers_derived"] = round(devices["MNPULL"]["nf"] * PULL_UP_A / measured["vgate"])
    s.keep("nmos fingers of MNPULL for a 10 uA pull-up", bias["pull_fingers_derived"], devices["MNPULL"]["nf"])
    return bias


# currents

def currents(s, result):
    """Input current by consumer at tt, 27 C, 3.3 V and at ff, low resistance, 125 C, 5.5 V,
    the latter without and with the resistor coefficient."""
    core = result["bandgap"]
    prereg = result["prereg"]
    bias = result["bias"]
    string = result["string"]
    runs = core["runs"]
    vref_tt = runs["tt"][27]["vref"]
    vref_hot = runs["ff"][125]["vref"]
    core_tt = 2 * core_current(core["core"], runs["tt"][27])
    core_hot = 2 * core_current(core["core"], runs["ff"][125])
    coefficient = 1 / budget.resistor_factor(125, "ff")
    low = 1 / resistor_ratio("ff")
    bias_scale = vref_hot / vref_tt * low
    opamp = result["opamp"]["tail_a"]
    pull_up = result["startup"]["sense_current_a"]
    first_stage = result["error_amp"]["tail_a"] + result["error_amp"]["n1_clamp_current_a"]
    hold = result["hold"]["replica_current_a"]
    driver = result["error_amp"]["amplifier"]["pull_up_a"] + result["error_amp"]["pull_up_master_a"]
    bias_total = bias["reference_a"] * bias["vin_branches"]
    divider = prereg["runs"]["tt 27"]["vpre_tt"] / prereg["divider_ohm"]
    divider_hot = prereg["runs"]["ff 125"]["vpre_top"] / prereg["divider_ohm"] * low

    rows = {
        "bandgap core and its op amp": (core_tt + opamp + pull_up,
                                        core_hot + opamp * bias_scale + pull_up * low, True),
        "pre-regulator": (prereg["runs"]["tt 27"]["r3_tt"] + divider,
                          prereg["runs"]["ff 125"]["r3_top"] + divider_hot, True),
        "error amplifier first stage": (first_stage, first_stage * bias_scale, True),
        "driver stage": (driver, driver * bias_scale, True),
        "feedback string": (string["current_a"], string["current_a"] * low, True),
        "pass gate hold": (hold, hold * bias_scale, True),
        "bias": (bias_total, bias_total * bias_scale, True),
    }
    table = {}
    for name, (typical, hot, scales) in rows.items():
        table[name] = {"tt_a": typical, "worst_a": hot,
                       "worst_with_coefficient_a": hot * (coefficient if scales else 1),
                       "budget_tt_a": budget.CURRENTS_A[name][0],
                       "budget_worst_a": budget.CURRENTS_A[name][1]}
    totals = {key: sum(row[key] for row in table.values())
              for key in ("tt_a", "worst_a", "worst_with_coefficient_a")}
    for name, row in table.items():
        s.line(f"current of {name} at tt", row["tt_a"], row["budget_tt_a"], "A")
        s.line(f"current of {name} at the worst corner", row["worst_a"], row["budget_worst_a"], "A")
    s.check("quiescent current at tt", totals["tt_a"], budget.CURRENT_TOTAL_A[0], "A")
    s.check("quiescent current at the worst corner", totals["worst_a"], budget.CURRENT_TOTAL_A[1], "A")
    s.check("quiescent current at the worst corner with the resistor coefficient",
          totals["worst_with_coefficient_a"], budget.IQ_MAX_A, "A")
    return {"rows": table, "totals": totals}


# accuracy

def accuracy(s, result):
    bg = result["bandgap_figures"]
    core = result["bandgap"]
    string = result["string"]
    scale = string["vout_nominal_v"] / bg["vref_v"]

    resistor_sigma = max(resistor_term(s, core["core"], core_current(core["core"], core["runs"]["tt"][temp]),
                                       temp)[0] for temp in TEMPERATURES)
    pnp = s.coefficients.pnp_mv * 1e-3
    pnp_sigma = max(abs(g["pnp"]) for g in bg["gains"].values()) * pnp * math.sqrt(1 + 1 / 8)
    amp = result["error_amp"]
    a_p = s.coefficients.threshold("pfet_g5v0d10v5") * 1e-3
    a_n = s.coefficients.threshold("nfet_g5v0d10v5") * 1e-3
    ratio = amp["load_op"]["gm_id"] / amp["pair_op"]["gm_id"]
    ea_sigma = math.sqrt(2 * a_p ** 2 / (amp["pair"]["w"] * amp["pair"]["l"])
                         + 2 * (a_n * ratio) ** 2 / (amp["load"]["w"] * amp["load"]["l"]))

    mismatch = {
        "bandgap op amp offset": result["opamp"]["term_3sigma_v"],
        "core resistor mismatch": THREE_SIGMA * resistor_sigma * scale,
        "pnp mismatch": THREE_SIGMA * pnp_sigma * scale,
        "error amplifier offset": THREE_SIGMA * ea_sigma * scale,
        "feedback string ratio": string["mismatch_3sigma_v"],
    }

    runs = core["runs"]
    target = budget.VOUT_V
    opamp_systematic = max(abs(v) for v in result["opamp"]["systematic_offset_v"].values()) * max(
        abs(g["offset"]) for g in bg["gains"].values())
    excursion = max(abs(runs[c][t]["vref"] * scale - target) for c in CORNERS for t in DRIFT_TEMPERATURES)
    excursion += opamp_systematic * scale
    nominal = runs["tt"]
    shifts = {name: (value["vref"] - runs[name.split()[0]][int(name.split()[1])]["vref"]) * scale
              for name, value in core["coefficient"].items()}
    shift_case, shift = worst({name: abs(value) for name, value in shifts.items()})
    passes = result["pass"]
    light, heavy = passes["loop"][budget.LOAD_MIN_A], passes["loop"][budget.LOAD_MAX_A]
    load_regulation = (heavy["vsg"] - light["vsg"]) / (amp["dc_gain"] * amp["amplifier"]["beta"])
    line = (budget.VIN_MAX_V - budget.VIN_MIN_V) * heavy["gds"] / heavy["gm"] / (
        amp["dc_gain"] * amp["amplifier"]["beta"])
    systematic = max(abs(v) for v in amp["systematic_offset_v"].values()) * scale
    spans = {
        "reference over corners and temperature": excursion,
        "resistor coefficient Vbe shift at 125 C": shift,
        "line and load regulation": load_regulation + line + systematic + amp["n1_clamp_offset_v"] * scale,
        "start-up branch current": result["startup"]["vref_shift_v"] * scale,
    }
    rss = math.sqrt(sum(v * v for v in mismatch.values()))
    total = rss + sum(spans.values())
    for name, value in mismatch.items():
        if name in budget.MISMATCH_TERMS_V:
            s.line(f"accuracy term {name}", value, budget.MISMATCH_TERMS_V[name], "V")
    for name, value in spans.items():
        s.line(f"accuracy term {name}", value, budget.SPAN_TERMS_V[name], "V")
    s.check("accuracy total", total, budget.ACCURACY_TOTAL_V, "V")
    s.check("accuracy total against the specification", total, budget.ACCURACY_V, "V")
    largest, largest_value = worst({**mismatch, **spans})
    return {"mismatch_3sigma_v": mismatch, "spans_v": spans, "rss_v": rss, "total_v": total,
            "largest": largest, "largest_v": largest_value,
            "worst_of_30_v": rss / THREE_SIGMA * WORST_OF_30_SIGMA + sum(spans.values()),
            "coefficient_shifts_v": shifts, "coefficient_case": shift_case,
            "parts": {"load_regulation_v": load_regulation, "line_v": line,
                      "opamp_systematic_v": opamp_systematic * scale,
                      "amplifier_systematic_v": systematic,
                      "first_stage_clamp_v": amp["n1_clamp_offset_v"] * scale}}


# whole sizing

def size(folder, tables_, coefficients, strict=True):
    """Every block's sizes and budgets; with strict, the first budget that fails is raised,
    otherwise every miss is listed under "misses"."""
    s = Sizing(tables_, coefficients, folder, strict)
    result = {}
    result["pass"] = size_pass(s)
    result["bandgap"] = size_core(s)
    result["bandgap_figures"] = bandgap_figures(s, result["bandgap"])
    vref = result["bandgap_figures"]["vref_v"]
    result["string"] = size_string(s, vref)
    scale = result["string"]["vout_nominal_v"] / vref
    result["hold"] = size_hold(s, result["pass"], result["string"])
    result["error_amp"] = size_error_amp(s, result["pass"], result["hold"], result["string"], vref)
    shift = result["hold"]["shift"]
    result["hold"]["shift_op"] = op_dict(s.point("pfet_g5v0d10v5", "tt", 27, shift["l"], 1.2,
                                                 result["hold"]["replica_current_a"], shift["w"]))
    result["hold"]["replica_op"] = op_dict(s.point("pfet_g5v0d10v5", "tt", 27, budget.PASS_LENGTH_UM, 1.2,
                                                   result["hold"]["replica_current_a"],
                                                   result["hold"]["replica"]["w"]))
    result["undershoot"] = undershoot(s, result["error_amp"], result["pass"], result["hold"],
                                      result["string"])
    s.check("undershoot estimate", result["undershoot"]["dip_v"], budget.UNDERSHOOT_MAX_V, "V")
    result["opamp"] = size_opamp(s, result["bandgap_figures"], scale)
    result["startup"] = size_startup(s, result["opamp"], result["bandgap_figures"])
    load = (2 * result["bandgap_figures"]["branch_current_a"] + result["opamp"]["tail_a"]
            + result["startup"]["sense_current_a"])
    result["prereg"] = size_prereg(s, load)
    opamp = result["opamp"]
    drains = {name: run["vpre_max"] - s.point("pfet_g5v0d10v5", *name.split()[:1], int(name.split()[1]),
                                                opamp["load"]["l"], 1.2, opamp["tail_a"] / 2,
                                                opamp["load"]["w"]).vgs
              for name, run in result["prereg"]["runs"].items()}
    opamp["drain_case"], opamp["drain_max_v"] = worst(drains)
    cascode = opamp["cascode"]
    bounds = {name: run["vpre_max"] - s.point("nfet_g5v0d10v5", *name.split()[:1], int(name.split()[1]),
                                              cascode["l"], 1.2, opamp["tail_a"] / 2, cascode["w"]).vgs
              for name, run in result["prereg"]["runs"].items()}
    opamp["cascode_bound_case"], opamp["cascode_bound_v"] = worst(bounds)
    result["softstart"] = size_softstart(s, vref)
    result["bias"] = size_bias(s, vref, result["error_amp"], result["hold"], opamp, result["softstart"],
                               result["bandgap"]["runs"], result["prereg"])
    result["currents"] = currents(s, result)
    result["accuracy"] = accuracy(s, result)
    result["misses"] = [str(error) for error in s.misses]
    result["lines_over"] = [str(error) for error in s.lines_over]
    result["disagreements"] = s.disagreements
    return result
