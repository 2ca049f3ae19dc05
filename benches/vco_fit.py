"""Oscillator fits for the loop model and the vco bench: band frequencies, tuning curves, KVCO and lag."""

import os
import re
import resource
from pathlib import Path

import numpy as np

from benches.spice import SimulationError, corners, header, run
from benches.spice import cell_netlist as spice_cells
from benches.measure import WaveformError, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["vco", "bias"]
PARENTS = [ROOT / "blocks" / "top" / "coil.sp", ROOT / "blocks" / "top" / "osc.sp"]
BANDS = 16
PRESET = 0.60
TARGET = 8.0e9

# lock band's tuning curve: 50 mV steps over the pump's widest window, 0.1 V steps out to the rails
WINDOW = (0.30, 0.90)
WINDOW_STEP = 0.05
OUTER_STEP = 0.10

# time steps
# Trapezoidal phase error reads every band slightly low at 2.5 ps (50 steps a cycle), by the same
# share in every run, so differences between bands and points hold.
STEP = 2.5e-12
LAG_STEP = 1e-12

# plateau timing
# The first plateau holds the start-up, and reads within 0.06 MHz of a run held 12 ns
# (vco_run.py --check, tt, schematic). After each Vctrl step the slow 17 % of the varactor
# charge follows with 0.5 ns, so 1.5 ns leaves under 1 % of it.
START = 6e-9
RAMP = 0.1e-9
SETTLE = 1.5e-9
MEASURE = 2.5e-9
# The model and pump benches read the presets and the lock band's curve over shorter plateaus. The
# oscillator swings fully within 1 ns, and a band read over 1.9 to 3.5 ns came within 0.3 MHz of
# one read over 3.5 to 6 ns (preset runs, tt, slow and fast, schematic). The lock band's KVCO
# moved by 0.9 % at most (model bench, tt, slow and fast, schematic).
QUICK_START = 3.5e-9
QUICK_MEASURE = 1.6e-9

# lag run
# Fitted from 2 to 6 ns after the step, the lag read 0.7 to 3.8 % under a fit to 10 ns (model
# bench, tt, slow and fast, schematic), which moves the phase margin by hundredths of a degree, in
# 70 % of the CPU time.
LAG_MV = 20.0
LAG_AT = 6e-9
LAG_STOP = 12.5e-9
LAG_FIT = (2e-9, 6e-9)

OPERATING_POINT = ["", " gmin=1e-10", " gmin=1e-11", " rshunt=1e12", " gmin=1e-9"]

# supply runs
# Pushing is read between the ends of vcc's range. The tap runs hold the three varactor taps at
# their operating point and move one of them, so each run changes one thing.
VCC_RANGE = (2.375, 2.625)
TAPS = ("nvar_a", "nvar_b", "nvar_c")
TAP_STEP = 0.05
SUPPLY_STEP = 0.125
AC_POINTS = 10
AC_TOP = 1e8

# band settling
# Every bit changes between 0111 and 1000. A segment that ends before the frequency holds still
# fails the run, so a band that has not settled never reads as a short time.
SETTLE_CODES = (7, 8)
SETTLE_AT = 6e-9
SEGMENT = 160e-9
SETTLE_WINDOW = 5e-9
SETTLE_TOLERANCE = 1e6
BIT_EDGE = 50e-12

PROBES = ["v(out_p)", "v(out_n)", "v(xosc.tank_p)", "v(xosc.tank_n)"]


class FitError(ValueError):
    pass


# cells and header

def cell_netlist(folder):
    """As benches.spice.cell_netlist, and a given netlist must hold every cell."""
    path = spice_cells(folder, CELLS)
    text = path.read_text().lower()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, flags=re.M)]
    if missing:
        raise FitError(f"{path} has no subcircuit {missing[0]}")
    return path


def header_temperature(text):
    found = re.findall(r"^\.temp\s+(\S+)", text, flags=re.M)
    if len(found) != 1:
        raise FitError(f"the corner header has {len(found)} .temp lines, one expected")
    return float(found[0])


def corner_vdd(corner):
    """vdd as signoff sets it for this corner, or from the locked corners by hand."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner]["vdd"])


def corner_vcc(corner):
    """vcc as signoff sets it for this corner, or from the locked corners by hand."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_VCC"):
        return float(os.environ["SIGNOFF_VCC"])
    return float(corners()[corner]["params"]["vcc"])


