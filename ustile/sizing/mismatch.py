"""Mismatch coefficients measured from the kit's own mismatch models.

Every coefficient is that of a single device, as the model cards define it
(sigma times sqrt(W L)). The difference of a matched pair has sqrt(2) times
the sigma of one device.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import spice, tables

SEED = 4242
SAMPLES = 200
PASSIVE_FACTOR = 3
MINIMUM_SAMPLES = 30
CURRENT_A = 1e-6

THRESHOLD_DEVICES = ("nfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
MOS_WIDTH_UM = 10.0
MOS_LENGTH_UM = 10.0

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"
RESISTOR_WIDTH_UM = 1.41
RESISTOR_LONG_UM = 100.0
RESISTOR_SHORT_UM = 10.0

PNP_MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

GROUPS = THRESHOLD_DEVICES + ("body_long", "body_short", "head", "pnp")
PASSIVE_GROUPS = ("body_long", "body_short", "head", "pnp")


@dataclass(frozen=True)
class Coefficients:
    nfet_01v8_mv_um: float
    nfet_g5v0d10v5_mv_um: float
    pfet_g5v0d10v5_mv_um: float
    body_long_pct_um: float
    body_short_pct_um: float
    head_pct_sqrt_um: float
    pnp_mv: float
    samples: int
    passive_samples: int
    seed: int
    current_a: float
    mos_width_um: float
    mos_length_um: float
    resistor_width_um: float
    resistor_long_um: float
    resistor_short_um: float

    @property
    def relative_error(self):
        return relative_error(self.samples)

    def threshold(self, device):
        if device not in THRESHOLD_DEVICES:
            raise ValueError(f"no threshold mismatch measured for {device!r}; "
                             f"measured are {', '.join(THRESHOLD_DEVICES)}")
        return getattr(self, f"{device}_mv_um")

    def standard_error(self, name):
        passive = name.startswith(("body", "head", "pnp"))
        return getattr(self, name) * relative_error(self.passive_samples if passive else self.samples)


# statistics

def sigma(values):
    """Sample standard deviation (n - 1 in the denominator)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"a standard deviation needs at least 2 values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("values to a standard deviation must be finite")
    mean = math.fsum(values) / len(values)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def relative_sigma(values):
    values = [float(value) for value in values]
    spread = sigma(values)
    mean = math.fsum(values) / len(values)
    if not mean > 0:
        raise ValueError(f"a relative standard deviation needs a positive mean, got {mean!r}")
    return spread / mean


def coefficient(sigma_value, width_um, length_um):
    """Sigma scaled to unit area, sigma sqrt(W L)."""
    if not (math.isfinite(sigma_value) and sigma_value >= 0):
        raise ValueError(f"sigma {sigma_value!r} is not a finite, non-negative number")
    for name, value in (("width", width_um), ("length", length_um)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} um is not a positive number")
    return sigma_value * math.sqrt(width_um * length_um)


def relative_error(samples):
    """Relative standard error of a sample sigma of normal data."""
    return 1 / math.sqrt(2 * (samples - 1))


# deck

def vectors(group, samples):
    # the card gives both heads of a resistor one draw, so one head is sampled
    if group == "head":
        return [f"v(body_short_{index},xbody_short_{index}.t1)" for index in range(samples)]
    return [f"v({group}_{index})" for index in range(samples)]


def group_samples(group, samples):
    # resistors and pnps cost little against the mos expansion, so they take more samples
    return samples if group in THRESHOLD_DEVICES else samples * PASSIVE_FACTOR


def run_folder(folder, group):
    return Path(folder) / ("passive" if group in PASSIVE_GROUPS else "mos")


