# ------------------------------------------------------------------
# transfer_bench.py     charge-domain transfer of DAC, amplifier and load
# ------------------------------------------------------------------

import os
import sys

import numpy as np

from . import measure
from .benchgen import COMMON_MODE, EDGE, FULL_SCALE_VOLTS, PERIOD, ROOT, WARMUP, pwl
from .conversions import held_difference
from .measure import MeasureError
from .ngspice import simulate_deck
from .waveform import at, column

# each of the fourteen codes once (make lengths compares 28)
CONVERSIONS = 14
RESIDUE_SPAN = 0.3
ELEMENTS = 7

# moments inside one conversion, from the start of phi1
# The plates are read well clear of the phase edges, because the table is
# interpolated across time steps of up to 200 ps. A read 0.1 ns before phi2
# fell took in the edge and moved the DAC levels by up to 2.6e-3.
CODE_SET = 2e-9
SAMPLE_READ = 11.5e-9
LEVEL_READ = 23e-9
HOLD_READ = 25.5e-9
INPUT_SET = 19e-9


# ------------------------------------------------------------------
# fit
# ------------------------------------------------------------------

def fit_transfer(residue, output):
    """Cubic y = b0 + b1 r + b2 r^2 + b3 r^3 and the figures taken from it.

    compression_pct is the cubic's shortfall from its own linear term at
    full residue, -b3 (2/7)^2 / b1. gain and nonlinearity_pct are the
    best-fit line's slope and its larger deviation from the cubic at
    r = +/-2/7, in percent of 4/7.
    """
    residue, output = measure._vectors(residue, output, least=8)
    compression = measure.compression_pct(residue, output)
    b3, b2, b1, b0 = np.polyfit(residue, output, 3)
    if b1 == 0:
        raise MeasureError("the fitted transfer has no linear term")
    gain, _ = measure.best_fit_line(residue, output)
    return {
        "b0": float(b0),
        "b1": float(b1),
        "b2": float(b2),
        "b3": float(b3),
        "gain": gain,
        "compression_pct": compression,
        "nonlinearity_pct": measure.nonlinearity_pct(residue, output),
    }


# ------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------

def dac_level(ones, pn):
    """(d1 + ... + d6 + p)/7 with the first ones elements at +1."""
    return (2 * ones - 6 + pn) / 7


def plan(count=CONVERSIONS):
    """(ones, pn, x) for each conversion.

    The residues are spread evenly over +/-RESIDUE_SPAN and dealt to the
    fourteen codes in turn, skipping a code whose input would leave +/-1.
    """
    codes = [(ones, pn) for ones in range(7) for pn in (-1, 1)]
    order = np.linspace(-RESIDUE_SPAN, RESIDUE_SPAN, count)
    order = np.concatenate([order[0::2], order[1::2][::-1]])
    steps = []
    for n, residue in enumerate(order):
        for shift in range(len(codes)):
            ones, pn = codes[(n + shift) % len(codes)]
            x = dac_level(ones, pn) + residue
            if abs(x) <= 1:
                steps.append((ones, pn, float(x)))
                break
    return steps


def _stepped(values, offset, high="{vdd}", low="0"):
    """A level per conversion, changed at offset into each conversion."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        moment = n * PERIOD + offset
        points += [(moment, values[n - 1]), (moment + EDGE, values[n])]
    return [(time, high if value is True else low if value is False else value) for time, value in points]


def deck(header, netlist, steps):
    total = len(steps) + WARMUP
    steps = [steps[0]] * WARMUP + list(steps)
    stop = total * PERIOD + 2e-9

    # input moves in the previous phi2, while the sampler is off
    xs = [x for _, _, x in steps]
    positive = [f"{COMMON_MODE + x * FULL_SCALE_VOLTS / 2:.6g}" for x in xs]
    negative = [f"{COMMON_MODE - x * FULL_SCALE_VOLTS / 2:.6g}" for x in xs]
    inputs = (f"vip inp_src 0 {pwl(_stepped(positive, INPUT_SET - PERIOD))}\n"
              f"vin inn_src 0 {pwl(_stepped(negative, INPUT_SET - PERIOD))}\n")

    codes = []
    for k in range(1, 7):
        up = [ones >= k for ones, _, _ in steps]
        codes.append(f"vd{k}p d{k}p_src 0 {pwl(_stepped(up, CODE_SET))}\nrd{k}p d{k}p_src d{k}p 50\n")
        codes.append(f"vd{k}n d{k}n_src 0 {pwl(_stepped([not bit for bit in up], CODE_SET))}\nrd{k}n d{k}n_src d{k}n 50\n")
    up = [pn > 0 for _, pn, _ in steps]
    codes.append(f"vpnp pnp_src 0 {pwl(_stepped(up, CODE_SET))}\nrpnp pnp_src pnp 50\n")
    codes.append(f"vpnn pnn_src 0 {pwl(_stepped([not bit for bit in up], CODE_SET))}\nrpnn pnn_src pnn 50\n")

    plates = " ".join(f"v(bp{k}) v(bn{k})" for k in range(1, ELEMENTS + 1))
    columns = " ".join(f"bp{k} bn{k}" for k in range(1, ELEMENTS + 1))
    return f"""lovresidue DAC, amplifier and load transfer
.include {header}
.include {netlist}
.include {ROOT / "benches" / "environment.spice"}

* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
vdd   vdd 0 {{vdd}}
vamp  vdda 0 {{vdd}}
vload vddload 0 {{vdd}}
vrp   vrefp_src 0 0.85
rrp   vrefp_src vrefp 5
vrn   vrefn_src 0 0.35
rrn   vrefn_src vrefn 5

* the sub-ADC's two ladders pull the references together as in the stage
xladder vrefp vrefn lp1 lp2 lp3 lp4 lp5 lp6 ln1 ln2 ln3 ln4 ln5 ln6 0 ladder

* ------------------------------------------------------------------
* input, 25 ohm and pad per side
* ------------------------------------------------------------------
{inputs}rip inp_src inp 25
cpp inp 0 2p
rin inn_src inn 25
cpn inn 0 2p

* ------------------------------------------------------------------
* phases through 50 ohm
* ------------------------------------------------------------------
* phi1 0 to 12.3 ns, phi1e 0 to 12.1 ns, phi2 12.6 to 25.0 ns, and the
* next stage tracks from 13.4 ns until 0.3 ns (gates) and 0.5 ns (bottom
* plates) before the next phi1
vphi1   s1   0 PULSE({{vdd}} 0 12.3n 0.1n 0.1n 12.9n 25n)
vphi1b  s1b  0 PULSE(0 {{vdd}} 12.3n 0.1n 0.1n 12.9n 25n)
vphi1e  s1e  0 PULSE({{vdd}} 0 12.1n 0.1n 0.1n 13.1n 25n)
vphi1eb s1eb 0 PULSE(0 {{vdd}} 12.1n 0.1n 0.1n 13.1n 25n)
vphi2   s2   0 PULSE(0 {{vdd}} 12.6n 0.1n 0.1n 12.3n 25n)
vtrk    st   0 PULSE(0 {{vdd}} 13.4n 0.1n 0.1n 11.2n 25n)
vearly  se   0 PULSE(0 {{vdd}} 13.4n 0.1n 0.1n 11.0n 25n)
rphi1   s1   phi1   50
rphi1b  s1b  phi1b  50
rphi1e  s1e  phi1e  50
rphi1eb s1eb phi1eb 50
rphi2   s2   phi2   50
rtrk    st   trk    50
rearly  se   early  50

* ------------------------------------------------------------------
* DAC code and PN level, set in phi1
* ------------------------------------------------------------------
{"".join(codes)}
* ------------------------------------------------------------------
* sampler, DAC, amplifier and next stage
* ------------------------------------------------------------------
xsamp inp inn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 phi1 phi1b vdd 0 sampler
xdac  bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn1 bn2 bn3 bn4 bn5 bn6 bn7 topp topn vrefp vrefn vcma
+     d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n d6p d6n pnp pnn phi1e phi1eb phi2 vdd 0 cdac
xamp  topp topn outp outn vcma vdda 0 resamp
xnext outp outn holdp holdn botp botn trk early vddload 0 nextstage

.tran 100p {stop * 1e9:.4f}n 0 200p

.control
save {plates} v(holdp) v(holdn) v(botp) v(botn) v(vcma) i(vamp)
run
set wr_singlescale
set wr_vecnames
wrdata transfer.txt {columns} holdp holdn botp botn vcma i(vamp)
.endc
.end
"""


# ------------------------------------------------------------------
# samples
# ------------------------------------------------------------------

def plate_difference(table, moments):
    """Mean of the seven bottom-plate differences at the given moments, normalized."""
    time = column(table, "time")
    total = sum(at(time, column(table, f"bp{k}") - column(table, f"bn{k}"), moments) for k in range(1, ELEMENTS + 1))
    return total / ELEMENTS / FULL_SCALE_VOLTS


def plate_levels(table, count):
    """Sampled level at the end of phi1 and DAC level at the end of phi2 of each conversion after the warm-up."""
    starts = (WARMUP + np.arange(count)) * PERIOD
    return plate_difference(table, starts + SAMPLE_READ), plate_difference(table, starts + LEVEL_READ)


def samples(table, count):
    """Residue and held output of each conversion after the warm-up.

    The residue is read on the bottom plates, as the sampled level at the
    end of phi1 less the DAC level at the end of phi2, so it is the charge
    that the top plates pass to the amplifier whatever the references do.
    """
    starts = (WARMUP + np.arange(count)) * PERIOD
    sampled, level = plate_levels(table, count)
    output = at(column(table, "time"), held_difference(table), starts + HOLD_READ) / FULL_SCALE_VOLTS
    return sampled - level, output


def supply_ma(table, count):
    time = column(table, "time")
    start, stop = WARMUP * PERIOD, (WARMUP + count) * PERIOD
    return -measure.average_power_mw(time, column(table, "i(vamp)"), start, stop)


def main(argv):
    folder = os.environ["SIGNOFF_DIR"]
    steps = plan(int(argv[1]) if len(argv) > 1 else CONVERSIONS)
    table = simulate_deck(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], steps), folder, "transfer")
    residue, output = samples(table, len(steps))
    figures = fit_transfer(residue, output)
    figures["gain_error_pct"] = measure.gain_error_pct(residue, output)
    figures["offset_mv"] = 1e3 * FULL_SCALE_VOLTS * figures["b0"] / figures["b1"]
    figures["amp_supply_ma"] = supply_ma(table, len(steps))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
