# ------------------------------------------------------------------
# test_range_table.py     range grid figures, extremes and spans
# ------------------------------------------------------------------

import random
import re
import shutil
from pathlib import Path

import pytest

from lovresidue import range_table
from lovresidue.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = range_table.grid_corners()
BASE = {"ss_wcs": 5.0, "ss_bcs": 1.0, "tt_wcs": 0.5, "tt_bcs": -0.5, "ff_wcs": -1.0, "ff_bcs": -3.0}

# supply step, temperature step and their cross term, where not (1, -3, 0)
STEPS = {"ss_bcs": (-2.5, -3.0, 0.5), "ff_wcs": (1.0, 3.5, 1.0)}


# ------------------------------------------------------------------
# a synthetic grid with known answers
# ------------------------------------------------------------------

def gain(corner, vdd, temp):
    """Largest supply span -2.5 at ss_bcs -40 C, largest temperature span +4.5 at ff_wcs 1.32 V."""
    supply, temperature, cross = STEPS.get(corner, (1.0, -3.0, 0.0))
    high, hot = vdd == 1.32, temp == 85
    return BASE[corner] + supply * high + temperature * hot + cross * (high and hot)


def compression(corner, vdd, temp):
    return 3.19 if (corner, vdd, temp) == ("ff_bcs", 1.08, 85) else 0.5 + 0.01 * BASE[corner]


def offsets(corner, vdd, temp):
    if (corner, vdd, temp) == ("ss_wcs", 1.08, -40):
        return [0.5, -17.5, 16.5, 0.5, -0.5, 1.0]
    return [0.5, -0.5, 1.5, -1.0, 0.5, 0.0]


def folder_name(corner, vdd, temp):
    return f"{corner}_temp_{float(temp)}_vdd_{vdd}"


def write_grid(run, skip=None):
    for corner in CORNERS:
        for vdd in (1.08, 1.32):
            for temp in (-40, 85):
                if (corner, vdd, temp) == skip:
                    continue
                transfer = Path(run) / "spec" / "transfer" / folder_name(corner, vdd, temp)
                transfer.mkdir(parents=True)
                (transfer / "command.log").write_text(
                    f"gain = 2.0\ncompression_pct = {compression(corner, vdd, temp):.6g}\n"
                    f"gain_error_pct = {gain(corner, vdd, temp):.6g}\namp_supply_ma = 1.5\n")
                comparator = Path(run) / "spec" / "comparator" / folder_name(corner, vdd, temp)
                comparator.mkdir(parents=True)
                (comparator / "run.log").write_text("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
                (comparator / "post.log").write_text(
                    "".join(f"offset{k}_mv = {value}\n" for k, value in enumerate(offsets(corner, vdd, temp), 1)))
    return Path(run)


def write_calibration(run, up, down):
    folder = Path(run) / "spec" / "calibration" / "ff_bcs_temp_85.0_vdd_1.08"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"sndr_db = {up}\nstart_up_sndr_db = {up}\nsndr_db = {down}\n"
                                        f"start_down_sndr_db = {down}\n")
    return Path(run)


@pytest.fixture
def grid(tmp_path):
    return write_grid(tmp_path / "grid")


@pytest.fixture
def rows(grid):
    return range_table.grid_rows(grid, CORNERS)


# ------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("ff_bcs_temp_85.0_vdd_1.08", ("ff_bcs", {"temp": 85.0, "vdd": 1.08}, None)),
    ("ss_wcs_temp_-40.0_vdd_1.32_sample_12", ("ss_wcs", {"temp": -40.0, "vdd": 1.32}, 12)),
    ("typ_sample_3", ("typ", {}, 3)),
    ("slow_cold", ("slow_cold", {}, None)),
])
def test_run_folder_names(name, expected):
    assert range_table.parse_condition(name) == expected


def test_figures_of_the_benches_as_printed(tmp_path):
    shutil.copy(CASES / "range_transfer.log", tmp_path / "command.log")
    shutil.copy(CASES / "range_comparator.log", tmp_path / "post.log")
    found = range_table.read_figures(tmp_path, ["gain_error_pct", "compression_pct", "amp_supply_ma", "offset2_mv"])
    assert found == {"gain_error_pct": [2.13941], "compression_pct": [0.985729], "amp_supply_ma": [2.20083],
                     "offset2_mv": [-2.5]}


