# ==============================================================================
# offset_comparator_post.py : comparator offset and hysteresis from its ramp
# ==============================================================================

import os
from pathlib import Path

import numpy as np

from bench.decks import command
from model import measure

COLUMNS = ["comp", "diff", "high"]


def decisions(table):
    """Each decision with the differential input it was taken at.

    comp is sampled once a period, half a period after each falling clock
    edge, so sample k holds the decision taken midway between samples k-1
    and k, where the piecewise-linear ramp is the mean of the two.
    """
    high = table["comp"][1:] > table["high"][1:] / 2
    level = (table["diff"][1:] + table["diff"][:-1]) / 2
    return high, level


def trip(high, level, rising):
    """Input at the single change of decision on one leg of the ramp."""
    start, end = (False, True) if rising else (True, False)
    if high[0] != start or high[-1] != end:
        raise measure.MeasureError(f"the {'rising' if rising else 'falling'} leg does not cross the trip point")
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) != 1:
        raise measure.MeasureError(f"{len(changes)} changes of decision on the {'rising' if rising else 'falling'} leg")
    index = changes[0]
    return (level[index] + level[index + 1]) / 2


def offset_and_hysteresis(table):
    """Offset (mean of the two trip points, sign as an input source) and hysteresis, in volts.

    comp is 1 where the input plus the offset is above zero, so the offset
    is minus the mean trip point. The hysteresis is the rising trip point
    less the falling one.
    """
    high, level = decisions(table)
    top = int(np.argmax(level))
    peak = np.flatnonzero(level >= level[top] - 1e-9)
    rising, falling = slice(0, peak[0]), slice(peak[-1] + 1, len(level))
    if peak[0] < 4 or len(level) - peak[-1] - 1 < 4:
        raise measure.MeasureError("the ramp does not rise and then fall")
    up = trip(high[rising], level[rising], rising=True)
    down = trip(high[falling], level[falling], rising=False)
    return -(up + down) / 2, up - down


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_wrdata(folder / "offset_comparator.data", COLUMNS)
    offset, hysteresis = offset_and_hysteresis(table)
    print(f"cmp_offset_mv = {offset * 1e3:.4f}")
    print(f"cmp_hysteresis_mv = {hysteresis * 1e3:.4f}")


if __name__ == "__main__":
    command(main)