def corner_header(corner, temp=None):
    """The corner's header, at its own temperature or at temp."""
    text = header(corner)
    header_temperature(text)
    if temp is None:
        return text
    return re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)


# decks

def schedule(voltages, start=START, measure=MEASURE):
    """PWL points and measuring windows for Vctrl held at each voltage in turn."""
    points = [(0.0, voltages[0])]
    windows = []
    time = start
    windows.append((start - measure, start))
    for voltage in voltages[1:]:
        points += [(time, points[-1][1]), (time + RAMP, voltage)]
        time += RAMP + SETTLE + measure
        windows.append((time - measure, time))
    return points, windows, time


def code_sources(code, changes=()):
    """Bank bit sources: code from the start, then each (time, code) of changes in turn, with
    BIT_EDGE edges."""
    codes = [code] + [each for _, each in changes]
    if not all(0 <= each < BANDS for each in codes):
        raise FitError(f"no band among {codes}")
    lines = []
    for index in range(4):
        level = [((each >> index) & 1) for each in codes]
        if not changes:
            lines.append(f"vb{index} b{index}s 0 {'{vdd}' if level[0] else '0'}")
            continue
        points = [f"0 {{vdd*{level[0]}}}"]
        for (time, _), before, after in zip(changes, level, level[1:]):
            points += [f"{time * 1e9:.4f}n {{vdd*{before}}}", f"{(time + BIT_EDGE) * 1e9:.4f}n {{vdd*{after}}}"]
        lines.append(f"vb{index} b{index}s 0 pwl({' '.join(points)})")
    return lines


