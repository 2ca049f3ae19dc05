"""Loop delay along the feedback path, the PFD's timing in lock, and the filter as vctrl sees it."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import pump_fit  # noqa: E402
from benches import spice  # noqa: E402
from benches.spice import corners, run, stop_at_edge, with_parameters  # noqa: E402
from benches.measure import WaveformError, read_wrdata, rising_edges  # noqa: E402

DECKS = ROOT / "benches" / "model"
CHAIN_DECK = DECKS / "fbpath_tb.sp"
FILTER_DECK = DECKS / "vctrl_ac.sp"
CLOCKS = ROOT / "blocks" / "top" / "clocks.sp"
TOP = ROOT / "blocks" / "top" / "suclor.sp"
CELLS = ["vco", "bias", "div4g", "div2g", "ckdummy", "ls", "lsdummy", "tspc", "clkrx", "pfd", "lockdet", "cp", "lf", "outmux"]

F_OSC = 8.0e9
F_REF = 250e6

# feedback chain run
# Every stage runs from about 1 ns. The run stops at fb_rx's first rising edge after SETTLE, or
# at CHAIN_STOP, which holds one such edge whatever fb's phase.
SETTLE = 2.0e-9
CHAIN_STOP = SETTLE + 1 / F_REF + 1.0e-9
CHAIN_PROBES = ["v(osc_p)", "v(osc_n)", "v(i4_p)", "v(i4_n)", "v(i2_p)", "v(i2_n)", "v(clk_2g)", "v(fb)",
                "v(fb_rx)"]
REGULAR = 0.02
MUX_GROUP = "* output multiplexer"

# PFD in lock
# The pump's delay is the centroid of the charge that the gains run's nudges add, over 1.5 ns from
# fb_rx as the loop bench takes it. Each flag's threshold must be known within FLAG_GAP.
CENTROID_SPAN = 1.5e-9
FLAG_GAP = 8e-12

# filter fit
# The lumped filter holds to a few percent up to the third pole and a little beyond. Above about
# 30 MHz rsil's own distributed capacitance bends the impedance away, and at slow, with vctrl at
# 0.45 V, the fitted C2 moves from 1.16 to 1.06 pF between fits that stop at 10 and at 100 MHz
# (vctrl_ac.sp, schematic). The fit stops at 30 MHz, five times the unity-gain frequency.
HOLD_OHM = 100e3
FIT_TOP_HZ = 30e6
FIT_TOLERANCE = 0.10


class DelayError(ValueError):
    pass


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def cell_netlist(folder, cells=CELLS):
    return spice.cell_netlist(folder, cells)


# decks against the top

def instance_lines(path, start=None):
    """Instance lines of a parent, all of them or those of the group under the comment start."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    if start is not None:
        if start not in lines:
            raise DelayError(f"no '{start}' in {Path(path).name}")
        group = []
        for line in lines[lines.index(start) + 1:]:
            if not line:
                break
            group.append(line)
        lines = group
    return [line for line in lines if line.lower().startswith("x")]


def check_chain_deck(deck):
    """The chain deck must repeat the top's clock chain, less the oscillator, and its phase
    detection, pump and filter."""
    expected = [line for line in instance_lines(CLOCKS) if not line.startswith("xosc ")]
    expected += instance_lines(TOP, "* phase detection") + instance_lines(TOP, "* pump and filter")
    present = {line.strip() for line in deck.splitlines()}
    missing = [line for line in expected if line not in present]
    if missing:
        raise DelayError(f"{CHAIN_DECK.name} does not repeat the top's line: {missing[0]}")


# edges

def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def crossings(time, value, threshold=0.0):
    return np.sort(np.concatenate([rising_edges(time, value, threshold), falling_edges(time, value, threshold)]))


def latest_before(edges, moment, name):
    earlier = np.asarray(edges)[np.asarray(edges) < moment]
    if earlier.size == 0:
        raise WaveformError(f"no {name} edge before {moment * 1e9:.3f} ns")
    return float(earlier[-1])


