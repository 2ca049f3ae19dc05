"""Shortest output pulse of the outmux bench, as a share of the period it belongs to.

Each output pulse is measured between zero crossings of the differential output, with a small
hysteresis. Its period is the longer of the periods in force while it lasts: 250 ps while the
channel's retimed select (inside outmux) picks 4G, 500 ps while it picks 2G. The select is read
with the path delay from the select latch to the pins taken out, and only while the channel's
retimed gate is open, so a pulse that spans a mode change is held to the 2G period.
"""

import sys

import numpy as np

PERIOD_4G = 250e-12
PERIOD_2G = 500e-12


def crossings(time, value, hysteresis=0.02):
    """Zero crossings of value, each as (time, +1 rising or -1 falling), with hysteresis."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("garbled waveform: values not finite or time not increasing")
    result = []
    state = 0
    last_low = last_high = 0
    for index, level in enumerate(value):
        if level <= 0:
            last_low = index
        if level >= 0:
            last_high = index
        if state <= 0 and level > hysteresis:
            if state < 0:
                result.append((_zero_after(time, value, last_low), 1))
            state = 1
        elif state >= 0 and level < -hysteresis:
            if state > 0:
                result.append((_zero_after(time, value, last_high), -1))
            state = -1
    return result


def _zero_after(time, value, index):
    """Zero of value between samples index and index + 1, linearly interpolated."""
    a, b = value[index], value[index + 1]
    if a == b:
        return time[index]
    return time[index] + (time[index + 1] - time[index]) * (-a) / (b - a)


def pulse_shares(time, output, select, gate, delay=25e-12, guard=10e-12, start=2e-9):
    """List of (start, width, period, share) for every whole output pulse after start."""
    time = np.asarray(time, dtype=float)
    select = np.asarray(select, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if select.shape != time.shape or gate.shape != time.shape:
        raise ValueError("select and gate must have the same length as time")
    edges = [edge for edge in crossings(time, output) if edge[0] >= start]
    result = []
    for (begin, _), (end, _) in zip(edges, edges[1:]):
        low = np.searchsorted(time, begin - delay + guard)
        high = np.searchsorted(time, end - delay - guard, side="right")
        window = slice(low, max(high, low + 1))
        open_gate = gate[window] > 0
        picks = select[window][open_gate] if np.any(open_gate) else select[window]
        period = PERIOD_2G if np.any(picks > 0) else PERIOD_4G
        width = end - begin
        result.append((begin, width, period, width / period))
    if not result:
        raise ValueError("no whole output pulse found")
    return result


def read_wave(path):
    """Columns written by the deck's wrdata: pairs of (time, value) for each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 12 or data.shape[1] % 2:
        raise ValueError(f"{path} does not hold the expected wrdata columns")
    time = data[:, 0]
    names = ["vi", "vq", "si", "sq", "gi", "gq", "mode", "gate"]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names[: data.shape[1] // 2])}


def summary(path, delay=25e-12, start=7.5e-9):
    time, wave = read_wave(path)
    figures = {}
    worst = []
    for channel, output, select, gate in (("i", "vi", "si", "gi"), ("q", "vq", "sq", "gq")):
        shares = pulse_shares(time, wave[output], wave[select], wave[gate], delay=delay, start=start)
        begin, width, period, share = min(shares, key=lambda item: item[3])
        figures[f"shortest_{channel}_pct"] = 100 * share
        figures[f"shortest_{channel}_at_ns"] = 1e9 * begin
        figures[f"shortest_{channel}_ps"] = 1e12 * width
        figures[f"pulses_{channel}"] = len(shares)
        figures[f"below40_{channel}"] = sum(1 for item in shares if item[3] < 0.40)
        worst.append(100 * share)
    figures["shortest_pulse_pct"] = min(worst)
    return figures


def _square(edges, stop, step=1e-12, level=0.3, rise=20e-12):
    """Differential clock from (time, +1 or -1) edges, starting low, with linear edges."""
    time = np.arange(0.0, stop, step)
    value = np.full_like(time, -level)
    for when, sign in edges:
        ramp = sign * level * np.clip((time - when) / (rise / 2), -1.0, 1.0)
        value = np.where(time >= when - rise / 2, ramp, value)
    return time, value


def check():
    """Known answers: a clean 4G clock, short pulses in both orders, a mode change, bad input."""
    def clock(widths, stop, first=1e-9):
        edges, when, sign = [], first, 1
        for width in widths:
            edges.append((when, sign))
            when += width
            sign = -sign
        return _square(edges, stop)

    def shortest(time, value, select=-1.0, gate=1.0, **keys):
        shares = pulse_shares(time, value, np.full_like(time, select), np.full_like(time, gate),
                              delay=0.0, start=0.5e-9, **keys)
        return min(item[3] for item in shares)

    time, value = clock([125e-12] * 40, 7e-9)
    assert abs(shortest(time, value) - 0.50) < 0.01, "clean 4G clock"
    edges = crossings(time, value)
    assert abs(edges[0][0] - 1e-9) < 0.5e-12 and edges[0][1] == 1, "first edge rises at 1 ns"
    assert abs(edges[1][0] - 1.125e-9) < 0.5e-12 and edges[1][1] == -1, "second edge falls at 1.125 ns"
    time, value = clock([125e-12] * 10 + [60e-12] + [125e-12] * 10 + [100e-12] + [125e-12] * 10, 7e-9)
    assert abs(shortest(time, value) - 0.24) < 0.01, "short pulse first"
    time, value = clock([125e-12] * 10 + [100e-12] + [125e-12] * 10 + [60e-12] + [125e-12] * 10, 7e-9)
    assert abs(shortest(time, value) - 0.24) < 0.01, "short pulse last"
    assert abs(shortest(time, value, select=1.0) - 0.12) < 0.01, "the 2G period doubles the reference"

    # 4G until the select flips inside a 250 ps pulse, then 2G: that pulse counts against 500 ps
    widths = [125e-12] * 10 + [250e-12] * 10
    time, value = clock(widths, 7e-9)
    select = np.where(time > 1e-9 + 10 * 125e-12 + 50e-12, 1.0, -1.0)
    shares = pulse_shares(time, value, select, np.ones_like(time), delay=0.0, start=0.5e-9)
    spanning = [item for item in shares if abs(item[0] - (1e-9 + 10 * 125e-12)) < 5e-12]
    assert spanning and abs(spanning[0][3] - 0.5) < 0.01 and spanning[0][2] == PERIOD_2G, "spanning pulse"
    assert abs(min(item[3] for item in shares) - 0.5) < 0.01, "clean mode change"

    for bad in (np.array([0.0, np.nan, 0.1]), np.array([0.1, 0.2])):
        try:
            crossings(np.array([0.0, 1.0, 2.0]), bad)
        except ValueError:
            continue
        raise AssertionError("garbled waveform accepted")
    try:
        crossings(np.array([0.0, 2.0, 1.0]), np.array([-1.0, 1.0, -1.0]))
    except ValueError:
        pass
    else:
        raise AssertionError("time going backwards accepted")
    try:
        read_wave("/nonexistent/outmux_wave.txt")
    except OSError:
        pass
    else:
        raise AssertionError("missing file accepted")
    print("outmux_pulses check passed")


def main():
    if sys.argv[1:] == ["--check"]:
        check()
        return
    figures = summary(sys.argv[1])
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
