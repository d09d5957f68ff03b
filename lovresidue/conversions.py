# ------------------------------------------------------------------
# conversions.py     per-conversion samples of a whole-stage run
# ------------------------------------------------------------------

import dataclasses
import functools

import numpy as np

from . import measure
from .benchgen import FULL_SCALE_VOLTS
from .waveform import at, column, crossings

# The held residue is read this long after clk rises (the next stage opens
# its switch at that edge), and the flip-flops after their clock-to-q.
HOLD_DELAY = 0.5e-9
CAPTURE_DELAY = 2e-9
PN_DELAY = 6e-9


@dataclasses.dataclass
class Conversions:
    sampled: np.ndarray
    output: np.ndarray
    therm: np.ndarray
    pn: np.ndarray
    moments: np.ndarray

    @property
    def coarse(self):
        return measure.coarse_level(self.therm, self.pn)

    @functools.cached_property
    def dac_weight(self):
        return measure.dac_weight(self.sampled, self.coarse, self.output)

    @property
    def residue(self):
        """The residue that the amplifier sees, x - g D, with the DAC weight g fitted."""
        return self.sampled - self.dac_weight * self.coarse

    def __len__(self):
        return self.sampled.size


def conversions(table, vdd, skip=1):
    """One entry per sampling instant (phi1e falling) that has its end of phi2 in the record.

    The input is read at the sampling instant, the output on the next
    stage's capacitors once it holds, the thermometer bits at the stage's
    pins after the clk rise that captures them, and the PN bit inside phi2.
    """
    time = column(table, "time")
    half = vdd / 2
    samples = crossings(time, column(table, "phi1e"), half, "fall")
    rises = crossings(time, column(table, "clk"), half, "rise")
    kept, ends = [], []
    for moment in samples:
        later = rises[rises > moment]
        if later.size and later[0] + CAPTURE_DELAY <= time[-1]:
            kept.append(moment)
            ends.append(later[0])
    kept, ends = np.array(kept[skip:]), np.array(ends[skip:])
    if kept.size < 2:
        raise measure.MeasureError(f"the record holds {kept.size} whole conversions after the first {skip}")
    if np.any(ends - kept > 20e-9) or np.any(ends - kept < 5e-9):
        raise measure.MeasureError("a clk rise does not follow its sampling instant by about half a period")

    def differential(positive, negative, moments):
        return (at(time, column(table, positive), moments) - at(time, column(table, negative), moments)) / FULL_SCALE_VOLTS

    sampled = differential("inp", "inn", kept)
    output = at(time, held_difference(table), ends + HOLD_DELAY) / FULL_SCALE_VOLTS
    therm = np.column_stack([at(time, column(table, f"t{k}"), ends + CAPTURE_DELAY) > half for k in range(1, 7)]).astype(int)
    pn = (at(time, column(table, "pnp"), kept + PN_DELAY) > half).astype(int)
    return Conversions(sampled, output, therm, pn, kept)


def held_difference(table):
    """Differential voltage across the next stage's capacitors, top minus bottom plate."""
    return (column(table, "holdp") - column(table, "botp")) - (column(table, "holdn") - column(table, "botn"))


def source_power(table, supplies, start, stop):
    """Mean power that the named sources deliver over [start, stop], in mW.

    supplies maps a branch-current column (ngspice's sign: into the
    source's positive node) to the source's voltage.
    """
    time = column(table, "time")
    power = np.zeros_like(time)
    for name, volts in supplies.items():
        power -= volts * column(table, name)
    return measure.average_power_mw(time, power, start, stop)
