# ------------------------------------------------------------------
# measure.py     stage figures from sampled conversions
# ------------------------------------------------------------------

import numpy as np

LSB = 1 / 2048
FULL_RESIDUE = 2 / 7
FULL_OUTPUT = 4 / 7

# the weight fit converges in two or three passes on any stage transfer
WEIGHT_PASSES = 20
WEIGHT_TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


def _vectors(*arrays, least=2):
    try:
        found = [np.asarray(array, dtype=float) for array in arrays]
    except (TypeError, ValueError):
        raise MeasureError("an input holds a value that is not a number") from None
    if any(array.ndim != 1 for array in found) or len({array.size for array in found}) != 1:
        raise MeasureError("the inputs must be one-dimensional and of one length")
    if found[0].size < least:
        raise MeasureError(f"at least {least} samples are needed, not {found[0].size}")
    if not all(np.all(np.isfinite(array)) for array in found):
        raise MeasureError("an input holds a value that is not a finite number")
    return found


# ------------------------------------------------------------------
# residue transfer
# ------------------------------------------------------------------

def best_fit_line(residue, output):
    """Slope and intercept of the least-squares line of output against residue."""
    residue, output = _vectors(residue, output, least=3)
    if np.ptp(residue) == 0:
        raise MeasureError("the residue never moves, so no slope can be fitted")
    slope, intercept = np.polyfit(residue, output, 1)
    return float(slope), float(intercept)


def dac_weight(sampled, coarse, output):
    """Weight g of the DAC level against the input, from y = b0 + G (x - g D) + b2 r^2 + b3 r^3.

    The DAC's levels follow the references that the stage actually sees,
    so g differs from 1 by the references' droop. The fit is linear in x
    and D once r is known, so it is repeated with r = x - g D until g
    stops moving.
    """
    sampled, coarse, output = _vectors(sampled, coarse, output, least=6)
    if np.ptp(coarse) == 0:
        raise MeasureError("the DAC level never changes, so its weight cannot be fitted")
    weight = 1.0
    for _ in range(WEIGHT_PASSES):
        residue = sampled - weight * coarse
        basis = np.column_stack([np.ones_like(sampled), sampled, coarse, residue ** 2, residue ** 3])
        coefficients, *_ = np.linalg.lstsq(basis, output, rcond=None)
        if coefficients[1] == 0:
            raise MeasureError("the output does not follow the input")
        previous, weight = weight, float(-coefficients[2] / coefficients[1])
        if abs(weight - previous) < WEIGHT_TOLERANCE:
            return weight
    raise MeasureError(f"the DAC weight did not settle in {WEIGHT_PASSES} passes")


def relative_gain_pct(sampled, coarse, output, other_output):
    """100 (G_other / G - 1) of two best-fit stage gains on the same inputs and codes.

    Each gain is the slope against x - g D with its own DAC weight g fitted.
    """
    gains = []
    for record in (output, other_output):
        weight = dac_weight(sampled, coarse, record)
        gains.append(best_fit_line(np.asarray(sampled) - weight * np.asarray(coarse), record)[0])
    if gains[0] == 0:
        raise MeasureError("the stage output does not follow its residue")
    return float(100 * (gains[1] / gains[0] - 1))


def gain_error_pct(residue, output):
    slope, _ = best_fit_line(residue, output)
    return 100 * (slope / 2 - 1)


def nonlinearity_pct(residue, output):
    """Larger deviation of a cubic fit from the best-fit line at r = +/-2/7, in percent of 4/7."""
    residue, output = _vectors(residue, output, least=5)
    if residue.min() > -0.7 * FULL_RESIDUE or residue.max() < 0.7 * FULL_RESIDUE:
        raise MeasureError("the residues do not reach 70% of full residue on both sides")
    slope, intercept = best_fit_line(residue, output)
    cubic = np.polyfit(residue, output, 3)
    ends = np.array([-FULL_RESIDUE, FULL_RESIDUE])
    deviation = np.polyval(cubic, ends) - (slope * ends + intercept)
    return float(100 * np.max(np.abs(deviation)) / FULL_OUTPUT)


def compression_pct(residue, output):
    """Cubic compression at full residue, -b3 (2/7)^2 / b1 of a cubic fit, in percent."""
    residue, output = _vectors(residue, output, least=5)
    if residue.min() > -0.7 * FULL_RESIDUE or residue.max() < 0.7 * FULL_RESIDUE:
        raise MeasureError("the residues do not reach 70% of full residue on both sides")
    cubic, _, linear, _ = np.polyfit(residue, output, 3)
    if linear == 0:
        raise MeasureError("the cubic fit has no linear term")
    return float(-100 * cubic * FULL_RESIDUE ** 2 / linear)


def residue_peak(output):
    (output,) = _vectors(output, least=1)
    return float(np.max(np.abs(output)))


# ------------------------------------------------------------------
# rebuilt input
# ------------------------------------------------------------------

def _correction_basis(output):
    return np.column_stack([np.ones_like(output), output, output ** 3])


def rebuild_error_lsb(sampled, coarse, output):
    """Worst error of the rebuilt input g (coarse + c0 + c1 y + c3 y^3) against the sampled input, in 12-bit LSB.

    The overall gain g is fitted with the rest, as for any best-fit
    linearity figure: it is the full-scale error set by the references the
    stage actually sees (5 ohm sources), which scales every code alike.
    """
    sampled, coarse, output = _vectors(sampled, coarse, output, least=5)
    basis = np.column_stack([coarse, _correction_basis(output)])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    error = sampled - basis @ coefficients
    return float(np.max(np.abs(error)) / LSB)


