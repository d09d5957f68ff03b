# ------------------------------------------------------------------
# terminals.py     sampler device terminals and their largest voltage
# ------------------------------------------------------------------

import re

import numpy as np

from .benchgen import ROOT
from .measure import MeasureError
from .waveform import column

DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "isolbox"}


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

def subcircuit_devices(text, name):
    """(ports, {device: [terminal nets]}) of one .subckt in a SPICE text."""
    lines, inside, ports, devices = [], False, None, {}
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            models = [index for index, word in enumerate(words) if word.lower() in DEVICE_MODELS]
            if not models:
                raise MeasureError(f"device {words[0]} of {name} has no known model")
            devices[words[0].lower()] = words[1:models[0]]
    if ports is None:
        raise MeasureError(f"there is no .subckt {name}")
    if not devices:
        raise MeasureError(f".subckt {name} holds no device")
    return ports, devices


def instance_nets(text, instance):
    """Nets of one instance line (with continuations) in a SPICE text, less its cell name."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == instance:
            return words[1:-1]
    raise MeasureError(f"there is no instance {instance}")


def bench_nodes(sampler_text, stage_text):
    """Each sampler device's terminals as bench node names, and the bench names of every net."""
    ports, devices = subcircuit_devices(sampler_text, "sampler")
    stage_ports = next(line.split()[2:] for line in stage_text.split("\n") if line.lower().startswith(".subckt stage"))
    outer = instance_nets(stage_text, "xsampler")
    if len(outer) != len(ports):
        raise MeasureError(f"xsampler has {len(outer)} nets for {len(ports)} ports")
    through = dict(zip(ports, outer))

    def bench_name(net):
        if net in through:
            outside = through[net]
            if outside == "vss":
                return "0"
            return outside if outside in stage_ports else f"xdut.{outside}"
        return f"xdut.xsampler.{net}"

    return {device: [bench_name(net) for net in nets] for device, nets in devices.items()}


def sampler_terminals():
    return bench_nodes((ROOT / "spice" / "sampler.spice").read_text(), (ROOT / "spice" / "stage.spice").read_text())


def saved_columns(terminals):
    """The table columns that a deck must write for these terminals, by column name."""
    nodes = sorted({node for nets in terminals.values() for node in nets} - {"0"})
    return {column_name(node): node for node in nodes}


# ------------------------------------------------------------------
# figure
# ------------------------------------------------------------------

def column_name(node):
    return "n_" + node.replace(".", "_")


def worst_terminal_ratio(table, terminals, vdd):
    """Largest voltage between any two terminals of any device, over vdd, and where it was."""
    worst, where = -1.0, None
    for device, nodes in sorted(terminals.items()):
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                a, b = nodes[first], nodes[second]
                if a == b:
                    continue
                difference = _voltage(table, a) - _voltage(table, b)
                index = int(np.argmax(np.abs(difference)))
                if abs(difference[index]) > worst:
                    worst = float(abs(difference[index]))
                    where = (device, a, b, float(column(table, "time")[index]))
    if where is None:
        raise MeasureError("no device has two distinct terminals")
    return worst / vdd, where


def terminal_figures(table, terminals, vdd):
    """The worst pair as a comment line, and terminal_ratio as a figure."""
    ratio, (device, first, second, moment) = worst_terminal_ratio(table, terminals, vdd)
    comment = f"* worst pair: {device} between {first} and {second} at {moment * 1e9:.3f} ns"
    return comment, {"terminal_ratio": ratio}


def _voltage(table, node):
    if node == "0":
        return np.zeros_like(column(table, "time"))
    return column(table, column_name(node))
