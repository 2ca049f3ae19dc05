"""Noise sources of the locked loop at one corner, from ngspice runs of the decks in benches/noise/."""

import math
import re
import resource
from pathlib import Path

import numpy as np

from benches.spice import run, stop_at_edge
from model.noise import (F_HIGH, F_LOW, F_OSC, NoiseError, fit_leeson, flicker_and_white, isf, isf_rms_dc,
                         kick_phases, oscillator_dbc, phase_steps, reference_dbc)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "noise"

# kicks
# 39 kicks 8 cycles apart gave the same phase noise at 1 MHz to 0.01 dB as 48 kicks 12 cycles
# apart, in 54 % of the cycles (osc_isf.sp, tt, schematic). Every third kick goes into the tail.
TANK_KICKS = 26
TAIL_KICKS = 13
KICK_CHARGE = 10e-15
KICK_SPACING = 8 + 1 / 39  # cycles between kicks, so the kicks walk through one cycle
START_S = 8e-9

# frozen bias points over one cycle
PHASES = 16


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# Waveforms

def read_waves(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no waveform")
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} is garbled")
    return {name: data[:, index] for index, name in enumerate(header)}


def zero_crossings(time, value):
    """Times of every crossing of zero, rising and falling, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    index = np.nonzero(np.sign(value[:-1]) * np.sign(value[1:]) < 0)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# Kicks

def kick_times(count, period, start=START_S, spacing=KICK_SPACING):
    return start + np.arange(count) * spacing * period


def kick_source(times, charge, edge=1e-12):
    """PWL text of triangular current pulses, each carrying charge."""
    peak = charge / edge
    points = ["0 0"]
    for time in times:
        points.append(f"{time - edge:.6e} 0 {time:.6e} {peak:.6e} {time + edge:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


# Oscillator runs

COIL_HENRY = 0.70e-9  # differential, blocks/top/coil.sp


def deck_text(name, **settings):
    text = (DECKS / name).read_text()
    for pattern, value in settings.items():
        text, count = re.subn(pattern, value, text, flags=re.M)
        if count != 1:
            raise NoiseError(f"{name} has no line for {pattern}")
    return text


def settled_period(corner, folder, band, vctrl):
    """Period over the last 3 ns of a start-up run as long as the wait before the first kick."""
    text = deck_text("osc_isf.sp", **{r"^\.param code=.*$": f".param code={band} vctrl_dc={vctrl:.4f} tstop={START_S:.6e}"})
    run(text, folder, corner, minutes=10)
    waves = read_waves(Path(folder) / "tran.txt")
    crossings = zero_crossings(waves["time"], waves["v(xosc.tank_p)"] - waves["v(xosc.tank_n)"])
    crossings = crossings[crossings > START_S - 3e-9]
    if crossings.size < 10:
        raise NoiseError("the oscillator does not run")
    return 2 * float(np.mean(np.diff(crossings)))


def oscillator_kicks(corner, folder, band=8, vctrl=0.60, period=None):
    """One transient with kicks across the tank and into the tail node. Returns the ISFs, the
    oscillator's figures and one settled cycle of the nodes that set the bias points.

    The kicks walk 1/39 of a cycle at a time, so over 312 cycles the period must be known to
    about 1e-4, which a short run first gives."""
    folder = Path(folder)
    if period is None:
        period = settled_period(corner, folder / "start", band, vctrl)
    kicks = kick_times(TANK_KICKS + TAIL_KICKS, period)
    is_tank = np.arange(kicks.size) % 3 != 2
    tank, tail = kicks[is_tank], kicks[~is_tank]
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    text = deck_text("osc_isf.sp",
                     **{r"^\.param code=.*$": f".param code={band} vctrl_dc={vctrl:.4f} tstop={stop:.6e}",
                        r"^ikick_tank .*$": "ikick_tank xosc.tank_n xosc.tank_p " + kick_source(tank, KICK_CHARGE),
                        r"^ikick_tail .*$": "ikick_tail 0 xosc.xvco.emit " + kick_source(tail, KICK_CHARGE)})
    run(text, folder, corner, minutes=20)
    waves = read_waves(folder / "tran.txt")
    time = waves["time"]
    diff = waves["v(xosc.tank_p)"] - waves["v(xosc.tank_n)"]
    crossings = zero_crossings(time, diff)
    rising = crossings[diff[np.searchsorted(time, crossings)] > 0]
    settled = crossings[(crossings > START_S / 2) & (crossings < kicks[0] - period)]
    measured = 2 * float(np.mean(np.diff(settled)))
    frequency = 1 / measured
    window = (time > kicks[0] - 6 * period) & (time < kicks[0] - period)
    amplitude = (diff[window].max() - diff[window].min()) / 2
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * COIL_HENRY)
    q_max = capacitance * amplitude
    steps = phase_steps(crossings, kicks, measured)
    phases = kick_phases(rising, kicks)
    result = {"frequency_hz": frequency, "amplitude_v": float(amplitude), "q_max_c": float(q_max)}
    for name, chosen in (("tank", is_tank), ("tail", ~is_tank)):
        coefficients = isf(phases[chosen], steps[chosen], KICK_CHARGE, frequency, q_max)
        rms, dc = isf_rms_dc(coefficients)
        result[name] = {"phases": phases[chosen].tolist(), "steps_s": steps[chosen].tolist(),
                        "coefficients": coefficients.tolist(), "rms": rms, "dc": dc}

    # one settled cycle before the first kick
    start = rising[np.searchsorted(rising, kicks[0] - 3 * period)]
    cycle = (time >= start) & (time <= start + measured)
    result["cycle"] = {name: waves[name][cycle].tolist() for name in waves if name != "time"}
    result["cycle"]["phase"] = ((time[cycle] - start) / measured).tolist()
    return result


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf"
PRINTED = re.compile(rf"^(\S[^=\n]*?)\s*=\s*({NUMBER})\s*$", re.M | re.I)
TAIL_DEVICES = ("xmt", "xrt", "xmr", "xrr", "xms", "xrs", "xmb", "xcb")
FROZEN_NODES = ("v(xosc.tank_p)", "v(xosc.tank_n)", "v(xosc.xvco.base_p)", "v(xosc.xvco.base_n)", "v(xosc.xvco.emit)")
HOLDS = ("vtank_p", "vtank_n", "vhold_bp", "vhold_bn", "vhold_e")


def printed_blocks(log, marker):
    """Values that ngspice printed after each echoed marker line, as one dict per marker."""
    blocks = {}
    for part in re.split(rf"^{marker} ", log, flags=re.M)[1:]:
        key, _, body = part.partition("\n")
        values = {}
        for name, value in PRINTED.findall(body):
            values[name.strip().lower()] = float(value)
        blocks[key.strip()] = values
    return blocks


def device_totals(values, prefix="onoise_"):
    """Each device's noise from ngspice's per-device summary, without its parts.

    A part is printed as its device's name with a suffix, so a name that extends another by an
    underscore is dropped."""
    names = sorted(name for name in values if name.startswith(prefix) and name != prefix + "spectrum")
    kept = []
    for name in names:
        if not any(name.startswith(other + "_") for other in kept):
            kept.append(name)
    return {name[len(prefix):]: values[name] for name in kept}


def is_tail(device):
    return any(f".xvco.{name}." in device + "." or device.startswith(f"{name}.") for name in TAIL_DEVICES)


def oscillator_frozen(corner, folder, cycle, band=8, vctrl=0.60, frequency=F_OSC, phases=PHASES):
    """.noise at bias points over one cycle: the differential noise current into the held tank
    (A²/Hz at the oscillation frequency) at each phase, without the tail, and at the cycle's mean
    bias the tail's own noise current (A²/Hz) and the varactors' mean gate noise (V²/Hz) against
    frequency."""
    points = np.asarray(cycle["phase"], float)
    if points.size < phases or points[-1] - points[0] < 0.9:
        raise NoiseError("the cycle of bias points is missing or short")
    chosen = (np.arange(phases) + 0.5) / phases
    lines = ["set sqrnoise"]
    for index, phase in enumerate(chosen):
        for hold, node in zip(HOLDS, FROZEN_NODES):
            lines.append(f"alter {hold} dc = {np.interp(phase, points, cycle[node]):.6f}")
        lines += ["op", f"echo point {index}", f"noise v(sense) vtank_p lin 1 {frequency:.6e} {frequency:.6e} 1",
                  "print all", "destroy all"]
    for hold, node in zip(HOLDS, FROZEN_NODES):
        lines.append(f"alter {hold} dc = {np.mean(cycle[node]):.6f}")
    lines += ["alter lhold_e = 1e-12", "op", "noise v(tail_sense) vtank_p dec 2 1e3 1e8",
              "setplot noise1", "echo point tail", "print frequency onoise_spectrum", "destroy all",
              "noise v(varmean) vtank_p dec 2 1e3 1e8", "setplot noise1", "echo point varactor",
              "print frequency onoise_spectrum"]
    text = deck_text("osc_frozen.sp", **{r"^\*POINTS\*$": "\n".join(lines),
                                         r"^\.param code=.*$": f".param code={band} vctrl_dc={vctrl:.4f}"})
    log = run(text, folder, corner, minutes=10)
    blocks = printed_blocks(log, "point")
    tank, excluded, breakdown = [], [], []
    for index in range(phases):
        totals = device_totals(blocks.get(str(index), {}))
        if not totals:
            raise NoiseError(f"no noise summary at bias point {index}")
        if not all(np.isfinite(value) for value in blocks[str(index)].values()):
            raise NoiseError(f"noise at bias point {index} is not finite")

        # A fully on kit MOS can report negative thermal noise, which would cancel real noise in
        # its device's total, so negative parts are taken out and kept for the record.
        kept, negative = {}, 0.0
        for device, value in totals.items():
            parts = [part for name, part in blocks[str(index)].items() if name.startswith(f"onoise_{device}_")]
            below = sum(part for part in parts if part < 0) + min(value, 0.0)
            negative += below
            if not is_tail(device) and value - below > 0:
                kept[device] = value - below
        excluded.append(float(negative))
        tank.append(sum(kept.values()))
        breakdown.append(kept)
    tail_f, tail_s = printed_table(log, "point tail")
    _, varactor_s = printed_table(log, "point varactor")
    groups = {}
    for kept in breakdown:
        for device, value in kept.items():
            group = device_group(device)
            groups[group] = groups.get(group, 0.0) + value / phases
    return {"phases": chosen.tolist(), "tank_a2_hz": tank, "negative_a2_hz": excluded, "groups_a2_hz": groups,
            "tail_frequency_hz": tail_f.tolist(), "tail_a2_hz": tail_s.tolist(), "varactor_v2_hz": varactor_s.tolist()}


def device_group(device):
    if ".xcoil." in device:
        return "coil"
    if re.search(r"\.xq[12]\.", device):
        return "pair"
    if re.search(r"\.xrb[12]\.", device):
        return "base resistors"
    if re.search(r"\.xc\w+\.r1$", device):
        return "MIM series resistance"
    if re.search(r"\.x(va|vb|vc|rva|rvb|rvc|cva|cvb|cvc)\w*\.", device):
        return "varactors"
    if re.search(r"\.x(sw|rx)\d", device):
        return "bank"
    return "other"


# Pump and filter

def printed_table(log, marker):
    """Frequency and value columns that ngspice printed after an echoed marker line."""
    part = ("\n" + log).split(f"\n{marker}\n")
    if len(part) < 2:
        raise NoiseError(f"no table after {marker}")
    rows = re.findall(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s*$", part[1].split("\npoint ")[0], re.M)
    if len(rows) < 3:
        raise NoiseError(f"no table after {marker}")
    frequency, value = np.array(rows, float).T
    if not (np.all(np.isfinite(value)) and np.all(value > 0)):
        raise NoiseError(f"the spectrum after {marker} is not positive")
    return frequency, value


def pump_noise(corner, folder, vdd):
    """Short-circuit noise current of the pump at 0.60 V with both halves on and both off
    (A²/Hz), and the noise voltage of the filter's resistor (V²/Hz)."""
    sweep = "dec 4 1e3 1e9"
    lines = []
    for name, level in (("on", vdd), ("off", 0.0)):
        lines += [f"alter vup dc = {level}", f"alter vdn dc = {level}", "op",
                  f"noise v(pump_sense) vhold {sweep}", "setplot noise1", f"echo point {name}",
                  "print frequency onoise_spectrum", "destroy all"]
    lines += [f"noise v(resistor_open) vhold {sweep}", "setplot noise1", "echo point resistor",
              "print frequency onoise_spectrum"]
    log = run(deck_text("cp_noise.sp", **{r"^\*POINTS\*$": "\n".join(lines)}), folder, corner, minutes=10)
    frequency, on = printed_table(log, "point on")
    _, off = printed_table(log, "point off")
    _, resistor = printed_table(log, "point resistor")
    if not (on.size == off.size == resistor.size == frequency.size):
        raise NoiseError("the pump spectra differ in length")
    return {"frequency_hz": frequency.tolist(), "on_a2_hz": on.tolist(), "off_a2_hz": off.tolist(),
            "resistor_v2_hz": resistor.tolist()}


