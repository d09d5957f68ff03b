# ------------------------------------------------------------------
# range_table.py     transfer and comparator figures over the range grid
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .benchgen import ROOT
from .calibration_bench import worse_start
from .measure import MeasureError

GRID_FILE = ROOT / "studies" / "grid.toml"
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40.0, 85.0)
COMPARATORS = 6

TRANSFER_FIGURES = ("gain_error_pct", "compression_pct", "amp_supply_ma")
OFFSET_FIGURES = tuple(f"offset{k}_mv" for k in range(1, COMPARATORS + 1))

# budgets over the grid, in the unit of each figure
GAIN_BUDGET_PCT = 9.0
SUPPLY_SPAN_BUDGET = 2.0
TEMPERATURE_SPAN_BUDGET = 4.0
COMPRESSION_BUDGET_PCT = 1.5
OFFSET_BUDGET_MV = 3.0
SNDR_BUDGET_DB = 64.0

LOGS = ("command.log", "post.log", "run.log")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------

def parse_condition(folder_name):
    """Corner, settings and sample number from a run folder's name.

    The command names a run CORNER, then _NAME_VALUE for each --at setting,
    then _sample_N for a mismatch sample (ff_bcs_temp_85.0_vdd_1.08_sample_3).
    """
    name = folder_name
    sample = None
    found = re.fullmatch(r"(.+)_sample_(\d+)", name)
    if found:
        name, sample = found.group(1), int(found.group(2))
    settings = {}
    while found := re.fullmatch(rf"(.+)_([a-z][a-z0-9]*)_({NUMBER})", name):
        name = found.group(1)
        if found.group(2) in settings:
            raise MeasureError(f"the run folder {folder_name} sets {found.group(2)} twice")
        settings[found.group(2)] = float(found.group(3))
    if not name:
        raise MeasureError(f"the run folder {folder_name} names no corner")
    return name, settings, sample


def read_figures(folder, names, counts=None):
    """Values printed as 'name = number' in a run's logs, by name.

    Every name must be printed exactly once, or as often as counts gives.
    """
    folder = Path(folder)
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise MeasureError(f"{folder} holds no run log")
    found = {name: [] for name in names}
    for log in logs:
        for line in log.read_text(errors="replace").split("\n"):
            words = line.split(" = ")
            if len(words) != 2 or words[0].strip() not in found:
                continue
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{log}: {words[0].strip()} is '{words[1].strip()}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{log}: {words[0].strip()} is not a finite number")
            found[words[0].strip()].append(value)
    for name, values in found.items():
        expected = (counts or {}).get(name, 1)
        if len(values) != expected:
            raise MeasureError(f"{folder} prints {name} {len(values)} times, not {expected}")
    return found


