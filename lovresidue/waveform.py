# ------------------------------------------------------------------
# waveform.py     ngspice wrdata tables and edge timing
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"there is no table {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: its first column is not a rising time")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no vector {name}") from None


def crossings(time, signal, level, edge):
    """Times at which signal crosses level going up (edge 'rise') or down ('fall')."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, moments):
    """Signal at the given moments, by linear interpolation inside the record."""
    time = np.asarray(time, float)
    moments = np.asarray(moments, float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a sampling moment lies outside the record")
    return np.interp(moments, time, np.asarray(signal, float))