def sine_sndr_db(coarse, output, cycles):
    """SNDR of the rebuilt output against a sine of cycles periods over the record.

    The rebuilt code coarse + c0 + c1 y + c3 y^3 and the sine's two
    quadratures are fitted together by least squares, so the correction
    takes no knowledge of the input's amplitude or phase.
    """
    coarse, output = _vectors(coarse, output, least=8)
    count = coarse.size
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([_correction_basis(output), -np.cos(phase), -np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, -coarse, rcond=None)
    error = coarse + basis @ coefficients
    amplitude_squared = coefficients[3] ** 2 + coefficients[4] ** 2
    if amplitude_squared == 0:
        raise MeasureError("no sine was found in the record")
    noise = np.mean(error ** 2)
    if noise == 0:
        raise MeasureError("the rebuilt record is an exact sine, so the SNDR is unbounded")
    return float(10 * np.log10(amplitude_squared / 2 / noise))


def coherent_sndr_db(codes, signal_bin):
    """SNDR of a record that holds exactly signal_bin cycles of a sine, from its spectrum.

    Every bin but DC and the signal's counts as noise and distortion, so the
    record needs no window.
    """
    (codes,) = _vectors(codes, least=16)
    count = codes.size
    if not 0 < signal_bin < count / 2 or signal_bin != int(signal_bin):
        raise MeasureError(f"bin {signal_bin} is not a whole bin below Nyquist in {count} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    signal = power[int(signal_bin)]
    rest = power[1:].sum() - signal
    if signal == 0:
        raise MeasureError("the record holds no signal in its bin")
    if rest <= 0:
        raise MeasureError("the record is an exact sine, so the SNDR is unbounded")
    return float(10 * np.log10(signal / rest))


def settled_at(starts, sndrs, tolerance_db=1.0):
    """First block start from which every block lies within tolerance_db of the last one."""
    starts, sndrs = _vectors(starts, sndrs, least=1)
    return _start_after(starts, np.abs(sndrs - sndrs[-1]) > tolerance_db)


def within_oracle_at(starts, sndrs, oracle_sndrs, tolerance_db=1.0):
    """First block start from which no block falls more than tolerance_db below its own oracle block.

    A block above its oracle counts as within. A run whose last block is
    still short never came within, and gives infinity.
    """
    starts, sndrs, oracle_sndrs = _vectors(starts, sndrs, oracle_sndrs, least=1)
    return _start_after(starts, oracle_sndrs - sndrs > tolerance_db)


def _start_after(starts, outside):
    """Start of the block after the last one outside, the first start if none is, infinity if the last is."""
    if np.any(np.diff(starts) <= 0):
        raise MeasureError("the block starts must rise")
    outside = np.flatnonzero(outside)
    if outside.size == 0:
        return float(starts[0])
    if outside[-1] == starts.size - 1:
        return float("inf")
    return float(starts[outside[-1] + 1])


def worst_case(figures, lowest=False):
    """Name and value of the largest of named figures, or the smallest with lowest."""
    if not figures:
        raise MeasureError("there is no figure to take the worst of")
    names = list(figures)
    (values,) = _vectors([figures[name] for name in names], least=1)
    worst = int(np.argmin(values) if lowest else np.argmax(values))
    return names[worst], float(values[worst])


def code_density(codes, low=-2048, high=2047):
    """DNL and INL, in LSB, of the codes from low+1 to high-1 from a ramp's histogram.

    The end codes also hold the ramp's overrange, so they are left out of
    the average. A code never hit has a DNL of -1.
    """
    (codes,) = _vectors(codes, least=16)
    if np.any(codes != np.round(codes)):
        raise MeasureError("a code is not a whole number")
    if np.any(codes < low) or np.any(codes > high):
        raise MeasureError(f"a code lies outside {low} to {high}")
    counts = np.bincount((codes - low).astype(int), minlength=high - low + 1)[1:-1]
    if counts.mean() < 4:
        raise MeasureError(f"the ramp gives {counts.mean():.2g} hits a code, too few for a density test")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.polyval(np.polyfit(np.arange(inl.size), inl, 1), np.arange(inl.size))
    return dnl, inl


# ------------------------------------------------------------------
# stage code
# ------------------------------------------------------------------

def coarse_level(therm, pn):
    """(d1 + ... + d6 + p)/7 from thermometer bits (0/1) and the PN bit (0/1)."""
    therm = np.asarray(therm, dtype=float)
    pn = np.asarray(pn, dtype=float)
    if therm.ndim != 2 or therm.shape[1] != 6 or pn.shape != (therm.shape[0],):
        raise MeasureError("therm must be N x 6 and pn of length N")
    if not np.all(np.isin(therm, (0, 1))) or not np.all(np.isin(pn, (0, 1))):
        raise MeasureError("therm and pn bits must be 0 or 1")
    return ((2 * therm - 1).sum(axis=1) + (2 * pn - 1)) / 7


def average_power_mw(time, power, start, stop):
    """Mean of an instantaneous power (W) over [start, stop], in mW."""
    time, power = _vectors(time, power)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, power)
    return float(np.trapezoid(values, grid) / (stop - start) * 1e3)
