# ------------------------------------------------------------------
# test_comparator_post.py     trip points of a known staircase
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue.comparator_post import threshold_volts, trip_offsets_mv
from lovresidue.measure import MeasureError

PERIOD = 25e-9
VDD = 1.2


def staircase(offsets_mv, step=2e-3, count=None):
    """Input steps by step each conversion across all thresholds; comparator k
    decides high once the input exceeds its threshold plus its offset."""
    start, stop = -0.4, 0.4
    count = count or int((stop - start) / step) + 1
    time = np.arange(0, (count + 1) * PERIOD, 50e-12)
    index = np.floor(time / PERIOD)
    level = start + step * np.clip(index, 0, count - 1)
    phase = np.mod(time, PERIOD)
    sampling = VDD * (phase < 12e-9)
    clock = VDD * ((phase > 13e-9) & (phase < 24e-9))
    outputs = []
    for k, offset in enumerate(offsets_mv, 1):
        above = level > threshold_volts(k) + offset * 1e-3
        outputs.append(VDD * (above & (clock > 0)))
    return time, level, sampling, clock, outputs


def test_known_offsets_within_half_a_step():
    wanted = [12.0, -7.0, 0.3, 25.0, -31.0, 4.4]
    found, recrossings = trip_offsets_mv(*staircase(wanted), VDD)
    assert found == pytest.approx(wanted, abs=1.01)
    assert recrossings == [0] * 6


def test_offset_sign_follows_the_trip_point():
    high, low = trip_offsets_mv(*staircase([20.0] * 6), VDD)[0], trip_offsets_mv(*staircase([-20.0] * 6), VDD)[0]
    assert all(h > 15 for h in high) and all(l < -15 for l in low)


def test_a_comparator_that_never_trips_fails():
    time, level, sampling, clock, outputs = staircase([0.0] * 6)
    outputs[2] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        trip_offsets_mv(time, level, sampling, clock, outputs, VDD)


def test_a_falling_ramp_fails():
    time, level, sampling, clock, outputs = staircase([0.0] * 6)
    with pytest.raises(MeasureError):
        trip_offsets_mv(time, level[::-1], sampling, clock, outputs, VDD)


def test_a_late_low_decision_is_counted():
    time, level, sampling, clock, outputs = staircase([0.0] * 6)
    late = (time > 390 * PERIOD) & (time < 391 * PERIOD)
    outputs[5] = np.where(late, 0.0, outputs[5])
    offsets, recrossings = trip_offsets_mv(time, level, sampling, clock, outputs, VDD)
    assert recrossings == [0, 0, 0, 0, 0, 1]
    assert offsets[5] == pytest.approx(0.0, abs=1.01)
