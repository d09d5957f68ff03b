# ------------------------------------------------------------------
# loop_gain.py     alpha1 loop gain per window from the model
# ------------------------------------------------------------------

import sys

import numpy as np

from .benchgen import ROOT
from .measure import MeasureError
from .model import read_parameters

DELTA = 2 / 7
HALF = 4681 / 32768
EDGE = 936 / 32768
NEAR = DELTA / 64
WINDOW = 2 ** 18
FIXED_STEP = 2.0 ** -18
NORMALIZED_SHIFT = 6
CUBIC_SHIFT = 2
FLOOR_LOG2 = 10
SEEN = 2.0 ** -8
PHASES = 2 ** 18

# the logic bench's model, with its 40 mV pattern
LOGIC_MODEL = read_parameters(ROOT / "tests" / "cases" / "logic_model.svh")
THRESHOLDS = tuple(LOGIC_MODEL[f"THRESHOLD{k}"] for k in range(1, 7))
DAC_WEIGHT = LOGIC_MODEL["DAC_WEIGHT"]
B1 = LOGIC_MODEL["B1"]
B3 = LOGIC_MODEL["B3"]
SIGMA = LOGIC_MODEL["SIGMA"]


def corrected_residues(x, alpha1, alpha3, thresholds=THRESHOLDS, dac_weight=DAC_WEIGHT, b1=B1, b3=B3):
    """Sub-ADC code of each sample, and its corrected residue with p = +1 and with p = -1."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 16 or not np.all(np.isfinite(x)):
        raise MeasureError("the input needs 16 or more finite samples")
    ones = (x[:, None] > np.asarray(thresholds)[None, :]).sum(axis=1)
    corrected = {}
    for p in (1, -1):
        residue = x - dac_weight * (2 * ones - 6 + p) / 7
        backend = np.clip(b1 * residue + b3 * residue ** 3, -1, 1)
        corrected[p] = alpha1 * backend + alpha3 * backend ** 3
    return ones, corrected


def gain_statistics(x, alpha1, alpha3, **model):
    """Mean gain-error sign and share of conversions within Delta/64 of the comparison levels.

    Each input sample is taken once with each PN level, so the figures are
    expectations over the PN bit.
    """
    _, corrected = corrected_residues(x, alpha1, alpha3, **model)
    sign = (np.mean(corrected[1] <= -HALF) - np.mean(corrected[-1] <= HALF)) / 2
    near = sum(np.mean(np.abs(corrected[p] + p * HALF) < NEAR) for p in (1, -1)) / 2
    return float(sign), float(near)


def cubic_statistics(x, alpha1, alpha3, **model):
    """Mean cubic-error sign and share of conversions in the W windows, over the counted segments.

    A segment counts when the codes on both sides of it occur in 2^-8 of
    the conversions or more, as the logic counts them in a window.
    """
    ones, corrected = corrected_residues(x, alpha1, alpha3, **model)
    seen = np.bincount(ones, minlength=7) >= SEEN * ones.size
    counted = np.zeros(7, dtype=bool)
    counted[1:6] = seen[:5] & seen[2:]
    inside = counted[ones]
    high, low = corrected[1], corrected[-1]
    error = ((high >= -EDGE) * 1.0 - (high <= -(DELTA - EDGE))) + ((low <= EDGE) * 1.0 - (low >= DELTA - EDGE))
    window = ((high >= -DELTA) & (high <= -(DELTA - EDGE)) | (high >= -EDGE) & (high <= 0)) * 1.0
    window += (low >= 0) & (low <= EDGE) | (low >= DELTA - EDGE) & (low <= DELTA)
    return float(np.mean(error * inside) / 2), float(np.mean(window * inside) / 2)


def cubic_loop_gain(x, relative_step=0.05, **model):
    """Fraction of an alpha3 error that one accepted window removes before the gears slow it."""
    b1, b3 = model.get("b1", B1), model.get("b3", B3)
    alpha1 = 1 / (b1 * model.get("dac_weight", DAC_WEIGHT))
    ideal = -b3 * alpha1 / b1 ** 3
    above, windows = cubic_statistics(x, alpha1, ideal * (1 + relative_step), **model)
    below, _ = cubic_statistics(x, alpha1, ideal * (1 - relative_step), **model)
    if windows == 0:
        return 0.0
    slope = -WINDOW * (above - below) / (2 * relative_step * ideal)
    exponent = max(FLOOR_LOG2, int(np.ceil(np.log2(WINDOW * windows))))
    return float(slope * 2.0 ** -(exponent + CUBIC_SHIFT))


def loop_gain(x, normalized=True, relative_step=5e-4, **model):
    """Fraction of an alpha1 error that one accepted window removes, near the oracle's alpha1."""
    b1, b3 = model.get("b1", B1), model.get("b3", B3)
    ideal = 1 / (b1 * model.get("dac_weight", DAC_WEIGHT))
    alpha3 = -b3 * ideal / b1 ** 3
    above, near = gain_statistics(x, ideal * (1 + relative_step), alpha3, **model)
    below, _ = gain_statistics(x, ideal * (1 - relative_step), alpha3, **model)
    slope = WINDOW * (above - below) / (2 * relative_step * ideal)
    if normalized:
        exponent = max(FLOOR_LOG2, int(np.ceil(np.log2(max(WINDOW * near, 1)))))
        return float(slope * 2.0 ** -(exponent + NORMALIZED_SHIFT))
    return float(slope * FIXED_STEP)


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def sine(amplitude, phases=PHASES, sigma=SIGMA, seed=1):
    """A sine's samples over a dense grid of phase, with the model's input noise."""
    phase = (np.arange(phases) + 0.5) / phases * 2 * np.pi
    noise = np.random.default_rng(seed).standard_normal(phases) * sigma
    return amplitude * np.sin(phase) + noise


def uniform(samples=PHASES):
    return (np.arange(samples) + 0.5) / samples * 2 - 1


INPUTS = {
    "uniform over full scale": uniform,
    "-1 dBFS test sine": lambda: sine(0.8912509381337456),
    "0.2867 of full scale (2/7 + 0.3%)": lambda: sine(0.2867),
    "0.5731 of full scale (4/7 + 0.3%)": lambda: sine(0.5731),
    "0.8600 of full scale (6/7 + 0.3%)": lambda: sine(0.86),
}


def main():
    print(f"{'input':<36} {'alpha1, fixed':>13} {'alpha1':>7} {'alpha3':>7}")
    for name, make in INPUTS.items():
        x = make()
        print(f"{name:<36} {loop_gain(x, normalized=False):13.3f} {loop_gain(x):7.3f} {cubic_loop_gain(x):7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
