# ------------------------------------------------------------------
# sine_post.py     SNDR of the whole-stage sine run
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import benchgen, conversions, measure
from .waveform import read_table

RECORD = 64
CYCLES = 31


def figures(table, vdd):
    found = conversions.conversions(table, vdd, skip=benchgen.WARMUP)
    if len(found) != RECORD:
        raise measure.MeasureError(f"the sine record holds {len(found)} conversions, not {RECORD}")
    return {
        "sndr_db": measure.sine_sndr_db(found.coarse, found.output, CYCLES),
        "residue_peak": measure.residue_peak(found.output),
    }


def main():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "sine.txt")
    for name, value in figures(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
