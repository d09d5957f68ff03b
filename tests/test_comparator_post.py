# ------------------------------------------------------------------
# test_comparator_post.py     offsets from a synthetic search record
# ------------------------------------------------------------------

import pytest

from lovresidue.benchgen import FULL_SCALE_VOLTS
from lovresidue.comparator_bench import (COARSE_MV, FINE_MV, MOST_DECISIONS, RECORD_HEADER, REACH_GROWTH, STEP_MV,
                                         WINDOW_MV, level_mv, search_grid)
from lovresidue.comparator_post import offsets_mv, read_record, trip_offset_mv
from lovresidue.measure import MeasureError


def threshold_mv(k):
    return (2 * k - 7) / 7 * FULL_SCALE_VOLTS * 1e3


def search_rows(offsets, step_mv=STEP_MV):
    """The deck's search, run on comparators that decide high above their offset (mV)."""
    levels, centre, first_reach, fine, coarse = search_grid(step_mv)
    rows = []
    for k in range(1, 7):
        low, high, reach, index = -1, levels, first_reach, centre
        for _ in range(MOST_DECISIONS):
            level = level_mv(index, step_mv)
            # comparator j sees the same input, level + t_k - t_j from its own threshold
            outputs = [1.2 if level + threshold_mv(k) - threshold_mv(j) > offset else -1.2
                       for j, offset in enumerate(offsets, 1)]
            rows.append((k, float(level), outputs))
            if outputs[k - 1] > 0:
                high = index
            else:
                low = index
            beyond = low >= centre + fine or high <= centre - fine
            if high - low <= 1 or (high - low <= coarse and beyond):
                break
            if low < 0:
                index, reach = max(0, centre - reach), reach * REACH_GROWTH
            elif high >= levels:
                index, reach = min(levels - 1, centre + reach), reach * REACH_GROWTH
            else:
                index = (low + high) // 2
    return rows


def write_record(path, rows, header=RECORD_HEADER):
    lines = [header] + [f"{k} {level:g} " + " ".join(f"{value:g}" for value in outputs) for k, level, outputs in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------

def test_known_offsets_to_half_a_step(tmp_path):
    wanted = [12.3, -7.6, 0.4, 25.2, -31.7, 4.9]
    found = offsets_mv(read_record(write_record(tmp_path / "search.txt", search_rows(wanted))))
    assert found == pytest.approx(wanted, abs=0.51)


def test_unequal_offsets_stay_with_their_comparators(tmp_path):
    wanted = [-30.2, -18.6, -5.1, 6.3, 17.8, 29.4]
    forward = offsets_mv(search_rows(wanted))
    backward = offsets_mv(search_rows(wanted[::-1]))
    assert forward == pytest.approx(wanted, abs=0.51)
    assert backward == pytest.approx(wanted[::-1], abs=0.51)


def test_a_trip_outside_the_window_gives_its_edge():
    edge = WINDOW_MV
    found = offsets_mv(search_rows([edge + 30, -edge - 30, edge - 0.2, -edge + 0.4, 2 * edge, -3 * edge]))
    assert found[0] == edge and found[4] == edge
    assert found[1] == -edge and found[5] == -edge
    assert found[2] == pytest.approx(edge - 0.2, abs=COARSE_MV / 2 + 0.01)
    assert found[3] == pytest.approx(-edge + 0.4, abs=COARSE_MV / 2 + 0.01)


def test_a_wrong_tap_reads_its_own_trip():
    wanted = [143.2, 0.0, -142.7, 142.7, 0.0, -143.2]
    found = offsets_mv(search_rows(wanted))
    assert found == pytest.approx(wanted, abs=COARSE_MV / 2 + 0.01)
    assert found[1] == pytest.approx(0.0, abs=0.51) and found[4] == pytest.approx(0.0, abs=0.51)


def test_a_trip_beyond_the_fine_span_reads_to_the_coarse_width():
    wanted = [FINE_MV + 30.3, -FINE_MV - 41.7, 138.5, -141.5, FINE_MV - 0.4, -FINE_MV + 0.6]
    found = offsets_mv(search_rows(wanted))
    assert found[:4] == pytest.approx(wanted[:4], abs=COARSE_MV / 2 + 0.01)
    assert found[4:] == pytest.approx(wanted[4:], abs=0.51)


def test_a_coarse_end_inside_the_fine_span_fails():
    with pytest.raises(MeasureError, match="wide"):
        trip_offset_mv([0, 16, 20, 24], [-1, -1, -1, 1])
    assert trip_offset_mv([0, 16, 64, 250, 157, 110, 87, 75, 69], [-1, -1, -1, 1, 1, 1, 1, 1, -1]) == pytest.approx(72)


def test_a_trip_near_the_threshold_takes_six_decisions():
    rows = search_rows([0.4, -3.6, 7.2, -11.5, 14.8, -15.3])
    assert [sum(1 for row in rows if row[0] == k) for k in range(1, 7)] == [6] * 6


def test_a_trip_just_inside_each_edge():
    edge = WINDOW_MV
    assert trip_offset_mv([0, -edge + 1, -edge], [1, 1, -1]) == pytest.approx(-edge + 0.5)
    assert trip_offset_mv([0, edge - 1, edge], [-1, -1, 1]) == pytest.approx(edge - 0.5)


# ------------------------------------------------------------------
# records that must fail
# ------------------------------------------------------------------

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(tmp_path / "search.txt")


def test_a_record_without_its_header_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_record(write_record(tmp_path / "search.txt", search_rows([0.0] * 6), header="level d1"))


@pytest.mark.parametrize("line", ["1 0 1.2 -1.2 -1.2 -1.2 -1.2",
                                  "1 0 1.2 -1.2 -1.2 -1.2 -1.2 nan",
                                  "1 0 1.2 -1.2 -1.2 -1.2 -1.2 x",
                                  "7 0 1.2 -1.2 -1.2 -1.2 -1.2 -1.2",
                                  "1.5 0 1.2 -1.2 -1.2 -1.2 -1.2 -1.2"])
def test_a_garbled_row_fails(tmp_path, line):
    path = write_record(tmp_path / "search.txt", search_rows([0.0] * 6))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError):
        read_record(path)


def test_a_comparator_never_searched_fails():
    rows = [row for row in search_rows([0.0] * 6) if row[0] != 4]
    with pytest.raises(MeasureError, match="comparator 4"):
        offsets_mv(rows)


def test_an_unfinished_search_fails():
    rows = search_rows([10.4] * 6)
    cut = [row for row in rows if row[0] != 2] + [row for row in rows if row[0] == 2][:3]
    with pytest.raises(MeasureError, match="comparator 2"):
        offsets_mv(cut)


def test_decisions_out_of_order_fail():
    with pytest.raises(MeasureError):
        trip_offset_mv([0, 10, 11], [1, -1, 1])
    with pytest.raises(MeasureError):
        trip_offset_mv([5, 6], [1, -1])


def test_an_undecided_or_outside_level_fails():
    with pytest.raises(MeasureError):
        trip_offset_mv([0, 1], [-1, 0])
    with pytest.raises(MeasureError):
        trip_offset_mv([WINDOW_MV + 1], [-1])


def test_coarser_step_takes_its_own_width():
    assert trip_offset_mv([-2.0, 2.0, 6.0], [-1.0, 1.0, 1.0], step_mv=4) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        trip_offset_mv([-2.0, 6.0], [-1.0, 1.0], step_mv=4)
    with pytest.raises(MeasureError):
        trip_offset_mv([-2.0, 2.0], [-1.0, 1.0], step_mv=1)
