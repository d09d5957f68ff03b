# ------------------------------------------------------------------
# test_yield_report.py     calibrated SNDR over mismatch samples
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from lovresidue import calibration_bench, yield_report
from lovresidue.measure import MeasureError


def write_samples(run, condition, sndrs):
    for number, sndr in enumerate(sndrs, 1):
        folder = Path(run) / "spec" / "calibration_yield" / f"{condition}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"model_offset1_mv = 3.5\nstart_up_sndr_db = 70\nsndr_db = {sndr}\n")
    return Path(run)


# ------------------------------------------------------------------
# worse start
# ------------------------------------------------------------------

@pytest.mark.parametrize("sndrs", [
    {"start_up": 66.4, "start_down": 65.1},
    {"start_down": 65.1, "start_up": 66.4},
])
def test_worse_start_in_either_order(sndrs):
    assert calibration_bench.worse_start(sndrs) == ("start_down", 65.1)


@pytest.mark.parametrize("sndrs", [{}, {"start_up": 66.4, "start_down": math.nan}, {"start_up": "x"}])
def test_worse_start_of_nothing_or_garbage_fails(sndrs):
    with pytest.raises(MeasureError):
        calibration_bench.worse_start(sndrs)


def test_sample_offsets_is_an_option_of_its_own():
    assert calibration_bench.parse_options([]).sample_offsets is False
    assert calibration_bench.parse_options(["--sample-offsets"]).sample_offsets is True
    with pytest.raises(SystemExit):
        calibration_bench.parse_options(["--sample-offset=1"])


# ------------------------------------------------------------------
# statistics
# ------------------------------------------------------------------

def test_statistics_of_known_samples():
    found = yield_report.statistics([67.0, 66.0, 68.0])
    assert found["mean"] == pytest.approx(67.0)
    assert found["sigma"] == pytest.approx(1.0)
    assert found["least"] == pytest.approx(66.0)
    assert found["mean_less_3sigma"] == pytest.approx(64.0)


@pytest.mark.parametrize("values", [[66.0], [], [66.0, math.inf], [66.0, "x"]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(MeasureError):
        yield_report.statistics(values)


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def test_pass_and_fail_per_condition(tmp_path, capsys):
    typ = write_samples(tmp_path / "typ", "typ", [67.0, 66.5, 67.5, 67.0])
    worst = write_samples(tmp_path / "worst", "ff_bcs_temp_85.0_vdd_1.08", [66.0, 63.0, 65.0, 66.0])
    assert yield_report.main(["--samples", "4", str(typ), str(worst)]) == 1
    lines = capsys.readouterr().out.strip().split("\n")
    typical = next(line for line in lines if line.startswith("typ "))
    hot = next(line for line in lines if line.startswith("ff_bcs temp=85 vdd=1.08"))
    assert "PASS" in typical and " 67.00 " in typical and " 66.50 " in typical
    assert "FAIL" in hot and " 65.00 " in hot and " 63.00 " in hot


def test_all_conditions_pass(tmp_path, capsys):
    typ = write_samples(tmp_path / "typ", "typ", [67.0, 66.5, 67.5])
    assert yield_report.main([str(typ)]) == 0
    assert "PASS" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["gap", "count", "garbled", "silent", "nominal"])
def test_missing_or_garbled_samples_exit_non_zero(tmp_path, damage):
    run = write_samples(tmp_path / "typ", "typ", [67.0, 66.5, 67.5])
    bench = run / "spec" / "calibration_yield"
    if damage == "gap":
        (bench / "typ_sample_2").rename(bench / "typ_sample_4")
    elif damage == "garbled":
        (bench / "typ_sample_3" / "command.log").write_text("sndr_db = 6x.5\n")
    elif damage == "silent":
        (bench / "typ_sample_1" / "command.log").write_text("model_gain = 2.01\n")
    elif damage == "nominal":
        (bench / "typ").mkdir()
    arguments = ["--samples", "30" if damage == "count" else "3", str(run)]
    with pytest.raises(SystemExit) as stopped:
        yield_report.main(arguments)
    assert stopped.value.code != 0


def test_an_empty_run_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        yield_report.main([str(tmp_path)])
    assert stopped.value.code != 0


def test_sample_figure_as_the_bench_prints_it(tmp_path):
    folder = tmp_path / "spec" / "calibration_yield" / "typ_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((Path(__file__).resolve().parent / "cases" / "yield_sample.log").read_text())
    assert yield_report.sample_sndrs([tmp_path]) == {"typ": {1: 67.6629}}