def band_deck(code, voltages, probes=PROBES, max_step=STEP, stop=None, vctrl_source=None, start=START,
              measure=MEASURE, vcc=None, held=None, changes=()):
    """Deck of one band with Vctrl held at each voltage in turn. vcc (V) replaces the corner's
    supply, held maps inner nodes of the oscillator to forced voltages, and changes steps the code."""
    if not 0 <= code < BANDS:
        raise FitError(f"no band {code}")
    points, windows, end = schedule(voltages, start, measure)
    stop = stop or end
    pwl = " ".join(f"{time * 1e9:.4f}n {voltage:.4f}" for time, voltage in points)
    supply = "{vcc}" if vcc is None else f"{vcc:.4f}"
    lines = [
        f"* Suclor oscillator, band {code}, Vctrl held at {len(voltages)} levels",
        ".include header.spice",
        "*CELLS*",
        *(f'.include "{path}"' for path in PARENTS),
        "",
        "* supplies",
        f"vcc vcc 0 {supply}",
        "vdd vdd 0 {vdd}",
        f"vccl vccl 0 {supply}",
        "",
        "* die current reference and the bias block, its other outputs loaded by resistors",
        "vbandgap bandgap 0 1.2",
        "xrbandgap bandgap iref 0 rppd w=2u l=92.3u",
        "xbias iref vpre ib_vco ib_div4 ib_div2 ib_dummy ib_ls ib_mux ib_cp vcc vdd 0 bias",
        *(f"r{name} {name} 0 7.5k" for name in ("ib_div4", "ib_div2", "ib_dummy", "ib_ls", "ib_mux")),
        "rcp ib_cp 0 6k",
        ".nodeset v(iref)=0.6 v(vpre)=0.6 v(ib_vco)=1.45",
        "",
        "* control voltage",
        vctrl_source or f"vctl vctrl 0 pwl({pwl})",
        "",
        "* bank code through 1 kOhm, as from kit buffers",
        *code_sources(code, changes),
        *(f"rb{index} b{index}s b{index} 1k" for index in range(4)),
        "",
        "xosc out_p out_n vctrl b0 b1 b2 b3 ib_vco vcc 0 osc",
        *(f"vheld_{node} xosc.xvco.{node} 0 {voltage:.5f}" for node, voltage in (held or {}).items()),
        "",
        "* div4g clock input: 30 fF of line and input a side and an npn13G2 pair",
        "cl_p out_p 0 30f",
        "cl_n out_n 0 30f",
        "xql1 lc_p out_p lt 0 npn13G2 Nx=2",
        "xql2 lc_n out_n lt 0 npn13G2 Nx=2",
        "rl1 vccl lc_p 400",
        "rl2 vccl lc_n 400",
        "il lt 0 1m",
        "",
        "* start-up kick, 0.5 mA for 50 ps across the tank",
        "ikick xosc.tank_p xosc.tank_n pulse(0 0.5m 10p 10p 10p 50p 1)",
        "",
        ".options method=trap",
        f".save {' '.join(probes)}",
        f".tran {max_step * 1e12:g}p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


# measurements

def differential_edges(waves):
    return rising_edges(waves["time"], waves["v(out_p)"] - waves["v(out_n)"], 0.0)


def window_frequency(edges, start, stop, least=10):
    """Mean frequency from the rising crossings inside [start, stop]."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise WaveformError(f"{inside.size} cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                            f"{least} needed (has the oscillator stopped?)")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_amplitude(waves, start, stop):
    chosen = (waves["time"] >= start) & (waves["time"] <= stop)
    tank = waves["v(xosc.tank_p)"][chosen] - waves["v(xosc.tank_n)"][chosen]
    if tank.size < 2:
        raise WaveformError("no tank samples in the window")
    return float(np.ptp(tank)) / 4


class Runner:
    """ngspice runs of the oscillator at one corner and temperature, with their CPU time."""

    def __init__(self, corner, folder, temp=None):
        self.corner, self.folder, self.temp = corner, Path(folder), temp
        self.cells = cell_netlist(self.folder)
        self.cpu = 0.0

    def simulate(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.temp is not None:
            (folder / "header_temp.spice").write_text(corner_header(self.corner, self.temp))
            text = text.replace(".include header.spice", ".include header_temp.spice", 1)
        # A run whose operating point fails is repeated with the next setting, because at fast
        # and 125 C some bands find none and which ones moves with gmin and rshunt. Every
        # setting gave band 8 at fast and -40 C the same frequency to 10 kHz (schematic).
        for extra in OPERATING_POINT:
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            try:
                run(text.replace(".options method=trap", f".options method=trap{extra}", 1), folder, self.corner,
                    minutes=20, netlist=self.cells)
                return folder
            except SimulationError:
                log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").is_file() else ""
                if "operating point could not be simulated" not in log or extra == OPERATING_POINT[-1]:
                    raise
            finally:
                self.cpu += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    def curve(self, code, voltages, name=None, start=START, measure=MEASURE, **options):
        """Frequency (Hz) and tank amplitude (V a side) of one band at each voltage, in one transient.
        options go to band_deck (vcc, held)."""
        voltages = [float(voltage) for voltage in voltages]
        text, windows = band_deck(code, voltages, start=start, measure=measure, **options)
        folder = self.simulate(name or f"band{code:02d}", text)
        waves = read_wrdata(folder / "waves.txt", PROBES)
        edges = differential_edges(waves)
        frequencies = [window_frequency(edges, start, stop) for start, stop in windows]
        amplitudes = [window_amplitude(waves, start, stop) for start, stop in windows]
        return dict(zip(voltages, map(float, frequencies))), dict(zip(voltages, amplitudes))

    def preset(self, code, name, **options):
        """Frequency (Hz) of one band held at 0.60 V."""
        return self.curve(code, [PRESET], name=name, **options)[0][PRESET]

    def taps(self, code, name="taps"):
        """The varactor taps' operating point (V) and their AC response to vcc, with the oscillator
        at rest: the frequencies (Hz) and a complex transfer for each tap."""
        text, _ = band_deck(code, [PRESET], vctrl_source=f"vctl vctrl 0 {PRESET}")
        text = text.replace("vcc vcc 0 {vcc}", "vcc vcc 0 {vcc} ac 1", 1)
        text = re.sub(r"^\.(save|tran) .*\n", "", text, flags=re.M)
        nodes = [f"v(xosc.xvco.{tap})" for tap in TAPS]
        control = ["op", "echo taps " + " ".join(f"$&{node}" for node in nodes),
                   f"ac dec {AC_POINTS} 1e3 {AC_TOP:.3g}"]
        for index, node in enumerate(nodes):
            control += [f"let re{index} = real({node})", f"let im{index} = imag({node})"]
        control += ["let hz = real(frequency)", "wrdata ac.txt hz " + " ".join(f"re{index} im{index}" for index in range(len(nodes)))]
        text = re.sub(r"^\.control\n.*?^\.endc\n", ".control\n" + "\n".join(control) + "\n.endc\n", text,
                      flags=re.M | re.S)
        folder = self.simulate(name, text)
        log = (folder / "ngspice.log").read_text()
        found = re.findall(r"^taps\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise FitError(f"the tap run printed {len(found)} operating points, one expected")
        levels = dict(zip(TAPS, map(float, found[0])))
        return levels, read_transfers(folder / "ac.txt", len(TAPS))

    def step_crossings(self, code, vctrl, step_mv):
        probes = ["v(out_p)", "v(out_n)"]
        if step_mv:
            source = (f"vctl vctrl 0 pwl(0 {vctrl:.4f} {LAG_AT * 1e9:.4f}n {vctrl:.4f} "
                      f"{LAG_AT * 1e9 + 0.01:.4f}n {vctrl + step_mv / 1e3:.4f})")
        else:
            source = f"vctl vctrl 0 {vctrl:.4f}"
        text, _ = band_deck(code, [vctrl], probes=probes, max_step=LAG_STEP, stop=LAG_STOP, vctrl_source=source)
        folder = self.simulate(f"lag_{'step' if step_mv else 'flat'}", text)
        return differential_edges(read_wrdata(folder / "waves.txt", probes))


def read_transfers(path, count):
    """Frequencies and complex transfers from a wrdata file of hz, then re and im of each node.
    wrdata repeats the scale before every vector, so only every other column holds data."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 * (1 + 2 * count) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds {rows.shape[1]} columns, {2 * (1 + 2 * count)} expected")
    values = rows[:, 1::2]
    transfers = [values[:, 1 + 2 * index] + 1j * values[:, 2 + 2 * index] for index in range(count)]
    return values[:, 0], transfers


