# ------------------------------------------------------------------
# test_logic_bench.py     logic bench log parsing
# ------------------------------------------------------------------

import pytest

from lovresidue import logic_bench
from lovresidue.measure import MeasureError

CASES = ("overrange", "freeze")

GOOD = """\
CHECK overrange.positive PASS dout differed from 2047 on 0 of 4096 conversions at x = +1.05
CHECK overrange.sine_sign PASS dout of opposite sign on 0 of 25558 conversions with |x| > 0.9
CHECK freeze.held_alpha1 PASS largest alpha1 change 0 LSB of 2^-22 limit=0
CHECK freeze.release PASS alpha1=0.5103419 from 0.5824320 within 524288 conversions of release
SUMMARY failures=0 checks=4
- bench_tb.sv:656: Verilog $finish
"""


def with_failure(text):
    return (text.replace("CHECK freeze.release PASS", "CHECK freeze.release FAIL")
            .replace("failures=0 checks=4", "failures=1 checks=4"))


def test_good_log_counts_no_failure_in_each_case():
    assert logic_bench.parse_log(GOOD, CASES) == {"overrange": 0, "freeze": 0}


def test_failed_check_is_counted_in_its_own_case():
    assert logic_bench.parse_log(with_failure(GOOD), CASES) == {"overrange": 0, "freeze": 1}


def test_two_failures_in_one_case():
    text = (with_failure(GOOD).replace("CHECK freeze.held_alpha1 PASS", "CHECK freeze.held_alpha1 FAIL")
            .replace("failures=1", "failures=2"))
    assert logic_bench.parse_log(text, CASES) == {"overrange": 0, "freeze": 2}


@pytest.mark.parametrize("summary", ["SUMMARY failures=1 checks=4", "SUMMARY failures=0 checks=5"])
def test_summary_that_disagrees_with_the_checks_raises(summary):
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD.replace("SUMMARY failures=0 checks=4", summary), CASES)


def test_failure_missing_from_the_summary_raises():
    text = GOOD.replace("CHECK freeze.release PASS", "CHECK freeze.release FAIL")
    with pytest.raises(MeasureError):
        logic_bench.parse_log(text, CASES)


@pytest.mark.parametrize("summary", ["", "SUMMARY failures=0", "SUMMARY failures=x checks=4",
                                     "SUMMARY failures=0 checks=4\nSUMMARY failures=0 checks=4"])
def test_missing_or_garbled_summary_raises(summary):
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD.replace("SUMMARY failures=0 checks=4", summary), CASES)


@pytest.mark.parametrize("line", ["CHECK freeze.release MAYBE alpha1 moved", "CHECK freeze PASS no check name",
                                  "CHECK freeze.release"])
def test_garbled_check_raises(line):
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD.replace("CHECK freeze.release PASS alpha1=0.5103419 from 0.5824320 within "
                                           "524288 conversions of release", line), CASES)


def test_unknown_case_and_silent_case_raise():
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD.replace("CHECK freeze.release", "CHECK reset.release"), CASES)
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD, CASES + ("pn_force",))


def test_fatal_and_check_after_summary_raise():
    with pytest.raises(MeasureError):
        logic_bench.parse_log("%Error: bench_tb.sv:150: FATAL: the run passed 67108864 conversions\n" + GOOD, CASES)
    with pytest.raises(MeasureError):
        logic_bench.parse_log(GOOD + "CHECK freeze.release PASS again\n", CASES)


def test_empty_log_raises():
    with pytest.raises(MeasureError):
        logic_bench.parse_log("", CASES)


def test_every_run_names_its_cases_once():
    cases = [case for run in logic_bench.RUNS.values() for case in run]
    assert len(cases) == len(set(cases))


# ------------------------------------------------------------------
# listed misses
# ------------------------------------------------------------------

def test_failed_checks_names_each_failure_with_its_detail():
    failed = logic_bench.failed_checks(with_failure(GOOD))
    assert failed == {"freeze.release": "alpha1=0.5103419 from 0.5824320 within 524288 conversions of release"}
    assert logic_bench.failed_checks(GOOD) == {}


def test_listed_miss_is_split_from_the_failures_in_either_order():
    failed = {"level_0p30.shortfall": "13.8 dB", "freeze.release": "held"}
    counted, listed = logic_bench.split_failures(failed, {"level_0p30.shortfall": "no alpha3"})
    assert counted == {"freeze.release": "held"} and listed == {"level_0p30.shortfall": "13.8 dB"}
    counted, listed = logic_bench.split_failures(failed, {"freeze.release": "known"})
    assert counted == {"level_0p30.shortfall": "13.8 dB"} and listed == {"freeze.release": "held"}


def test_misses_file_is_read_with_comments_and_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# header\n\nlevel_0p30.shortfall   no alpha3 (13.8 dB)  # trailing\nfreeze.release held\n")
    assert logic_bench.read_misses(path) == {"level_0p30.shortfall": "no alpha3 (13.8 dB)", "freeze.release": "held"}


@pytest.mark.parametrize("line", ["level_0p30.shortfall", "level_0p30 no check name", "level 0p30.alpha1 reason",
                                  "a.b one\na.b two"])
def test_garbled_or_repeated_miss_raises(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(MeasureError):
        logic_bench.read_misses(path)


def test_missing_misses_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.read_misses(tmp_path / "none.txt")


def test_project_misses_name_cases_that_the_bench_runs():
    cases = {case for run in logic_bench.RUNS.values() for case in run}
    assert {name.split(".")[0] for name in logic_bench.read_misses()} <= cases