def check_regular(edges, period, start, stop, name):
    """Edges in [start, stop] must come at period within REGULAR, so the stage runs at its rate."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise WaveformError(f"{name} has {inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    spacing = np.diff(inside)
    if np.max(np.abs(spacing - period)) > REGULAR * period:
        raise WaveformError(f"{name} edges come {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps apart, "
                            f"not {period * 1e12:.1f} ps")


# feedback chain

def chain_delays(waves, vdd, settle=SETTLE, f_osc=F_OSC):
    """Delay of each stage behind fb_rx's first rising edge after settle, traced back edge by edge.

    Each stage's edge is paired with the latest edge before it that can switch it: either edge of
    the oscillator for div4g and of i4 for div2g, a rising i2 for the shifter (its output inverts),
    a falling clk_2g for the TSPC chain and a rising fb for the receiver.
    """
    time = waves["time"]
    half = vdd / 2
    osc = crossings(time, waves["v(osc_p)"] - waves["v(osc_n)"])
    i4 = crossings(time, waves["v(i4_p)"] - waves["v(i4_n)"])
    i2 = rising_edges(time, waves["v(i2_p)"] - waves["v(i2_n)"], 0.0)
    clk_2g = falling_edges(time, waves["v(clk_2g)"], half)
    fb = rising_edges(time, waves["v(fb)"], half)
    fb_rx = rising_edges(time, waves["v(fb_rx)"], half)

    after = fb_rx[fb_rx > settle]
    if after.size == 0:
        raise WaveformError(f"fb_rx has no rising edge after {settle * 1e9:.2f} ns")
    edges = {"fb_rx": float(after[0])}
    edges["fb"] = latest_before(fb, edges["fb_rx"], "fb")
    edges["clk_2g"] = latest_before(clk_2g, edges["fb"], "falling clk_2g")
    edges["i2"] = latest_before(i2, edges["clk_2g"], "rising i2")
    edges["i4"] = latest_before(i4, edges["i2"], "i4")
    edges["osc"] = latest_before(osc, edges["i4"], "oscillator")

    # every stage at its own rate over the 1.5 ns before the edge
    window = (edges["fb"] - 1.5e-9, edges["fb"])
    for name, found, period in (("oscillator", osc, 0.5 / f_osc), ("i4", i4, 1 / f_osc), ("i2", i2, 4 / f_osc),
                                ("clk_2g", clk_2g, 4 / f_osc)):
        check_regular(found, period, *window, name)

    stages = {"div4g": edges["i4"] - edges["osc"], "div2g": edges["i2"] - edges["i4"],
              "ls": edges["clk_2g"] - edges["i2"], "tspc": edges["fb"] - edges["clk_2g"],
              "clkrx": edges["fb_rx"] - edges["fb"]}
    return stages, edges["fb_rx"] - edges["osc"]


def without_group(deck, heading):
    """Deck text less the group of lines from the comment heading to the next blank line."""
    lines = deck.splitlines()
    first = [index for index, line in enumerate(lines) if line.startswith(heading)]
    if len(first) != 1:
        raise DelayError(f"no single group '{heading}' in the deck")
    last = first[0]
    while last < len(lines) and lines[last].strip():
        last += 1
    return "\n".join(lines[:first[0]] + lines[last:]) + "\n"


def start_deck(deck):
    """The chain deck without the output multiplexer, stopped at once, writing every node."""
    start = with_parameters(without_group(deck, MUX_GROUP), {"stop": "10p"})
    start, count = re.subn(r"^wrdata waves\.txt .*$", "wrdata start.txt all", start, flags=re.M)
    if count != 1:
        raise DelayError(f"no single wrdata line in {CHAIN_DECK.name}")
    return start


def held_nodes(path, deck):
    """.nodeset lines for every node of the start run at time 0, less those that sources drive and
    the devices' inner nodes."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no start point {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise WaveformError(f"{path} holds no time point")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values) or names[0] != "time":
        raise WaveformError(f"{path} does not start with a time column and one value per name")
    driven = {line.split()[1].lower() for line in deck.splitlines() if re.match(r"v\S*\s", line, flags=re.I)}
    held = []
    for name, value in zip(names[1:], values[1:]):
        inner = "#" in name or "branch" in name or re.search(r"\.(1|t|dt|s1)$", name)
        if inner or name.lower() in driven or name == "time":
            continue
        held.append(f".nodeset v({name})={float(value):.6g}")
    if len(held) < 50:
        raise WaveformError(f"the start point holds {len(held)} nodes")
    return held


