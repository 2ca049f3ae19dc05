"""Pump fits for the loop model and the pump bench: DC currents, each side's pulsed and small-signal
gain, the offset of zero net charge, each side's turn-on and, in the same run, the lock detector's
thresholds."""

import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import spice
from benches.spice import corners, run, stop_at_edge, top_lines
from benches.measure import WaveformError, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "pump"
CELLS = ["tspc", "clkrx", "pfd", "lockdet", "cp", "lf", "bias"]
PERIOD = 4e-9
EDGE = 50e-12
PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "i(vmeas)", "v(fb_rx)", "v(xpfd.rst)", "v(ref4_d)",
          "v(clk_fb_d)", "v(late)", "v(early)"]
WARM_UP = 3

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
# The gains run takes steps of up to 8 ps, against 3 ps elsewhere in the deck. Against 3 ps steps
# its gains moved by 0.6 % at most and the offset of zero net charge by 0.2 ps, in under half the
# CPU time (pump deck, tt, schematic).
GAIN_STEP = 8e-12
# The run is repeated about the offset of zero net charge when that lies more than half a nudge
# from its locked cycles, up to RUNS runs in all.
RECENTRE = NUDGE / 2
RUNS = 3

# lock detector flags
# After the gains, each flag's threshold is found by bisection over FLAG_RANGE, the two flags taking
# turns. The control section reads each test cycle's flag FLAG_READ after fb and sets the next
# offset FLAG_TURN after fb, with the reference low whatever the offset.
FLAG_RANGE = (150e-12, 350e-12)
FLAG_STEPS = 5
FLAG_READ = 2.2e-9
FLAG_TURN = 2.9e-9
# each test cycle's reference is drawn from fb's edge less this to a period later
FLAG_LEAD = 1.0e-9


class FitError(ValueError):
    pass


# cells and decks

def cell_netlist(folder, cells=CELLS):
    return spice.cell_netlist(folder, cells)


def check_deck(deck):
    """phase.sp must repeat the top's phase detection lines."""
    present = {line.strip() for line in deck.splitlines()}
    missing = [line for line in top_lines("* phase detection") if line not in present]
    if missing:
        raise FitError(f"phase.sp does not repeat the top's line: {missing[0]}")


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
    return "vref ref_plan 0 pwl(" + " ".join(f"{time * 1e9:.5f}n {value:g}" for time, value in points) + ")"


def flag_source(vdd, first_fb, count):
    """Expression of the flag cycles' reference: in each of count cycles from first_fb, one period
    apart, a pulse like reference()'s that rises the offset held at flag_offset (ns) ahead of fb."""
    if count < 1:
        raise FitError("no flag cycles")
    since = f"(time-{first_fb - FLAG_LEAD:.6e})"
    rise = (f"({since}-floor({since}/{PERIOD:.6e})*{PERIOD:.6e}-{FLAG_LEAD:.6e}"
            f"+v(flag_offset)*1e-9+{EDGE / 2:.6e})")
    inside = f"u({since})*u({count * PERIOD:.6e}-{since})"
    return (f"{vdd:g}*min(max({rise}/{EDGE:.6e},0),1)*min(max(({PERIOD / 2 + EDGE:.6e}-{rise})/{EDGE:.6e},0),1)"
            f"*{inside}")


