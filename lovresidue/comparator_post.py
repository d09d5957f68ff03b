# ------------------------------------------------------------------
# comparator_post.py     six comparator offsets from the search record
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from .comparator_bench import RECORD, RECORD_HEADER, STEP_MV, WINDOW_MV, widest_end_mv
from .measure import MeasureError

COMPARATORS = 6
TOLERANCE_MV = 1e-3


def read_record(path):
    """Rows of (comparator, level in mV, the six differential outputs in V)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"there is no search record {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != RECORD_HEADER.split():
        raise MeasureError(f"{path} does not start with the header '{RECORD_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 + COMPARATORS:
            raise MeasureError(f"{path}:{number}: {len(words)} values, not {2 + COMPARATORS}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not a finite number")
        comparator = values[0]
        if comparator != int(comparator) or not 1 <= comparator <= COMPARATORS:
            raise MeasureError(f"{path}:{number}: there is no comparator {words[0]}")
        rows.append((int(comparator), values[1], values[2:]))
    return rows


def trip_offset_mv(levels, decisions, step_mv=STEP_MV):
    """Trip point of one comparator (mV from its threshold) from its searched levels.

    decisions are the differential outputs at those levels, positive for
    high. The trip lies midway between the highest level decided low and
    the lowest decided high, which must be at most one step apart, or at
    most the search's coarse width where both lie beyond its fine span. A
    comparator high at the window's lower edge, or low at its upper edge,
    gives that edge.
    """
    if len(levels) != len(decisions) or not levels:
        raise MeasureError("a comparator needs at least one searched level, each with its decision")
    if any(abs(level) > WINDOW_MV + TOLERANCE_MV for level in levels):
        raise MeasureError(f"a searched level lies outside +/-{WINDOW_MV} mV")
    if any(decision == 0 for decision in decisions):
        raise MeasureError("a decision is exactly zero, so the comparator did not decide")
    lows = [level for level, decision in zip(levels, decisions) if decision < 0]
    highs = [level for level, decision in zip(levels, decisions) if decision > 0]
    if lows and highs:
        below, above = max(lows), min(highs)
        if below >= above:
            raise MeasureError(f"decided high at {above:g} mV but low at {below:g} mV")
        widest = widest_end_mv(below, above, step_mv)
        if above - below > widest + TOLERANCE_MV:
            raise MeasureError(f"the search ended {above - below:g} mV wide, over the {widest:g} mV that it may leave there")
        return (below + above) / 2
    if highs:
        if min(highs) > -WINDOW_MV + TOLERANCE_MV:
            raise MeasureError(f"no level was decided low, and the lowest searched is {min(highs):g} mV")
        return -float(WINDOW_MV)
    if max(lows) < WINDOW_MV - TOLERANCE_MV:
        raise MeasureError(f"no level was decided high, and the highest searched is {max(lows):g} mV")
    return float(WINDOW_MV)


def offsets_mv(rows, step_mv=STEP_MV):
    """Offset of each comparator, from the rows in which it was searched."""
    offsets = []
    for k in range(1, COMPARATORS + 1):
        searched = [(level, outputs[k - 1]) for comparator, level, outputs in rows if comparator == k]
        if not searched:
            raise MeasureError(f"comparator {k} was never searched")
        levels, decisions = zip(*searched)
        try:
            offsets.append(trip_offset_mv(list(levels), list(decisions), step_mv))
        except MeasureError as error:
            raise MeasureError(f"comparator {k}: {error}") from None
    return offsets


def main():
    rows = read_record(Path(os.environ["SIGNOFF_DIR"]) / RECORD)
    for k, offset in enumerate(offsets_mv(rows), 1):
        print(f"offset{k}_mv = {offset:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
