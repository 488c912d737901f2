"""Loop gain from a Tian probe, and the phase margin at each 0 dB crossing."""

import cmath
import math
from dataclasses import dataclass

LIMIT_DEG = 45.0

# a return this far from 0 degrees at the lowest frequency is not a negative loop
START_PHASE_LIMIT_DEG = 90.0


class LoopError(ValueError):
    pass


def tian(driver, loop_input, current):
    """Loop gain at one frequency from the probe's two AC runs.

    The probe's voltage source lifts the loop input above the driver side, and
    its current source pushes current into the loop input. driver and
    loop_input are the two sides' voltages in the voltage run; current is the
    current that the driver side sends through the voltage source in the
    current run. This is Middlebrook's double injection, T = (Tv Ti - 1) /
    (Tv + Ti + 2), which Tian's probe reproduces.
    """
    if loop_input == 0 or current == -1:
        raise LoopError("the probe reads a zero voltage or current where it divides")
    voltage_ratio = -driver / loop_input
    current_ratio = -current / (current + 1)
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise LoopError("the probe's two runs give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def unwrap_degrees(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


@dataclass(frozen=True)
class Crossing:
    frequency_hz: float
    margin_deg: float


@dataclass(frozen=True)
class Margin:
    crossings: tuple
    peak_db: float

    @property
    def least(self):
        """The crossing of least margin, or None where the gain never crosses 0 dB."""
        if not self.crossings:
            return None
        return min(self.crossings, key=lambda crossing: crossing.margin_deg)

    def passes(self, limit=LIMIT_DEG):
        return self.least is not None and self.least.margin_deg >= limit


def margins(frequencies, gains):
    """Every 0 dB crossing of a loop gain swept upward in frequency.

    The phase is unwrapped from the lowest frequency, where a negative loop
    reads near 0 degrees, and the margin is 180 degrees plus the phase.
    Between two points the crossing is interpolated in log frequency on the
    gain in dB and the phase.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError(f"{len(frequencies)} frequencies for {len(gains)} gains; need at least two of each")
    for frequency, gain in zip(frequencies, gains):
        if not (math.isfinite(frequency) and frequency > 0):
            raise LoopError(f"frequency {frequency!r} is not a positive number")
        if not (cmath.isfinite(gain) and gain != 0):
            raise LoopError(f"loop gain {gain!r} at {frequency:g} Hz is not a finite, non-zero number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies do not rise")

    phases = unwrap_degrees(gains)
    if abs(phases[0]) > START_PHASE_LIMIT_DEG:
        raise LoopError(f"the loop gain reads {phases[0]:.1f} degrees at {frequencies[0]:g} Hz: "
                        "not a negative loop, or the return is not inverted")
    decibels = [20 * math.log10(abs(gain)) for gain in gains]
    if decibels[-1] >= 0:
        raise LoopError(f"the loop gain is still {decibels[-1]:.2f} dB at {frequencies[-1]:g} Hz, "
                        "the top of the sweep")

    crossings = []
    for k in range(len(gains) - 1):
        if (decibels[k] >= 0) == (decibels[k + 1] >= 0):
            continue
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        low, high = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
        frequency = 10 ** (low + share * (high - low))
        phase = phases[k] + share * (phases[k + 1] - phases[k])
        crossings.append(Crossing(frequency, 180 + phase))
    return Margin(tuple(crossings), max(decibels))
