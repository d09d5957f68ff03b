# ------------------------------------------------------------------
# stress_bench.py     sampler terminal voltages at full-scale input
# ------------------------------------------------------------------

import os
import sys

from . import benchgen, terminals
from .ngspice import simulate_deck

# full scale on one side, then on the other, so that both boost circuits
# lift their gates to the highest input
LEVELS = [1.0, 1.0, -1.0, -1.0]
CHANGE_AFTER_FALL = 5e-9


def stress_deck(header, netlist, named):
    high = benchgen.regular_clock(len(LEVELS) - 1)
    rises = [rise for rise, _ in high]
    stop = rises[-1] + 3e-9
    points = [(0.0, LEVELS[0])]
    for n in range(1, len(LEVELS)):
        moment = high[n - 1][1] + CHANGE_AFTER_FALL
        points += [(moment, LEVELS[n - 1]), (moment + 1e-9, LEVELS[n])]
    points.append((stop, LEVELS[-1]))
    positive, negative = benchgen.differential_pwl(points)
    pn = benchgen.pn_points(benchgen.pn_bits(len(LEVELS)), rises)
    return ("lovresidue sampler stress\n"
            f".include {header}\n.include {netlist}\n"
            + benchgen.includes(relative=False)
            + benchgen.circuit(benchgen.input_sources(positive, negative), benchgen.clock_points(high), pn,
                               *benchgen.next_stage_phases(high), stop)
            + benchgen.control("stress.txt", saved=[], currents=[], named=named)
            + ".end\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    devices = terminals.sampler_terminals()
    deck = stress_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], terminals.saved_columns(devices))
    table = simulate_deck(deck, folder, "stress")
    comment, figures = terminals.terminal_figures(table, devices, vdd)
    print(comment)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