def flag_control(vdd, first_fb, steps=FLAG_STEPS, bounds=FLAG_RANGE):
    """Control lines that run the deck through 2 * steps flag cycles from first_fb, late and early
    in turn, each side bisecting bounds (s) on its own flag.

    Each test's offset is the middle of its side's bounds, and the flag it leaves halves them. The
    first late test's offset is the deck's starting value, initial_offset below."""
    if steps < 1 or not 0 < bounds[0] < bounds[1] < FLAG_TURN - PERIOD / 2 - EDGE:
        raise FitError(f"no bisection over {bounds} s in {steps} steps")
    sides = [("late", 1), ("early", -1)]
    lines = []
    for side, _ in sides:
        lines += [f"let low_{side} = {bounds[0] * 1e9:.6g}", f"let high_{side} = {bounds[1] * 1e9:.6g}"]
    count = 2 * steps
    for index in range(count - 1):
        fb = first_fb + index * PERIOD
        (side, _), (other, sign) = sides[index % 2], sides[1 - index % 2]
        lines += [f"stop when time > {fb + FLAG_TURN:.6e}", "run" if index == 0 else "resume", "delete all",
                  f"meas tran flag{index} find v({side}) at={fb + FLAG_READ:.6e}",
                  f"let tested = (low_{side} + high_{side}) / 2",
                  f"if flag{index} > {vdd / 2:.4g}", f"let high_{side} = tested", "else", f"let low_{side} = tested",
                  "end", f"let offset = {sign} * (low_{other} + high_{other}) / 2", "alter vflag dc = $&offset"]
    lines.append("resume")
    return lines


def initial_offset(bounds=FLAG_RANGE):
    """The first late test's offset (s)."""
    return (bounds[0] + bounds[1]) / 2


def phase_deck(vdd, rises, stop, vctrl, filtered, step=None, flags=None, clip=False):
    """The phase deck with its reference, its stop time and the pump's output held at vctrl or
    driving the filter from vctrl. step replaces the largest time step, and flags, a pair of the
    first flag cycle's fb edge and the bisection steps, adds the flag cycles. clip raises the
    pump's clip input."""
    deck = (DECKS / "phase.sp").read_text()
    check_deck(deck)
    if filtered:
        output = "xlf vctrl vss lf\n* varactor source and drain, 0.15 pF as cp_lock_tb takes it\ncvar vctrl vss 150f"
        start = f"v(vctrl)={vctrl:.6f} v(xlf.mid)={vctrl:.6f}"
    else:
        output = f"vhold vctrl 0 {vctrl:.6f}"
        start = ""
    stop_text = f"{stop * 1e9:.3f}n"
    replacements = [(r"^vref ref_plan 0 .*$", lambda _: reference(vdd, rises)),
                    (r"^\*OUTPUT\*$", lambda _: output), (r"\*START\*", lambda _: start),
                    (r"(\.param [^\n]*\bstop=)\S+", lambda match: match.group(1) + stop_text),
                    (r"^vclip clip 0 0$", lambda _: f"vclip clip 0 {vdd:g}" if clip else "vclip clip 0 0")]
    if step is not None:
        replacements.append((r"(\.param [^\n]*\btmax=)\S+", lambda match: match.group(1) + f"{step * 1e12:g}p"))
    if flags is not None:
        first_fb, steps = flags
        source = flag_source(vdd, first_fb, 2 * steps)
        control = "\n".join(flag_control(vdd, first_fb, steps))
        replacements += [(r"^bref ref_source 0 v = v\(ref_plan\)$",
                          lambda _: f"bref ref_source 0 v = v(ref_plan) + {source}"),
                         (r"^vflag flag_offset 0 0$", lambda _: f"vflag flag_offset 0 {initial_offset() * 1e9:.6g}"),
                         (r"^run$", lambda _: control)]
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


