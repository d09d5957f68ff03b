# ------------------------------------------------------------------
# test_calibration_figures.py     oracle figures of the calibration runs
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from lovresidue import calibration_bench, levels_bench, measure
from lovresidue.measure import MeasureError

STARTS = [2 ** 21 * k for k in range(1, 7)]


# ------------------------------------------------------------------
# within the oracle
# ------------------------------------------------------------------

def test_last_entry_into_the_oracle_band_counts():
    # within at the second block, out again at the third, within from the fourth
    oracle = [70.0] * 6
    sndrs = [60.0, 69.5, 67.5, 69.2, 70.4, 69.9]
    assert measure.within_oracle_at(STARTS, sndrs, oracle) == STARTS[3]


def test_each_block_is_held_to_its_own_oracle():
    oracle = [66.0, 66.0, 68.0, 68.0, 70.0, 70.0]
    sndrs = [65.5, 65.5, 66.5, 67.5, 69.5, 69.5]
    assert measure.within_oracle_at(STARTS, sndrs, oracle) == STARTS[3]
    assert measure.within_oracle_at(STARTS, sndrs, [70.0] * 6) == STARTS[4]


def test_band_is_one_db_unless_told():
    oracle = [70.0] * 6
    sndrs = [60.0, 68.5, 68.5, 69.5, 69.5, 69.5]
    assert measure.within_oracle_at(STARTS, sndrs, oracle) == STARTS[3]
    assert measure.within_oracle_at(STARTS, sndrs, oracle, tolerance_db=2.0) == STARTS[1]


def test_a_block_above_its_oracle_is_within():
    oracle = [70.0] * 6
    assert measure.within_oracle_at(STARTS, [60.0, 72.5, 71.5, 70.5, 70.0, 71.2], oracle) == STARTS[1]
    assert measure.within_oracle_at(STARTS, [72.5, 71.5, 60.0, 70.5, 70.0, 71.2], oracle) == STARTS[3]


def test_within_from_the_first_block():
    assert measure.within_oracle_at(STARTS, [69.5] * 6, [70.0] * 6) == STARTS[0]


def test_a_run_still_short_at_its_end_never_came_within():
    sndrs = [69.5, 69.5, 69.5, 69.5, 69.5, 60.0]
    assert measure.within_oracle_at(STARTS, sndrs, [70.0] * 6) == math.inf


@pytest.mark.parametrize("starts, sndrs, oracle", [
    (STARTS, [69.0] * 6, [70.0] * 5),
    ([], [], []),
    (STARTS, [69.0] * 5 + [math.nan], [70.0] * 6),
    (STARTS, [69.0] * 5 + ["x"], [70.0] * 6),
    (STARTS, [69.0] * 6, None),
    (STARTS[::-1], [69.0] * 6, [70.0] * 6),
])
def test_missing_or_garbled_blocks_fail(starts, sndrs, oracle):
    with pytest.raises(MeasureError):
        measure.within_oracle_at(starts, sndrs, oracle)


# ------------------------------------------------------------------
# worst case
# ------------------------------------------------------------------

@pytest.mark.parametrize("figures", [
    {"start_up": 0.4, "level_086": 12.5, "start_down": 0.6},
    {"level_086": 12.5, "start_down": 0.6, "start_up": 0.4},
    {"start_down": 0.6, "start_up": 0.4, "level_086": 12.5},
])
def test_worst_shortfall_in_any_order(figures):
    assert measure.worst_case(figures) == ("level_086", 12.5)


def test_worst_is_the_largest_not_the_farthest_from_zero():
    assert measure.worst_case({"start_up": -0.3, "start_down": -0.1}) == ("start_down", -0.1)
    assert measure.worst_case({"start_down": -0.1, "start_up": -0.3}) == ("start_down", -0.1)


@pytest.mark.parametrize("figures", [{}, {"start_up": math.nan}, {"start_up": None}, {"start_up": "twelve"}])
def test_no_worst_of_missing_figures(figures):
    with pytest.raises(MeasureError):
        measure.worst_case(figures)


# ------------------------------------------------------------------
# oracle record
# ------------------------------------------------------------------

def sine_codes(amplitude):
    count = np.arange(calibration_bench.RECORD)
    phase = 2 * np.pi * calibration_bench.SINE_BIN * count / calibration_bench.RECORD + 0.3
    return np.round(amplitude * np.sin(phase)).astype(int)


def test_oracle_record_of_quantized_sines(tmp_path):
    # A rounded sine of A LSB has an SNDR of 10 log10(6 A^2), and a run of
    # three checkpoints records three blocks.
    conversions = 3 * calibration_bench.CHECKPOINT
    codes = np.concatenate([sine_codes(amplitude) for amplitude in (2047, 1024, 512)])
    np.savetxt(tmp_path / "oracle.txt", codes, fmt="%d")
    sndrs = calibration_bench.read_oracle(tmp_path, conversions)
    assert sndrs == pytest.approx([74.0, 68.0, 62.0], abs=0.3)


def test_missing_oracle_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        calibration_bench.read_oracle(tmp_path, 2 * calibration_bench.RECORD)


@pytest.mark.parametrize("damage", ["short", "text", "wide"])
def test_garbled_oracle_record_fails(tmp_path, damage):
    codes = [str(code) for code in sine_codes(2047)]
    if damage == "short":
        codes = codes[:-1]
    elif damage == "text":
        codes[100] = "x"
    else:
        codes[100] = "4096"
    (tmp_path / "oracle.txt").write_text("\n".join(codes) + "\n")
    with pytest.raises(MeasureError):
        calibration_bench.read_oracle(tmp_path, 2 * calibration_bench.RECORD)


# ------------------------------------------------------------------
# level sweep
# ------------------------------------------------------------------

def test_sweep_levels():
    amplitudes = levels_bench.sweep()
    levels = 20 * np.log10(amplitudes)
    assert len(amplitudes) == 37 + 16 + 3
    assert amplitudes[0] == pytest.approx(0.01) and amplitudes[-1] == 1.0
    assert np.sum(levels > -4 + 1e-9) == 16 + 1
    for dac_level in (0.2867, 0.5731, 0.86):
        assert dac_level in amplitudes


def test_level_list_in_dbfs():
    assert levels_bench.amplitudes_from("-6.0206,-20") == pytest.approx([0.1, 0.5], rel=1e-4)
    for text in ("", "-3,x", "3"):
        with pytest.raises(MeasureError):
            levels_bench.amplitudes_from(text)


def test_level_table_reads_back(tmp_path):
    rows = [(-1.0, 0.891251, 67.51, 68.02, 52.15, 0.51, 0.488970, -0.0121, 1),
            (-40.0, 0.01, 31.20, 34.05, 31.18, 2.85, 0.562, 0.0, 0)]
    levels_bench.write_table(rows, tmp_path / "levels.txt")
    table = levels_bench.read_table(tmp_path / "levels.txt")
    assert list(table["level_dbfs"]) == [-40.0, -1.0]
    assert list(table["shortfall_db"]) == [2.85, 0.51]
    assert list(table["locked"]) == [0, 1]


def test_garbled_level_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        levels_bench.read_table(tmp_path / "levels.txt")
    (tmp_path / "levels.txt").write_text("-1.0 0.89 67.5\n")
    with pytest.raises(MeasureError):
        levels_bench.read_table(tmp_path / "levels.txt")
    (tmp_path / "levels.txt").write_text("-1.0 0.89 67.5 68.0 52.1 x 0.49 0.0 1\n")
    with pytest.raises(MeasureError):
        levels_bench.read_table(tmp_path / "levels.txt")
