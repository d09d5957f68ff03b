# ------------------------------------------------------------------
# levels_bench.py     calibrated SNDR against input level
# ------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import calibration_bench as calibration
from . import measure, model
from .measure import MeasureError

# DAC levels 2/7, 4/7 and 6/7 of full scale plus 0.3%
DAC_LEVELS = (0.2867, 0.5731, 0.8600)

# The machine's cores are shared with other runs, so two level runs go at
# once at most.
PARALLEL_RUNS = 2

TABLE = "levels.txt"
COLUMNS = ("level_dbfs", "amplitude", "sndr_db", "oracle_sndr_db", "frozen_sndr_db",
           "shortfall_db", "alpha1", "alpha3", "locked")

# record only the last block of each run
NEVER = 1 << 40


def sweep():
    """Amplitudes of the whole sweep, rising: 1 dB steps to -4 dBFS, 0.25 dB steps above, and the DAC levels."""
    levels = [float(level) for level in range(-40, -4)] + [-4 + 0.25 * step for step in range(17)]
    return sorted([10 ** (level / 20) for level in levels] + list(DAC_LEVELS))


def amplitudes_from(text):
    """Amplitudes from a comma-separated list of levels in dBFS, or the whole sweep for 'sweep'."""
    if text == "sweep":
        return sweep()
    try:
        levels = [float(level) for level in text.split(",")]
    except ValueError:
        raise MeasureError(f"{text!r} is not a list of levels in dBFS") from None
    if not levels or any(not np.isfinite(level) or level > 0 for level in levels):
        raise MeasureError(f"{text!r} holds a level above full scale or not a number")
    return sorted(10 ** (level / 20) for level in levels)


# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

def level_run(binary, folder, amplitude, ideal):
    """A calibrating run from the +15% start and a frozen run at one amplitude, and the table's row."""
    calibrated = calibration.run_binary(binary, folder / "calibrated", calibration.CONVERSIONS,
                                        (1 + calibration.START_ERRORS[0]) * ideal, False, NEVER, amplitude=amplitude)
    frozen = calibration.run_binary(binary, folder / "frozen", calibration.FROZEN_CONVERSIONS,
                                    ideal, True, NEVER, amplitude=amplitude)
    sndr = calibration.block_sndrs(calibrated / "blocks.txt", 1)[0]
    oracle = calibration.block_sndrs(calibrated / "oracle.txt", 1)[0]
    frozen_sndr = calibration.block_sndrs(frozen / "blocks.txt", 1)[0]
    trace = calibration.read_trace(calibrated / "trace.txt")
    return (20 * np.log10(amplitude), amplitude, sndr, oracle, frozen_sndr, oracle - sndr,
            trace[-1, 1], trace[-1, 2], trace[-1, 3])


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------

def write_table(rows, path):
    widths = (11, 10, 8, 14, 14, 12, 10, 10, 6)
    decimals = (3, 6, 2, 2, 2, 2, 6, 6, 0)
    header = "#" + " ".join(f"{name:>{width}}" for name, width in zip(COLUMNS, widths))[1:]
    lines = [header] + [" ".join(f"{value:{width}.{places}f}" for value, width, places in zip(row, widths, decimals))
                        for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of the level table as a dict of columns, rising in level."""
    if not Path(path).is_file():
        raise MeasureError(f"there is no level table {path}")
    try:
        rows = np.loadtxt(path, dtype=float, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not {len(COLUMNS)} numbers") from None
    if rows.shape[0] < 1 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} does not hold rows of {len(COLUMNS)} finite numbers")
    rows = rows[np.argsort(rows[:, 0])]
    return {name: rows[:, column] for column, name in enumerate(COLUMNS)}


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lovresidue.levels_bench")
    parser.add_argument("--levels", default="sweep", help="levels in dBFS with commas between them, or 'sweep'")
    amplitudes = amplitudes_from(parser.parse_args(argv).levels)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    parameters, _ = model.block_runs(folder / "blocks", header, netlist)
    build_folder = folder / "verilator"
    build_folder.mkdir(parents=True, exist_ok=True)
    model.write_parameters(parameters.with_offset_pattern(), build_folder)
    binary = calibration.build(build_folder)

    ideal = 1 / parameters.gain
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(level_run, binary, folder / "levels" / f"{index:02d}_{amplitude:.4f}", amplitude, ideal)
                   for index, amplitude in enumerate(amplitudes)]
        try:
            rows = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    write_table(rows, folder / TABLE)

    table = read_table(folder / TABLE)
    worst_level, worst = measure.worst_case(dict(zip(table["level_dbfs"], table["shortfall_db"])))
    print(f"model_gain = {parameters.gain:.6g}")
    print(f"levels = {len(rows)}")
    print(f"worst_shortfall_db = {worst:.6g}")
    print(f"worst_shortfall_level_dbfs = {worst_level:.6g}")
    print(f"unlocked_levels = {int(np.sum(table['locked'] == 0))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
