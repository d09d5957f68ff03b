# ------------------------------------------------------------------
# test_stress.py     sampler terminal voltages of known nets
# ------------------------------------------------------------------

import numpy as np
import pytest

from lovresidue import benchgen, stage_bench, terminals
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
        found[terminals.column_name(node)] = np.asarray(values, dtype=float) * np.ones_like(time)
    return found


def test_devices_and_their_nets_are_read_with_continuations():
    ports, devices = terminals.subcircuit_devices(SAMPLER, "sampler")
    assert ports == ["inp", "bp1", "phi1", "vdd", "vss"]
    assert devices == {"xsw": ["bp1", "gate", "inp", "well"], "xcb": ["top", "bot"]}


def test_nets_map_to_bench_names():
    devices = terminals.bench_nodes(SAMPLER, STAGE)
    assert devices["xsw"] == ["xdut.bp1", "xdut.xsampler.gate", "inp", "xdut.xsampler.well"]
    assert devices["xcb"] == ["xdut.xsampler.top", "xdut.xsampler.bot"]


def test_a_device_of_unknown_model_fails():
    with pytest.raises(MeasureError):
        terminals.subcircuit_devices(SAMPLER.replace("cap_cmim", "mystery"), "sampler")


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        terminals.subcircuit_devices(SAMPLER, "stage2")


@pytest.mark.parametrize("gate_peak, ratio", [(2.4, 2.0), (1.2, 1.0), (1.32, 1.1)])
def test_worst_pair_of_a_known_swing(gate_peak, ratio):
    # the gate rises to gate_peak while every other terminal stays at 0
    gate = np.where(np.arange(11) == 6, gate_peak, 0.3)
    devices = {"xsw": ["d", "g", "s", "0"]}
    found, where = terminals.worst_terminal_ratio(table(d=0, g=gate, s=0), devices, VDD)
    assert found == pytest.approx(ratio)
    assert where[0] == "xsw" and "g" in where[1:3]
    assert where[3] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_the_worse_device_wins_in_both_orders(order):
    levels = {"xa": ("a1", "a2", 0.9), "xb": ("b1", "b2", 1.3)}
    devices = {name: [levels[name][0], levels[name][1]] for name in order}
    nodes = {levels[name][0]: levels[name][2] for name in order}
    nodes.update({levels[name][1]: 0.0 for name in order})
    found, where = terminals.worst_terminal_ratio(table(**nodes), devices, VDD)
    assert where[0] == "xb"
    assert found == pytest.approx(1.3 / VDD)


def test_negative_difference_counts_as_stress():
    found, _ = terminals.worst_terminal_ratio(table(a=0.1, b=1.5), {"x1": ["a", "b"]}, VDD)
    assert found == pytest.approx(1.4 / VDD)


def test_a_missing_node_fails():
    with pytest.raises(MeasureError):
        terminals.worst_terminal_ratio(table(a=0.1), {"x1": ["a", "b"]}, VDD)


def test_figures_name_the_worst_pair_and_its_moment():
    # relb sits 1.26 V below vdd at 0.3 ns, a swing of 1.05 vdd
    relb = np.where(np.arange(11) == 3, -0.06, 0.0)
    comment, found = terminals.terminal_figures(table(relb=relb, vdd=VDD), {"xrelbp": ["relb", "vdd"]}, VDD)
    assert found == {"terminal_ratio": pytest.approx(1.05)}
    assert comment == "* worst pair: xrelbp between relb and vdd at 0.300 ns"


def test_figures_fail_on_a_missing_terminal():
    with pytest.raises(MeasureError):
        terminals.terminal_figures(table(relb=0.0), {"xrelbp": ["relb", "vdd"]}, VDD)


def test_saved_columns_leave_out_ground_and_repeats():
    found = terminals.saved_columns({"xa": ["xdut.bp1", "0", "inp"], "xb": ["inp", "xdut.xsampler.gatep"]})
    assert found == {"n_inp": "inp", "n_xdut_bp1": "xdut.bp1", "n_xdut_xsampler_gatep": "xdut.xsampler.gatep"}


def test_named_columns_are_saved_once_and_written():
    deck = benchgen.control("stage.txt", named={"n_inp": "inp", "n_xdut_bp1": "xdut.bp1"})
    save = next(line for line in deck.split("\n") if line.startswith("save "))
    wrdata = next(line for line in deck.split("\n") if line.startswith("wrdata "))
    assert save.split().count("v(inp)") == 1
    assert "v(xdut.bp1)" in save.split()
    assert "let n_xdut_bp1 = v(xdut.bp1)" in deck
    assert wrdata.split()[-2:] == ["n_inp", "n_xdut_bp1"]


def test_the_ramp_writes_every_sampler_terminal():
    devices = terminals.sampler_terminals()
    deck = stage_bench.ramp_deck("header", "netlist", 4, terminals.saved_columns(devices))
    written = next(line for line in deck.split("\n") if line.startswith("wrdata ")).split()[2:]
    for nodes in devices.values():
        assert {terminals.column_name(node) for node in nodes if node != "0"} <= set(written)
    assert {"clk", "phi1e", "i(vdd)", "t6"} <= set(written)