def rising_charges(offsets, charges):
    """Offsets and charges in the order of the offsets, checked to be finite and to rise together."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.size != charges.size or not np.all(np.isfinite(offsets) & np.isfinite(charges)):
        raise FitError("offsets and charges must be finite and of equal length, two or more")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise FitError("net charge must rise with the offset")
    return offsets, charges


def zero_offset(offsets, charges):
    """Offset (fb less ref) at which the net charge per cycle crosses zero, interpolated between the
    two measured offsets that bracket it."""
    offsets, charges = rising_charges(offsets, charges)
    if not charges[0] <= 0 <= charges[-1]:
        raise FitError(f"net charge {charges[0]:.3g} to {charges[-1]:.3g} C never crosses zero")
    return float(np.interp(0.0, charges, offsets))


def zero_beyond(offsets, charges):
    """Offset at which the net charge would cross zero beyond the measured offsets, along the line
    through the two measured offsets at the end nearer the crossing."""
    offsets, charges = rising_charges(offsets, charges)
    if charges[0] <= 0 <= charges[-1]:
        raise FitError("the net charge crosses zero inside the measured offsets")
    pair = slice(-2, None) if charges[-1] < 0 else slice(0, 2)
    (first, second), (low, high) = offsets[pair], charges[pair]
    return float(first - low * (second - first) / (high - low))


def lock_pattern(long_pulses=True):
    """Offsets of the gains run about the offset of zero net charge: a locked cycle before each
    measured one, then, with long_pulses, the two long pulses."""
    offsets = []
    for offset in MEASURED + ([LONG, -LONG] if long_pulses else []):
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

    Each gain is the whole cycle's charge that the nudge or step adds per second of offset over
    the side's DC current, against the mean of the locked cycles: up from fb late, dn from fb
    early. small_gain is the slope from the early nudge to the late one over the mean DC current,
    which is what the loop sees about lock. The offset of zero net charge is interpolated between
    the locked cycles and the nudges either side, or the steps when the nudges do not reach it.
    When not even the steps reach it, it is extrapolated past them and charge_offset_found is 0."""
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

    def moved(nominal):
        index = MEASURED.index(nominal)
        distance = offsets[index] - offset
        if np.sign(distance) != np.sign(nominal) or abs(distance) < abs(nominal) / 2:
            raise FitError(f"the {nominal * 1e12:+.0f} ps cycle sits {distance * 1e12:+.1f} ps from lock")
        return index, distance

    def gain(nominal, current):
        index, distance = moved(nominal)
        value = float((charges[index] - charge) / distance / current)
        if value <= 0:
            raise FitError(f"the {nominal * 1e12:+.0f} ps cycle moves the net charge the wrong way")
        return value

    found = {"small_gain_up": gain(NUDGE, i_up), "small_gain_dn": gain(-NUDGE, i_dn),
             "step_gain_up": gain(STEP, i_up), "step_gain_dn": gain(-STEP, i_dn)}
    (late, _), (early, _) = moved(NUDGE), moved(-NUDGE)
    found["small_gain"] = float((charges[late] - charges[early]) / (offsets[late] - offsets[early])
                                / ((i_up + i_dn) / 2))
    ratios = [found["small_gain_up"] / found["step_gain_up"], found["small_gain_dn"] / found["step_gain_dn"]]
    found["gain_match"] = max(ratios, key=lambda ratio: abs(ratio - 1))
    nudged = [MEASURED.index(-NUDGE), MEASURED.index(NUDGE)]
    stepped = [MEASURED.index(-STEP), MEASURED.index(STEP)]
    points = [nudged[0], nudged[1]]
    if not min(charges[points[0]], charge) <= 0 <= max(charges[points[1]], charge):
        points = [stepped[0], nudged[0], nudged[1], stepped[1]]
    at = ([offsets[index] for index in points] + [offset], [charges[index] for index in points] + [charge])
    if min(at[1]) <= 0 <= max(at[1]):
        found["charge_offset_s"], found["charge_offset_found"] = zero_offset(*at), 1.0
    else:
        found["charge_offset_s"], found["charge_offset_found"] = zero_beyond(*at), 0.0
    found["locked_offset_s"], found["locked_charge_c"] = offset, charge
    for name in ("up_width", "dn_width", "reset_width"):
        widths = [cycle.get(name, np.nan) for cycle, nominal in zip(measured, MEASURED) if nominal == 0]
        found[f"locked_{name}_s"] = float(np.mean(widths))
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

    def transient(self, name, rises, stop, vctrl, filtered=False, step=None, flags=None, control=None, clip=False):
        deck = phase_deck(self.vdd, rises, stop, vctrl, filtered, step, flags, clip)
        if control is not None:
            deck, count = re.subn(r"^run$", "\n".join(control), deck, flags=re.M)
            if count != 1:
                raise FitError("phase.sp has no single run line")
        folder, _ = self.spice(name, deck)
        return read_wrdata(folder / "waves.txt", PROBES)

    def first_fb(self, vctrl):
        """fb's first rising edge after 3 ns, with no reference pulse."""
        waves = self.transient("start", [], 8e-9, vctrl, step=GAIN_STEP, control=stop_at_edge(3e-9, self.vdd, "v(fb)"))
        edges = rising_edges(waves["time"], waves["v(fb)"], self.vdd / 2)
        edges = edges[edges > 3e-9]
        if edges.size == 0:
            raise WaveformError("fb has no rising edge after 3 ns")
        return float(edges[0])

    def dc(self, vctrl):
        deck = re.sub(r"(\.param vhold=)\S+", rf"\g<1>{vctrl:.6f}", (DECKS / "dc.sp").read_text())
        _, log = self.spice("dc", deck)
        return dc_currents(log)

    def window(self, voltages):
        """Up and dn currents (A) with the output held at each voltage, from two DC sweeps."""
        voltages = np.asarray(voltages, float)
        steps = np.diff(voltages)
        if voltages.size < 3 or np.any(steps <= 0) or np.ptp(steps) > 1e-9:
            raise FitError("the window sweep needs three or more evenly spaced rising voltages")
        deck = (DECKS / "dc.sp").read_text()
        sweep = f"dc vhold {voltages[0]:.6f} {voltages[-1] + steps[0] / 4:.6f} {steps[0]:.6f}"
        control = "\n".join(["set wr_singlescale", sweep, "wrdata up.txt i(vmeas)", "alter vup dc = 0",
                              f"alter vdn dc = {self.vdd:g}", sweep, "wrdata dn.txt i(vmeas)", "quit"])
        deck, count = re.subn(r"^\.control\n.*?^\.endc$", f".control\n{control}\n.endc", deck, flags=re.M | re.S)
        if count != 1:
            raise FitError("dc.sp has no single control section")
        folder, _ = self.spice("window", deck)
        currents = {}
        for name, sign in (("up", 1), ("dn", -1)):
            table = sweep_table(folder / f"{name}.txt")
            if table.shape[0] != voltages.size or np.max(np.abs(table[:, 0] - voltages)) > 1e-6:
                raise FitError(f"the {name} sweep holds {table.shape[0]} points, not the {voltages.size} asked for")
            currents[name] = sign * table[:, 1]
        return currents["up"], currents["dn"]

    def cycles(self, name, fb_first, offsets, vctrl, filtered=False, warm_up=WARM_UP, step=None, flag_steps=0,
               clip=False):
        """One transient with the reference placed offset ahead of fb in each cycle after the warm-up
        (offset is fb less ref, so a positive one lengthens up), then flag_steps bisection steps of
        each lock detector flag. Returns the waves, fb's nominal edge of each cycle after the
        warm-up and of each flag cycle."""
        offsets = [offsets[0]] * warm_up + list(offsets)
        fb_times = [fb_first + PERIOD * index for index in range(len(offsets))]
        # the source crosses half way EDGE/2 after it starts
        rises = [fb - offset - EDGE / 2 for fb, offset in zip(fb_times, offsets)]
        flag_times = [fb_times[-1] + PERIOD * (index + 1) for index in range(2 * flag_steps)]
        if flag_times:
            stop = flag_times[-1] + FLAG_READ + 0.2e-9
            flags = (flag_times[0], flag_steps)
        else:
            stop, flags = fb_times[-1] + PERIOD / 2 + 0.1e-9, None
        waves = self.transient(name, rises, stop, vctrl, filtered, step, flags, clip=clip)
        return waves, np.array(fb_times[warm_up:]), np.array(flag_times)


