"""Pump fits for the loop model and the pump bench: DC currents, each side's pulsed and small-signal
gain, the offset of zero net charge and each side's turn-on."""

import os
import re
import resource
from pathlib import Path

import numpy as np

from benches import spice
from benches.spice import corners, run
from benches.measure import WaveformError, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "pump"
CELLS = ["tspc", "clkrx", "pfd", "lockdet", "cp", "lf", "bias"]
PERIOD = 4e-9
EDGE = 50e-12
PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vmeas)"]

# A phase error of 100 ps lengthens one pulse from its locked width of about 155 ps, as cp_tb's
# 150 and 250 ps pulses did.
ERROR = 100e-12
WARM_UP = 3
# locked, up longer, locked, dn longer, locked
PATTERN = [0.0, ERROR, 0.0, -ERROR, 0.0]

# gains about lock
# A 15 ps nudge and a 200 ps step each way about the offset of zero net charge, then one long pulse
# each way for the turn-on. refdiv's first stage loads ref_b differently on alternate cycles, which
# moves ref_rx by about 1.7 ps (pump deck, tt, schematic), so every measured cycle and every locked
# reference cycle sits at the same parity, with a locked cycle between them.
NUDGE = 15e-12
STEP = 200e-12
MEASURED = [0.0, NUDGE, -NUDGE, 0.0, STEP, -STEP, 0.0]
LONG = 1.2e-9
# The kick rails and bias lines take about six cycles from the operating point to their pulsed
# level, and the locked charge moves 5 fC meanwhile (pump deck, tt and slow, schematic).
LOCK_WARM_UP = 6
# Settled means within 3 % of the level that the long pulse ends at. Each pulse pumps the bias
# lines, so that level sits a few percent under the DC current, and it is printed beside.
SETTLED = 0.03


class FitError(ValueError):
    pass


# cells and decks

def cell_netlist(folder, cells=CELLS):
    return spice.cell_netlist(folder, cells)


