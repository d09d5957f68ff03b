# ------------------------------------------------------------------
# stage_bench.py     whole-stage ramp on transistors
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import benchgen, conversions, measure, model, terminals
from .ngspice import simulate_deck

# 20 conversions reach 89% of full residue on both sides with the seeded
# PN sequence and put no sample on a threshold
RAMP_CONVERSIONS = 20
RAMP_START = -1.0
RAMP_STOP = 1.0


def ramp_deck(header, netlist, count, named=None):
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
            + benchgen.control("stage.txt", named=named)
            + ".end\n")


def figures(table, vdd, found):
    start, stop = found.moments[0] - benchgen.PERIOD / 2, found.moments[-1] + benchgen.PERIOD / 2
    supplies = {"i(vdd)": vdd, "i(vrp)": 0.85, "i(vrn)": 0.35}
    residue = found.residue
    return {
        "residue_peak": measure.residue_peak(found.output),
        "gain_error_pct": measure.gain_error_pct(residue, found.output),
        "nonlinearity_pct": measure.nonlinearity_pct(residue, found.output),
        "compression_pct": measure.compression_pct(residue, found.output),
        "dac_weight": found.dac_weight,
        "rebuild_error_lsb": measure.rebuild_error_lsb(found.sampled, found.coarse, found.output),
        "power_mw": conversions.source_power(table, supplies, start, stop),
        "conversions": len(found),
    }


def model_figures(folder, parameters, found):
    """The model's best-fit gain on the ramp's own inputs, codes and PN bits, against the transistors'."""
    codes = model.residue_codes(folder, parameters, found.sampled, found.therm, found.pn)
    model_output = codes / 2048
    return {
        "model_gain_error_pct": measure.relative_gain_pct(found.sampled, found.coarse, found.output, model_output),
        "model_dac_weight": parameters.dac_weight,
        "model_b1": parameters.coefficients[1],
        "model_b3": parameters.coefficients[3],
    }


def main(argv):
    # a longer ramp for the length comparison: COUNT
    count = int(argv[1]) if len(argv) > 1 else RAMP_CONVERSIONS
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    devices = terminals.sampler_terminals()

    table = simulate_deck(ramp_deck(header, netlist, count, terminals.saved_columns(devices)), folder, "stage")
    parameters, _ = model.block_runs(folder / "model", header, netlist, with_thresholds=False)

    found = conversions.conversions(table, vdd, skip=benchgen.WARMUP)
    results = figures(table, vdd, found)
    results.update(model_figures(folder / "model", parameters, found))

    # sampler stress over the whole record, warm-up included
    comment, stress = terminals.terminal_figures(table, devices, vdd)
    results.update(stress)
    print(comment)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
