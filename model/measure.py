"""Measurements on ngspice waveforms: edges, phase error at the PFD, supply power."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise WaveformError(f"{path} has no header line starting with 'time'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path} has {table.shape} values for {len(header)} columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    found = {"time": table[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path} has no column {name}")
        found[name] = table[:, header.index(name.lower())]
    return found


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold going up, interpolated linearly."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own (positive: fb lags)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise WaveformError("no edges to compare")
    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else np.zeros(ref_edges.size, int)
    before, after = fb_edges[place - 1] if fb_edges.size > 1 else fb_edges[place], fb_edges[place]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def hold_error(ref_edges, fb_edges, cycles, period):
    """Largest phase error over the last `cycles` reference edges that have a feedback edge within half a period."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < cycles:
        raise WaveformError(f"only {ref_edges.size} reference edges, {cycles} needed")
    last = ref_edges[-cycles:]
    errors = phase_errors(last, fb_edges)
    if np.any(np.abs(errors) > period / 2):
        raise WaveformError("a reference edge has no feedback edge within half a period (a cycle slip or a stopped divider)")
    return float(np.max(np.abs(errors))), errors


def average_power(time, supplies, start, stop):
    """Mean power in W over [start, stop] from (volts, current drawn) pairs, by trapezoidal integration."""
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for volts, current in supplies:
        drawn = np.interp(grid, time, np.asarray(current, float))
        total += float(np.trapezoid(drawn, grid)) * volts
    return total / (stop - start)
