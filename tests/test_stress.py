# ------------------------------------------------------------------
# test_stress.py     sampler terminal voltages of known nets
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import stress_bench
from lovresidue.measure import MeasureError

VDD = 1.2

SAMPLER = """* two devices
.subckt sampler inp bp1 phi1 vdd vss
Xsw   bp1 gate inp  well sg13_lv_nmos w=1u l=0.13u ng=1   $ switch
Xcb   top bot
+     cap_cmim w=20u l=20u
.ends sampler
"""

STAGE = """.subckt stage inp outp vdd vss
xsampler inp bp1 phi1 vdd vss sampler
.ends stage
"""


def table(**nodes):
    time = np.linspace(0, 1e-9, 11)
    found = {"time": time}
    for node, values in nodes.items():
        found[stress_bench.column_name(node)] = np.asarray(values, dtype=float) * np.ones_like(time)
    return found


def test_devices_and_their_nets_are_read_with_continuations():
    ports, devices = stress_bench.subcircuit_devices(SAMPLER, "sampler")
    assert ports == ["inp", "bp1", "phi1", "vdd", "vss"]
    assert devices == {"xsw": ["bp1", "gate", "inp", "well"], "xcb": ["top", "bot"]}


def test_nets_map_to_bench_names():
    terminals = stress_bench.bench_nodes(SAMPLER, STAGE)
    assert terminals["xsw"] == ["xdut.bp1", "xdut.xsampler.gate", "inp", "xdut.xsampler.well"]
    assert terminals["xcb"] == ["xdut.xsampler.top", "xdut.xsampler.bot"]


def test_a_device_of_unknown_model_fails():
    with pytest.raises(MeasureError):
        stress_bench.subcircuit_devices(SAMPLER.replace("cap_cmim", "mystery"), "sampler")


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        stress_bench.subcircuit_devices(SAMPLER, "stage2")


@pytest.mark.parametrize("gate_peak, ratio", [(2.4, 2.0), (1.2, 1.0), (1.32, 1.1)])
def test_worst_pair_of_a_known_swing(gate_peak, ratio):
    # the gate rises to gate_peak while every other terminal stays at 0
    gate = np.where(np.arange(11) == 6, gate_peak, 0.3)
    terminals = {"xsw": ["d", "g", "s", "0"]}
    found, where = stress_bench.worst_terminal_ratio(table(d=0, g=gate, s=0), terminals, VDD)
    assert found == pytest.approx(ratio)
    assert where[0] == "xsw" and "g" in where[1:3]
    assert where[3] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_the_worse_device_wins_in_both_orders(order):
    levels = {"xa": ("a1", "a2", 0.9), "xb": ("b1", "b2", 1.3)}
    terminals = {name: [levels[name][0], levels[name][1]] for name in order}
    nodes = {levels[name][0]: levels[name][2] for name in order}
    nodes.update({levels[name][1]: 0.0 for name in order})
    found, where = stress_bench.worst_terminal_ratio(table(**nodes), terminals, VDD)
    assert where[0] == "xb"
    assert found == pytest.approx(1.3 / VDD)


def test_negative_difference_counts_as_stress():
    found, _ = stress_bench.worst_terminal_ratio(table(a=0.1, b=1.5), {"x1": ["a", "b"]}, VDD)
    assert found == pytest.approx(1.4 / VDD)


def test_a_missing_node_fails():
    with pytest.raises(MeasureError):
        stress_bench.worst_terminal_ratio(table(a=0.1), {"x1": ["a", "b"]}, VDD)