def stopped_at_edge(deck, vdd):
    """The deck stopped at fb_rx's first rising edge after SETTLE."""
    deck, count = re.subn(r"^run$", "\n".join(stop_at_edge(SETTLE, vdd, "v(fb_rx)")), deck, flags=re.M)
    if count != 1:
        raise DelayError(f"no single run line in {CHAIN_DECK.name}")
    return deck


def feedback_chain(corner, folder, netlist):
    """Stage delays and the delay from the oscillator's outputs to fb_rx (s), with the CPU seconds."""
    deck = CHAIN_DECK.read_text()
    check_chain_deck(deck)
    folder = Path(folder) / "chain"
    before = cpu_seconds()

    # operating point without the multiplexer, then the whole deck started from there
    run(start_deck(deck), folder / "start", corner, minutes=5, netlist=netlist)
    held = held_nodes(folder / "start" / "start.txt", deck)
    deck, count = re.subn(r"^(\.ic v\(up\)=0 .*)$", "\n".join(["\\1", *held]), deck, flags=re.M)
    if count != 1:
        raise DelayError(f"no single .ic line in {CHAIN_DECK.name}")
    deck = with_parameters(deck, {"stop": f"{CHAIN_STOP * 1e9:.3f}n"})
    deck = stopped_at_edge(deck, corners()[corner]["vdd"])
    run(deck, folder, corner, minutes=10, netlist=netlist)
    cpu = cpu_seconds() - before

    waves = read_wrdata(folder / "waves.txt", CHAIN_PROBES)
    stages, total = chain_delays(waves, corners()[corner]["vdd"])
    return stages, total, cpu


# PFD, pump and lock detector

def charge_centroid(time, current, late_edge, early_edge, span=CENTROID_SPAN):
    """Delay from fb_rx's rising edge to the centroid of the charge that a small phase error adds.

    late_edge and early_edge are fb_rx's edges in a cycle with fb a little late and in one with fb
    a little early. The difference of the two pump currents, each timed from its own edge, is the
    charge that the error moves, and its centroid is when the filter gets it.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    after = np.linspace(-0.2e-9, span, 4001)
    for edge in (late_edge, early_edge):
        if edge + after[0] < time[0] or edge + after[-1] > time[-1]:
            raise WaveformError("the pump current does not cover both cycles")
    difference = np.interp(late_edge + after, time, current) - np.interp(early_edge + after, time, current)
    charge = np.trapezoid(difference, after)
    if not abs(charge) > 0.2 * np.trapezoid(abs(difference), after):
        raise WaveformError("the two cycles' currents differ by a shift more than by a charge")
    return float(np.trapezoid(after * difference, after) / charge), float(charge)


def ref4_lead(time, ref4, clk_fb, start, stop, half):
    """Least time from a ref4 change in [start, stop] to clk_fb's next falling edge."""
    changes = crossings(time, ref4, half)
    changes = changes[(changes > start) & (changes < stop)]
    samples = falling_edges(time, clk_fb, half)
    if changes.size == 0:
        raise WaveformError("ref4 did not change in the locked cycles")
    leads = []
    for change in changes:
        later = samples[samples > change]
        if later.size == 0:
            raise WaveformError("clk_fb does not fall after ref4's last change")
        leads.append(later[0] - change)
    return float(min(leads))


