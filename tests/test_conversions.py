# ------------------------------------------------------------------
# test_conversions.py     edge timing and per-conversion sampling
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import conversions, waveform
from lovresidue.measure import MeasureError

PERIOD = 25e-9
VDD = 1.2


def square(time, rise, fall):
    """1 while rise <= t mod PERIOD < fall, with 50 ps edges."""
    phase = np.mod(time, PERIOD)
    level = np.clip((phase - rise) / 50e-12, 0, 1) * np.clip((fall - phase) / 50e-12, 0, 1)
    return VDD * level


def synthetic_table(count=6):
    """clk rises at 2 ns of each period, phi1e falls at 14.2 ns; per conversion n the
    input is 0.1 n, the held output 0.05 n (changing only at clk rise), t1 = n odd, pn = n even."""
    time = np.arange(0, (count + 1) * PERIOD, 10e-12)
    clk = square(time, 2e-9, 14.5e-9)
    phi1e = square(time, 2.3e-9, 14.2e-9)
    index = np.floor((time - 14.2e-9) / PERIOD)
    sampled = 0.1 * np.clip(np.floor((time - 14.2e-9 - 1e-9) / PERIOD) + 1, 0, None)
    ended = np.floor((time - 2e-9 - 0.2e-9) / PERIOD) - 1
    held = 0.05 * np.clip(ended + 1, 0, None)
    therm_bit = VDD * (np.mod(np.clip(ended + 1, 0, None), 2) == 1)
    pn_bit = VDD * (np.mod(np.clip(index + 1, 0, None), 2) == 0)
    table = {"time": time, "clk": clk, "phi1e": phi1e,
             "inp": 0.6 + sampled * 0.25, "inn": 0.6 - sampled * 0.25,
             "holdp": 0.6 + held * 0.25, "holdn": 0.6 - held * 0.25, "pnp": pn_bit,
             "botp": np.full_like(time, 0.01), "botn": np.full_like(time, 0.01)}
    for k in range(1, 7):
        table[f"t{k}"] = therm_bit if k == 1 else np.zeros_like(time)
    return table


def test_crossings_rise_and_fall_differ():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    rise = waveform.crossings(time, signal, 0.5, "rise")
    fall = waveform.crossings(time, signal, 0.5, "fall")
    assert rise == pytest.approx([1 / 12], abs=1e-4)
    assert fall == pytest.approx([5 / 12], abs=1e-4)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasureError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")


def test_conversions_read_each_quantity_on_its_own_edge():
    found = conversions.conversions(synthetic_table(), VDD, skip=1)
    assert len(found) == 5
    assert found.sampled == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5], abs=1e-6)
    # the output held after a clk rise belongs to the conversion sampled before it
    assert found.output == pytest.approx([0.1, 0.15, 0.2, 0.25, 0.3], abs=1e-6)
    assert list(found.therm[:, 0]) == [0, 1, 0, 1, 0]
    assert list(found.pn) == [1, 0, 1, 0, 1]


def test_conversions_need_whole_conversions():
    table = synthetic_table(count=1)
    with pytest.raises(MeasureError):
        conversions.conversions(table, VDD, skip=1)


def test_conversions_need_every_vector():
    table = synthetic_table()
    del table["holdn"]
    with pytest.raises(MeasureError):
        conversions.conversions(table, VDD, skip=1)


def test_read_table_round_trip_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) \n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = waveform.read_table(good)
    assert table["v(a)"] == pytest.approx([1, 2, 3])

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a) \n 0 1\n 1e-9 two\n")
    with pytest.raises(MeasureError):
        waveform.read_table(garbled)

    short = tmp_path / "short.txt"
    short.write_text(" time v(a) \n 0 1\n 1e-9\n")
    with pytest.raises(MeasureError):
        waveform.read_table(short)

    with pytest.raises(MeasureError):
        waveform.read_table(tmp_path / "missing.txt")


def test_source_power_sign():
    # ngspice gives a delivering source a negative branch current
    time = np.linspace(0, 1e-6, 11)
    table = {"time": time, "i(vdd)": -1e-3 * np.ones(11), "i(vrp)": 1e-4 * np.ones(11)}
    power = conversions.source_power(table, {"i(vdd)": 1.2, "i(vrp)": 0.85}, 0.0, 1e-6)
    assert power == pytest.approx(1.2 - 0.085, rel=1e-9)