def reference(vdd, rises, high=PERIOD / 2):
    """PWL reference with 50 ps edges, rising at each time in rises.

    It starts high and falls at 0.5 ns. fb sits high at the operating point, and a low reference
    would let dn run until the first reference edge, which into the filter moves Vctrl by
    hundreds of mV."""
    points = [(0.0, vdd), (0.5e-9, vdd), (0.5e-9 + EDGE, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise FitError("reference pulses overlap or run backwards")
    return "vref ref_source 0 pwl(" + " ".join(f"{time * 1e9:.5f}n {value:g}" for time, value in points) + ")"


def phase_deck(vdd, rises, stop, vctrl, filtered):
    """The phase deck with its reference, its stop time and the pump's output held at vctrl or
    driving the filter from vctrl."""
    deck = (DECKS / "phase.sp").read_text()
    if filtered:
        output = "xlf vctrl vss lf\n* varactor source and drain, 0.15 pF as cp_lock_tb takes it\ncvar vctrl vss 150f"
        start = f"v(vctrl)={vctrl:.6f} v(xlf.mid)={vctrl:.6f}"
    else:
        output = f"vhold vctrl 0 {vctrl:.6f}"
        start = ""
    stop_text = f"{stop * 1e9:.3f}n"
    replacements = [(r"^vref ref_source 0 .*$", lambda _: reference(vdd, rises)),
                    (r"^\*OUTPUT\*$", lambda _: output), (r"\*START\*", lambda _: start),
                    (r"(\.param [^\n]*\bstop=)\S+", lambda match: match.group(1) + stop_text)]
    for pattern, text in replacements:
        deck, count = re.subn(pattern, text, deck, flags=re.M)
        if count != 1:
            raise FitError(f"phase.sp has no single place for {pattern}")
    return deck


# arithmetic

def cycle_charges(time, current, bounds):
    """Charge (C) through the pump's output between each pair of neighbouring times in bounds."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    bounds = np.asarray(bounds, float)
    if time.size < 2 or time.size != current.size or not np.all(np.isfinite(current)):
        raise WaveformError("the output current is missing or not finite")
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise WaveformError("the cycle bounds must rise")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise WaveformError(f"cycles {bounds[0]:.3g}..{bounds[-1]:.3g} s lie outside the run {time[0]:.3g}..{time[-1]:.3g} s")
    charges = []
    for start, stop in zip(bounds, bounds[1:]):
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
    return np.array(charges)


def pulse_width(time, wave, threshold, start, stop):
    """Width of the first pulse that rises inside [start, stop]."""
    rises = rising_edges(time, wave, threshold)
    falls = rising_edges(time, -np.asarray(wave, float), -threshold)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0:
        raise WaveformError(f"no pulse rises between {start:.4g} and {stop:.4g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveformError(f"the pulse that rises at {rises[0]:.4g} s never falls")
    return float(falls[0] - rises[0])


def side_gains(charge, up_width, dn_width, i_up, i_dn):
    """Each side's pulsed gain: the charge that each picosecond of its pulse adds near the locked
    width, over the DC current times that picosecond.

    charge, up_width and dn_width map "locked", "up" (ref early, so up longer) and "dn" (fb early)
    to the net charge per cycle (up positive) and the pulse widths at the pump's pins. The other
    side's pulse also shrinks by about a quarter of the phase error, so the three cycles are solved
    together for the charge per second of up, per second of dn and a constant."""
    for name, table in (("charge", charge), ("up_width", up_width), ("dn_width", dn_width)):
        missing = [key for key in ("locked", "up", "dn") if not np.isfinite(table.get(key, np.nan))]
        if missing:
            raise FitError(f"no {name} for the {missing[0]} cycle")
    if not (np.isfinite(i_up) and np.isfinite(i_dn) and i_up > 0 and i_dn > 0):
        raise FitError(f"DC currents {i_up} and {i_dn} A must be positive")
    if up_width["up"] <= up_width["locked"] or dn_width["dn"] <= dn_width["locked"]:
        raise FitError("the longer pulses are not longer than the locked ones")
    keys = ("locked", "up", "dn")
    widths = np.array([[up_width[key], -dn_width[key], 1.0] for key in keys])
    if abs(np.linalg.det(widths / np.array([1e-12, 1e-12, 1.0]))) < 1.0:
        raise FitError("the three cycles' widths do not separate up from dn")
    up_rate, dn_rate, _ = np.linalg.solve(widths, [charge[key] for key in keys])
    return {"gain_up": float(up_rate / i_up), "gain_dn": float(dn_rate / i_dn)}


def zero_offset(offsets, charges):
    """Offset (fb less ref) at which the net charge per cycle crosses zero, interpolated between the
    two measured offsets that bracket it."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.size != charges.size or not np.all(np.isfinite(offsets) & np.isfinite(charges)):
        raise FitError("offsets and charges must be finite and of equal length, two or more")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise FitError("net charge must rise with the offset")
    if not charges[0] <= 0 <= charges[-1]:
        raise FitError(f"net charge {charges[0]:.3g} to {charges[-1]:.3g} C never crosses zero")
    return float(np.interp(0.0, charges, offsets))


def lock_pattern():
    """Offsets of the gains run about the offset of zero net charge: a locked cycle before each
    measured one, then the two long pulses."""
    offsets = []
    for offset in MEASURED + [LONG, -LONG]:
        offsets += [0.0, offset]
    return offsets


def parity_cycles(cycles):
    """The measured cycles of lock_pattern, every second one, checked against MEASURED."""
    measured = cycles[1:2 * len(MEASURED):2]
    if len(measured) != len(MEASURED):
        raise FitError(f"{len(cycles)} cycles hold {len(measured)} measured ones, {len(MEASURED)} expected")
    return measured


def lock_gains(measured, i_up, i_dn):
    """Small-signal and pulsed gain of each side about the offset of zero net charge, from the
    cycles of MEASURED in order.

    Each gain is the charge that the nudge or step adds per second of offset over the side's DC
    current, against the mean of the locked cycles: up from fb late, dn from fb early. The offset
    of zero net charge is interpolated between the locked cycles and the nudges either side."""
    if len(measured) != len(MEASURED):
        raise FitError(f"{len(measured)} cycles measured, {len(MEASURED)} expected")
    if not (np.isfinite(i_up) and np.isfinite(i_dn) and i_up > 0 and i_dn > 0):
        raise FitError(f"DC currents {i_up} and {i_dn} A must be positive")
    for cycle in measured:
        if not (np.isfinite(cycle.get("offset", np.nan)) and np.isfinite(cycle.get("charge", np.nan))):
            raise FitError("a measured cycle has no offset or charge")
    offsets = np.array([cycle["offset"] for cycle in measured])
    charges = np.array([cycle["charge"] for cycle in measured])
    locked = np.array(MEASURED) == 0
    offset, charge = float(np.mean(offsets[locked])), float(np.mean(charges[locked]))

    def gain(nominal, current):
        index = MEASURED.index(nominal)
        moved = offsets[index] - offset
        if np.sign(moved) != np.sign(nominal) or abs(moved) < abs(nominal) / 2:
            raise FitError(f"the {nominal * 1e12:+.0f} ps cycle sits {moved * 1e12:+.1f} ps from lock")
        return float((charges[index] - charge) / moved / current)

    found = {"small_gain_up": gain(NUDGE, i_up), "small_gain_dn": gain(-NUDGE, i_dn),
             "step_gain_up": gain(STEP, i_up), "step_gain_dn": gain(-STEP, i_dn)}
    ratios = [found["small_gain_up"] / found["step_gain_up"], found["small_gain_dn"] / found["step_gain_dn"]]
    found["gain_match"] = max(ratios, key=lambda ratio: abs(ratio - 1))
    nudged = [MEASURED.index(-NUDGE), MEASURED.index(NUDGE)]
    found["charge_offset_s"] = zero_offset([offsets[nudged[0]], offset, offsets[nudged[1]]],
                                           [charges[nudged[0]], charge, charges[nudged[1]]])
    found["locked_offset_s"], found["locked_charge_c"] = offset, charge
    for side in ("up", "dn"):
        widths = [cycle.get(f"{side}_width", np.nan) for cycle, nominal in zip(measured, MEASURED) if nominal == 0]
        found[f"locked_{side}_width_s"] = float(np.mean(widths))
    return found


def turn_on(time, current, pin, other, threshold, dc, start, band=SETTLED):
    """Turn-on of one side from a long pulse that the other side's pin ends by rising.

    The time from the pin rising through threshold after start to the current's last entry into
    the band about the level it holds over the last 200 ps of the pulse. Also the peak over that
    level and the level over dc. The turn-on is nan when the current still moves by more than the
    band over those 200 ps. current is the side's own current, positive as it flows."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or not (time.size == current.size == np.size(pin) == np.size(other)) or not np.all(np.isfinite(current)):
        raise WaveformError("the turn-on waveforms are missing, of unequal length or not finite")
    if not (np.isfinite(dc) and dc > 0):
        raise WaveformError(f"DC current {dc} A must be positive")
    rises = rising_edges(time, pin, threshold)
    rises = rises[rises >= start]
    if rises.size == 0:
        raise WaveformError(f"the pin does not rise after {start:.4g} s")
    ends = rising_edges(time, other, threshold)
    ends = ends[ends > rises[0]]
    if ends.size == 0:
        raise WaveformError(f"the other pin does not rise after {rises[0]:.4g} s")
    rise, end = float(rises[0]), float(ends[0])
    if end - rise < 0.5e-9:
        raise WaveformError(f"the long pulse lasts {(end - rise) * 1e12:.0f} ps")
    inside = (time > rise) & (time < end)
    grid = np.concatenate([[rise], time[inside], [end]])
    value = np.interp(grid, time, current)
    tail = grid >= end - 0.2e-9
    level = float(np.mean(value[tail]))
    if level <= 0:
        raise WaveformError("the side carries no current in its long pulse")
    share = value / level
    found = {"peak": float(np.max(share)), "level": level / dc, "turn_on_s": np.nan}
    if np.ptp(share[tail]) > band:
        return found
    outside = np.nonzero(np.abs(share - 1) > band)[0]
    if outside.size:
        last = outside[-1]
        edge = 1 + band * np.sign(share[last] - 1)
        fraction = (edge - share[last]) / (share[last + 1] - share[last])
        found["turn_on_s"] = float(grid[last] + fraction * (grid[last + 1] - grid[last]) - rise)
    else:
        found["turn_on_s"] = 0.0
    return found


def dc_currents(log):
    """The up and dn currents that dc.sp prints."""
    found = {}
    for name in ("iup", "idn"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise FitError(f"dc.sp printed no {name}")
        found[name] = float(match.group(1))
    return found["iup"], found["idn"]


# runs

class Runner:
    """ngspice runs of the phase deck at one corner, with their CPU time."""

    def __init__(self, corner, folder, netlist=None, vdd=None):
        self.corner, self.folder = corner, Path(folder)
        self.netlist = netlist or cell_netlist(self.folder)
        self.vdd = vdd or corners()[corner]["vdd"]
        self.cpu = 0.0

    def spice(self, name, deck):
        folder = self.folder / name
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        log = run(deck, folder, self.corner, minutes=30, netlist=self.netlist)
        self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return folder, log

    def transient(self, name, rises, stop, vctrl, filtered=False):
        folder, _ = self.spice(name, phase_deck(self.vdd, rises, stop, vctrl, filtered))
        return read_wrdata(folder / "waves.txt", PROBES)

    def first_fb(self, vctrl):
        """fb's first rising edge after 3 ns, with no reference pulse."""
        waves = self.transient("start", [], 8e-9, vctrl)
        edges = rising_edges(waves["time"], waves["v(fb)"], self.vdd / 2)
        edges = edges[edges > 3e-9]
        if edges.size == 0:
            raise WaveformError("fb has no rising edge after 3 ns")
        return float(edges[0])

    def dc(self, vctrl):
        deck = re.sub(r"(\.param vhold=)\S+", rf"\g<1>{vctrl:.6f}", (DECKS / "dc.sp").read_text())
        _, log = self.spice("dc", deck)
        return dc_currents(log)

    def cycles(self, name, fb_first, offsets, vctrl, filtered=False, warm_up=WARM_UP):
        """One transient with the reference placed offset ahead of fb in each cycle after the warm-up
        (offset is fb less ref, so a positive one lengthens up). Returns the waves and fb's nominal
        edge of each measured cycle."""
        offsets = [offsets[0]] * warm_up + list(offsets)
        fb_times = [fb_first + PERIOD * index for index in range(len(offsets))]
        # the source crosses half way EDGE/2 after it starts
        rises = [fb - offset - EDGE / 2 for fb, offset in zip(fb_times, offsets)]
        waves = self.transient(name, rises, fb_times[-1] + PERIOD / 2 + 0.1e-9, vctrl, filtered)
        return waves, np.array(fb_times[warm_up:])


def measure_cycles(waves, fb_times, vdd):
    """Offset, net charge and pulse widths of each cycle, the cycle running from half a period
    before its fb edge to half a period after."""
    time, half = waves["time"], vdd / 2
    bounds = np.concatenate([fb_times - PERIOD / 2, [fb_times[-1] + PERIOD / 2]])
    charges = cycle_charges(time, waves["i(vmeas)"], bounds)
    ref_edges = rising_edges(time, waves["v(ref)"], half)
    fb_edges = rising_edges(time, waves["v(fb)"], half)
    found = []
    for fb, charge in zip(fb_times, charges):
        ref = ref_edges[np.abs(ref_edges - fb) < 0.6e-9]
        own = fb_edges[np.abs(fb_edges - fb) < 0.2e-9]
        if ref.size != 1 or own.size != 1:
            raise WaveformError(f"the cycle at {fb * 1e9:.2f} ns has {ref.size} ref and {own.size} fb edges")
        start = min(ref[0], own[0]) - 0.05e-9
        found.append({"offset": float(own[0] - ref[0]), "charge": charge,
                      "up_width": pulse_width(time, waves["v(up)"], half, start, start + 1.0e-9),
                      "dn_width": pulse_width(time, waves["v(dn)"], half, start, start + 1.0e-9)})
    return found


def gain_figures(cycles, i_up, i_dn):
    """The model's figures from the PATTERN cycles and the DC currents."""
    if len(cycles) != len(PATTERN):
        raise FitError(f"{len(cycles)} cycles measured, {len(PATTERN)} expected")
    locked = [cycle for cycle, offset in zip(cycles, PATTERN) if offset == 0]
    longer_up = cycles[PATTERN.index(ERROR)]
    longer_dn = cycles[PATTERN.index(-ERROR)]
    mean = {key: float(np.mean([cycle[key] for cycle in locked])) for key in ("offset", "charge", "up_width", "dn_width")}
    table = {"locked": mean, "up": longer_up, "dn": longer_dn}
    gains = side_gains({key: value["charge"] for key, value in table.items()},
                       {key: value["up_width"] for key, value in table.items()},
                       {key: value["dn_width"] for key, value in table.items()}, i_up, i_dn)
    offsets = [longer_dn["offset"], mean["offset"], longer_up["offset"]]
    charges = [longer_dn["charge"], mean["charge"], longer_up["charge"]]
    # what the loop sees: charge per second of phase error, PFD and pump together
    phase_up = (longer_up["charge"] - mean["charge"]) / (longer_up["offset"] - mean["offset"]) / i_up
    phase_dn = (mean["charge"] - longer_dn["charge"]) / (mean["offset"] - longer_dn["offset"]) / i_dn
    return {"icp_a": (i_up + i_dn) / 2, **gains, "phase_gain_up": phase_up, "phase_gain_dn": phase_dn,
            "i_up_a": i_up, "i_dn_a": i_dn,
            "zero_offset_s": zero_offset(offsets, charges), "locked_charge_c": mean["charge"],
            "up_width_s": mean["up_width"], "dn_width_s": mean["dn_width"]}


def pulsed_gain(corner, folder, vctrl=0.60, runner=None):
    """Each side's pulsed gain at the corner with the PFD driving the pump as in the top, the pump
    held at vctrl. Also the DC currents, the offset of zero net charge and fb's first edge."""
    runner = runner or Runner(corner, folder)
    i_up, i_dn = runner.dc(vctrl)
    fb_first = runner.first_fb(vctrl)
    waves, fb_times = runner.cycles("gain", fb_first, PATTERN, vctrl)
    figures = gain_figures(measure_cycles(waves, fb_times, runner.vdd), i_up, i_dn)
    figures.update(fb_first_s=fb_first, cpu_s=runner.cpu)
    return figures


def lock_figures(corner, folder, vctrl=0.60, runner=None, seed=None):
    """Each side's small-signal and pulsed gain, their match, the offset of zero net charge and each
    side's turn-on, the pump held at vctrl. seed is pulsed_gain's answer at the same vctrl, whose
    offset of zero net charge is the first guess here."""
    runner = runner or Runner(corner, folder)
    seed = seed or pulsed_gain(corner, folder, vctrl, runner)
    i_up, i_dn = seed["i_up_a"], seed["i_dn_a"]
    pattern = lock_pattern()
    offsets = [seed["zero_offset_s"] + offset for offset in pattern]
    waves, fb_times = runner.cycles("lock_gains", seed["fb_first_s"], offsets, vctrl, warm_up=LOCK_WARM_UP)
    cycles = measure_cycles(waves, fb_times[:2 * len(MEASURED)], runner.vdd)
    figures = lock_gains(parity_cycles(cycles), i_up, i_dn)

    # turn-on from the long pulses, each against its own DC current
    time, current, half = waves["time"], waves["i(vmeas)"], runner.vdd / 2
    long_up, long_dn = fb_times[pattern.index(LONG)], fb_times[pattern.index(-LONG)]
    for side, pin, other, sign, dc, start in (("up", "v(up)", "v(dn)", 1, i_up, long_up - LONG - 0.2e-9),
                                              ("dn", "v(dn)", "v(up)", -1, i_dn, long_dn - 0.2e-9)):
        found = turn_on(time, sign * current, waves[pin], waves[other], half, dc, start)
        figures[f"turn_on_{side}_s"] = found["turn_on_s"]
        figures[f"turn_on_{side}_peak"] = found["peak"]
        figures[f"pulsed_level_{side}"] = found["level"]
    figures["cpu_s"] = runner.cpu
    return figures
