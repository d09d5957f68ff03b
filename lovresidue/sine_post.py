# ------------------------------------------------------------------
# sine_post.py     SNDR of the whole-stage sine run
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import benchgen, conversions, measure
from .waveform import read_table


def figures(table, vdd, record=benchgen.SINE_RECORD, cycles=benchgen.SINE_CYCLES):
    found = conversions.conversions(table, vdd, skip=benchgen.WARMUP)
    if len(found) != record:
        raise measure.MeasureError(f"the sine record holds {len(found)} conversions, not {record}")
    return {
        "sndr_db": measure.sine_sndr_db(found.coarse, found.output, cycles),
        "residue_peak": measure.residue_peak(found.output),
    }


def main(argv):
    # a longer record for the length comparison: RECORD CYCLES
    shape = [int(word) for word in argv[1:3]]
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "sine.txt")
    for name, value in figures(table, float(os.environ["SIGNOFF_VDD"]), *shape).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
