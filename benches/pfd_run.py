"""Runs the PFD deck at each corner: delays, static offset, lock detector margin and flags, ref4 timing."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import SimulationError, corners, run, top_lines  # noqa: E402
from benches.spice import cell_netlist as spice_cells  # noqa: E402
from benches.measure import WaveformError, read_wrdata, rising_edges  # noqa: E402

DECK = ROOT / "benches" / "pfd_tb.sp"
CELLS = ["tspc", "clkrx", "pfd", "lockdet", "cp"]
BUILD = ROOT / "build" / "pfd"
PERIOD = 4e-9
EDGE = 50e-12
WARM_UP = 3
PROBES = ["v(ref)", "v(fb)", "v(ref_rx)", "v(fb_rx)", "v(up)", "v(dn)", "v(late)", "v(early)", "v(ref4_d)",
          "v(clk_fb_d)", "v(xlockdet.ref_sample)", "v(xlockdet.fb_sample)", "i(vdd)", "v(xpfd.rst)"]

# An offset is fb's edge less ref's edge at the top's ref and fb nets, so a positive one is a late
# fb, which the lock detector flags as late.
BALANCE = [-30e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 30e-12]
COARSE = np.arange(100e-12, 401e-12, 30e-12)
FINE_STEP = 3e-12
FINE_SPAN = 30e-12
# ngspice's time step can collapse where a breakpoint of the 2 GHz clock source meets the pump's
# switching, at one offset in some tens. The same transient is then run once more with this
# maximum step, which takes it past.
RETRY_STEP = "2.5p"
DUTY_CYCLES = 8

# A flag counts as cleanly clear when it reads low and stays under 10 % of vdd all cycle. The
# sampler's setup is taken at the largest phase error that still does so.
CLEAN = 0.1


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def first(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    return float(inside[0]) if inside.size else np.nan


def check_deck(deck):
    missing = [line for line in top_lines("* phase detection") if line not in deck.splitlines()]
    if missing:
        raise ValueError(f"{DECK.name} does not repeat the top's line: {missing[0]}")


def reference(vdd, rises, highs):
    """PWL reference with 50 ps edges, one rise time and high time per cycle."""
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs, strict=True):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("reference pulses overlap or run backwards")
    text = " ".join(f"{time * 1e9:.5f}n {value:g}" for time, value in points)
    return f"vref ref_source 0 pwl({text})"


def with_reference(deck, line, stop):
    deck, count = re.subn(r"^vref ref_source 0 .*$", line, deck, flags=re.M)
    if count != 1:
        raise ValueError(f"no vref line in {DECK.name}")
    deck, count = re.subn(r"(\.param [^\n]*\bstop=)\S+", rf"\g<1>{stop * 1e9:.3f}n", deck)
    if count != 1:
        raise ValueError(f"no stop parameter in {DECK.name}")
    return deck


def with_max_step(deck, step):
    deck, count = re.subn(r"^(\.tran \S+ \S+ \S+ )\S+$", rf"\g<1>{step}", deck, flags=re.M)
    if count != 1:
        raise ValueError(f"no .tran line with a maximum step in {DECK.name}")
    return deck


class Runner:
    """Transients of the deck at one corner, with the reference placed against fb cycle by cycle."""

    def __init__(self, deck, corner, folder, netlist=None):
        self.deck, self.corner, self.folder, self.netlist = deck, corner, Path(folder), netlist
        self.vdd = corners()[corner]["vdd"]
        self.cpu = 0.0

    def simulate(self, name, rises, highs, stop):
        folder = self.folder / name
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        deck = with_reference(self.deck, reference(self.vdd, rises, highs), stop)
        try:
            run(deck, folder, self.corner, minutes=60, netlist=self.netlist)
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            run(with_max_step(deck, RETRY_STEP), folder, self.corner, minutes=60, netlist=self.netlist)
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return read_wrdata(folder / "waves.txt", PROBES)

    def first_fb(self):
        """fb's first rising edge once its divider has settled, with the reference held low."""
        waves = self.simulate("start", [], [], 14e-9)
        edges = rising_edges(waves["time"], waves["v(fb)"], self.vdd / 2)
        edges = edges[edges > 8e-9]
        if edges.size == 0:
            raise WaveformError("fb has no rising edge after 8 ns")
        return float(edges[0])

    def cycles(self, name, fb_first, offsets, duties=None):
        """One transient with an offset (and a duty) per cycle after the warm-up; every cycle measured."""
        offsets = [0.0] * WARM_UP + list(offsets)
        duties = [0.5] * WARM_UP + list(duties or [0.5] * (len(offsets) - WARM_UP))
        fb_times = [fb_first + PERIOD * index for index in range(len(offsets))]
        # the source crosses half way EDGE/2 after it starts, and the pin follows within a ps
        rises = [fb - offset - EDGE / 2 for fb, offset in zip(fb_times, offsets)]
        highs = [duty * PERIOD for duty in duties]
        waves = self.simulate(name, rises, highs, fb_times[-1] + PERIOD)
        return [self.measure(waves, fb) for fb in fb_times[WARM_UP:]], waves

    def measure(self, waves, fb_nominal):
        time, half = waves["time"], self.vdd / 2
        low, high = 0.1 * self.vdd, 0.9 * self.vdd

        ref = first(rising_edges(time, waves["v(ref)"], half), fb_nominal - 0.6e-9, fb_nominal + 0.6e-9)
        fb = first(rising_edges(time, waves["v(fb)"], half), fb_nominal - 0.1e-9, fb_nominal + 0.1e-9)
        start = min(ref, fb) - 50e-12
        cycle = {"ref": ref, "fb": fb, "offset": fb - ref}

        # inputs and receivers
        for name, edge in (("ref", ref), ("fb", fb)):
            wave = waves[f"v({name})"]
            cycle[f"{name}_rise_time"] = (first(rising_edges(time, wave, high), edge, edge + 0.2e-9)
                                          - first(rising_edges(time, wave, low), edge - 0.2e-9, edge))
            cycle[f"{name}_rx"] = first(rising_edges(time, waves[f"v({name}_rx)"], half), edge, edge + 0.5e-9)

        # PFD outputs
        for name in ("up", "dn"):
            wave = waves[f"v({name})"]
            rise = first(rising_edges(time, wave, half), start, start + 1.2e-9)
            fall = first(falling_edges(time, wave, half), rise, rise + 1.5e-9)
            cycle[f"{name}_rise"], cycle[f"{name}_fall"] = rise, fall
            cycle[f"{name}_rise_time"] = (first(rising_edges(time, wave, high), start, rise + 0.2e-9)
                                          - first(rising_edges(time, wave, low), start, rise))
            cycle[f"{name}_fall_time"] = (first(falling_edges(time, wave, low), fall, fall + 0.2e-9)
                                          - first(falling_edges(time, wave, high), rise, fall))

        # reset pulse
        rst = first(rising_edges(time, waves["v(xpfd.rst)"], half), start, start + 1.2e-9)
        cycle["reset_pulse"] = first(falling_edges(time, waves["v(xpfd.rst)"], half), rst, rst + 1.5e-9) - rst

        # lock detector, read well before the next cycle
        read = max(ref, fb) + 1.8e-9
        window = (time >= start) & (time <= read)
        for flag, tap, edge in (("late", "ref_sample", ref), ("early", "fb_sample", fb)):
            cycle[f"{flag}_sample"] = first(falling_edges(time, waves[f"v(xlockdet.{tap})"], half), edge, edge + 1.5e-9)
            cycle[f"{flag}_set"] = float(np.interp(read, time, waves[f"v({flag})"])) > half
            cycle[f"{flag}_peak"] = float(np.max(waves[f"v({flag})"][window])) / self.vdd
        return cycle


