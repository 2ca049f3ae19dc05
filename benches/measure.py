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


def falling_edges(time, value, threshold):
    """Times at which value crosses threshold going down, interpolated linearly."""
    return rising_edges(time, -np.asarray(value, float), -threshold)


def crossings(time, value, threshold):
    """Every crossing of threshold, up or down, in time order."""
    return np.sort(np.concatenate([rising_edges(time, value, threshold), falling_edges(time, value, threshold)]))


def cycle_means(time, value, edges):
    """Mean of value over each interval between consecutive edges, by trapezoidal integration."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), np.asarray(edges, float)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError("the cycles to average lie outside the run, or there are fewer than two edges")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        level = np.interp(grid, time, value)
        means.append(float(np.trapezoid(level, grid)) / (stop - start))
    return np.array(means)


def cycles_per_period(fast_edges, slow_edges):
    """Number of fast edges in each period of the slow clock, from one slow edge up to the next."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if slow_edges.size < 2:
        raise WaveformError("fewer than two edges of the divided clock")
    if fast_edges.size == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise WaveformError("the oscillator's edges do not cover the divided clock's periods")
    return [int(np.count_nonzero((fast_edges >= start) & (fast_edges < stop)))
            for start, stop in zip(slow_edges[:-1], slow_edges[1:])]


def worst_count(counts, ratio):
    """The count farthest from ratio, the first one on a tie."""
    if len(counts) == 0:
        raise WaveformError("no divider periods to count")
    return max(counts, key=lambda count: abs(count - ratio))


def chain_delay(edge, stages):
    """Delay from a chain's input edge to `edge` at its output.

    stages lists each stage's input edges from the last stage back to the first, and each stage
    is taken to switch on the latest input edge before its own output edge.
    """
    start = float(edge)
    for inputs in stages:
        inputs = np.asarray(inputs, float)
        before = inputs[inputs < start]
        if before.size == 0:
            raise WaveformError("a stage of the chain has no input edge before its output edge")
        start = float(before[-1])
    return float(edge) - start


def fall_time(time, value, low, high, after):
    """10 to 90 % time of the first falling edge between high and low after `after`."""
    upper = falling_edges(time, value, high)
    upper = upper[upper > after]
    if upper.size == 0:
        raise WaveformError("no falling edge after the given time")
    lower = falling_edges(time, value, low)
    lower = lower[lower > upper[0]]
    if lower.size == 0:
        raise WaveformError("a falling edge does not reach the low level")
    return float(lower[0] - upper[0])
