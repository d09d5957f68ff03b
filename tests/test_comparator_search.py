# ------------------------------------------------------------------
# test_comparator_search.py     the deck's own search, run in ngspice
# ------------------------------------------------------------------
# The comparator deck's control section runs here on six ideal
# comparators (behavioural sources with known trips), and its record
# must hold the levels and decisions of the search that the post tests
# assume, and give back the trips.

import math
import subprocess

import pytest

from lovresidue.benchgen import COMMON_MODE, FULL_SCALE_VOLTS
from lovresidue.comparator_bench import RECORD, comparator_deck
from lovresidue.comparator_post import offsets_mv, read_record
from lovresidue.model import thresholds
from test_comparator_post import search_rows


def ideal_comparators(offsets_mv_):
    lines = ["ideal comparators", f"vsp sp 0 {COMMON_MODE}", f"vsn sn 0 {COMMON_MODE}"]
    for k, threshold in enumerate(thresholds(offsets_mv_), 1):
        trip = threshold * FULL_SCALE_VOLTS
        lines += [f"bd{k} d{k}p 0 v = (v(sp) - v(sn) > {trip:.9g}) ? 0.6 : -0.6", f"rd{k} d{k}n 0 1k"]
    return "\n".join(lines) + "\n"


def run_search(folder, offsets, step_mv):
    deck = comparator_deck(step_mv)
    control = deck[deck.index(".control"):deck.index(".endc")] + ".endc\n"
    (folder / "search.sp").write_text(ideal_comparators(offsets) + control + ".end\n")
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return read_record(folder / RECORD)


@pytest.mark.parametrize("step_mv, offsets", [
    (1, [12.3, -7.6, 0.4, 25.2, -31.7, 4.9]),
    (1, [138.7, -20.3, -141.2, 139.6, 90.4, -300.0]),
    (4, [3.1, -16.5, 0.5, -9.9, 17.5, -2.2]),
    (4, [-141.9, 3.3, 141.1, -139.4, 3.7, 143.6]),
])
def test_the_deck_searches_as_the_post_assumes(tmp_path, step_mv, offsets):
    found = run_search(tmp_path, offsets, step_mv)
    wanted = search_rows(offsets, step_mv)
    assert [k for k, _, _ in found] == [k for k, _, _ in wanted]
    assert [level for _, level, _ in found] == pytest.approx([level for _, level, _ in wanted])
    for (_, _, outputs), (_, _, ideal) in zip(found, wanted):
        assert [math.copysign(1, value) for value in outputs] == [math.copysign(1, value) for value in ideal]
    assert offsets_mv(found, step_mv) == pytest.approx(offsets_mv(wanted, step_mv))


def test_the_deck_finds_known_trips_to_a_step(tmp_path):
    offsets = [-30.2, -18.6, -5.1, 6.3, 17.8, 29.4]
    assert offsets_mv(run_search(tmp_path, offsets, 1)) == pytest.approx(offsets, abs=0.51)
