# ------------------------------------------------------------------
# test_settling.py     settling error of a known exponential
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue.measure import MeasureError
from lovresidue.settling_post import settling_errors_mv

VDD = 1.2


def long_phase_table(tau_first, tau_second, step=0.53):
    """Two 40 ns phi2 phases; the output steps by +step then -step and settles with its own tau."""
    time = np.arange(0, 130e-9, 5e-12)
    starts = [10e-9, 70e-9]
    phi2 = np.zeros_like(time)
    output = np.zeros_like(time)
    level = -step / 2
    for start, tau, sign in zip(starts, [tau_first, tau_second], [1, -1]):
        inside = (time >= start) & (time < start + 40e-9)
        phi2[inside] = VDD
        target = sign * step / 2
        output[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        after = time >= start + 40e-9
        output[after] = output[inside][-1]
        level = target
    zero = np.zeros_like(time)
    return {"time": time, "phi2": phi2, "holdp": 0.6 + output / 2, "holdn": 0.6 - output / 2, "botp": zero, "botn": zero}


def test_error_of_a_known_time_constant():
    errors = settling_errors_mv(long_phase_table(1e-9, 2e-9), VDD)
    assert errors[0] == pytest.approx(530 * np.exp(-10), rel=0.02)
    assert errors[1] == pytest.approx(530 * np.exp(-5), rel=0.02)


def test_both_orders_are_reported():
    slow_first = settling_errors_mv(long_phase_table(2e-9, 1e-9), VDD)
    slow_second = settling_errors_mv(long_phase_table(1e-9, 2e-9), VDD)
    assert max(slow_first) == pytest.approx(max(slow_second), rel=0.01)
    assert slow_first[0] > slow_first[1] and slow_second[1] > slow_second[0]


def test_a_record_without_long_phases_fails():
    table = long_phase_table(1e-9, 1e-9)
    table["phi2"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        settling_errors_mv(table, VDD)