def flag_threshold(offsets, flagged, name, widest=None):
    """Midpoint between the largest error that leaves a flag clear and the smallest that sets it,
    no more than widest apart when given.

    offsets are the cycles' phase errors on the flag's side, as positive numbers, in any order."""
    offsets, flagged = np.asarray(offsets, float), np.asarray(flagged, bool)
    order = np.argsort(offsets)
    offsets, flagged = offsets[order], flagged[order]
    if offsets.size < 2 or not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise WaveformError(f"the {name} scan needs two or more distinct errors")
    if not flagged.any():
        raise WaveformError(f"{name} never set up to {offsets[-1] * 1e12:.0f} ps")
    first = int(np.argmax(flagged))
    if first == 0:
        raise WaveformError(f"{name} set already at {offsets[0] * 1e12:.0f} ps, the smallest error tried")
    if not flagged[first:].all():
        raise WaveformError(f"{name} clears again above {offsets[first] * 1e12:.0f} ps")
    gap = offsets[first] - offsets[first - 1]
    if widest is not None and gap > widest:
        raise WaveformError(f"the {name} threshold lies somewhere in {gap * 1e12:.1f} ps")
    return float(offsets[first - 1] + offsets[first]) / 2


def cycle_offsets(waves, fb_times, vdd):
    """fb's edge less ref's in the cycle of each of fb's nominal edges."""
    time, half = waves["time"], vdd / 2
    ref_edges = rising_edges(time, waves["v(ref)"], half)
    fb_edges = rising_edges(time, waves["v(fb)"], half)
    offsets = []
    for nominal in fb_times:
        ref = ref_edges[np.abs(ref_edges - nominal) < 0.6e-9]
        fb = fb_edges[np.abs(fb_edges - nominal) < 0.2e-9]
        if ref.size != 1 or fb.size != 1:
            raise WaveformError(f"the cycle at {nominal * 1e9:.2f} ns has {ref.size} ref and {fb.size} fb edges")
        offsets.append(float(fb[0] - ref[0]))
    return offsets


def flag_cycles(waves, fb_times, vdd, read=pump_fit.FLAG_READ):
    """Offset (fb less ref) of each cycle and whether late and early are set, read `read` after
    fb's nominal edge, when the gains run's control section reads them.

    Near its threshold a flag can still sit near half way at that time (0.64 V of 1.26 V at fast,
    gains run, schematic), so the two must read at the same moment or the bisection and this
    reading part ways."""
    time, half = waves["time"], vdd / 2
    found = []
    for nominal, offset in zip(fb_times, cycle_offsets(waves, fb_times, vdd)):
        at = nominal + read
        if at > time[-1]:
            raise WaveformError(f"the run ends before the flags of the cycle at {nominal * 1e9:.2f} ns are read")
        found.append({"offset": offset, **{f"{flag}_set": bool(np.interp(at, time, waves[f"v({flag})"]) > half)
                                           for flag in ("late", "early")}})
    return found


def flag_thresholds(cycles, widest=FLAG_GAP):
    """Each flag's threshold from the cycles on its side: late from fb late, early from fb early."""
    late = [cycle for cycle in cycles if cycle["offset"] > 0]
    early = [cycle for cycle in cycles if cycle["offset"] < 0]
    return (flag_threshold([cycle["offset"] for cycle in late], [cycle["late_set"] for cycle in late], "late", widest),
            flag_threshold([-cycle["offset"] for cycle in early], [cycle["early_set"] for cycle in early], "early",
                           widest))


def phase_detection(run):
    """When the pump's charge follows fb_rx in lock, ref4's lead on clk_fb's falling edge, and the
    smallest phase error that sets each lock detector flag, from the gains run (pump_fit.LockRun)
    with its flag cycles."""
    waves, half = run.waves, run.vdd / 2
    time = waves["time"]
    measured = pump_fit.MEASURED
    nudged = [run.pattern[2 * measured.index(offset) + 1] for offset in (pump_fit.NUDGE, -pump_fit.NUDGE)]
    if len(run.flags) == 0:
        raise DelayError("the gains run has no flag cycles")

    # ref4 over the warm-up and the locked cycles before the first nudge
    ref = rising_edges(time, waves["v(ref)"], half)
    first_nudge = ref[np.abs(ref - nudged[0]) < 0.6e-9]
    if first_nudge.size != 1:
        raise WaveformError("no single reference edge in the late nudge's cycle")
    lead = ref4_lead(time, waves["v(ref4_d)"], waves["v(clk_fb_d)"], run.warm_up[0] - 1e-9, first_nudge[0], half)

    # pump timing from the two nudged cycles
    fb_rx = rising_edges(time, waves["v(fb_rx)"], half)
    edges = []
    for fb in nudged:
        after = fb_rx[(fb_rx > fb) & (fb_rx < fb + 0.5e-9)]
        if after.size == 0:
            raise WaveformError(f"no fb_rx edge after fb at {fb * 1e9:.2f} ns")
        edges.append(float(after[0]))
    centroid, charge = charge_centroid(time, waves["i(vmeas)"], *edges)
    offsets = cycle_offsets(waves, nudged, run.vdd)

    # flags
    late, early = flag_thresholds(flag_cycles(waves, run.flags, run.vdd))
    return {"pump_delay_s": centroid, "nudge_charge_c": abs(charge), "nudge_s": offsets[0] - offsets[1],
            "ref4_lead_s": lead, "flag_late_s": late, "flag_early_s": early}