def balance(cycles, vdd):
    """Delays at zero offset, and the offset at which up and dn are equally wide."""
    offsets = np.array([cycle["offset"] for cycle in cycles])
    widths = np.array([(cycle["up_fall"] - cycle["up_rise"]) - (cycle["dn_fall"] - cycle["dn_rise"])
                       for cycle in cycles])
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(widths))):
        raise WaveformError("a balance cycle is missing an edge of ref, fb, up or dn")
    if np.unique(offsets).size < 2:
        raise WaveformError("the balance cycles need two offsets or more")
    slope, intercept = np.polyfit(offsets, widths, 1)
    zero = min(cycles, key=lambda cycle: abs(cycle["offset"]))
    figures = {
        "ref_rise_time_ps": zero["ref_rise_time"],
        "fb_rise_time_ps": zero["fb_rise_time"],
        "ref_to_rx_ps": zero["ref_rx"] - zero["ref"],
        "fb_to_rx_ps": zero["fb_rx"] - zero["fb"],
        "ref_to_up_ps": zero["up_rise"] - zero["ref"],
        "fb_to_dn_ps": zero["dn_rise"] - zero["fb"],
        "static_offset_ps": -intercept / slope,
        "up_width_ps": zero["up_fall"] - zero["up_rise"],
        "dn_width_ps": zero["dn_fall"] - zero["dn_rise"],
        "reset_pulse_ps": zero["reset_pulse"],
        "up_rise_time_ps": zero["up_rise_time"],
        "up_fall_time_ps": zero["up_fall_time"],
        "up_end_ps": zero["up_fall"] - zero["ref"],
        "dn_end_ps": zero["dn_fall"] - zero["fb"],
        "ref_sample_ps": zero["late_sample"] - zero["ref"],
        "fb_sample_ps": zero["early_sample"] - zero["fb"],
    }
    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    if missing:
        raise WaveformError(f"no {missing[0]} at zero offset")
    figures = {name: value * 1e12 for name, value in figures.items()}
    figures["lock_flag_peak_mv"] = max(max(cycle["late_peak"], cycle["early_peak"]) for cycle in cycles) * vdd * 1e3
    return figures, zero


