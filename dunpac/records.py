"""Reading the waveform records that the benches write with ngspice's wrdata."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that is missing, truncated or not what the bench wrote."""


def read_record(path, columns):
    """Return {name: array} for the named columns of a wrdata file with vector names.

    The file must have been written with wr_vecnames and wr_singlescale set, so its first
    line names the columns and its first column is time.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise RecordError(f"{path} holds no data")

    header = [name.lower() for name in lines[0]]
    rows = lines[1:]
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise RecordError(f"{path} line {number} has {len(row)} fields, the header {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path} holds a field that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")

    record = {"time": data[:, 0]}
    for name in columns:
        key = name.lower()
        if key not in header:
            raise RecordError(f"{path} has no column {name}")
        record[name] = data[:, header.index(key)]
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path} has a time column that does not rise")
    return record


def value_at(time, values, instant):
    """Linear interpolation of a waveform at one instant inside its record."""
    if instant < time[0] or instant > time[-1] or math.isnan(instant):
        raise RecordError(f"instant {instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, values))


def falling_edges(time, values, threshold):
    """Instants at which a waveform falls through the threshold, by interpolation."""
    above = values > threshold
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(t0 + (v0 - threshold) / (v0 - v1) * (t1 - t0))
    return np.array(edges)


def rising_edges(time, values, threshold):
    """Instants at which a waveform rises through the threshold, by interpolation."""
    return falling_edges(time, -np.asarray(values), -threshold)


def logic_level(voltage, supply):
    """1 or 0 for a settled logic node; a node between 20% and 80% of the supply is an error."""
    if voltage > 0.8 * supply:
        return 1
    if voltage < 0.2 * supply:
        return 0
    raise RecordError(f"logic node at {voltage:.3f} V is neither level at {supply:.2f} V")
