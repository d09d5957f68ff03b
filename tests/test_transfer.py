# ------------------------------------------------------------------
# test_transfer.py     block transfer fit, stimulus and samples
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import transfer_bench as bench
from lovresidue.measure import MeasureError
from lovresidue.waveform import read_table

FULL = 2 / 7


def cubic(residue, b0=0.004, b1=2.1, b2=-0.05, b3=-0.35):
    return b0 + b1 * residue + b2 * residue ** 2 + b3 * residue ** 3


# ------------------------------------------------------------------
# fit
# ------------------------------------------------------------------

def test_known_cubic_recovered():
    residue = np.linspace(-0.3, 0.3, 28)
    found = bench.fit_transfer(residue, cubic(residue))
    assert found["b0"] == pytest.approx(0.004, abs=1e-12)
    assert found["b1"] == pytest.approx(2.1, rel=1e-9)
    assert found["b2"] == pytest.approx(-0.05, rel=1e-9)
    assert found["b3"] == pytest.approx(-0.35, rel=1e-9)
    assert found["compression_pct"] == pytest.approx(100 * 0.35 * FULL ** 2 / 2.1, rel=1e-9)


def test_compression_doubles_with_the_cubic():
    residue = np.linspace(-0.3, 0.3, 28)
    single = bench.fit_transfer(residue, cubic(residue, b3=-0.2))["compression_pct"]
    double = bench.fit_transfer(residue, cubic(residue, b3=-0.4))["compression_pct"]
    assert single == pytest.approx(100 * 0.2 * FULL ** 2 / 2.1, rel=1e-9)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_expansion_reads_negative():
    residue = np.linspace(-0.3, 0.3, 28)
    assert bench.fit_transfer(residue, cubic(residue, b3=0.3))["compression_pct"] < 0


def test_gain_of_a_line_and_its_sign():
    residue = np.linspace(-0.3, 0.3, 28)
    found = bench.fit_transfer(residue, 2.05 * residue)
    assert found["gain"] == pytest.approx(2.05, rel=1e-9)
    assert found["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    inverted = bench.fit_transfer(residue, -2.05 * residue)
    assert inverted["gain"] == pytest.approx(-2.05, rel=1e-9)
    assert inverted["b1"] == pytest.approx(-2.05, rel=1e-9)


def test_nonlinearity_of_a_known_cubic():
    # uniform residues over +/-2/7: the best-fit line of r^3 has slope 3/5 (2/7)^2
    residue = np.linspace(-FULL, FULL, 2001)
    found = bench.fit_transfer(residue, 2 * residue - 0.4 * residue ** 3)
    expected = 0.4 * (FULL ** 3 - 0.6 * FULL ** 3) / (4 / 7) * 100
    assert found["nonlinearity_pct"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("residue, output", [
    (np.linspace(-0.3, 0.3, 5), np.linspace(-0.6, 0.6, 5)),
    (np.linspace(-0.3, 0.05, 28), np.linspace(-0.6, 0.1, 28)),
    (np.linspace(-0.3, 0.3, 28), np.linspace(-0.6, 0.6, 27)),
    (np.linspace(-0.3, 0.3, 28), np.full(28, np.nan)),
    (np.linspace(-0.3, 0.3, 28), np.zeros(28)),
])
def test_unusable_samples_fail(residue, output):
    with pytest.raises(MeasureError):
        bench.fit_transfer(residue, output)


# ------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------

def test_plan_covers_codes_levels_and_range():
    steps = bench.plan()
    assert len(steps) == bench.CONVERSIONS
    assert {ones for ones, _, _ in steps} == set(range(7))
    assert {pn for _, pn, _ in steps} == {-1, 1}
    assert all(abs(x) <= 1 for _, _, x in steps)
    residues = sorted(x - bench.dac_level(ones, pn) for ones, pn, x in steps)
    assert residues[0] == pytest.approx(-bench.RESIDUE_SPAN)
    assert residues[-1] == pytest.approx(bench.RESIDUE_SPAN)


def test_dac_level_ends():
    assert bench.dac_level(6, 1) == pytest.approx(1)
    assert bench.dac_level(0, -1) == pytest.approx(-1)
    assert bench.dac_level(3, 1) == pytest.approx(1 / 7)


def test_deck_drives_every_element():
    text = bench.deck("header.spice", "cells.spice", bench.plan(4))
    for k in range(1, 7):
        assert f"vd{k}p d{k}p_src" in text and f"vd{k}n d{k}n_src" in text
    assert "xamp  topp topn outp outn vcma vdda 0 resamp" in text
    assert "wrdata transfer.txt" in text


# ------------------------------------------------------------------
# samples from a table
# ------------------------------------------------------------------

def synthetic_table(residues, outputs, swap=False):
    """Plates at x in phi1 and at the DAC level in phi2, held output on the next stage."""
    count = len(residues)
    time = np.arange(0, (bench.WARMUP + count + 1) * bench.PERIOD, 0.1e-9)
    table = {"time": time}
    phase = np.mod(time, bench.PERIOD)
    index = np.floor(time / bench.PERIOD).astype(int) - bench.WARMUP
    level = np.where(index >= 0, 0.3, 0.0)
    x = level + np.interp(index, np.arange(count), residues, left=0, right=0)
    plate = np.where(phase < 12.3e-9, x, level) * bench.FULL_SCALE_VOLTS / 2
    for k in range(1, 8):
        table[f"bp{k}"] = 0.6 + plate
        table[f"bn{k}"] = 0.6 - plate
    # the output of conversion n is held from the start of conversion n + 1
    held = np.interp(index - 1, np.arange(count), outputs, left=0, right=0) * bench.FULL_SCALE_VOLTS / 2
    table["holdp"], table["holdn"] = (0.8 - held, 0.8 + held) if swap else (0.8 + held, 0.8 - held)
    table["botp"] = np.zeros_like(time)
    table["botn"] = np.zeros_like(time)
    return table


def test_samples_recover_residue_and_output():
    residues = np.linspace(-0.3, 0.3, 12)
    outputs = 2.1 * residues
    residue, output = bench.samples(synthetic_table(residues, outputs), len(residues))
    assert residue == pytest.approx(residues, abs=1e-9)
    assert output == pytest.approx(outputs, abs=1e-9)


def test_swapped_hold_reads_a_negative_gain():
    residues = np.linspace(-0.3, 0.3, 12)
    residue, output = bench.samples(synthetic_table(residues, 2.1 * residues, swap=True), len(residues))
    assert bench.fit_transfer(residue, output)["gain"] == pytest.approx(-2.1, rel=1e-6)


def test_missing_column_fails():
    table = synthetic_table(np.linspace(-0.3, 0.3, 12), np.zeros(12))
    del table["bp4"]
    with pytest.raises(MeasureError):
        bench.samples(table, 12)


def test_short_record_fails():
    table = synthetic_table(np.linspace(-0.3, 0.3, 12), np.zeros(12))
    with pytest.raises(MeasureError):
        bench.samples(table, 20)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("time bp1 bn1\n0 0.6 0.6\n1e-9 0.6 garbled\n")
    with pytest.raises(MeasureError):
        read_table(path)
