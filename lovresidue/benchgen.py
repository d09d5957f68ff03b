# ------------------------------------------------------------------
# benchgen.py     whole-stage bench decks and their stimuli
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 25e-9
FIRST_RISE = 0.0
EDGE = 100e-12
FULL_SCALE_VOLTS = 0.5
COMMON_MODE = 0.6
PN_SEED = 20261219
WARMUP = 2
HOLD_LEAD = 0.5e-9
TRACK_DELAY = 1.0e-9

# 15 cycles in 32 conversions: 18.75 MHz, every code phase once
SINE_RECORD = 32
SINE_CYCLES = 15

LEAVES = ["sampler", "comparator", "ladder", "cdac", "resamp", "clockgen"]
PARENTS = ["subadc", "stage"]
SAVED = ["clk", "xdut.phi1e", "xdut.phi2", "xdut.pnp", "inp", "inn", "holdp", "holdn", "botp", "botn",
         "t1", "t2", "t3", "t4", "t5", "t6"]
CURRENTS = ["vdd", "vrp", "vrn"]


def pn_bits(count, seed=PN_SEED):
    return np.random.default_rng(seed).integers(0, 2, count)


def pwl(points):
    pairs = [f"{time * 1e9:.4f}n {value if isinstance(value, str) else format(value, '.6g')}" for time, value in points]
    lines, line = [], []
    for pair in pairs:
        line.append(pair)
        if len(line) == 6:
            lines.append("+ " + " ".join(line))
            line = []
    if line:
        lines.append("+ " + " ".join(line))
    return "PWL(\n" + "\n".join(lines) + ")"


def clock_points(high_times):
    """A clock as PWL points from (rise, fall) pairs, with 100 ps edges.

    The first pair starts at 0, so the operating point is found in phi1,
    where no plate of the DAC or the comparators floats.
    """
    points = []
    for rise, fall in high_times:
        points += [(rise, 0.0), (rise + EDGE, 1.0)] if rise > 0 else [(0.0, 1.0)]
        points += [(fall, 1.0), (fall + EDGE, 0.0)]
    return points


def regular_clock(conversions):
    return [(FIRST_RISE + n * PERIOD, FIRST_RISE + n * PERIOD + PERIOD / 2 - EDGE) for n in range(conversions + 1)]


def pn_points(bits, rises):
    """The PN level of conversion n is set 1 ns after the clk rise before it, so rise n captures it."""
    points = [(0.0, float(bits[0]))]
    for n in range(1, len(bits)):
        moment = rises[n - 1] + 1e-9
        points += [(moment, float(bits[n - 1])), (moment + EDGE, float(bits[n]))]
    return points


def logic_source(name, node, points):
    """A logic source through 50 ohm, its 0/1 points at 0 and vdd."""
    levels = [(time, "{vdd}" if value else 0.0) for time, value in points]
    return (f"v{name} {node}_src 0 {pwl(levels)}\n"
            f"r{name} {node}_src {node} 50\n")


def input_sources(positive, negative):
    return (f"vip inp_src 0 {positive}\n"
            f"rip inp_src inp 25\n"
            f"cpp inp 0 2p\n"
            f"vin inn_src 0 {negative}\n"
            f"rin inn_src inn 25\n"
            f"cpn inn 0 2p\n")


def differential_pwl(points):
    """PWL pair for an input x(t) in normalized units about the common mode."""
    positive = [(time, COMMON_MODE + x * FULL_SCALE_VOLTS / 2) for time, x in points]
    negative = [(time, COMMON_MODE - x * FULL_SCALE_VOLTS / 2) for time, x in points]
    return pwl(positive), pwl(negative)


def circuit(inputs, clock, pn, track, early, stop):
    """The stage in its bench: sources, references, load and analysis."""
    return f"""
* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
vdd   vdd 0 {{vdd}}
vss   vss 0 0
vload vddload 0 {{vdd}}
vrp   vrefp_src 0 0.85
rrp   vrefp_src vrefp 5
vrn   vrefn_src 0 0.35
rrn   vrefn_src vrefn 5

* ------------------------------------------------------------------
* input, 25 ohm and pad per side
* ------------------------------------------------------------------
{inputs}
* ------------------------------------------------------------------
* clock, PN and next-stage tracking
* ------------------------------------------------------------------
{logic_source("clk", "clk", clock)}{logic_source("pn", "pn", pn)}{logic_source("trk", "trk", track)}{logic_source("early", "early", early)}
* ------------------------------------------------------------------
* stage and its loads
* ------------------------------------------------------------------
xdut  inp inn outp outn vrefp vrefn clk pn t1 t2 t3 t4 t5 t6 vdd vss stage
xnext outp outn holdp holdn botp botn trk early vddload vss nextstage
ct1   t1 0 10f
ct2   t2 0 10f
ct3   t3 0 10f
ct4   t4 0 10f
ct5   t5 0 10f
ct6   t6 0 10f

* The clock's loops need a hint to find phi1 at the slow corners.
.nodeset v(xdut.xclock.ckn)=0 v(xdut.xclock.ck)={{vdd}} v(xdut.phi1)={{vdd}} v(xdut.phi1e)={{vdd}}
+ v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(xdut.clkc)=0

.tran 100p {stop * 1e9:.4f}n 0 200p
"""