def flag_search(cycles, flag, sign):
    """Smallest phase error that sets the flag, and the largest that leaves it cleanly clear."""
    pulse = "up" if flag == "late" else "dn"
    if not all(np.isfinite(cycle["offset"]) for cycle in cycles):
        raise WaveformError("a cycle is missing its ref or fb edge")
    tested = sorted((cycle for cycle in cycles if sign * cycle["offset"] > 0), key=lambda cycle: sign * cycle["offset"])
    if not tested:
        raise WaveformError(f"no cycle has the phase error that sets the {flag} flag")
    found = {"threshold": np.nan, "clear": np.nan, "setup": np.nan, "monotonic": True}
    set_cycles = [cycle for cycle in tested if cycle[f"{flag}_set"]]
    if set_cycles:
        found["threshold"] = sign * set_cycles[0]["offset"]
        found["monotonic"] = all(cycle[f"{flag}_set"] for cycle in tested if sign * cycle["offset"] >= found["threshold"])
    clear = [cycle for cycle in tested if not cycle[f"{flag}_set"] and cycle[f"{flag}_peak"] < CLEAN
             and (np.isnan(found["threshold"]) or sign * cycle["offset"] < found["threshold"])]
    if clear:
        found["clear"] = sign * clear[-1]["offset"]
        found["setup"] = clear[-1][f"{flag}_sample"] - clear[-1][f"{pulse}_fall"]
        if not np.isfinite(found["setup"]):
            raise WaveformError(f"no {flag} sample or {pulse} fall at {clear[-1]['offset'] * 1e12:.1f} ps")
    return found


def fine_scan(found):
    """Errors for the fine scan of one flag, up to its coarse threshold. The scan starts one coarse
    step below, or two when the coarse cycle there glitched, so that it reaches a clean cycle."""
    top = COARSE[-1] if np.isnan(found["threshold"]) else found["threshold"]
    start = top - FINE_SPAN
    if np.isfinite(found["clear"]) and found["clear"] < start - FINE_SPAN / 2:
        start = max(found["clear"], top - 2 * FINE_SPAN)
    return np.arange(start, top + FINE_STEP / 2, FINE_STEP)


def offsets_mode(runner, fb_first):
    """Static offset from the balance cycles, then the flags over a coarse and a fine scan."""
    cycles, _ = runner.cycles("coarse", fb_first, BALANCE + list(COARSE) + list(-COARSE))
    figures, zero = balance(cycles[:len(BALANCE)], runner.vdd)

    fine = []
    for flag, sign in (("late", 1), ("early", -1)):
        fine += [sign * value for value in fine_scan(flag_search(cycles, flag, sign))]
    cycles += runner.cycles("fine", fb_first, fine)[0]

    # margin: the sampling edge less the end of the locked pulse, less the sampler's setup
    for flag, sign, pulse in (("late", 1, "up"), ("early", -1, "dn")):
        found = flag_search(cycles, flag, sign)
        figures[f"{flag}_flag_ps"] = found["threshold"] * 1e12
        figures[f"{flag}_clear_ps"] = found["clear"] * 1e12
        figures[f"{flag}_setup_ps"] = found["setup"] * 1e12
        figures[f"{flag}_margin_ps"] = (zero[f"{flag}_sample"] - zero[f"{pulse}_fall"] - found["setup"]) * 1e12
        figures[f"{flag}_monotonic"] = float(found["monotonic"])
    return figures