# supply runs

def pushing(low, high, supplies=VCC_RANGE):
    """df/dvcc (Hz/V) from a frequency at each end of the supply range."""
    values = np.array([low, high], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("a pushing run lacks its frequency")
    if not supplies[1] > supplies[0]:
        raise FitError("the supply range is empty")
    return float((high - low) / (supplies[1] - supplies[0]))


def supply_pushing(runner, codes):
    """Each band's frequency at 0.60 V at both ends of vcc's range and its df/dvcc."""
    found = {}
    for code in codes:
        low, high = (runner.preset(code, f"push{code:02d}_{round(vcc * 1000)}", vcc=vcc) for vcc in VCC_RANGE)
        found[code] = (low, high, pushing(low, high))
    return found


def supply_paths(runner, code):
    """How vcc reaches the frequency of one band at 0.60 V: each tap's df/dV (Hz/V) with the others
    held, the df/dvcc that is left with every tap held (direct, Hz/V), and the AC transfer from vcc
    to each tap. The taps are held at their own operating point in every run."""
    levels, (frequencies, transfers) = runner.taps(code, name=f"taps{code:02d}")
    base = runner.preset(code, f"held{code:02d}", held=levels)
    supply = float(corner_vcc(runner.corner))
    moved = runner.preset(code, f"held{code:02d}_vcc", held=levels, vcc=supply + SUPPLY_STEP)
    sensitivities = {}
    for tap in TAPS:
        shifted = dict(levels, **{tap: levels[tap] + TAP_STEP})
        sensitivities[tap] = (runner.preset(code, f"held{code:02d}_{tap}", held=shifted) - base) / TAP_STEP
    return dict(band=code, levels=levels, direct_hz_v=(moved - base) / SUPPLY_STEP, sensitivities=sensitivities,
                frequencies=[float(value) for value in frequencies],
                transfers={tap: [complex(value) for value in transfer] for tap, transfer in zip(TAPS, transfers)})


def supply_response(paths, frequencies):
    """df/dvcc (Hz/V, complex) at frequencies: the direct part, and each tap's transfer times its df/dV,
    interpolated in log frequency."""
    known = np.asarray(paths["frequencies"], float)
    if known.size < 2 or np.any(np.diff(known) <= 0):
        raise FitError("the tap transfers need rising frequencies")
    frequencies = np.asarray(frequencies, float)
    if frequencies.min() < known[0] or frequencies.max() > known[-1]:
        raise FitError("the spur's frequencies lie outside the tap transfers")
    if set(paths["sensitivities"]) != set(paths["transfers"]):
        raise FitError("the tap sensitivities and transfers name different taps")
    total = np.full(frequencies.shape, complex(paths["direct_hz_v"]))
    for tap, transfer in paths["transfers"].items():
        transfer = np.asarray(transfer, complex)
        if transfer.size != known.size or not np.all(np.isfinite(transfer)):
            raise FitError(f"the transfer to {tap} is missing or garbled")
        sensitivity = float(paths["sensitivities"][tap])
        if not np.isfinite(sensitivity):
            raise FitError(f"the sensitivity of {tap} is not finite")
        real = np.interp(np.log(frequencies), np.log(known), transfer.real)
        imaginary = np.interp(np.log(frequencies), np.log(known), transfer.imag)
        total = total + sensitivity * (real + 1j * imaginary)
    return total


# band settling

def settling_time(edges, step_at, stop, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """Time after step_at until the frequency, averaged over a window that ends at each crossing,
    stays within tolerance of its value over the segment's last window. Over the segment's second
    half the average must hold within half the tolerance, or the segment was too short to tell."""
    edges = np.asarray(edges, float)
    inside = edges[(edges > step_at + window) & (edges <= stop)]
    if inside.size < 4 or stop - step_at < 4 * window:
        raise WaveformError(f"too few crossings between {step_at * 1e9:.1f} and {stop * 1e9:.1f} ns")
    averages = np.array([window_frequency(edges, edge - window, edge) for edge in inside])
    late = averages[inside >= (step_at + stop) / 2]
    if late.size < 2 or np.ptp(late) > tolerance / 2:
        raise WaveformError(f"the frequency still moves {np.ptp(late) / 1e6:.2f} MHz over the second half of the "
                            f"segment from {step_at * 1e9:.1f} to {stop * 1e9:.1f} ns")
    final = window_frequency(edges, stop - window, stop)
    outside = inside[np.abs(averages - final) > tolerance]
    if outside.size == 0:
        return window
    return float(outside.max() - step_at)


def band_settling(runner, codes=SETTLE_CODES, name="settling"):
    """Settling of the frequency after the code steps from codes[0] to codes[1] and back, each
    segment SEGMENT long, at 0.60 V. Returns the two times (s)."""
    first, second = codes
    changes = [(SETTLE_AT, second), (SETTLE_AT + SEGMENT, first)]
    stop = SETTLE_AT + 2 * SEGMENT
    text, _ = band_deck(first, [PRESET], probes=["v(out_p)", "v(out_n)"], stop=stop,
                        vctrl_source=f"vctl vctrl 0 {PRESET}", changes=changes)
    folder = runner.simulate(name, text)
    edges = differential_edges(read_wrdata(folder / "waves.txt", ["v(out_p)", "v(out_n)"]))
    return (settling_time(edges, changes[0][0], changes[1][0]), settling_time(edges, changes[1][0], stop))


# arithmetic on the tables

def tuning_points(vdd, window=WINDOW, step=WINDOW_STEP, outer=OUTER_STEP):
    """Control voltages of the lock band's curve, from 0 V to vdd."""
    if not window[1] < vdd:
        raise FitError(f"vdd {vdd} V does not clear the window's top {window[1]} V")
    below = np.arange(0.0, window[0] - outer / 2, outer)
    inside = np.arange(window[0], window[1] + step / 2, step)
    above = np.arange(window[1] + outer, vdd - outer / 5, outer)
    return [float(point) for point in np.round(np.concatenate([below, inside, above, [vdd]]), 3)]


def window_curve(curve, window=WINDOW):
    """The points of a tuning curve inside window."""
    return {voltage: value for voltage, value in curve.items() if window[0] - 1e-9 <= voltage <= window[1] + 1e-9}


def check_table(table, voltages=None):
    """table maps each band code to {vctrl: frequency}. Every band must hold the same finite points."""
    if not table:
        raise FitError("empty band table")
    points = set(voltages if voltages is not None else next(iter(table.values())).keys())
    for code, curve in table.items():
        if set(curve) != points:
            raise FitError(f"band {code} has points {sorted(curve)}, not {sorted(points)}")
        values = np.array(list(curve.values()), float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError(f"band {code} has a missing or non-positive frequency")
    return sorted(points)


def coverage(table, low, high):
    """Lowest and highest frequency over every band within [low, high] V."""
    points = [voltage for voltage in check_table(table) if low - 1e-9 <= voltage <= high + 1e-9]
    if not points:
        raise FitError(f"no point between {low} and {high} V")
    values = [curve[voltage] for curve in table.values() for voltage in points]
    return min(values), max(values)


def overlaps(table, low, high, preset=PRESET):
    """Overlap of each pair of adjacent codes as a share of the step between their preset points.

    The range of a band is its lowest to highest frequency within [low, high]. The band that runs
    higher at the preset is the upper one whichever way the codes run."""
    check_table(table)
    codes = sorted(table)
    shares = {}
    for code in codes[:-1]:
        if code + 1 not in table:
            raise FitError(f"band {code + 1} is missing")
        pair = [table[code], table[code + 1]]
        for curve in pair:
            if preset not in curve:
                raise FitError(f"no point at {preset} V")
        lower, upper = sorted(pair, key=lambda curve: curve[preset])
        step = upper[preset] - lower[preset]
        if step <= 0:
            raise FitError(f"bands {code} and {code + 1} run at the same frequency")
        top = max(value for voltage, value in lower.items() if low - 1e-9 <= voltage <= high + 1e-9)
        bottom = min(value for voltage, value in upper.items() if low - 1e-9 <= voltage <= high + 1e-9)
        shares[code] = 100 * (top - bottom) / step
    return shares


def reaches(table, span=0.25, preset=PRESET):
    """Each band's move from the preset to preset - span (down) and to preset + span (up), both as
    positive numbers when the band tunes upward with Vctrl."""
    found = {}
    for code, curve in table.items():
        needed = [round(preset - span, 6), preset, round(preset + span, 6)]
        present = {round(voltage, 6): value for voltage, value in curve.items()}
        missing = [voltage for voltage in needed if voltage not in present]
        if missing:
            raise FitError(f"band {code} has no point at {missing[0]} V")
        below, middle, above = (present[voltage] for voltage in needed)
        found[code] = (middle - below, above - middle)
    return found


def drifts(cold, hot):
    """Each band's preset frequency at the hot end less the cold end's."""
    if set(cold) != set(hot):
        raise FitError("the two temperatures hold different bands")
    for table in (cold, hot):
        values = np.array(list(table.values()), float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError("a preset frequency is missing or not positive")
    return {code: hot[code] - cold[code] for code in cold}


def residuals(presets, count=15.6e6):
    """How far from the target each band can be left by the search: half its larger step to a
    neighbour at the preset, and one count of the 128-period window."""
    codes = sorted(presets)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise FitError("the preset table needs every band from 0")
    values = np.array([presets[code] for code in codes], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("a preset frequency is missing or not positive")
    steps = np.abs(np.diff(values))
    larger = np.maximum(np.concatenate([[0], steps]), np.concatenate([steps, [0]]))
    return {code: larger[index] / 2 + count for index, code in enumerate(codes)}


def candidates(ends, residual, target=TARGET):
    """Bands that the search can keep for target at either temperature end."""
    chosen = sorted({code for presets in ends for code, value in presets.items() if abs(value - target) <= residual[code]})
    if not chosen:
        raise FitError(f"no band comes within its residual of {target / 1e9:.3f} GHz")
    return chosen


def reach_margin(reach, drift, residual=56e6, codes=None, supply=0.0):
    """Least of each band's reach either way less its drift, the search residual and the supply
    term, over codes or every band. residual and supply are each a number, or a figure for each band."""
    if set(reach) != set(drift):
        raise FitError("reach and drift cover different bands")
    codes = sorted(reach) if codes is None else codes

    def each(value, name):
        if isinstance(value, dict):
            missing = [code for code in codes if code not in value]
            if missing:
                raise FitError(f"the {name} has no figure for band {missing[0]}")
            return {code: value[code] for code in codes}
        return {code: value for code in codes}

    left, term = each(residual, "residual"), each(supply, "supply term")
    if any(value < 0 for value in term.values()):
        raise FitError("a supply term is negative")
    return min(min(reach[code]) - abs(drift[code]) - left[code] - term[code] for code in codes)


def closest_band(frequencies, target=TARGET):
    values = np.asarray(frequencies, float)
    if values.size != BANDS or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"a band table holds {BANDS} positive frequencies")
    return int(np.argmin(np.abs(values - target)))


def crossing(curve, target):
    """Control voltage at which a tuning curve reaches target, and its slope (Hz/V) there, from a
    quadratic through the three points nearest the crossing."""
    voltages = np.array(sorted(curve))
    values = np.array([curve[voltage] for voltage in voltages])
    if voltages.size < 3 or not np.all(np.isfinite(values)):
        raise FitError("a tuning curve needs three finite points")
    if np.any(np.diff(values) <= 0):
        raise FitError("the tuning curve does not rise with Vctrl")
    if not values[0] <= target <= values[-1]:
        raise FitError(f"the band covers {values[0] / 1e9:.4f} to {values[-1] / 1e9:.4f} GHz, "
                       f"not {target / 1e9:.4f} GHz")
    guess = float(np.interp(target, values, voltages))
    nearest = np.sort(np.argsort(np.abs(voltages - guess))[:3])
    coefficients = np.polyfit(voltages[nearest], values[nearest], 2)
    roots = np.roots(coefficients - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise FitError("no crossing in the fitted curve")
    voltage = float(roots[np.argmin(np.abs(roots - guess))])
    return voltage, float(np.polyval(np.polyder(coefficients), voltage))


def lag_fit(stepped, flat, step_at, fit=LAG_FIT):
    """Final frequency shift and equivalent delay of a Vctrl step's effect on frequency.

    Matched crossings of the stepped and the flat run drift apart at a rate set by the final shift.
    A line fitted to that drift crosses zero one delay after the step, which is the time constant of
    a single pole with the same phase at loop frequencies."""
    count = min(len(stepped), len(flat))
    if count < 20:
        raise WaveformError(f"{count} crossings in the lag runs")
    stepped, flat = np.asarray(stepped[:count]), np.asarray(flat[:count])
    period = float(np.mean(np.diff(flat)))
    if np.max(np.abs(stepped[flat < step_at] - flat[flat < step_at])) > 0.05 * period:
        raise WaveformError("the two lag runs differ before the step")
    chosen = (flat > step_at + fit[0]) & (flat < step_at + fit[1])
    if np.count_nonzero(chosen) < 10:
        raise WaveformError("too few crossings in the lag fit")
    slope, offset = np.polyfit(flat[chosen], stepped[chosen] - flat[chosen], 1)
    if slope == 0:
        raise WaveformError("the step did not move the frequency")
    return float(-slope / period), float(-offset / slope - step_at)


# for the model and loop benches

def presets(runner):
    return [runner.curve(code, [PRESET], name=f"preset{code:02d}", start=QUICK_START, measure=QUICK_MEASURE)[0][PRESET]
            for code in range(BANDS)]


def band_table(corner, folder, temp=None):
    """Frequency (Hz) of each of the 16 bands at 0.60 V, at the corner's own temperature unless given."""
    return presets(Runner(corner, folder, temp))


def lock_band(corner, folder, target_hz=TARGET, temp=None, bands=None, lag=True, band=None):
    """The band nearest target_hz at 0.60 V, or band if given, its KVCO (Hz/V) and Vctrl where it
    runs at target_hz, the control port's lag (s), and its frequency from 0 V to vdd (tuning_v,
    tuning_hz). bands, if given, is band_table's result at the same corner and temperature, which
    saves its 16 runs. Without lag the two lag runs are left out and lag_s is nan."""
    runner = Runner(corner, folder, temp)
    frequencies = presets(runner) if bands is None else [float(value) for value in bands]
    if band is None:
        band = closest_band(frequencies, target_hz)
    elif band not in range(BANDS):
        raise FitError(f"no band {band}")
    curve, _ = runner.curve(band, tuning_points(corner_vdd(corner)), name="lock_curve", start=QUICK_START,
                            measure=QUICK_MEASURE)
    vctrl, kvco = crossing(window_curve(curve), target_hz)
    delay = np.nan
    if lag:
        stepped = runner.step_crossings(band, vctrl, LAG_MV)
        flat = runner.step_crossings(band, vctrl, 0.0)
        shift, delay = lag_fit(stepped, flat, LAG_AT + 5e-12)
        if not 0.5 < shift / (kvco * LAG_MV / 1e3) < 1.5:
            raise FitError(f"the step moved {shift / 1e6:.2f} MHz against {kvco * LAG_MV / 1e9:.2f} MHz from the curve")
    voltages = sorted(curve)
    return dict(band=band, f_preset_hz=float(frequencies[band]), kvco_hz_v=kvco, lag_s=delay, vctrl_lock_v=vctrl,
                tuning_v=voltages, tuning_hz=[curve[voltage] for voltage in voltages], cpu_s=runner.cpu)