def deck(samples, seed, part="mos"):
    """The mos part or the passive part; they run apart, since ngspice's subcircuit
    expansion grows faster than the instance count."""
    if part not in ("mos", "passive"):
        raise ValueError(f"unknown part {part!r}")
    lines = [f"* mismatch samples at tt, seed {seed}, {part}", spice.header("tt", seed=seed)]
    passive = group_samples("pnp", samples)
    devices = THRESHOLD_DEVICES if part == "mos" else ()
    groups = [group for group in GROUPS if (group in PASSIVE_GROUPS) == (part == "passive")]

    # diode-connected mos, body on source
    for name in devices:
        device = tables.device(name)
        for index in range(samples):
            node = f"{name}_{index}"
            lines.append(f"x{node} {node} {node} 0 0 {device.model} "
                         f"l={MOS_LENGTH_UM:g} w={MOS_WIDTH_UM:g} nf=1")
            source, sink = ("0", node) if device.polarity > 0 else (node, "0")
            lines.append(f"i{node} {source} {sink} {CURRENT_A:g}")

    # resistors, r1 and substrate grounded
    resistors = (("body_long", RESISTOR_LONG_UM), ("body_short", RESISTOR_SHORT_UM)) if part == "passive" else ()
    for group, length in resistors:
        for index in range(passive):
            node = f"{group}_{index}"
            lines.append(f"x{node} {node} 0 0 {RESISTOR_MODEL} "
                         f"w={RESISTOR_WIDTH_UM:g} l={length:g}")
            lines.append(f"i{node} 0 {node} {CURRENT_A:g}")

    # pnp, collector and base grounded
    for index in range(passive if part == "passive" else 0):
        node = f"pnp_{index}"
        lines.append(f"x{node} 0 0 {node} {PNP_MODEL}")
        lines.append(f"i{node} 0 {node} {CURRENT_A:g}")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"wrdata {group}.dat " + " ".join(vectors(group, group_samples(group, samples)))
              for group in groups]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_samples(path, names):
    """One operating-point value for each name; a missing or bad column fails."""
    columns = spice.read_columns(path)
    values = []
    for name in names:
        if name not in columns:
            raise spice.SimulationError(f"{path} has no column {name}")
        column = columns[name]
        if len(column) != 1:
            raise spice.SimulationError(f"{path}: {name} holds {len(column)} rows, not one")
        if not math.isfinite(column[0]):
            raise spice.SimulationError(f"{path}: {name} is {column[0]}")
        values.append(column[0])
    return values


# measurement

def measure(folder, samples=SAMPLES, seed=SEED):
    """One tt run with mismatch on; every group holds `samples` instances."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < MINIMUM_SAMPLES:
        raise ValueError(f"samples must be an integer of at least {MINIMUM_SAMPLES}, got {samples!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")

    # remove an earlier run's files, so a run that writes none fails
    folder = Path(folder)
    for group in GROUPS:
        (run_folder(folder, group) / f"{group}.dat").unlink(missing_ok=True)
    spice.run_all([(deck(samples, seed, part), folder / part) for part in ("mos", "passive")])
    values = {group: read_samples(run_folder(folder, group) / f"{group}.dat",
                                  vectors(group, group_samples(group, samples)))
              for group in GROUPS}

    thresholds = {f"{name}_mv_um": 1e3 * coefficient(sigma(values[name]), MOS_WIDTH_UM,
                                                      MOS_LENGTH_UM)
                  for name in THRESHOLD_DEVICES}
    return Coefficients(
        **thresholds,
        body_long_pct_um=100 * coefficient(relative_sigma(values["body_long"]),
                                           RESISTOR_WIDTH_UM, RESISTOR_LONG_UM),
        body_short_pct_um=100 * coefficient(relative_sigma(values["body_short"]),
                                            RESISTOR_WIDTH_UM, RESISTOR_SHORT_UM),
        head_pct_sqrt_um=100 * relative_sigma(values["head"]) * math.sqrt(RESISTOR_WIDTH_UM),
        pnp_mv=1e3 * sigma(values["pnp"]),
        samples=samples,
        passive_samples=group_samples("pnp", samples),
        seed=seed,
        current_a=CURRENT_A,
        mos_width_um=MOS_WIDTH_UM,
        mos_length_um=MOS_LENGTH_UM,
        resistor_width_um=RESISTOR_WIDTH_UM,
        resistor_long_um=RESISTOR_LONG_UM,
        resistor_short_um=RESISTOR_SHORT_UM)
