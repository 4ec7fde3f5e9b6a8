"""Waveforms written by ngspice's wrdata, and the edges in them."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that can't give the figure asked of it."""


def load(path, names, min_span=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name, with "time" first. A
    missing file, a missing vector, a ragged or unparsed line, a time axis
    that does not rise, or a record shorter than min_span seconds raises
    MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no 'time' header, not a wr_vecnames file")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: vectors missing: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    if min_span is not None and time[-1] - time[0] < min_span:
        raise MeasurementError(
            f"{path}: truncated, {1e9 * (time[-1] - time[0]):.1f} ns of {1e9 * min_span:.1f} ns")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def edges(time, signal, level, rising=True, hysteresis=0.1):
    """Times at which signal crosses level, interpolated.

    A crossing counts once the signal has left a band of +/- hysteresis x
    level around it, so ringing near the threshold gives one edge.
    """
    band = hysteresis * level
    high = signal > level + band
    low = signal < level - band
    found = []
    state = None
    last_other = None
    for index in range(len(signal)):
        if high[index]:
            if state is False and rising:
                found.append(_cross(time, signal, level, last_other, index))
            state = True
            last_other = index
        elif low[index]:
            if state is True and not rising:
                found.append(_cross(time, signal, level, last_other, index))
            state = False
            last_other = index
    return np.array(found)


def _cross(time, signal, level, start, stop):
    # last sample pair around the level between the two band exits
    for index in range(stop, start, -1):
        a, b = signal[index - 1], signal[index]
        if (a - level) * (b - level) <= 0 and a != b:
            return time[index - 1] + (level - a) * (time[index] - time[index - 1]) / (b - a)
    return time[stop]


def phase(edge_times, at):
    """Edge count at time `at`, interpolated between edges."""
    index = np.searchsorted(edge_times, at, side="right") - 1
    if index < 0 or index + 1 >= len(edge_times):
        raise MeasurementError(f"no edges on both sides of {1e9 * at:.2f} ns")
    start, stop = edge_times[index], edge_times[index + 1]
    return index + (at - start) / (stop - start)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def is_number(value):
    return value is not None and math.isfinite(value)
