# ------------------------------------------------------------------
# comparator_post.py     six comparator offsets from one ramp
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError
from .waveform import at, column, crossings, read_table

FULL_SCALE_VOLTS = 0.5
DECISION_MARGIN = 0.1e-9


def threshold_volts(k):
    return (2 * k - 7) / 7 * FULL_SCALE_VOLTS


def trip_offsets_mv(time, differential, sampling, clock, outputs, vdd):
    """Offset of each comparator (mV): midpoint of the steps around its first high decision, less its threshold.

    Also returns, for each comparator, how many later conversions decided
    low again; a clean ramp gives none.

    The input is read at each sampling instant (falling edge of sampling),
    and the decision of that conversion at the end of the clock pulse that
    follows it.
    """
    half = vdd / 2
    moments = crossings(time, sampling, half, "fall")
    ends = crossings(time, clock, half, "fall")
    kept, decided = [], []
    for moment in moments:
        later = ends[ends > moment]
        if later.size:
            kept.append(moment)
            decided.append(later[0] - DECISION_MARGIN)
    if len(kept) < 2:
        raise MeasureError("the record holds fewer than two decided conversions")
    inputs = at(time, differential, kept)
    if np.any(np.diff(inputs) < 0):
        raise MeasureError("the input ramp is not monotonic")
    offsets, recrossings = [], []
    for k, output in enumerate(outputs, 1):
        high = at(time, output, decided) > half
        first = np.argmax(high)
        if not high[first] or first == 0:
            raise MeasureError(f"comparator {k} has no low-to-high decision in the ramp")
        trip = (inputs[first] + inputs[first - 1]) / 2
        offsets.append(1e3 * (trip - threshold_volts(k)))
        recrossings.append(int(np.count_nonzero(~high[first:])))
    return offsets, recrossings


def main():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "comparator.txt")
    time = column(table, "time")
    offsets, recrossings = trip_offsets_mv(time, column(table, "inp") - column(table, "inn"), column(table, "phi1e"),
                              column(table, "clkc"), [column(table, f"d{k}p") for k in range(1, 7)],
                              float(os.environ["SIGNOFF_VDD"]))
    for k, offset in enumerate(offsets, 1):
        print(f"offset{k}_mv = {offset:.6g}")
    print(f"offset_mv = {offsets[5]:.6g}")
    print(f"recrossings = {sum(recrossings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
