# ------------------------------------------------------------------
# stage_bench.py     whole-stage ramp on transistors
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from . import benchgen, conversions, measure
from .waveform import read_table

# Sized by conversion count from the timed 4-conversion run (README).
RAMP_CONVERSIONS = 40
RAMP_START = -1.0
RAMP_STOP = 1.0


def ramp_deck(header, netlist, count):
    total = benchgen.WARMUP + count
    high = benchgen.regular_clock(total)
    rises = [rise for rise, _ in high]
    stop = rises[-1] + 3e-9

    # x moves from RAMP_START at the first kept sampling instant to RAMP_STOP at the last
    first = rises[benchgen.WARMUP] + benchgen.PERIOD / 2
    last = rises[total - 1] + benchgen.PERIOD / 2
    points = [(0.0, RAMP_START), (first, RAMP_START), (last, RAMP_STOP), (stop, RAMP_STOP)]
    positive, negative = benchgen.differential_pwl(points)

    pn = benchgen.pn_points(benchgen.pn_bits(total + 1), rises)
    return ("lovresidue stage ramp\n"
            f".include {header}\n.include {netlist}\n"
            + benchgen.includes(relative=False)
            + benchgen.circuit(benchgen.input_sources(positive, negative), benchgen.clock_points(high), pn,
                               *benchgen.next_stage_phases(high), stop)
            + benchgen.control("stage.txt")
            + ".end\n")


def simulate(deck, folder):
    path = Path(folder) / "stage.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "stage.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).split("\n")
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise SystemExit(f"ngspice failed (exit {done.returncode}): {failed[:2]}; see {path.parent / 'stage.log'}")
    return read_table(Path(folder) / "stage.txt")


def figures(table, vdd):
    found = conversions.conversions(table, vdd, skip=benchgen.WARMUP)
    start, stop = found.moments[0] - benchgen.PERIOD / 2, found.moments[-1] + benchgen.PERIOD / 2
    supplies = {"i(vdd)": vdd, "i(vrp)": 0.85, "i(vrn)": 0.35}
    return {
        "residue_peak": measure.residue_peak(found.output),
        "gain_error_pct": measure.gain_error_pct(found.residue, found.output),
        "nonlinearity_pct": measure.nonlinearity_pct(found.residue, found.output),
        "rebuild_error_lsb": measure.rebuild_error_lsb(found.sampled, found.coarse, found.output),
        "power_mw": conversions.source_power(table, supplies, start, stop),
        "conversions": len(found),
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = ramp_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], RAMP_CONVERSIONS)
    for name, value in figures(simulate(deck, folder), vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