# Divider chain

# Nodes on the path of fb's rising edge, in order, with the direction of the edge that carries it
# (1 rising, -1 falling). div4g's I output is taken at the edge before the i2 edge, either way.
FB_PATH = (("v(i2_p)-v(i2_n)", 1), ("v(clk_2g)", -1), ("v(xfbdiv.xdiv2.c)", 1), ("v(xfbdiv.qb2)", -1),
           ("v(xfbdiv.xdiv4.c)", 1), ("v(xfbdiv.qb4)", -1), ("v(xfbdiv.xdiv8.c)", 1), ("v(xfbdiv.qb8)", -1),
           ("v(fb)", 1), ("v(xclkrx.fb_b)", -1), ("v(fb_rx)", 1))
OUTPUT_NODE = "v(i4_p)-v(i4_n)"
# The chain's run stops once fb_rx follows fb's first rising edge after CHAIN_SETTLE. With steps
# of up to 2 ps and the edge near 8 ns the jitter of fb read 1.0 % and the I output's 0.3 % under
# those of 1 ps steps and the edge near 12 ns (chain_noise.sp, tt, schematic).
CHAIN_SETTLE = 7.5e-9
CHAIN_STEP = 2e-12
SOURCE_NODES = {"0", "vcc", "vdd", "src_p", "src_n", "noise_in"}


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data."""
    blob = Path(path).read_bytes()
    head, marker, body = blob.partition(b"Binary:\n")
    if not marker:
        raise NoiseError(f"{path} is not a binary raw file")
    text = head.decode("latin-1")
    count = int(re.search(r"No\. Variables:\s*(\d+)", text).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", text.split("Variables:")[-1], re.M)[:count]
    data = np.frombuffer(body[:8 * count * points], dtype=np.float64).reshape(points, count)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def node_wave(waves, name):
    if "-" in name:
        plus, minus = name.split("-")
        return node_wave(waves, plus) - node_wave(waves, minus)
    key = name[2:-1] if name.startswith("v(") else name
    for candidate in (key, name):
        if candidate in waves:
            return waves[candidate]
    raise NoiseError(f"the chain run has no {name}")


def crossing_times(time, value, level, direction):
    value = np.asarray(value, float) - level
    rising = (value[:-1] < 0) & (value[1:] >= 0)
    falling = (value[:-1] >= 0) & (value[1:] < 0)
    index = np.nonzero(rising if direction > 0 else falling if direction < 0 else rising | falling)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return times, slopes


def causal_edges(time, waves, vdd, settle=CHAIN_SETTLE):
    """For the last fb rising edge after settle whose receiver edge falls inside the run: each
    path node's edge before it (time, slope), and the I output's edge before the i2 edge."""
    fb_times, _ = crossing_times(time, node_wave(waves, "v(fb)"), vdd / 2, 1)
    fb_times = fb_times[fb_times > settle]
    if fb_times.size == 0:
        raise NoiseError("fb does not toggle in the chain run")
    for target in fb_times[::-1]:
        try:
            return edges_around(time, waves, vdd, target)
        except NoiseError as error:
            failure = error
    raise failure


def edges_around(time, waves, vdd, target):
    edges = {}
    following = target
    fb_index = [name for name, _ in FB_PATH].index("v(fb)")
    for name, direction in reversed(FB_PATH[:fb_index + 1]):
        level = 0.0 if "-" in name else vdd / 2
        times, slopes = crossing_times(time, node_wave(waves, name), level, direction)
        chosen = np.nonzero(times <= following + 1e-15)[0]
        if chosen.size == 0:
            raise NoiseError(f"no edge of {name} before fb")
        edges[name] = (float(times[chosen[-1]]), float(slopes[chosen[-1]]))
        following = times[chosen[-1]]
    leading = target
    for name, direction in FB_PATH[fb_index + 1:]:
        times, slopes = crossing_times(time, node_wave(waves, name), vdd / 2, direction)
        chosen = np.nonzero(times >= leading)[0]
        if chosen.size == 0:
            raise NoiseError(f"no edge of {name} after fb")
        edges[name] = (float(times[chosen[0]]), float(slopes[chosen[0]]))
        leading = times[chosen[0]]
    times, slopes = crossing_times(time, node_wave(waves, OUTPUT_NODE), 0.0, 0)
    chosen = np.nonzero(times <= edges[FB_PATH[0][0]][0])[0]
    edges[OUTPUT_NODE] = (float(times[chosen[-1]]), float(slopes[chosen[-1]]))
    return edges


def chain_noise(corner, folder, vdd, amplitude_v=0.64):
    """Jitter per edge of the divider chain, from each switching point's integrated output noise
    over its edge slope. The chain is held at the bias of each switching point in turn."""
    folder = Path(folder)
    settings = {r"^\.param ckcm=.*$": f".param ckcm=1.54 ckamp={0.45 * amplitude_v:.4f} tstop=16n"}
    control = stop_at_edge(CHAIN_SETTLE, vdd, "v(fb)", "v(fb_rx)")
    transient = "\n".join([f".tran 1p {{tstop}} 0 {CHAIN_STEP * 1e12:g}p uic", ".control", *control,
                            "set filetype=binary", "write chain.raw", "quit", ".endc"])
    text = deck_text("chain_noise.sp", **settings, **{r"^\*HOLDS\*$": "", r"^\*ANALYSIS\*$": transient})
    run(text, folder / "edges", corner, minutes=15)
    waves = read_raw(folder / "edges" / "chain.raw")
    time = waves.pop("time")
    edges = causal_edges(time, waves, vdd)

    # hold every node of the chain through 1 MH
    # Thermal nodes of the kit's HBTs and resistors (t, dt) are left to find their own level.
    nodes = sorted(name[2:-1] for name in waves if name.startswith("v(") and "#" not in name
                   and name[2:-1] not in SOURCE_NODES and not re.search(r"\.d?t$", name[2:-1]))
    holds = []
    for index, node in enumerate(nodes):
        holds += [f"vhold{index} hold{index} 0 dc 0", f"lhold{index} hold{index} {node} 1e6"]
    lines = ["set sqrnoise"]
    for point, (name, (instant, _)) in enumerate(edges.items()):
        for index, node in enumerate(nodes):
            lines.append(f"alter vhold{index} dc = {np.interp(instant, time, waves[f'v({node})']):.6f}")
        output = "v(" + ",".join(part[2:-1] for part in name.split("-")) + ")"
        lines += ["op", f"noise {output} vnoise_in dec 10 1e6 3e11", "setplot noise2", f"echo point {point}",
                  "print onoise_total", "destroy all"]
    analysis = ".control\n" + "\n".join(lines) + "\nquit\n.endc"
    text = deck_text("chain_noise.sp", **settings, **{r"^\*HOLDS\*$": "\n".join(holds), r"^\*ANALYSIS\*$": analysis})
    log = run(text, folder / "held", corner, minutes=15)
    blocks = printed_blocks(log, "point")
    result = {}
    for point, (name, (instant, slope)) in enumerate(edges.items()):
        variance = blocks.get(str(point), {}).get("onoise_total")
        if variance is None or not np.isfinite(variance) or variance <= 0:
            raise NoiseError(f"no output noise at the switching point of {name}")
        result[name] = {"time_s": instant, "slope_v_s": slope, "noise_v": math.sqrt(variance),
                        "jitter_s": math.sqrt(variance) / abs(slope)}
    return result


# Sources

RECEIVER_NODES = ("v(xclkrx.fb_b)", "v(fb_rx)")


def corner_entry(name):
    from benches.spice import corners
    entries = corners()
    if name not in entries:
        raise NoiseError(f"no corner {name!r}")
    return entries[name]


def locked_band(corner, folder):
    if corner.get("band") is not None:
        return int(corner["band"])
    try:
        from benches.vco_fit import lock_band
    except ImportError:
        return 8
    found = lock_band(corner, folder)
    return int(found["band"] if isinstance(found, dict) else found)


def noise_sources(corner, folder):
    """Spectral densities of every noise source at one corner, from its own simulations."""
    if not isinstance(corner, dict) or corner.get("corner") is None:
        raise NoiseError("the corner parameters lack the corner's name")
    name = corner["corner"]
    vdd = float(corner_entry(name)["vdd"])
    folder = Path(folder)
    before = cpu_seconds()
    band = locked_band(corner, folder)
    vctrl = float(corner.get("vctrl_lock_v", 0.60))

    kicks = oscillator_kicks(name, folder / "isf", band=band, vctrl=vctrl)
    frozen = oscillator_frozen(name, folder / "frozen", kicks["cycle"], band=band, vctrl=vctrl,
                               frequency=kicks["frequency_hz"])
    grid = np.logspace(3, 8, 51)
    curve = oscillator_dbc(kicks, frozen, grid, float(corner["kvco_hz_v"]))
    fit_range = (grid >= F_LOW) & (grid <= F_HIGH)
    leeson = fit_leeson(grid[fit_range], curve[fit_range])

    pump = pump_noise(name, folder / "pump", vdd)
    frequency = np.asarray(pump["frequency_hz"])
    fitted = frequency <= 1e8
    flicker, white = flicker_and_white(frequency[fitted], np.asarray(pump["on_a2_hz"])[fitted])
    duty = float(corner["pump_on_s"]) * float(corner["f_ref_hz"])
    # Both halves conduct only for the locked pulses. White noise is gated into duty x its density,
    # but flicker noise, slow against the gating, into duty squared.
    pump_a2 = duty * white + duty ** 2 * flicker / frequency + np.asarray(pump["off_a2_hz"])

    chain = chain_noise(name, folder / "chain", vdd, amplitude_v=kicks["amplitude_v"])
    # The ref receiver is taken to add as much as the fb receiver, whose nodes it copies.
    fb_path = [node for node, _ in FB_PATH]
    fb_jitter = math.sqrt(sum(chain[node]["jitter_s"] ** 2 for node in fb_path)
                          + sum(chain[node]["jitter_s"] ** 2 for node in RECEIVER_NODES))

    sources = {
        "corner": name, "band": band, "vctrl_v": vctrl,
        "oscillator": {"frequency_hz": kicks["frequency_hz"], "amplitude_v": kicks["amplitude_v"],
                       "q_max_c": kicks["q_max_c"],
                       "isf_tank": {key: kicks["tank"][key] for key in ("rms", "dc", "coefficients", "phases", "steps_s")},
                       "isf_tail": {key: kicks["tail"][key] for key in ("rms", "dc", "coefficients", "phases", "steps_s")},
                       "tank_a2_hz": frozen["tank_a2_hz"], "groups_a2_hz": frozen["groups_a2_hz"],
                       "negative_a2_hz": frozen["negative_a2_hz"],
                       "tail_frequency_hz": frozen["tail_frequency_hz"], "tail_a2_hz": frozen["tail_a2_hz"],
                       "varactor_v2_hz": frozen["varactor_v2_hz"],
                       "curve_frequency_hz": grid.tolist(), "curve_dbc_hz": curve.tolist(), "leeson": leeson},
        "pump": {"frequency_hz": frequency.tolist(), "a2_hz": pump_a2.tolist(), "on_a2_hz": pump["on_a2_hz"],
                 "off_a2_hz": pump["off_a2_hz"], "flicker_a2": flicker, "white_a2_hz": white, "duty": duty},
        "resistor": {"frequency_hz": frequency.tolist(), "v2_hz": pump["resistor_v2_hz"]},
        "reference": {"frequency_hz": grid.tolist(), "dbc_hz": reference_dbc(grid).tolist()},
        "divider": {"fb_jitter_s": fb_jitter, "output_jitter_s": chain[OUTPUT_NODE]["jitter_s"], "nodes": chain},
    }
    sources["cpu_s"] = cpu_seconds() - before
    return sources


def sources(name, folder, parameters):
    """noise_sources for the corner called name, with its loop parameters."""
    return noise_sources(dict(parameters, corner=name), folder)