def sweep_table(path):
    """The two columns of a DC sweep's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no sweep table {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds {table.shape} values")
    return table


def measure_cycles(waves, fb_times, vdd):
    """Offset, net charge, pulse widths and PFD reset pulse of each cycle, the cycle running from
    half a period before its fb edge to half a period after."""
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
                      "dn_width": pulse_width(time, waves["v(dn)"], half, start, start + 1.0e-9),
                      "reset_width": pulse_width(time, waves["v(xpfd.rst)"], half, start, start + 1.5e-9)})
    return found


@dataclass
class LockRun:
    """The gains run: its waves, fb's nominal edge of each warm-up, pattern and flag cycle, the
    pattern's offsets about the aim of its locked cycles (aim_s) and the pump's DC currents."""
    waves: dict
    vdd: float
    warm_up: np.ndarray
    pattern: np.ndarray
    flags: np.ndarray
    offsets: list
    aim_s: float
    i_up: float
    i_dn: float


def lock_run(runner, vctrl, fb_first, aim, i_up, i_dn, long_pulses=True, flag_steps=0, name="lock_gains",
             clip=False):
    """The gains run with its locked cycles aimed at aim (fb less ref), the pump held at vctrl."""
    pattern = lock_pattern(long_pulses)
    waves, fb_times, flag_times = runner.cycles(name, fb_first, [aim + offset for offset in pattern], vctrl,
                                                warm_up=LOCK_WARM_UP, step=GAIN_STEP, flag_steps=flag_steps,
                                                clip=clip)
    warm_up = fb_first + PERIOD * np.arange(LOCK_WARM_UP)
    return LockRun(waves, runner.vdd, warm_up, fb_times, flag_times, pattern, aim, i_up, i_dn)


def run_figures(run):
    """Gains about lock, the offset of zero net charge, the locked widths and, when the run has its
    long pulses, each side's turn-on."""
    measured = measure_cycles(run.waves, run.pattern[:2 * len(MEASURED)], run.vdd)
    figures = lock_gains(parity_cycles(measured), run.i_up, run.i_dn)
    if LONG not in run.offsets:
        return figures

    # turn-on from the long pulses, each against its own DC current
    time, current, half = run.waves["time"], run.waves["i(vmeas)"], run.vdd / 2
    long_up, long_dn = run.pattern[run.offsets.index(LONG)], run.pattern[run.offsets.index(-LONG)]
    for side, pin, other, sign, dc, start in (("up", "v(up)", "v(dn)", 1, run.i_up, long_up - LONG - 0.2e-9),
                                              ("dn", "v(dn)", "v(up)", -1, run.i_dn, long_dn - 0.2e-9)):
        found = turn_on(time, sign * current, run.waves[pin], run.waves[other], half, dc, start)
        figures[f"turn_on_{side}_s"] = found["turn_on_s"]
        figures[f"turn_on_{side}_peak"] = found["peak"]
        figures[f"pulsed_level_{side}"] = found["level"]
    return figures


