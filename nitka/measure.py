"""Waveform measurements of the benches"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    if not names or names[0] != "time" or len(names) < 2:
        raise MeasureError(f"{path}: header does not start with time and a vector")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    time = data[:, 0]
    check_trace(time, data[:, 1])
    return time, {name: data[:, column] for column, name in enumerate(names[1:], start=1)}


def check_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("trace is empty or its time and values differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, values


def crossings(time, values, level, edge="rise"):
    """Times at which the trace crosses level, interpolated linearly between points."""
    time, values = check_trace(time, values)
    if edge == "rise":
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(time, values, level, start=0.0, periods=4):
    """Mean frequency over the whole periods between rising crossings after start."""
    edges = crossings(time, values, level)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges after {start:g} s, need {periods + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(time, ref, fb, level, start=0.0):
    """Time of each fb rising edge less that of its ref edge, so positive when fb lags.

    The first fb edge after start is paired with the nearest ref edge and the
    rest follow in order, so a slipped cycle shows as an error of a whole period.
    """
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    fb_edges = fb_edges[fb_edges >= start]
    if len(fb_edges) == 0 or len(ref_edges) == 0:
        raise MeasureError("no rising edge on ref or fb")
    first = int(np.argmin(np.abs(ref_edges - fb_edges[0])))
    ref_edges = ref_edges[first:]
    count = min(len(ref_edges), len(fb_edges))
    if count < 2:
        raise MeasureError("fewer than two compared edges")
    return ref_edges[:count], fb_edges[:count] - ref_edges[:count]


def worst(values):
    """Largest magnitude, keeping its sign out of the answer."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def average(time, values, start, stop):
    """Mean of a trace over [start, stop] by the trapezoid rule."""
    time, values = check_trace(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
