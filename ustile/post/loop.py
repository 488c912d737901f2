"""Phase margins of the LDO's loop from the loop bench's probe runs.

Run by signoff after the loop bench's deck: it reads the voltage and current injection runs
that the deck wrote in $SIGNOFF_DIR for each load, and prints the least margin of each.
"""

import sys

from ustile.loops import margin, probe
from ustile.post import run_folder
from ustile.sizing import spice

# file tag, load and the figure it is printed under
LOADS = (("0p1ma", "0.1 mA", "pm_deg"), ("1ma", "1 mA", "pm_deg"), ("10ma", "10 mA", "pm_deg"),
         ("no_load", "no load", "pm_no_load_deg"))


def gains(folder, tag):
    """Frequencies and loop gains of one load's two probe runs."""
    return probe.loop_gain(folder, f"loop_{tag}_voltage.data", f"loop_{tag}_current.data")


def least(folder, tag):
    """The crossing of least margin; a loop that never crosses 0 dB has none, which is an error."""
    frequencies, loop = gains(folder, tag)
    result = margin.margins(frequencies, loop)
    if result.least is None:
        raise margin.LoopError(f"the loop gain at {tag} never crosses 0 dB (peak {result.peak_db:.1f} dB)")
    return result


def main(argv=None):
    folder = run_folder("loop", argv)
    if folder is None:
        return 2
    lines = []
    try:
        for tag, load, name in LOADS:
            result = least(folder, tag)
            crossings = ", ".join(f"{crossing.frequency_hz / 1e3:.4g} kHz at {crossing.margin_deg:.2f} degrees"
                                  for crossing in result.crossings)
            lines.append(f"loop at {load} crosses 0 dB at {crossings}")
            lines.append(f"{name} = {result.least.margin_deg:.4f}")
    except (spice.SimulationError, margin.LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
