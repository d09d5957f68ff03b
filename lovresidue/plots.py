# ------------------------------------------------------------------
# plots.py     datasheet figures from whole-stage runs
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import benchgen, conversions, measure
from .waveform import read_table

FIGURES = Path(__file__).resolve().parent.parent / "doc" / "figures"


def transfer(table_path, vdd, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = conversions.conversions(read_table(table_path), vdd, skip=benchgen.WARMUP)
    slope, intercept = measure.best_fit_line(found.residue, found.output)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True, height_ratios=[2, 1])
    line = np.linspace(-2 / 7, 2 / 7, 50)
    upper.plot(found.residue, found.output, "o", markersize=3, label="conversions")
    upper.plot(line, slope * line + intercept, "-", linewidth=0.8, label=f"best fit, G = {slope:.3f}")
    upper.set_ylabel("held residue y")
    upper.legend(fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.plot(found.residue, 1e3 * (found.output - slope * found.residue - intercept), "o", markersize=3)
    lower.set_xlabel("residue r")
    lower.set_ylabel("deviation (1e-3)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m lovresidue.plots STAGE_TABLE VDD TITLE", file=sys.stderr)
        return 2
    FIGURES.mkdir(parents=True, exist_ok=True)
    transfer(argv[1], float(argv[2]), argv[3], FIGURES / "stage_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