def clip_time(time, current, pin, other, threshold, dc, start):
    """A lone pulse's clip from a long pulse that the other side's pin ends by rising: the time from
    the pin rising through threshold after start to the side's current falling through half its
    DC value, and the pulse's charge up to the other pin's rise over dc, the lone time of a
    full-current pulse with that charge. current is the side's own current, positive as it flows.
    The clip time is nan when the current never falls while the pulse is alone."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or not (time.size == current.size == np.size(pin) == np.size(other)) or not np.all(np.isfinite(current)):
        raise WaveformError("the clip waveforms are missing, of unequal length or not finite")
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
    inside = (time > rise) & (time < end)
    grid = np.concatenate([[rise], time[inside], [end]])
    value = np.interp(grid, time, current)
    charge = float(np.trapezoid(value, grid))
    if charge <= 0:
        raise WaveformError("the side carries no charge in its lone pulse")
    on = np.nonzero(value > dc / 2)[0]
    found = {"charge_s": charge / dc, "clip_s": np.nan}
    if on.size == 0:
        raise WaveformError("the side never reaches half its DC current in its lone pulse")
    last = on[-1]
    if last + 1 < grid.size:
        fraction = (value[last] - dc / 2) / (value[last] - value[last + 1])
        found["clip_s"] = float(grid[last] + fraction * (grid[last + 1] - grid[last]) - rise)
    return found


def clip_figures(run):
    """With clip high: the gains about lock, the offset of zero net charge and the locked charge,
    and each side's clip from its long lone pulse."""
    if LONG not in run.offsets or -LONG not in run.offsets:
        raise FitError("the clip run has no long pulses")
    measured = measure_cycles(run.waves, run.pattern[:2 * len(MEASURED)], run.vdd)
    figures = lock_gains(parity_cycles(measured), run.i_up, run.i_dn)
    time, current, half = run.waves["time"], run.waves["i(vmeas)"], run.vdd / 2
    long_up, long_dn = run.pattern[run.offsets.index(LONG)], run.pattern[run.offsets.index(-LONG)]
    for side, pin, other, sign, dc, start in (("up", "v(up)", "v(dn)", 1, run.i_up, long_up - LONG - 0.2e-9),
                                              ("dn", "v(dn)", "v(up)", -1, run.i_dn, long_dn - 0.2e-9)):
        found = clip_time(time, sign * current, run.waves[pin], run.waves[other], half, dc, start)
        figures[f"clip_{side}_s"] = found["clip_s"]
        figures[f"clip_charge_{side}_s"] = found["charge_s"]
    return figures