def ref4_timing(waves, cycles, half):
    """ref4 at the logic against clk_fb's falling edge, over the 40 % duty cycles and then the 60 % ones."""
    if len(cycles) != 2 * DUTY_CYCLES:
        raise WaveformError(f"{len(cycles)} duty cycles, {2 * DUTY_CYCLES} expected")
    time = waves["time"]
    changes = np.sort(np.concatenate([rising_edges(time, waves["v(ref4_d)"], half),
                                      falling_edges(time, waves["v(ref4_d)"], half)]))
    samples = falling_edges(time, waves["v(clk_fb_d)"], half)
    figures = {}
    for index, duty in enumerate((40, 60)):
        group = cycles[index * DUTY_CYCLES:(index + 1) * DUTY_CYCLES]
        inside = changes[(changes > group[0]["ref"] + 0.5e-9) & (changes < group[-1]["ref"])]
        if inside.size == 0:
            raise WaveformError(f"ref4 did not change in the {duty} % duty cycles")
        if samples.size == 0 or samples[0] >= inside[0] or samples[-1] <= inside[-1]:
            raise WaveformError(f"clk_fb does not fall on both sides of ref4's changes at {duty} % duty")
        figures[f"ref4_setup_ns_{duty}"] = min(samples[samples > change][0] - change for change in inside) * 1e9
        figures[f"ref4_hold_ns_{duty}"] = min(change - samples[samples < change][-1] for change in inside) * 1e9
    return figures


def duty_mode(runner, fb_first, offset):
    """ref4 timing at 40 and 60 % reference duty, held at offset, and the power of the phase detection group."""
    duties = [0.4] * DUTY_CYCLES + [0.6] * DUTY_CYCLES
    cycles, waves = runner.cycles("duty", fb_first, [offset] * len(duties), duties)
    figures = ref4_timing(waves, cycles, runner.vdd / 2)
    grid = np.linspace(cycles[0]["ref"], cycles[-1]["ref"], 20001)
    figures["phase_power_uw"] = -float(np.mean(np.interp(grid, waves["time"], waves["i(vdd)"]))) * runner.vdd * 1e6
    return figures


def worst(figures):
    """The figures that the bench's rows hold: the smaller margin, the larger flag threshold and the
    closest that ref4 comes to clk_fb's falling edge."""
    needed = ["late_margin_ps", "early_margin_ps", "late_flag_ps", "early_flag_ps",
              "ref4_setup_ns_40", "ref4_hold_ns_40", "ref4_setup_ns_60", "ref4_hold_ns_60"]
    missing = [name for name in needed if not np.isfinite(figures.get(name, np.nan))]
    if missing:
        raise WaveformError(f"no figure for {', '.join(missing)}")
    values = [figures[name] for name in needed]
    return {"margin_ps": min(values[0], values[1]), "flag_ps": max(values[2], values[3]),
            "ref4_margin_ns": min(values[4:])}


def cell_netlist(folder):
    return spice_cells(folder, CELLS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--mode", choices=["all", "offsets", "balance", "duty"], default="all")
    parser.add_argument("--deck", default=str(DECK), help="another deck with the same probes")
    parser.add_argument("--out", default=str(BUILD))
    options = parser.parse_args()
    deck = Path(options.deck).read_text()

    # Under signoff the corner and the run folder are given, one corner a run
    given = os.environ.get("SIGNOFF_CORNER")
    names = options.corners or ([given] if given else ["tt", "slow", "fast"])
    failed = False
    for corner in names:
        folder = Path(os.environ["SIGNOFF_DIR"]) if given else Path(options.out) / corner
        try:
            if Path(options.deck).resolve() == DECK.resolve():
                check_deck(deck)
            runner = Runner(deck, corner, folder, cell_netlist(folder))
            fb_first = runner.first_fb()
            figures = {}
            if options.mode in ("all", "offsets"):
                figures.update(offsets_mode(runner, fb_first))
            if options.mode == "balance":
                cycles, _ = runner.cycles("balance", fb_first, BALANCE)
                figures.update(balance(cycles, runner.vdd)[0])
            if options.mode in ("all", "duty"):
                figures.update(duty_mode(runner, fb_first, figures.get("static_offset_ps", 0.0) * 1e-12))
            if options.mode == "all":
                figures.update(worst(figures))
            figures["cpu_s"] = runner.cpu
        except (SimulationError, WaveformError, ValueError, IndexError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        if len(names) > 1:
            print(f"[{corner}]")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