# filter

def admittance(frequency, g, c2, r, c1):
    s = 2j * np.pi * np.asarray(frequency, float)
    return g + s * c2 + 1 / (r + 1 / (s * c1))


def fit_filter(frequency, impedance, hold_ohm=HOLD_OHM, top_hz=FIT_TOP_HZ):
    """R, C1, C2 and a shunt conductance from vctrl's impedance below top_hz."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.size != impedance.size or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(impedance)):
        raise WaveformError("the impedance table holds a missing value")
    chosen = frequency <= top_hz
    if np.count_nonzero(chosen) < 8:
        raise WaveformError("too few impedance points for the filter fit")
    f, y = frequency[chosen], 1 / impedance[chosen] - 1 / hold_ohm

    # first guesses: C1 + C2 from the lowest point, C2 and R from the highest
    total = y[0].imag / (2 * np.pi * f[0])
    high = y[-1] / (2 * np.pi * f[-1])
    guess = np.array([1e-9, high.imag * 0.9, 1 / max(y[-1].real, 1e-9), total])
    if np.any(guess[1:] <= 0):
        raise WaveformError("vctrl's impedance does not look like a filter")
    scale = guess.copy()

    def misfit(x):
        error = (admittance(f, *(x * scale)) - y) / abs(y)
        return np.concatenate([error.real, error.imag])

    found = least_squares(misfit, np.ones(4), x_scale=np.ones(4))
    g, c2, r, c1 = found.x * scale
    worst = float(np.max(np.abs(misfit(found.x))))
    if not found.success or worst > FIT_TOLERANCE:
        raise WaveformError(f"the filter model misses vctrl's impedance by {worst * 100:.1f} %")
    if min(c2, r, c1) <= 0:
        raise WaveformError("the filter fit gave a non-positive element")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "g_s": float(g), "misfit": worst}


def read_impedance(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no impedance table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "vr(vctrl)", "vi(vctrl)"]:
        raise WaveformError(f"{path} does not start with frequency, vr(vctrl), vi(vctrl)")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 8:
        raise WaveformError(f"{path} holds {table.shape} values")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def filter_values(corner, folder, netlist, band, vctrl):
    """R, C1 and C2 with vctrl's own capacitance at vctrl (V), from an AC run of the pump, filter and
    oscillator."""
    deck = with_parameters(FILTER_DECK.read_text(), {"band": int(band), "vhold": f"{vctrl:.4f}"})
    folder = Path(folder) / "filter"
    before = cpu_seconds()
    run(deck, folder, corner, minutes=5, netlist=netlist)
    values = fit_filter(*read_impedance(folder / "impedance.txt"))
    values["cpu_s"] = cpu_seconds() - before
    return values


def loop_delay(corner, folder, netlist, run):
    """Delay from the oscillator's phase to the pump's charge along the fb path, with its parts, and
    the PFD's timing in lock from the gains run."""
    stages, chain, chain_cpu = feedback_chain(corner, folder, netlist)
    found = {f"{name}_s": value for name, value in stages.items()}
    found.update(phase_detection(run))
    found["chain_s"] = chain
    found["delay_s"] = chain + found["pump_delay_s"]
    found["cpu_s"] = chain_cpu
    return found
