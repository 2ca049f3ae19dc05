"""Glitch bench: the shortest outmux output pulse on gate and mode changes, on the transistor dividers.

Run by signoff once a corner. By hand it takes the corner from --corner or SIGNOFF_CORNER and
builds the cells from blocks/.
"""

import argparse
import csv
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.outmux_pulses import crossings, pulse_shares  # noqa: E402
from benches.spice import STDCELL, SimulationError, cell_netlist, run  # noqa: E402
from benches.measure import WaveformError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "glitch_tb.sp"
CELLS = ["vco", "div4g", "div2g", "ckdummy", "ls", "lsdummy", "tspc", "outmux"]
WAVES = ["i4", "i2", "vi", "vq", "si", "sq", "gi", "gq", "pin_mode", "pin_gate", "src_mode", "src_gate"]

CYCLE = 500e-12
STEP = CYCLE / 8
SEED = 4057
RANDOM_CHANGES = 16
FIRST = 6e-9
RAMP = 80e-12
LIMIT_PCT = 40.0
WORKERS = 2

# The probe run finds phase 0 and the buffer delays. It starts exactly as the main runs do, so
# the dividers settle into the same phase, and toggles both controls once near its end.
PROBE_STOP = 4.0e-9
PROBE_EDGES = (3.0e-9, 3.5e-9)
PHASE_TOLERANCE = 15e-12

# A change reaches the outputs 0.5 to 2.1 ns after its pin edge (2G to 4G at slow is the longest),
# through the translator and up to six latches, so the next change comes seven cycles later, or
# five after a gate change, which is through within 1.5 ns. Pulses are given to a change from
# 0.25 ns after its pin edge, and the cycle before the next change must show the state that it
# asked for.
SPACING = 7
GATE_SPACING = 5
LATENCY = 0.25e-9
SETTLED = CYCLE


@dataclass(frozen=True)
class Change:
    gate: bool
    mode: bool
    kind: str
    phase: float
    group: str

    @property
    def label(self):
        mode = "2G" if self.mode else "4G"
        text = {"gate_open": f"gate opens in {mode}", "gate_close": f"gate closes in {mode}",
                "mode_2g": "4G to 2G", "mode_4g": "2G to 4G",
                "both": f"gate {'opens' if self.gate else 'closes'} as mode goes to {mode}"}[self.kind]
        prefix = "random, " if self.group == "random" else ""
        return f"{prefix}{text} at phase {self.index} ({1e12 * self.phase:.1f} ps)"

    @property
    def index(self):
        return math.floor(self.phase / STEP + 1e-6)

    @property
    def family(self):
        if self.group == "random":
            return "random"
        if self.kind.startswith("gate"):
            return f"{self.kind}_{'2g' if self.mode else '4g'}"
        return self.kind


def toggle(state, what, phase, group):
    """The change that toggles gate, mode or both from state, the flags (gate open, 2G mode)."""
    gate, mode = state
    if what == "gate":
        return Change(not gate, mode, "gate_open" if not gate else "gate_close", phase, group)
    if what == "mode":
        return Change(gate, not mode, "mode_2g" if not mode else "mode_4g", phase, group)
    return Change(not gate, not mode, "both", phase, group)


def gate_sweep(state):
    """The gate closed and opened again at each of the eight phases."""
    return apply(state, [("gate", index * STEP) for index in range(8) for _ in range(2)], "sweep")


def random_draws(seed=SEED, count=RANDOM_CHANGES):
    """What changes (gate, mode or both at once) and at which phase, from a seeded generator."""
    generator = np.random.default_rng(seed)
    kinds = generator.choice(["gate", "mode", "both"], size=count, p=[0.4, 0.4, 0.2])
    phases = np.round(generator.uniform(0.0, CYCLE, size=count), 13)
    return [(str(what), float(phase)) for what, phase in zip(kinds, phases)]


def apply(state, draws, group="random"):
    changes = []
    for what, phase in draws:
        changes.append(toggle(state, what, phase, group))
        state = (changes[-1].gate, changes[-1].mode)
    return changes


def mode_sweep(state):
    """4G to 2G and back at each of the eight phases, with the gate open."""
    return apply(state, [("mode", index * STEP) for index in range(8) for _ in range(2)], "sweep")


def schedule(seed=SEED):
    """The two transient runs, each starting with the gate open in 4G.

    Gate changes are spaced closer than mode changes, so the gate sweep takes ten of the random
    draws and the mode sweep six, which makes the two runs about equally long.
    """
    draws = random_draws(seed)
    gates = gate_sweep((True, False))
    gates += apply((gates[-1].gate, gates[-1].mode), draws[:10])
    modes = mode_sweep((True, False))
    modes += apply((modes[-1].gate, modes[-1].mode), draws[10:])
    return {"gates": gates, "modes": modes}


def cycles_after(change):
    return GATE_SPACING if change.kind in ("gate_open", "gate_close") else SPACING


def change_times(changes, origin):
    """Pin times of the changes, each at its phase after origin and its spacing after the last."""
    cycle = math.ceil((FIRST - origin) / CYCLE)
    times = []
    for change in changes:
        times.append(origin + cycle * CYCLE + change.phase)
        cycle += cycles_after(change)
    return times


