# ------------------------------------------------------------------
# plots.py     datasheet figures from whole-stage runs
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from . import benchgen, calibration_bench, conversions, levels_bench, measure, records_bench
from .waveform import read_table

FIGURES = Path(__file__).resolve().parent.parent / "doc" / "figures"


def transfer(table_path, vdd, title, out):
    plt = _pyplot()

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


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def convergence(run, title, out):
    """alpha1, alpha3 and the block SNDR against conversions, from both starts of a calibration run."""
    plt = _pyplot()
    figure, (gain, cubic, sndr) = plt.subplots(3, 1, figsize=(5, 6), sharex=True)
    for name, label in (("start_up", "+15% start"), ("start_down", "-15% start")):
        # the first row is read before alpha1_init is loaded
        trace = calibration_bench.read_trace(Path(run) / name / "trace.txt")[1:]
        starts, sndrs, _ = calibration_bench.read_run(Path(run) / name, calibration_bench.CONVERSIONS)
        gain.plot(trace[:, 0] / 1e6, trace[:, 1], linewidth=0.8, label=label)
        cubic.plot(trace[:, 0] / 1e6, trace[:, 2], linewidth=0.8, label=label)
        sndr.plot(np.array(starts) / 1e6, sndrs, "o-", markersize=3, linewidth=0.8, label=label)
    oracle = calibration_bench.read_oracle(Path(run) / "start_up", calibration_bench.CONVERSIONS)
    sndr.plot(np.array(starts) / 1e6, oracle, "--", color="grey", linewidth=0.8, label="oracle")
    sndr.legend(fontsize=8)
    gain.set_ylabel("alpha1")
    gain.legend(fontsize=8)
    gain.set_title(title, fontsize=9)
    cubic.set_ylabel("alpha3")
    sndr.axhline(64, color="grey", linewidth=0.6, linestyle="--")
    sndr.set_ylabel("SNDR of 2^16 (dB)")
    sndr.set_xlabel("conversions (millions)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectra(run, title, out):
    """Spectra of 2^20 outputs with the coefficients frozen at the ideal gain and after calibration."""
    plt = _pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    count = 1 << records_bench.SPECTRUM_LOG2
    labels = {"frozen": "coefficients frozen at the ideal gain", "calibrated": "after 3.4e7 calibrating conversions"}
    for axis, (name, label) in zip(axes, labels.items()):
        codes = calibration_bench.read_codes(Path(run) / name / "blocks.txt", count).astype(float)
        sndr = measure.coherent_sndr_db(codes, records_bench.SPECTRUM_BIN)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power[1:] *= 2
        full_scale = 2 * (2048 * count / 2) ** 2
        frequency = np.arange(power.size) / count * 40
        axis.plot(frequency, 10 * np.log10(np.maximum(power / full_scale, 1e-20)), linewidth=0.3)
        axis.set_ylim(-160, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{title}, {label}: SNDR {sndr:.1f} dB", fontsize=9)
    axes[1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def linearity(run, title, out):
    """DNL and INL of the calibrated output over the slow ramp."""
    plt = _pyplot()
    codes = calibration_bench.read_codes(Path(run) / "ramp" / "blocks.txt", 1 << records_bench.RAMP_LOG2)
    dnl, inl = measure.code_density(codes[records_bench.RAMP_SETTLE:])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    code = np.arange(dnl.size) - 2047
    upper.plot(code, dnl, linewidth=0.4)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(title, fontsize=9)
    lower.plot(code, inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("output code")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def levels(run, title, out):
    """Calibrated, oracle and frozen SNDR against input level."""
    plt = _pyplot()
    table = levels_bench.read_table(Path(run) / levels_bench.TABLE)
    figure, axis = plt.subplots(figsize=(5, 3.5))
    curves = (("oracle_sndr_db", "oracle correction"), ("sndr_db", "calibrated from +15%"),
              ("frozen_sndr_db", "frozen at the ideal gain"))
    for column, label in curves:
        axis.plot(table["level_dbfs"], table[column], "o-", markersize=2.5, linewidth=0.8, label=label)
    for amplitude in levels_bench.DAC_LEVELS:
        axis.axvline(20 * np.log10(amplitude), color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR of 2^16 (dB)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    usage = ("usage: python3 -m lovresidue.plots transfer STAGE_TABLE VDD TITLE\n"
             "       python3 -m lovresidue.plots calibration RUN_FOLDER TITLE\n"
             "       python3 -m lovresidue.plots records RUN_FOLDER TITLE\n"
             "       python3 -m lovresidue.plots levels RUN_FOLDER TITLE")
    FIGURES.mkdir(parents=True, exist_ok=True)
    if len(argv) == 5 and argv[1] == "transfer":
        transfer(argv[2], float(argv[3]), argv[4], FIGURES / "stage_transfer.png")
    elif len(argv) == 4 and argv[1] == "calibration":
        convergence(argv[2], argv[3], FIGURES / "calibration_convergence.png")
    elif len(argv) == 4 and argv[1] == "records":
        spectra(argv[2], argv[3], FIGURES / "calibration_spectra.png")
        linearity(argv[2], argv[3], FIGURES / "calibrated_linearity.png")
    elif len(argv) == 4 and argv[1] == "levels":
        levels(argv[2], argv[3], FIGURES / "calibration_levels.png")
    else:
        print(usage, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
