# ------------------------------------------------------------------
# yield_report.py     calibrated SNDR statistics over mismatch samples
# ------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .measure import MeasureError, _vectors
from .range_table import bench_runs, parse_condition, read_figures

BENCH = "calibration_yield"
FIGURE = "sndr_db"
LIMIT_DB = 64.0


def sample_sndrs(runs):
    """The worse-start SNDR of every sample, by condition, from run folders of signoff sim."""
    conditions = {}
    for run in runs:
        for folder in bench_runs(run, BENCH):
            corner, settings, sample = parse_condition(folder.name)
            if sample is None:
                raise MeasureError(f"{folder} is not a mismatch sample")
            where = " ".join([corner] + [f"{name}={value:g}" for name, value in sorted(settings.items())])
            found = conditions.setdefault(where, {})
            if sample in found:
                raise MeasureError(f"sample {sample} at {where} is run twice")
            found[sample] = read_figures(folder, [FIGURE])[FIGURE][0]
    if not conditions:
        raise MeasureError("no sample was found")
    return conditions


def statistics(values):
    """Mean, sample sigma, least and mean - 3 sigma of the samples' SNDRs."""
    (values,) = _vectors(values, least=2)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"count": values.size, "mean": mean, "sigma": sigma, "least": float(values.min()),
            "mean_less_3sigma": mean - 3 * sigma}


def check_samples(samples, expected=None):
    """Samples 1 to N, each once, and N as expected."""
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"the samples are numbered {numbers}, not 1 to {len(numbers)}")
    if expected is not None and len(numbers) != expected:
        raise MeasureError(f"{len(numbers)} samples were found, not {expected}")


def report(conditions, expected=None):
    lines, passed = [], True
    heading = f"{'condition':<24} {'samples':>7} {'mean':>8} {'sigma':>7} {'least':>8} {'mean-3s':>8}  verdict"
    lines.append(heading)
    for where, samples in conditions.items():
        check_samples(samples, expected)
        found = statistics([samples[number] for number in sorted(samples)])
        met = found["mean_less_3sigma"] >= LIMIT_DB
        passed &= met
        lines.append(f"{where:<24} {found['count']:>7} {found['mean']:>8.2f} {found['sigma']:>7.3f} "
                     f"{found['least']:>8.2f} {found['mean_less_3sigma']:>8.2f}  "
                     f"{'PASS' if met else 'FAIL'} (mean - 3 sigma at least {LIMIT_DB:g} dB)")
    return "\n".join(lines) + "\n", passed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lovresidue.yield_report")
    parser.add_argument("runs", nargs="+", help="run folders of signoff sim on the calibration_yield bench")
    parser.add_argument("--samples", type=int, help="samples that every condition must hold")
    options = parser.parse_args(argv)

    try:
        text, passed = report(sample_sndrs(options.runs), options.samples)
    except MeasureError as error:
        raise SystemExit(f"yield_report: {error}") from None
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