def clip_measurement(runner, vctrl, lock, run):
    """clip_figures of the gains run repeated with clip high, as in LOCKED, aimed where run was.
    lock is lock_measurement's figures from run."""
    clip = clip_figures(lock_run(runner, vctrl, lock["fb_first_s"], run.aim_s, lock["i_up_a"], lock["i_dn_a"],
                                 name="lock_clip", clip=True))
    if not (np.isfinite(clip["clip_up_s"]) and np.isfinite(clip["clip_dn_s"])):
        raise WaveformError("with clip high a lone pulse kept the pump on until the other pin rose")
    return clip


def lock_measurement(corner, folder, vctrl=0.60, runner=None, aim=0.0, long_pulses=True, flag_steps=0):
    """Each side's small-signal and pulsed gain, their match, the offset of zero net charge, the
    locked widths and, with long_pulses, each side's turn-on, the pump held at vctrl, from one run
    aimed at aim. When the offset of zero net charge lies more than RECENTRE from the locked
    cycles, or beyond the measured offsets, the run is repeated about it. Returns the figures and
    the run they came from."""
    runner = runner or Runner(corner, folder)
    i_up, i_dn = runner.dc(vctrl)
    fb_first = runner.first_fb(vctrl)
    for attempt in range(RUNS):
        run = lock_run(runner, vctrl, fb_first, aim, i_up, i_dn, long_pulses, flag_steps,
                       name="lock_gains" if attempt == 0 else f"lock_gains_{attempt + 1}")
        figures = run_figures(run)
        away = figures["charge_offset_s"] - figures["locked_offset_s"]
        if figures["charge_offset_found"] and abs(away) <= RECENTRE:
            break
        aim += away
    else:
        raise FitError(f"the locked cycles sit {away * 1e12:.1f} ps from zero net charge after {RUNS} runs")
    figures.update(icp_a=(i_up + i_dn) / 2, i_up_a=i_up, i_dn_a=i_dn, fb_first_s=fb_first, runs=attempt + 1,
                   cpu_s=runner.cpu)
    return figures, run


def lock_figures(corner, folder, vctrl=0.60, runner=None, aim=0.0):
    """lock_measurement's figures, with the long pulses and without the flags."""
    return lock_measurement(corner, folder, vctrl, runner, aim)[0]