def track_points(high_times, lead):
    """The next stage tracks in this stage's phi2 and holds through phi1.

    It closes its switches TRACK_DELAY after clk falls, once this stage's
    top plates have sampled, and opens them a little before clk rises, as
    its own phases would, so that the held residue is taken before this
    stage's phi2 ends. Closing earlier would swing the outputs while the
    top plates still sample, which the pair's Cgd carries into the sample.
    """
    points = []
    for rise, fall in high_times:
        opens = rise - lead
        points += [(opens, 1.0), (opens + EDGE, 0.0)] if rise > 0 else [(0.0, 0.0)]
        points += [(fall + TRACK_DELAY, 0.0), (fall + TRACK_DELAY + EDGE, 1.0)]
    return points


def next_stage_phases(high_times):
    """(trk, early): the bottom plates open 0.2 ns before the gates."""
    return track_points(high_times, HOLD_LEAD - 0.2e-9), track_points(high_times, HOLD_LEAD)


def control(table, saved=SAVED, currents=CURRENTS, named=None):
    """Save, run and write the table, with named columns for further nodes."""
    named = named or {}
    vectors = [f"v({name})" for name in saved] + [f"i({name})" for name in currents]
    vectors += [f"v({node})" for node in named.values() if node not in saved]
    lets = [f"let {name.split('.')[-1]} = v({name})" for name in saved if "." in name]
    lets += [f"let {name} = v({node})" for name, node in named.items()]
    columns = [name.split(".")[-1] for name in saved] + [f"i({name})" for name in currents] + list(named)
    vectors, lets, columns = " ".join(vectors), "\n".join(lets), " ".join(columns)
    return f"""
.control
save {vectors}
run
{lets}
set wr_singlescale
set wr_vecnames
wrdata {table} {columns}
.endc
"""


def includes(relative=True):
    folder = "../spice" if relative else str(ROOT / "spice")
    bench = "../benches" if relative else str(ROOT / "benches")
    names = LEAVES + PARENTS if relative else PARENTS
    return "\n".join([f".include {folder}/{name}.spice" for name in names] + [f".include {bench}/environment.spice"]) + "\n"


# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------

def sine_deck(count=None, cycles=None, relative=True):
    """-1 dBFS at cycles/count of the clock, count conversions after the warm-up."""
    count = count or SINE_RECORD
    cycles = cycles or SINE_CYCLES
    conversions = WARMUP + count
    high = regular_clock(conversions)
    rises = [rise for rise, _ in high]
    stop = rises[-1] + 3e-9
    amplitude = 10 ** (-1 / 20) * FULL_SCALE_VOLTS / 2
    frequency = cycles / count / PERIOD
    inputs = input_sources(f"SIN({COMMON_MODE} {amplitude:.6g} {frequency:.6g} 0 0 17)",
                           f"SIN({COMMON_MODE} {-amplitude:.6g} {frequency:.6g} 0 0 17)")
    pn = pn_points(pn_bits(conversions + 1), rises)
    return ("lovresidue sine bench\n"
            + BANNER.format(name="sine.sp", what=f"whole stage, -1 dBFS sine at {frequency / 1e6:g} MHz")
            + includes(relative)
            + circuit(inputs, clock_points(high), pn, *next_stage_phases(high), stop)
            + control("sine.txt")
            + ".end\n")


def settling_deck():
    """Full residue of one sign, then of the other, each held in a long phi2 so that it settles."""
    margin = 0.015
    plus = (1 / 7 - margin, 0)   # x just below threshold 4 with p = -1 gives r = 2/7 - margin
    minus = (1 / 7 + margin, 1)  # x just above it with p = +1 gives r = -(2/7 - margin)
    sequence = [minus, plus, minus, plus, minus, plus]
    long_low = [False, False, False, True, True, False]

    high, rise = [], FIRST_RISE
    for stretched in long_low + [False]:
        high.append((rise, rise + PERIOD / 2 - EDGE))
        rise += PERIOD / 2 + (SETTLING_LOW if stretched else PERIOD / 2)
    rises = [start for start, _ in high]
    stop = rises[-1] + 3e-9

    points = [(0.0, sequence[0][0])]
    for n in range(1, len(sequence)):
        moment = rises[n - 1] + PERIOD / 2 + 5e-9
        points += [(moment, sequence[n - 1][0]), (moment + 1e-9, sequence[n][0])]
    points.append((stop, sequence[-1][0]))
    positive, negative = differential_pwl(points)
    pn = pn_points([bit for _, bit in sequence] + [0], rises)
    return ("lovresidue settling bench\n"
            + BANNER.format(name="settling.sp", what="full residue of one sign after the other")
            + includes()
            + circuit(input_sources(positive, negative), clock_points(high), pn, *next_stage_phases(high), stop)
            + control("settling.txt")
            + ".end\n")


SETTLING_LOW = 40e-9


BANNER = """* ------------------------------------------------------------------
* {name}     {what}
* ------------------------------------------------------------------
* Generated by python3 -m lovresidue.benchgen; edit the generator.
"""


def main(argv):
    from .comparator_bench import comparator_deck

    generated = {"sine.sp": sine_deck, "settling.sp": settling_deck, "comparator.sp": comparator_deck}
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "benches"
    for name, make in generated.items():
        (folder / name).write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
