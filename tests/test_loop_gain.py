# ------------------------------------------------------------------
# test_loop_gain.py     alpha1 and alpha3 loop gain per window
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import loop_gain
from lovresidue.measure import MeasureError


def test_uniform_input_gives_a_loop_gain_near_one_with_the_fixed_step():
    assert 0.9 < loop_gain.loop_gain(loop_gain.uniform(), normalized=False) < 1.1


def test_uniform_input_is_normalized_by_exactly_2_to_the_19():
    # 1/32 of a uniform input's residues lie within Delta/64 of a level, 2^13 a window
    x = loop_gain.uniform()
    fixed = loop_gain.loop_gain(x, normalized=False)
    assert loop_gain.loop_gain(x) == pytest.approx(fixed * 2.0 ** 18 / 2.0 ** 19, rel=1e-9)


def test_dac_level_sine_is_unstable_with_the_fixed_step_and_not_when_normalized():
    x = loop_gain.sine(0.86)
    assert loop_gain.loop_gain(x, normalized=False) > 2
    assert 1 / 8 <= loop_gain.loop_gain(x) <= 1 / 2


def test_gain_error_sign_rises_with_alpha1():
    x = loop_gain.sine(0.8912509381337456)
    ideal = 1 / (loop_gain.B1 * loop_gain.DAC_WEIGHT)
    alpha3 = -loop_gain.B3 * ideal / loop_gain.B1 ** 3
    low, _ = loop_gain.gain_statistics(x, ideal * 0.99, alpha3)
    high, _ = loop_gain.gain_statistics(x, ideal * 1.01, alpha3)
    assert low < 0 < high


def test_cubic_loop_gain_is_positive_for_the_test_sine_and_zero_below_the_counted_segments():
    assert 1 / 8 <= loop_gain.cubic_loop_gain(loop_gain.sine(0.8912509381337456)) <= 1 / 2
    assert loop_gain.cubic_loop_gain(loop_gain.sine(0.3)) == 0


@pytest.mark.parametrize("x", [np.zeros(8), np.array([0.1] * 20 + [np.nan]), np.zeros((20, 2))])
def test_short_or_garbled_input_raises(x):
    with pytest.raises(MeasureError):
        loop_gain.loop_gain(x)
    with pytest.raises(MeasureError):
        loop_gain.cubic_loop_gain(x)
