# ------------------------------------------------------------------
# settling_post.py     residue error 10 ns into a long phi2
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from . import benchgen, measure
from .conversions import held_difference
from .waveform import at, column, crossings, read_table

INTO_PHASE = 10e-9
BEFORE_END = 1e-9


def settling_errors_mv(table, vdd, long_phase=benchgen.SETTLING_LOW):
    """Error 10 ns after each long phi2 begins, against its value just before the phase ends."""
    time = column(table, "time")
    output = held_difference(table)
    starts = crossings(time, column(table, "phi2"), vdd / 2, "rise")
    ends = crossings(time, column(table, "phi2"), vdd / 2, "fall")
    errors = []
    for start in starts:
        end = ends[ends > start]
        if end.size and end[0] - start > 0.8 * long_phase:
            settled = at(time, output, [end[0] - BEFORE_END])[0]
            early = at(time, output, [start + INTO_PHASE])[0]
            errors.append(1e3 * abs(early - settled))
    if len(errors) != 2:
        raise measure.MeasureError(f"the record holds {len(errors)} long phi2 phases, not 2")
    return errors


def main():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "settling.txt")
    for error in settling_errors_mv(table, float(os.environ["SIGNOFF_VDD"])):
        print(f"error_mv = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