def bench_runs(run, bench):
    """Run folders of one bench under a run folder of signoff sim, by folder name."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{run} holds no runs of the {bench} bench")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise MeasureError(f"{folder} holds no run")
    return runs


# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------

def grid_corners(path=GRID_FILE):
    if not Path(path).is_file():
        raise MeasureError(f"there is no grid file {path}")
    try:
        corners = [corner["name"] for corner in tomllib.loads(Path(path).read_text()).get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise MeasureError(f"{path} does not hold named corners") from None
    if not corners:
        raise MeasureError(f"{path} holds no corner")
    return corners


def grid_key(corner, vdd, temp):
    return corner, round(vdd, 6), round(temp, 6)


def bench_conditions(run, bench, names):
    """Figures of each nominal run of a bench, keyed by (corner, vdd, temp)."""
    conditions = {}
    for folder in bench_runs(run, bench):
        corner, settings, sample = parse_condition(folder.name)
        if sample is not None:
            raise MeasureError(f"{folder} is a mismatch sample, and the grid is run with --samples 0")
        if set(settings) != {"vdd", "temp"}:
            raise MeasureError(f"{folder} does not set exactly vdd and temp")
        figures = read_figures(folder, names)
        conditions[grid_key(corner, settings["vdd"], settings["temp"])] = {name: figures[name][0] for name in names}
    return conditions


def grid_rows(run, corners):
    """One row of transfer and comparator figures for every grid condition, in grid order."""
    transfer = bench_conditions(run, "transfer", TRANSFER_FIGURES)
    comparator = bench_conditions(run, "comparator", OFFSET_FIGURES)
    expected = [grid_key(corner, vdd, temp) for corner in corners for vdd in SUPPLIES for temp in TEMPERATURES]
    for bench, found in (("transfer", transfer), ("comparator", comparator)):
        missing = [key for key in expected if key not in found]
        extra = [key for key in found if key not in expected]
        if missing:
            raise MeasureError(f"the {bench} bench has no run at {', '.join(label(*key) for key in missing)}")
        if extra:
            raise MeasureError(f"the {bench} bench ran outside the grid at {', '.join(label(*key) for key in extra)}")
    rows = []
    for key in expected:
        offsets = [comparator[key][name] for name in OFFSET_FIGURES]
        rows.append({"corner": key[0], "vdd": key[1], "temp": key[2], **transfer[key],
                     "offsets_mv": offsets, "worst_offset_mv": max(abs(offset) for offset in offsets)})
    return rows


def label(corner, vdd, temp):
    return f"{corner} {vdd:g} V {temp:g} C"


def row_label(row):
    return label(row["corner"], row["vdd"], row["temp"])


# ------------------------------------------------------------------
# extremes and spans
# ------------------------------------------------------------------

def extremes(rows):
    """Rows of the highest gain, the lowest gain and the most compression."""
    if not rows:
        raise MeasureError("there is no grid row")
    gains = np.array([row["gain_error_pct"] for row in rows])
    compressions = np.array([row["compression_pct"] for row in rows])
    return {"highest_gain": rows[int(np.argmax(gains))],
            "lowest_gain": rows[int(np.argmin(gains))],
            "most_compression": rows[int(np.argmax(compressions))]}


def gain_span(rows, setting, low, high):
    """Largest change of the gain error from setting = low to high, the other settings held.

    Returns the signed change (high less low) of largest magnitude and the
    row at low from which it was taken.
    """
    other = {"vdd": "temp", "temp": "vdd"}[setting]
    by_key = {(row["corner"], row[other], row[setting]): row for row in rows}
    worst = None
    for row in rows:
        if row[setting] != low:
            continue
        partner = by_key.get((row["corner"], row[other], high))
        if partner is None:
            raise MeasureError(f"{row_label(row)} has no partner at {setting} = {high:g}")
        change = partner["gain_error_pct"] - row["gain_error_pct"]
        if worst is None or abs(change) > abs(worst[0]):
            worst = (change, row)
    if worst is None:
        raise MeasureError(f"no grid row has {setting} = {low:g}")
    return worst


def worst_compression_arguments(row):
    """The signoff sim arguments that reach a grid condition."""
    return f"--corner {row['corner']} --at vdd={row['vdd']:g} --at temp={row['temp']:g}"


def calibrated_sndr(run):
    """Worse start's calibrated SNDR of the calibration bench's one nominal run."""
    runs = [folder for folder in bench_runs(run, "calibration") if parse_condition(folder.name)[2] is None]
    if len(runs) != 1:
        raise MeasureError(f"{run} holds {len(runs)} nominal calibration runs, not one")
    names = ("start_up_sndr_db", "start_down_sndr_db")
    figures = read_figures(runs[0], names)
    corner, settings, _ = parse_condition(runs[0].name)
    where = label(corner, settings.get("vdd", math.nan), settings.get("temp", math.nan))
    return where, worse_start({name: figures[name][0] for name in names})[1]


# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------

HEADINGS = ["Condition", "Gain error (%)", "Compression (%)", "Supply (mA)",
            *[f"Offset {k} (mV)" for k in range(1, COMPARATORS + 1)], "Largest offset magnitude (mV)"]


def table_cells(row):
    return [row_label(row), f"{row['gain_error_pct']:+.2f}", f"{row['compression_pct']:.2f}",
            f"{row['amp_supply_ma']:.3f}", *[f"{offset:+.1f}" for offset in row["offsets_mv"]],
            f"{row['worst_offset_mv']:.1f}"]


def list_table(cells, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in cells:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def plain_table(cells):
    widths = [max(len(line[k]) for line in cells) for k in range(len(cells[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells) + "\n"


def grid_cells(rows):
    return [HEADINGS] + [table_cells(row) for row in rows]


def budget_lines(rows, sndr=None):
    """(term, condition, value, budget, met) for each budget over the grid."""
    found = extremes(rows)
    supply, supply_row = gain_span(rows, "vdd", *SUPPLIES)
    temperature, temperature_row = gain_span(rows, "temp", *TEMPERATURES)
    high, low, compressed = found["highest_gain"], found["lowest_gain"], found["most_compression"]
    offset_row = max(rows, key=lambda row: row["worst_offset_mv"])
    lines = [
        ("highest gain error", row_label(high), f"{high['gain_error_pct']:+.2f} %",
         f"+{GAIN_BUDGET_PCT:g} %", high["gain_error_pct"] <= GAIN_BUDGET_PCT),
        ("lowest gain error", row_label(low), f"{low['gain_error_pct']:+.2f} %",
         f"-{GAIN_BUDGET_PCT:g} %", low["gain_error_pct"] >= -GAIN_BUDGET_PCT),
        ("gain span over supply", f"{supply_row['corner']} {supply_row['temp']:g} C", f"{supply:+.2f} points",
         f"{SUPPLY_SPAN_BUDGET:g} points", abs(supply) <= SUPPLY_SPAN_BUDGET),
        ("gain span over temperature", f"{temperature_row['corner']} {temperature_row['vdd']:g} V",
         f"{temperature:+.2f} points", f"{TEMPERATURE_SPAN_BUDGET:g} points",
         abs(temperature) <= TEMPERATURE_SPAN_BUDGET),
        ("most compression", row_label(compressed), f"{compressed['compression_pct']:.2f} %",
         f"{COMPRESSION_BUDGET_PCT:g} %", compressed["compression_pct"] <= COMPRESSION_BUDGET_PCT),
        ("worst comparator offset", row_label(offset_row), f"{offset_row['worst_offset_mv']:.1f} mV",
         f"{OFFSET_BUDGET_MV:g} mV", offset_row["worst_offset_mv"] <= OFFSET_BUDGET_MV),
    ]
    if sndr is not None:
        where, value = sndr
        lines.append(("calibrated SNDR, worse start", where, f"{value:.2f} dB",
                      f"{SNDR_BUDGET_DB:g} dB", value >= SNDR_BUDGET_DB))
    return lines


BUDGET_HEADINGS = ["Term", "Condition", "Value", "Budget", "Verdict"]


def budget_cells(lines):
    return [BUDGET_HEADINGS] + [[term, where, value, budget, "PASS" if met else "FAIL"]
                                for term, where, value, budget, met in lines]


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lovresidue.range_table")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the grid's corners, with commas between them")
    worst = commands.add_parser("worst", help="print the sim arguments of the worst-compression condition")
    worst.add_argument("run")
    table = commands.add_parser("table", help="print the grid table and the budgets")
    table.add_argument("run")
    table.add_argument("--calibration", help="run folder of the calibration bench at the worst compression")
    table.add_argument("--rst", help="write the grid table here as a list-table")
    options = parser.parse_args(argv)

    try:
        if options.command == "corners":
            print(",".join(grid_corners()))
            return 0
        rows = grid_rows(options.run, grid_corners())
        if options.command == "worst":
            print(worst_compression_arguments(extremes(rows)["most_compression"]))
            return 0
        sndr = calibrated_sndr(options.calibration) if options.calibration else None
        lines = budget_lines(rows, sndr)
    except MeasureError as error:
        raise SystemExit(f"range_table: {error}") from None

    if options.rst:
        Path(options.rst).write_text(
            list_table(grid_cells(rows), "Transfer and nominal comparator figures over the range grid") + "\n"
            + list_table(budget_cells(lines), "Extremes of the range grid against their budgets"))
    print(plain_table(grid_cells(rows)))
    print(plain_table(budget_cells(lines)), end="")
    return 0 if all(met for *_, met in lines) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