@pytest.mark.parametrize("text", [
    "gain_error_pct = 1.5\n",
    "gain_error_pct = 1.5\ncompression_pct = 0.9\ncompression_pct = 0.9\n",
    "gain_error_pct = 1.5\ncompression_pct = nan\n",
    "gain_error_pct = 1.5\ncompression_pct = 0.9 %\n",
])
def test_missing_repeated_or_garbled_figures_fail(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        range_table.read_figures(tmp_path, ["gain_error_pct", "compression_pct"])


def test_a_run_with_no_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        range_table.read_figures(tmp_path, ["gain_error_pct"])


def test_a_missing_grid_condition_fails(tmp_path):
    run = write_grid(tmp_path / "grid", skip=("tt_bcs", 1.32, 85))
    with pytest.raises(MeasureError, match="tt_bcs 1.32 V 85 C"):
        range_table.grid_rows(run, CORNERS)


def test_a_condition_outside_the_grid_fails(grid):
    (grid / "spec" / "transfer" / "typ_temp_27.0_vdd_1.2").mkdir()
    with pytest.raises(MeasureError):
        range_table.grid_rows(grid, CORNERS)


def test_a_mismatch_sample_in_the_grid_fails(grid):
    shutil.copytree(grid / "spec" / "transfer" / "tt_wcs_temp_85.0_vdd_1.08",
                    grid / "spec" / "transfer" / "tt_wcs_temp_85.0_vdd_1.08_sample_1")
    with pytest.raises(MeasureError):
        range_table.grid_rows(grid, CORNERS)


def test_a_run_without_figures_fails(grid):
    (grid / "spec" / "comparator" / "ff_wcs_temp_-40.0_vdd_1.32" / "post.log").unlink()
    with pytest.raises(MeasureError):
        range_table.grid_rows(grid, CORNERS)


# ------------------------------------------------------------------
# extremes and spans
# ------------------------------------------------------------------

def test_rows_follow_the_grid(rows):
    assert len(rows) == 24
    first = rows[0]
    assert (first["corner"], first["vdd"], first["temp"]) == ("ss_wcs", 1.08, -40)
    assert first["gain_error_pct"] == pytest.approx(5.0)
    assert first["worst_offset_mv"] == pytest.approx(17.5)


def test_extremes_name_their_conditions(rows):
    for order in (rows, rows[::-1], random.Random(7).sample(rows, len(rows))):
        found = range_table.extremes(order)
        high, low, compressed = found["highest_gain"], found["lowest_gain"], found["most_compression"]
        assert (high["corner"], high["vdd"], high["temp"], high["gain_error_pct"]) == ("ss_wcs", 1.32, -40, 6.0)
        assert (low["corner"], low["vdd"], low["temp"], low["gain_error_pct"]) == ("ff_bcs", 1.08, 85, -6.0)
        assert (compressed["corner"], compressed["vdd"], compressed["temp"]) == ("ff_bcs", 1.08, 85)


def test_supply_span_keeps_process_and_temperature(rows):
    for order in (rows, rows[::-1]):
        change, row = range_table.gain_span(order, "vdd", 1.08, 1.32)
        assert change == pytest.approx(-2.5)
        assert (row["corner"], row["temp"]) == ("ss_bcs", -40)


def test_temperature_span_keeps_process_and_supply(rows):
    for order in (rows, rows[::-1]):
        change, row = range_table.gain_span(order, "temp", -40, 85)
        assert change == pytest.approx(4.5)
        assert (row["corner"], row["vdd"]) == ("ff_wcs", 1.32)


def test_a_span_without_its_partner_fails(rows):
    partial = [row for row in rows if not (row["corner"] == "tt_wcs" and row["vdd"] == 1.32 and row["temp"] == 85)]
    with pytest.raises(MeasureError):
        range_table.gain_span(partial, "vdd", 1.08, 1.32)


def test_worst_compression_arguments(rows):
    row = range_table.extremes(rows)["most_compression"]
    assert range_table.worst_compression_arguments(row) == "--corner ff_bcs --at vdd=1.08 --at temp=85"


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def test_corners_prints_the_grid_files_corners(capsys):
    assert range_table.main(["corners"]) == 0
    assert capsys.readouterr().out.strip() == "ss_wcs,ss_bcs,tt_wcs,tt_bcs,ff_wcs,ff_bcs"


def test_worst_prints_the_sim_arguments(grid, capsys):
    assert range_table.main(["worst", str(grid)]) == 0
    assert capsys.readouterr().out.strip() == "--corner ff_bcs --at vdd=1.08 --at temp=85"


def test_table_and_budgets(grid, tmp_path, capsys):
    calibration = write_calibration(tmp_path / "calibration", 66.2, 65.4)
    rst = tmp_path / "range.rst"
    assert range_table.main(["table", str(grid), "--calibration", str(calibration), "--rst", str(rst)]) == 1
    text = rst.read_text()
    assert text.startswith(".. list-table::")
    assert text.count("   * - ") == 25 + 8
    assert "   * - ff_bcs 1.08 V 85 C\n     - -6.00\n     - 3.19\n" in text
    assert "   * - gain span over supply\n     - ss_bcs -40 C\n     - -2.50 points\n     - 2 points\n     - FAIL\n" in text
    out = capsys.readouterr().out
    lines = {re.split(r"\s{2,}", line)[0]: line for line in out.split("\n") if line.endswith(("PASS", "FAIL"))}
    assert len(lines) == 7
    expected = {
        "highest gain error": ("ss_wcs 1.32 V -40 C", "+6.00 %", "PASS"),
        "lowest gain error": ("ff_bcs 1.08 V 85 C", "-6.00 %", "PASS"),
        "gain span over supply": ("ss_bcs -40 C", "-2.50 points", "FAIL"),
        "gain span over temperature": ("ff_wcs 1.32 V", "+4.50 points", "FAIL"),
        "most compression": ("ff_bcs 1.08 V 85 C", "3.19 %", "FAIL"),
        "worst comparator offset": ("ss_wcs 1.08 V -40 C", "17.5 mV", "FAIL"),
        "calibrated SNDR, worse start": ("ff_bcs 1.08 V 85 C", "65.40 dB", "PASS"),
    }
    for term, (where, value, verdict) in expected.items():
        words = re.split(r"\s{2,}", lines[term])
        assert words[1:3] == [where, value] and words[-1] == verdict


def test_calibration_takes_the_worse_start(tmp_path):
    for up, down in ((63.5, 66.0), (66.0, 63.5)):
        run = write_calibration(tmp_path / f"calibration_{up}", up, down)
        assert range_table.calibrated_sndr(run) == ("ff_bcs 1.08 V 85 C", 63.5)


def test_missing_runs_exit_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        range_table.main(["table", str(tmp_path / "absent")])
    assert stopped.value.code != 0
    run = write_grid(tmp_path / "grid", skip=("ss_wcs", 1.08, -40))
    with pytest.raises(SystemExit) as stopped:
        range_table.main(["worst", str(run)])
    assert stopped.value.code != 0
