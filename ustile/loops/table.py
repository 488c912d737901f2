"""Every condition of both loops, their worst cases and the hand comparison."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ustile.sizing import spice

from . import hand, margin, probe

MAX_WORKERS = 6

# the hand comparison points and the factors the comparison must tell apart
HAND_POINTS = {"prereg": probe.Condition("tt", 27, 5.5, probe.LAYOUT_VPRE_F),
               "bandgap": probe.Condition("tt", 27, 3.3)}
HAND_SCALES = (0.5, 2.0)
CROSSOVER_TOLERANCE = 0.15

# the bandgap model leaves out the core strings' spread capacitance and the
# cascode nodes, which take 5 to 8 degrees more than the model at the corners
MARGIN_TOLERANCE_DEG = {"prereg": 3.0, "bandgap": 10.0}


@dataclass(frozen=True)
class Row:
    """One loop at one condition: a result, or the reason there is none."""
    loop: str
    condition: probe.Condition
    result: probe.Result = None
    failure: str = ""

    @property
    def least(self):
        return None if self.result is None else self.result.margin.least

    @property
    def passes(self):
        return self.result is not None and self.result.margin.passes()


def workers(requested=None):
    count = requested or min(MAX_WORKERS, os.cpu_count() or 1)
    if not 1 <= count <= MAX_WORKERS:
        raise ValueError(f"{count} workers; the machine is shared, so at most {MAX_WORKERS}")
    return count


def run_one(text, loop, condition, work):
    try:
        return Row(loop, condition, probe.run(text, loop, condition, Path(work) / loop / condition.name))
    except (spice.SimulationError, margin.LoopError) as error:
        return Row(loop, condition, failure=str(error))


def run_all(text, jobs, work, count=None):
    """Run (loop, condition) pairs in parallel; a failed run becomes a row with its reason."""
    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        futures = [pool.submit(run_one, text, loop, condition, work) for loop, condition in jobs]
        return [future.result() for future in futures]


def least(rows, loop):
    """The row of least margin among a loop's rows that cross 0 dB, or None."""
    found = [row for row in rows if row.loop == loop and row.least is not None]
    return min(found, key=lambda row: row.least.margin_deg) if found else None


@dataclass(frozen=True)
class Comparison:
    loop: str
    condition: probe.Condition
    simulated: margin.Crossing
    model: margin.Crossing
    scaled: dict

    @property
    def agrees(self):
        return agrees(self.loop, self.simulated, self.model)

    @property
    def tells_scale_apart(self):
        return not any(agrees(self.loop, self.simulated, crossing) for crossing in self.scaled.values())


def agrees(loop, simulated, model):
    if simulated is None or model is None:
        return False
    ratio = model.frequency_hz / simulated.frequency_hz
    return (abs(ratio - 1) <= CROSSOVER_TOLERANCE
            and abs(model.margin_deg - simulated.margin_deg) <= MARGIN_TOLERANCE_DEG[loop])


def compare(row):
    """The hand model against a probe run, and with its capacitor halved and doubled."""
    if row.result is None:
        raise spice.SimulationError(f"no probe run to compare: {row.failure}")
    frequencies = row.result.frequencies
    model = hand.figure(row.result, frequencies).least
    scaled = {scale: hand.figure(row.result, frequencies, scale).least for scale in HAND_SCALES}
    return Comparison(row.loop, row.condition, row.least, model, scaled)
