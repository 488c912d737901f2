"""Bandgap core: resistor units, core decks with an ideal op amp, and the
linear model that gives the offset gain and the resistor sensitivities."""

import math
from dataclasses import dataclass

from . import spice

BOLTZMANN_OVER_Q = 8.617333e-5
SHEET_OHM = 2000.0
HEAD_OHM_UM = 188.2
MODELLED_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
VREF_SWEEP_V = (1.1, 1.4)
VREF_STEP_V = 1e-3
CORE_NODES = ("vref", "ta", "tb", "qa", "qb", "rb")
GRID_UM = 0.01


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# res_xhigh_po units

def resistance(width_um, length_um, sheet_ohm=SHEET_OHM):
    """Body and both heads of one res_xhigh_po, after the kit's model card."""
    if width_um not in MODELLED_WIDTHS_UM:
        raise ValueError(f"res_xhigh_po width {width_um} um is not a modelled width")
    effective_width = width_um - 0.056 - 0.0672 * max(0.69 - width_um, 0)
    body = sheet_ohm * (length_um - 0.0592) / effective_width
    head = HEAD_OHM_UM / (width_um - 0.056 - 0.0672 * max(0.69 - width_um, 0) + 1.41)
    return body + 2 * head


def unit_length(width_um, ohms):
    """Drawn length, on a 0.01 um step, whose resistance is nearest to ohms."""
    if ohms <= resistance(width_um, 1.0):
        raise ValueError(f"{ohms:.0f} Ohm is too small for a res_xhigh_po of width {width_um} um")
    low, high = 1.0, 1e5
    for _ in range(200):
        middle = (low + high) / 2
        if resistance(width_um, middle) < ohms:
            low = middle
        else:
            high = middle
    return round(round(low / GRID_UM) * GRID_UM, 2)


@dataclass(frozen=True)
class Core:
    """Two branches of `units` res_xhigh_po units from VREF, tapped after `tap_units`,
    Q1 (one pnp) under branch A, R1 (series x parallel units) and Q8 (eight) under B."""
    width_um: float
    length_um: float
    units: int
    tap_units: int
    series: int
    parallel: int

    @property
    def tap_fraction(self):
        return self.tap_units / self.units

    @property
    def ratio(self):
        return self.units * self.parallel / self.series

    @property
    def unit_ohm(self):
        return resistance(self.width_um, self.length_um)

    @property
    def unit_area_um2(self):
        return self.width_um * self.length_um

    @property
    def unit_count(self):
        return 2 * self.units + self.series * self.parallel

    def areas_um2(self):
        """Drawn body area of each resistor of the linear model."""
        a = self.unit_area_um2
        return {"ra_top": a * self.tap_units, "ra_bottom": a * (self.units - self.tap_units),
                "rb_top": a * self.tap_units, "rb_bottom": a * (self.units - self.tap_units),
                "r1": a * self.series * self.parallel}


def core_lines(core, prefix, offset_v=0.0, resistor_scale=None):
    """Netlist lines of one core hung from the shared swept node vref.

    The ideal op amp is the sweep itself: VREF is read where the taps differ by
    offset_v (TA - TB), so no zero-current state can be picked up. A resistor
    of the linear model (ra_top, ra_bottom, rb_top, rb_bottom, r1) can have its
    units' length scaled for the sensitivity runs.
    """
    scale = resistor_scale or {}
    p = prefix

    def unit(name, a, b, group):
        length = core.length_um * scale.get(group, 1.0)
        return f"x{p}{name} {a} {b} 0 {RESISTOR} w={core.width_um} l={length:.6g}"

    lines = []
    for branch, bottom in (("a", f"{p}qa"), ("b", f"{p}rb")):
        nodes = ["vref"] + [f"{p}{branch}{k}" for k in range(1, core.units)] + [bottom]
        nodes[core.tap_units] = f"{p}t{branch}"
        for k in range(core.units):
            group = f"r{branch}_{'top' if k < core.tap_units else 'bottom'}"
            lines.append(unit(f"r{branch}{k}", nodes[k], nodes[k + 1], group))
    for column in range(core.parallel):
        nodes = [f"{p}rb"] + [f"{p}r1_{column}_{k}" for k in range(1, core.series)] + [f"{p}qb"]
        for k in range(core.series):
            lines.append(unit(f"r1_{column}_{k}", nodes[k], nodes[k + 1], "r1"))
    lines.append(f"x{p}q1 0 0 {p}qa {PNP}")
    for k in range(8):
        lines.append(f"x{p}q8_{k} 0 0 {p}qb {PNP}")
    lines.append(f"v{p}offset {p}tbo {p}tb {offset_v:.9g}")
    return lines


def core_deck(cores, corner, temperatures, seed=None):
    """One run of every core of the mapping prefix -> (core, offset, scale).

    Prints PREFIXNODE_T = value for each node of CORE_NODES where the core's
    taps balance, T with m for minus.
    """
    low, high = VREF_SWEEP_V
    lines = [f"* bandgap cores at {corner}", spice.header(corner, seed=seed), "vref vref 0 1.2"]
    for prefix, (core, offset, scale) in cores.items():
        lines += core_lines(core, prefix, offset, scale)
    lines += [".control"]
    for temperature in temperatures:
        tag = f"{temperature}".replace("-", "m")
        lines += [f"option temp={temperature}", f"dc vref {low} {high} {VREF_STEP_V}"]
        for p in cores:
            for node in CORE_NODES:
                lines.append(f"meas dc {p}{node}_{tag} find v({node if node == 'vref' else p + node}) "
                             f"when v({p}ta)=v({p}tbo)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_core(output, prefix, temperatures):
    values = {}
    for temperature in temperatures:
        tag = f"{temperature}".replace("-", "m")
        names = [f"{prefix}{node}_{tag}" for node in CORE_NODES]
        found = spice.figures(output, names)
        values[temperature] = {node: found[f"{prefix}{node}_{tag}"] for node in CORE_NODES}
    return values


# linear model

def _solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("the core's linear model is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[r][size] / rows[r][r] for r in range(size)]


def linear_gains(core, branch_current_a, temp_c, ideality):
    """dVREF per volt of op amp offset, per unit relative error of each resistor,
    and per volt added to Q1's Vbe (pnp).

    Unknowns dVREF, dIA, dIB. Branch A: VREF - IA (Ra1 + Ra2) = Vbe(IA).
    Branch B: VREF - IB (Rb1 + Rb2) = Vbe(IB/8) + IB R1. The op amp holds
    TA - TB = Vos with TA = VREF - IA Ra1 and TB = VREF - IB Rb1.
    """
    r_unit = core.unit_ohm
    top = core.tap_units * r_unit
    bottom = (core.units - core.tap_units) * r_unit
    r1 = r_unit * core.series / core.parallel
    current = branch_current_a
    emitter = ideality * thermal_voltage(temp_c) / current

    matrix = [[1, -(top + bottom + emitter), 0],
              [1, 0, -(top + bottom + emitter + r1)],
              [0, -top, top]]

    def response(a1=0.0, a2=0.0, b1=0.0, b2=0.0, one=0.0, offset=0.0, pnp=0.0):
        vector = [current * (top * a1 + bottom * a2) + pnp,
                  current * (top * b1 + bottom * b2 + r1 * one),
                  offset - current * top * (b1 - a1)]
        return _solve(matrix, vector)[0]

    return {"offset": response(offset=1.0),
            "ra_top": response(a1=1.0), "ra_bottom": response(a2=1.0),
            "rb_top": response(b1=1.0), "rb_bottom": response(b2=1.0),
            "r1": response(one=1.0), "pnp": response(pnp=1.0)}
