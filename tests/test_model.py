# ------------------------------------------------------------------
# test_model.py     model parameters and the model's residue path
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import model
from lovresidue.measure import MeasureError
from lovresidue.transfer_bench import dac_level, plan


def transfer_record(input_scale=0.998, input_offset=0.002, dac_scale=0.994, dac_offset=-0.001,
                    b=(0.003, 2.05, -0.02, -0.4)):
    steps = plan(14)
    x = np.array([step[2] for step in steps])
    coarse = np.array([dac_level(ones, pn) for ones, pn, _ in steps])
    sampled = input_scale * x + input_offset
    level = dac_scale * coarse + dac_offset
    plate = sampled - level
    output = sum(coefficient * plate ** power for power, coefficient in enumerate(b))
    return x, coarse, sampled, level, output


# ------------------------------------------------------------------
# transfer
# ------------------------------------------------------------------

def test_model_cubic_reproduces_the_plates():
    x, coarse, sampled, level, output = transfer_record()
    weight, b = model.model_transfer(x, coarse, sampled, level, output)
    assert weight == pytest.approx(0.994 / 0.998, rel=1e-9)
    residue = x - weight * coarse
    rebuilt = sum(coefficient * residue ** power for power, coefficient in enumerate(b))
    assert np.max(np.abs(rebuilt - output)) < 1e-9


def test_linear_term_takes_the_input_scale():
    x, coarse, sampled, level, output = transfer_record(input_scale=0.5)
    _, b = model.model_transfer(x, coarse, sampled, level, output)
    assert b[1] == pytest.approx(2.05 * 0.5 + 2 * (-0.02) * 0.5 * (0.002 + 0.001) + 3 * (-0.4) * 0.5 * 0.003 ** 2, rel=1e-9)


def test_dac_weight_below_one_when_the_references_droop():
    x, coarse, sampled, level, output = transfer_record(input_scale=1.0, input_offset=0.0, dac_scale=0.99)
    weight, _ = model.model_transfer(x, coarse, sampled, level, output)
    assert weight == pytest.approx(0.99, rel=1e-9)


def test_transfer_refuses_a_still_dac_and_a_garbled_record():
    x, coarse, sampled, level, output = transfer_record()
    with pytest.raises(MeasureError):
        model.model_transfer(x, np.zeros_like(coarse), sampled, level, output)
    with pytest.raises(MeasureError):
        model.model_transfer(x, coarse, sampled, level, output[:-1])
    output[3] = np.nan
    with pytest.raises(MeasureError):
        model.model_transfer(x, coarse, sampled, level, output)


# ------------------------------------------------------------------
# thresholds and noise
# ------------------------------------------------------------------

def test_thresholds_move_by_their_offsets():
    found = model.thresholds([10, 0, 0, 0, 0, -20])
    assert found[0] == pytest.approx(-5 / 7 + 0.02)
    assert found[5] == pytest.approx(5 / 7 - 0.04)
    assert found[2] == pytest.approx(-1 / 7)
    with pytest.raises(MeasureError):
        model.thresholds([0] * 5)


def test_offset_pattern_alternates_at_the_limit():
    parameters = model.StageParameters(model.thresholds([0] * 6), 1.0, (0, 2, 0, 0), 1e-4)
    shifted = parameters.with_offset_pattern().thresholds
    moves = np.array(shifted) - np.array(parameters.thresholds)
    assert moves == pytest.approx([0.08, -0.08, 0.08, -0.08, 0.08, -0.08])


def test_noise_sigma_normalized_to_half_a_volt():
    assert model.noise_sigma(120.0) == pytest.approx(2.4e-4)
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(MeasureError):
            model.noise_sigma(bad)


# ------------------------------------------------------------------
# model residue path in Icarus
# ------------------------------------------------------------------

def test_residue_codes_follow_the_equations(tmp_path):
    parameters = model.StageParameters(model.thresholds([0] * 6), 0.995, (0.01, 2.0, 0.0, -0.3), 0.0)
    sampled = np.array([0.1, -0.2, 0.55, 0.95, -0.95])
    therm = np.array([[1, 1, 1, 0, 0, 0], [1, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 0], [1] * 6, [0] * 6])
    pn = np.array([1, 0, 1, 0, 1])
    codes = model.residue_codes(tmp_path, parameters, sampled, therm, pn)
    level = ((2 * therm - 1).sum(axis=1) + 2 * pn - 1) / 7
    residue = sampled - 0.995 * level
    y = np.clip(0.01 + 2.0 * residue - 0.3 * residue ** 3, -1, 1)
    expected = np.clip(np.round(2048 * y), -2048, 2047)
    assert list(codes) == list(expected.astype(int))


def test_residue_codes_saturate(tmp_path):
    parameters = model.StageParameters(model.thresholds([0] * 6), 1.0, (0.0, 2.0, 0.0, 0.0), 0.0)
    codes = model.residue_codes(tmp_path, parameters, np.array([0.9, -0.9]), np.array([[0] * 6, [1] * 6]),
                                np.array([0, 1]))
    assert list(codes) == [2047, -2048]


def test_parameter_file_reads_back_what_was_written(tmp_path):
    written = model.StageParameters((-0.7, -0.4, -0.1, 0.15, 0.45, 0.72), 0.9943, (0.002, 2.058, 0.003, -0.249), 2e-4)
    found = model.read_parameters(model.write_parameters(written, tmp_path))
    assert [found[f"THRESHOLD{k}"] for k in range(1, 7)] == pytest.approx(written.thresholds, abs=1e-12)
    assert (found["B1"], found["B3"], found["DAC_WEIGHT"], found["SIGMA"]) == pytest.approx((2.058, -0.249, 0.9943, 2e-4))


@pytest.mark.parametrize("edit", [("localparam real B3", "localparam real B4"), ("2.058", "2.0x8")])
def test_parameter_file_missing_or_garbled_raises(tmp_path, edit):
    written = model.StageParameters((-0.7, -0.4, -0.1, 0.15, 0.45, 0.72), 0.9943, (0.002, 2.058, 0.003, -0.249), 2e-4)
    path = model.write_parameters(written, tmp_path)
    path.write_text(path.read_text().replace(*edit))
    with pytest.raises(MeasureError):
        model.read_parameters(path)
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "none.svh")