def pwl(name, start, edges):
    """A PWL source from its start level and (middle of ramp, new level) edges."""
    points = [(0.0, start)]
    for middle, level in edges:
        points += [(middle - RAMP / 2, points[-1][1]), (middle + RAMP / 2, level)]
    text = " ".join(f"{1e9 * when:.5f}n {'{vdd}' if level else 0}" for when, level in points)
    return f"v{name} {name}_src 0 pwl({text})"


def controls(changes, times, delays):
    """PWL lines for gate and mode, with each source edge set ahead by its buffer delay."""
    gate, mode = [], []
    state = (True, False)
    for change, when in zip(changes, times):
        if change.gate != state[0]:
            gate.append((when - delays[("gate", change.gate)], change.gate))
        if change.mode != state[1]:
            mode.append((when - delays[("mode", change.mode)], change.mode))
        state = (change.gate, change.mode)
    return pwl("gate", True, gate) + "\n" + pwl("mode", False, mode)


def deck(netlist, control_lines, stop):
    text = DECK.read_text()
    return (text.replace("*CELLS*", f'.include "{Path(netlist).resolve()}"')
            .replace("*STDCELL*", str(STDCELL))
            .replace("*CONTROLS*", control_lines)
            .replace("*STOP*", f"{1e9 * stop:.4f}n"))


def simulate(netlist, control_lines, stop, folder, corner):
    run(deck(netlist, control_lines, stop), folder, corner, minutes=20)
    return read_wrdata(Path(folder) / "glitch_wave.txt", WAVES)


def edges_of(time, value, sign, after=0.0, before=np.inf):
    return np.array([when for when, direction in crossings(time, value)
                     if direction == sign and after <= when < before])


def level_crossing(time, value, level, after, before):
    """First time value crosses level between after and before, linearly interpolated."""
    inside = np.flatnonzero((time >= after) & (time < before))
    above = value[inside] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if not len(flips):
        raise WaveformError(f"no crossing of {level:.3f} V between {1e9 * after:.3f} and {1e9 * before:.3f} ns")
    index = inside[flips[0]]
    a, b = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * a / (a - b)


def phase_origin(waves, after, before):
    """Time of an i4 rising edge that clocks i2 (phase 0), from the last i2 rise in the window."""
    time = waves["time"]
    i2_rises = edges_of(time, waves["i2"], 1, after, before)
    i4_rises = edges_of(time, waves["i4"], 1, after, before)
    if not len(i2_rises) or not len(i4_rises):
        raise WaveformError("no i2 or i4 rising edge in the probe window")
    earlier = i4_rises[i4_rises <= i2_rises[-1]]
    if not len(earlier) or i2_rises[-1] - earlier[-1] > STEP:
        raise WaveformError("i2 does not rise within a phase of an i4 rising edge")
    return earlier[-1]


def buffer_delays(waves, vdd):
    """Delay from each source ramp's middle to the buffered pin's vdd/2, for each pin and direction."""
    time = waves["time"]
    delays = {}
    for pin, first in (("gate", False), ("mode", True)):
        for middle, level in zip(PROBE_EDGES, (first, not first)):
            when = level_crossing(time, waves[f"pin_{pin}"], vdd / 2, middle - RAMP, middle + 250e-12)
            delays[(pin, level)] = when - middle
    return delays


def output_delay(waves, after, before):
    """i4 at outmux's pins to the I output, both rising, in the 4G stretch before any change."""
    time = waves["time"]
    i4_rises = edges_of(time, waves["i4"], 1, after, before)
    out_rises = edges_of(time, waves["vi"], 1, after, before)
    delays = [out - i4_rises[i4_rises < out][-1] for out in out_rises if np.any(i4_rises < out)]
    if not delays:
        raise WaveformError("no I output edge before the first change")
    return float(np.median(delays))


def settled_count(time, value, after, before):
    return sum(1 for when, _ in crossings(time, value) if after <= when < before)


