"""Waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled or lacks what a measurement needs."""


class Waveform:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"no column {name!r}; the file has {sorted(self.columns)}") from None

    def __contains__(self, name):
        return name in self.columns


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines for a waveform")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line must name the columns, starting with time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column is named twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return Waveform({name: data[:, index] for index, name in enumerate(names)})


def crossings(time, value, level, direction):
    """Times where value crosses level going up ('rise') or down ('fall'), interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after=-math.inf, before=math.inf, what="signal"):
    found = [t for t in crossings(time, value, level, direction) if after <= t < before]
    if not found:
        raise WaveformError(f"{what} never {direction}s through {level:.3g} between {after:.4g} and {before:.4g} s")
    return found[0]


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, value))
