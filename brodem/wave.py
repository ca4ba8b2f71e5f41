"""Waveform files written by ngspice's wrdata, and the edge measurements taken on them."""

import math

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, truncated or does not hold what was asked of it."""


def read_wrdata(path, names):
    """Read a wrdata file written with 'set wr_singlescale' and 'set wr_vecnames'.

    names lists the vectors expected after the scale, in order; every one must be present.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = lines[0].split()
    expected = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != expected:
        raise WaveformError(f"{path}: columns {header} are not {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names, start=1):
        waves[name] = data[:, index]
    return waves


def crossings(time, value, level, edge):
    """Times at which value crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    """Value at instant, interpolated; instant must lie inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, value))


def slope(time, value, start, stop):
    """Least-squares slope of value between start and stop, in units per second."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise WaveformError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(time[window], value[window], 1)[0])