def measure(waves, changes, times, vdd):
    """One row per change (and one for the steady 4G stretch before them)."""
    time = waves["time"]
    start = times[0] - 2 * CYCLE
    origin = phase_origin(waves, start - 2 * CYCLE, times[0])
    delay = output_delay(waves, start - 2 * CYCLE, times[0])
    rows = []
    bounds = [start] + [when + LATENCY for when in times] + [time[-1]]

    # measured phase of each change at outmux's pins
    placed = []
    for change, when in zip(changes, times):
        pin = "gate" if change.kind.startswith("gate") or change.kind == "both" else "mode"
        actual = level_crossing(time, waves[f"pin_{pin}"], vdd / 2, when - 60e-12, when + 60e-12)
        error = (actual - origin - change.phase + CYCLE / 2) % CYCLE - CYCLE / 2
        placed.append((actual, error))

    # pulses of each output, given to the change that precedes them
    pulses = []
    for channel, output, select, gate in (("I", "vi", "si", "gi"), ("Q", "vq", "sq", "gq")):
        for begin, width, period, share in pulse_shares(time, waves[output], waves[select], waves[gate],
                                                        delay=delay, start=start):
            pulses.append((begin, width, period, share, channel))

    # shortest pulse after each change, and the state that it settles to
    state = (True, False)
    for index in range(len(bounds) - 1):
        low, high = bounds[index], bounds[index + 1]
        before = state
        if index:
            change = changes[index - 1]
            state = (change.gate, change.mode)
        inside = [pulse for pulse in pulses if low <= pulse[0] < high]
        if inside:
            begin, width, period, share, channel = min(inside, key=lambda pulse: pulse[3])
        elif not before[0] and not state[0]:
            # a mode change while the gate stays closed leaves the outputs parked
            begin, width, period, share, channel = math.nan, math.nan, math.nan, math.nan, "none"
        else:
            raise WaveformError(f"no output pulse between {1e9 * low:.3f} and {1e9 * high:.3f} ns")
        expected = 0 if not state[0] else (2 if state[1] else 4)
        end = high - LATENCY if index < len(times) else high
        wrong = 0
        for output in ("vi", "vq"):
            found = settled_count(time, waves[output], end - SETTLED, end)
            wrong += found != expected
        rows.append({
            "change": index,
            "label": changes[index - 1].label if index else "steady 4G before the first change",
            "family": changes[index - 1].family if index else "steady",
            "at_ns": 1e9 * (placed[index - 1][0] if index else low),
            "phase_ps": 1e12 * ((placed[index - 1][0] - origin) % CYCLE) if index else math.nan,
            "phase_error_ps": 1e12 * placed[index - 1][1] if index else 0.0,
            "shortest_pct": 100 * share,
            "channel": channel,
            "width_ps": 1e12 * width,
            "period_ps": 1e12 * period,
            "pulse_at_ns": 1e9 * begin,
            "wrong_outputs": wrong,
        })
    return rows, delay


def corner_figures(rows):
    measured = [row for row in rows if not math.isnan(row["shortest_pct"])]
    worst = min(measured, key=lambda row: row["shortest_pct"])
    figures = {"min_pulse_pct": worst["shortest_pct"]}
    groups = {f"min_pulse_{channel.lower()}_pct": ("channel", channel) for channel in ("I", "Q")}
    groups.update({f"{family}_pct": ("family", family) for family in (
        "gate_open_4g", "gate_close_4g", "mode_2g", "mode_4g", "random", "steady")})
    for name, (key, value) in groups.items():
        shares = [row["shortest_pct"] for row in measured if row[key] == value]
        figures[name] = min(shares) if shares else math.nan
    figures["cases_below_limit"] = sum(1 for row in measured if row["shortest_pct"] < LIMIT_PCT)
    figures["phase_error_ps"] = max(abs(row["phase_error_ps"]) for row in rows)
    figures["wrong_states"] = sum(row["wrong_outputs"] for row in rows)
    return figures, worst


def bench(corner, folder):
    folder = Path(folder)
    netlist = cell_netlist(folder, CELLS)
    runs = schedule()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # probe: phase 0 and buffer delays
    probe = [pwl("gate", True, [(PROBE_EDGES[0], False), (PROBE_EDGES[1], True)]),
             pwl("mode", False, [(PROBE_EDGES[0], True), (PROBE_EDGES[1], False)])]
    waves = simulate(netlist, "\n".join(probe), PROBE_STOP, folder / "probe", corner)
    vdd = float(np.max(waves["src_gate"]))
    origin = phase_origin(waves, 1.5e-9, PROBE_EDGES[0])
    delays = buffer_delays(waves, vdd)

    # the changes, two runs at once
    plans = {}
    for name, changes in runs.items():
        times = change_times(changes, origin)
        plans[name] = (changes, times, controls(changes, times, delays), times[-1] + cycles_after(changes[-1]) * CYCLE)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(simulate, netlist, plan[2], plan[3], folder / name, corner)
                for name, plan in plans.items()}
        results = {name: job.result() for name, job in jobs.items()}
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    rows = []
    delays_out = {}
    for name, (changes, times, _, _) in plans.items():
        found, delays_out[name] = measure(results[name], changes, times, vdd)
        rows += [dict(row, run=name) for row in found]
    with open(folder / "glitch_cases.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    figures, worst = corner_figures(rows)
    figures["buffer_delay_ps"] = 1e12 * max(delays.values())
    figures["output_delay_ps"] = 1e12 * max(delays_out.values())
    figures["cpu_s"] = seconds
    return figures, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=None)
    options = parser.parse_args()
    folder = options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "glitch" / options.corner
    try:
        figures, worst = bench(options.corner, folder)
    except (SimulationError, WaveformError, ValueError, KeyError) as error:
        print(f"{options.corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"shortest: {worst['label']}, {worst['channel']} output, {worst['width_ps']:.1f} ps of "
          f"{worst['period_ps']:.0f} ps at {worst['pulse_at_ns']:.3f} ns in run {worst['run']}")
    if figures["phase_error_ps"] > 1e12 * PHASE_TOLERANCE:
        print(f"{options.corner}: a change landed {figures['phase_error_ps']:.1f} ps off its phase", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
